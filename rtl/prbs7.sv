// ==============================================================================
// prbs7.sv  PRBS7 generator and checker, 32 bits a word
// ==============================================================================

module prbs7 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] word,
    input  logic        restart,
    input  logic        count_enable,
    input  logic        clear,
    output logic [31:0] pattern,
    output logic        locked,
    output logic        error,
    output logic [15:0] error_count
);

    localparam logic [1:0] SEED   = 2'd0;
    localparam logic [1:0] CHECK  = 2'd1;
    localparam logic [1:0] LOCKED = 2'd2;

    // generator
    logic [6:0]  generator;
    logic [38:0] generated;

    prbs7_step u_generator_step (
        .history (generator),
        .bits    (generated)
    );

    assign pattern = generated[38:7];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            generator <= 7'h7f;
        else
            generator <= generated[38:32];
    end

    // checker
    logic [1:0]  state;
    logic [6:0]  history;
    logic [6:0]  count;
    logic [38:0] predicted;
    logic        mismatch;
    logic        seed_zero;

    prbs7_step u_checker_step (
        .history (history),
        .bits    (predicted)
    );

    assign mismatch  = word != predicted[38:7];
    assign seed_zero = word[31:25] == 7'd0;
    assign locked    = state == LOCKED;

    // Seven zeros never occur in PRBS7, and a checker seeded with them would
    // lock on a dead lane, so such a word is refused and counted as an error.
    always_comb begin
        if (state == SEED)
            error = seed_zero;
        else
            error = mismatch;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= SEED;
            history <= 7'd0;
            count   <= 7'd0;
        end else if (restart) begin
            state <= SEED;
            count <= 7'd0;
        end else begin
            case (state)
                SEED: begin
                    if (!seed_zero) begin
                        history <= word[31:25];
                        state   <= CHECK;
                        count   <= 7'd0;
                    end
                end
                CHECK: begin
                    if (mismatch) begin
                        history <= word[31:25];
                        count   <= 7'd0;
                        if (seed_zero)
                            state <= SEED;
                    end else begin
                        history <= predicted[38:32];
                        count   <= count + 7'd1;
                        if (count == 7'd126)
                            state <= LOCKED;
                    end
                end
                default: history <= predicted[38:32];
            endcase
        end
    end

    // error counter, saturating
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            error_count <= 16'd0;
        else if (clear)
            error_count <= 16'd0;
        else if (count_enable && error && error_count != 16'hffff)
            error_count <= error_count + 16'd1;
    end

endmodule
