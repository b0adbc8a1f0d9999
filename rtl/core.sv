// ==============================================================================
// core.sv  top of the receive logic
// ==============================================================================

module core (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic [7:0]  data,

    // register bus, on clk_word
    input  logic [5:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // lane controls
    output logic [2:0]  boost,
    output logic [8:0]  trim,

    // received words
    output logic        clk_word,
    output logic [31:0] word,
    output logic        ready
);

    // ---------------------------------------------------------------------------
    // clocks and resets
    // ---------------------------------------------------------------------------

    logic rst_div_n;
    logic rst_word_n;
    logic [31:0] gathered;

    reset_sync u_reset_div (
        .clk        (clk_div),
        .rst_n      (rst_n),
        .rst_sync_n (rst_div_n)
    );

    gearbox u_gearbox (
        .clk_div  (clk_div),
        .rst_n    (rst_div_n),
        .data     (data),
        .clk_word (clk_word),
        .word     (gathered)
    );

    reset_sync u_reset_word (
        .clk        (clk_word),
        .rst_n      (rst_n),
        .rst_sync_n (rst_word_n)
    );

    // ---------------------------------------------------------------------------
    // word clock domain
    // ---------------------------------------------------------------------------

    logic [31:0] received;

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n)
            received <= 32'd0;
        else
            received <= gathered;
    end

    logic        enable;
    logic        start;
    logic        pattern_select;
    logic [2:0]  default_boost;
    logic [8:0]  default_trim;
    logic [7:0]  margin;
    logic [7:0]  settle;
    logic [23:0] powerup;
    logic [23:0] cal_timeout;
    logic [23:0] lock_timeout;
    logic [23:0] search_timeout;

    logic [2:0]  state;
    logic [3:0]  flags;
    logic [8:0]  calibrated_trim;

    logic        cal_start;
    logic        cal_abort;
    logic        cal_done;
    logic        cal_success;
    logic [8:0]  cal_trim;

    logic        search_start;
    logic        search_abort;
    logic        search_clear;
    logic [8:0]  search_centre;
    logic        search_done;
    logic        search_success;
    logic [2:0]  search_boost;
    logic [8:0]  search_trim;
    logic [2:0]  best_boost;
    logic [8:0]  best_trim;
    logic [79:0] spans;

    logic        checker_restart;
    logic        count_enable;
    logic        checker_locked;
    logic        checker_error;
    logic [15:0] error_count;
    logic [31:0] pattern;

    regs u_regs (
        .clk             (clk_word),
        .rst_n           (rst_word_n),
        .addr            (addr),
        .wdata           (wdata),
        .we              (we),
        .rdata           (rdata),
        .enable          (enable),
        .start           (start),
        .pattern         (pattern_select),
        .default_boost   (default_boost),
        .default_trim    (default_trim),
        .margin          (margin),
        .settle          (settle),
        .powerup         (powerup),
        .cal_timeout     (cal_timeout),
        .lock_timeout    (lock_timeout),
        .search_timeout  (search_timeout),
        .state           (state),
        .locked          (checker_locked),
        .ready           (ready),
        .flags           (flags),
        .boost           (boost),
        .trim            (trim),
        .calibrated_trim (calibrated_trim),
        .error_count     (error_count),
        .spans           (spans)
    );

    prbs7 u_prbs7 (
        .clk          (clk_word),
        .rst_n        (rst_word_n),
        .word         (received),
        .restart      (checker_restart),
        .count_enable (count_enable),
        .clear        (search_clear),
        .pattern      (pattern),
        .locked       (checker_locked),
        .error        (checker_error),
        .error_count  (error_count)
    );

    offset_cal u_offset_cal (
        .clk     (clk_word),
        .rst_n   (rst_word_n),
        .start   (cal_start),
        .abort   (cal_abort),
        .settle  (settle),
        .word    (received),
        .trim    (cal_trim),
        .done    (cal_done),
        .success (cal_success)
    );

    boost_search u_boost_search (
        .clk        (clk_word),
        .rst_n      (rst_word_n),
        .start      (search_start),
        .abort      (search_abort),
        .clear      (search_clear),
        .settle     (settle),
        .margin     (margin),
        .centre     (search_centre),
        .error      (checker_error),
        .boost      (search_boost),
        .trim       (search_trim),
        .done       (search_done),
        .success    (search_success),
        .best_boost (best_boost),
        .best_trim  (best_trim),
        .spans      (spans)
    );

    sequencer u_sequencer (
        .clk             (clk_word),
        .rst_n           (rst_word_n),
        .enable          (enable),
        .start           (start),
        .default_boost   (default_boost),
        .default_trim    (default_trim),
        .settle          (settle),
        .powerup         (powerup),
        .cal_timeout     (cal_timeout),
        .lock_timeout    (lock_timeout),
        .search_timeout  (search_timeout),
        .cal_start       (cal_start),
        .cal_abort       (cal_abort),
        .cal_done        (cal_done),
        .cal_success     (cal_success),
        .cal_trim        (cal_trim),
        .search_start    (search_start),
        .search_abort    (search_abort),
        .search_clear    (search_clear),
        .search_centre   (search_centre),
        .search_done     (search_done),
        .search_success  (search_success),
        .search_boost    (search_boost),
        .search_trim     (search_trim),
        .best_boost      (best_boost),
        .best_trim       (best_trim),
        .checker_restart (checker_restart),
        .count_enable    (count_enable),
        .checker_locked  (checker_locked),
        .checker_error   (checker_error),
        .boost           (boost),
        .trim            (trim),
        .calibrated_trim (calibrated_trim),
        .state           (state),
        .flags           (flags),
        .ready           (ready)
    );

    assign word = pattern_select ? pattern : received;

endmodule
