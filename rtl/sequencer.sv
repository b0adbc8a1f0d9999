// ==============================================================================
// sequencer.sv  bring-up sequence, time-outs and fallbacks
// ==============================================================================

module sequencer (
    input  logic        clk,
    input  logic        rst_n,

    // settings
    input  logic        enable,
    input  logic        start,
    input  logic [2:0]  default_boost,
    input  logic [8:0]  default_trim,
    input  logic [7:0]  settle,
    input  logic [23:0] powerup,
    input  logic [23:0] cal_timeout,
    input  logic [23:0] lock_timeout,
    input  logic [23:0] search_timeout,

    // offset calibration
    output logic        cal_start,
    output logic        cal_abort,
    input  logic        cal_done,
    input  logic        cal_success,
    input  logic [8:0]  cal_trim,

    // boost search
    output logic        search_start,
    output logic        search_abort,
    output logic        search_clear,
    output logic [8:0]  search_centre,
    input  logic        search_done,
    input  logic        search_success,
    input  logic [2:0]  search_boost,
    input  logic [8:0]  search_trim,
    input  logic [2:0]  best_boost,
    input  logic [8:0]  best_trim,

    // checker
    output logic        checker_restart,
    output logic        count_enable,
    input  logic        checker_locked,
    input  logic        checker_error,

    // lane codes and status
    output logic [2:0]  boost,
    output logic [8:0]  trim,
    output logic [8:0]  calibrated_trim,
    output logic [2:0]  state,
    output logic [3:0]  flags,
    output logic        ready
);

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] POWERUP = 3'd1;
    localparam logic [2:0] CAL     = 3'd2;
    localparam logic [2:0] LOCK    = 3'd3;
    localparam logic [2:0] SEARCH  = 3'd4;
    localparam logic [2:0] RUN     = 3'd5;

    logic [23:0] timer;
    logic [7:0]  wait_words;
    logic        restarted;
    logic [2:0]  tries;
    logic [2:0]  code;
    logic [8:0]  held_trim;
    logic        restart;
    logic        cal_expired;
    logic        lock_expired;
    logic        search_expired;

    assign restart        = start || (state == IDLE && enable);
    assign cal_expired    = state == CAL && !cal_done && timer >= cal_timeout;
    assign lock_expired   = state == LOCK && !(restarted && checker_locked) && timer >= lock_timeout;
    assign search_expired = state == SEARCH && !search_done && timer >= search_timeout;

    assign cal_abort       = cal_expired || restart || !enable;
    assign search_abort    = search_expired || !enable;
    assign search_clear    = restart;
    assign search_centre   = held_trim;
    assign checker_restart = (state == LOCK || state == RUN) && wait_words == 8'd0 && !restarted;
    assign ready           = state == RUN;

    // lane codes
    always_comb begin
        case (state)
            CAL:     begin boost = code;         trim = cal_trim;    end
            SEARCH:  begin boost = search_boost; trim = search_trim; end
            default: begin boost = code;         trim = held_trim;   end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            timer           <= 24'd0;
            wait_words      <= 8'd0;
            restarted       <= 1'b0;
            tries           <= 3'd0;
            code            <= 3'd5;
            held_trim       <= 9'd256;
            calibrated_trim <= 9'd256;
            flags           <= 4'd0;
            cal_start       <= 1'b0;
            search_start    <= 1'b0;
            count_enable    <= 1'b0;
        end else if (!enable) begin
            state        <= IDLE;
            code         <= default_boost;
            held_trim    <= default_trim;
            cal_start    <= 1'b0;
            search_start <= 1'b0;
            count_enable <= 1'b0;
        end else if (restart) begin
            state           <= POWERUP;
            timer           <= 24'd0;
            restarted       <= 1'b0;
            tries           <= 3'd0;
            code            <= default_boost;
            held_trim       <= default_trim;
            calibrated_trim <= default_trim;
            flags           <= 4'd0;
            cal_start       <= 1'b0;
            search_start    <= 1'b0;
            count_enable    <= 1'b0;
        end else begin
            cal_start    <= 1'b0;
            search_start <= 1'b0;
            if (state != RUN)
                timer <= timer + 24'd1;

            case (state)
                POWERUP: begin
                    if (timer >= powerup) begin
                        state     <= CAL;
                        timer     <= 24'd0;
                        cal_start <= 1'b1;
                    end
                end

                CAL: begin
                    if (cal_done || cal_expired) begin
                        if (cal_done && cal_success) begin
                            held_trim       <= cal_trim;
                            calibrated_trim <= cal_trim;
                        end else begin
                            flags[0]  <= 1'b1;
                            held_trim <= default_trim;
                        end
                        state      <= LOCK;
                        timer      <= 24'd0;
                        wait_words <= settle;
                        restarted  <= 1'b0;
                    end
                end

                LOCK: begin
                    if (wait_words != 8'd0)
                        wait_words <= wait_words - 8'd1;
                    else
                        restarted <= 1'b1;

                    if (restarted && checker_locked) begin
                        state        <= SEARCH;
                        timer        <= 24'd0;
                        search_start <= 1'b1;
                    end else if (lock_expired) begin
                        timer <= 24'd0;
                        if (tries == 3'd7) begin
                            // every code has failed to lock
                            flags[1]   <= 1'b1;
                            held_trim  <= calibrated_trim;
                            code       <= default_boost;
                            state      <= RUN;
                            wait_words <= settle;
                            restarted  <= 1'b0;
                        end else begin
                            tries     <= tries + 3'd1;
                            code      <= code + 3'd1;
                            state     <= CAL;
                            cal_start <= 1'b1;
                        end
                    end
                end

                SEARCH: begin
                    if (search_done || search_expired) begin
                        if (search_done && search_success) begin
                            code      <= best_boost;
                            held_trim <= best_trim;
                        end else begin
                            flags[2]  <= 1'b1;
                            code      <= default_boost;
                            held_trim <= calibrated_trim;
                        end
                        state      <= RUN;
                        wait_words <= settle;
                        restarted  <= 1'b0;
                    end
                end

                RUN: begin
                    if (wait_words != 8'd0) begin
                        wait_words <= wait_words - 8'd1;
                    end else if (!restarted) begin
                        restarted    <= 1'b1;
                        count_enable <= 1'b1;
                    end
                    if (count_enable && checker_error)
                        flags[3] <= 1'b1;
                end

                default: ;
            endcase
        end
    end

endmodule
