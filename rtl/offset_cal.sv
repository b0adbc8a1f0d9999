// ==============================================================================
// offset_cal.sv  binary search of the offset trim
// ==============================================================================

module offset_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [7:0]  settle,
    input  logic [31:0] word,
    output logic [8:0]  trim,
    output logic        done,
    output logic        success
);

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] COUNT  = 2'd2;
    localparam logic [1:0] DECIDE = 2'd3;

    logic [1:0]  state;
    logic [7:0]  wait_words;
    logic [6:0]  count;
    logic [11:0] ones;
    logic [7:0]  step;
    logic [5:0]  word_ones;

    // deviation from 32 excess ones: (ones - zeros) - 32 = 2 * ones - 4096
    logic signed [13:0] deviation;
    logic               accepted;

    assign word_ones = 6'($countones(word));

    assign deviation = $signed({1'b0, ones, 1'b0}) - 14'sd4096;
    assign accepted  = deviation >= -14'sd8 && deviation <= 14'sd8;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            wait_words <= 8'd0;
            count      <= 7'd0;
            ones       <= 12'd0;
            step       <= 8'd0;
            trim       <= 9'd256;
            done       <= 1'b0;
            success    <= 1'b0;
        end else if (abort) begin
            state <= IDLE;
            done  <= 1'b0;
        end else if (start) begin
            state      <= SETTLE;
            wait_words <= settle;
            trim       <= 9'd256;
            step       <= 8'd128;
            done       <= 1'b0;
            success    <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                SETTLE: begin
                    if (wait_words == 8'd0) begin
                        state <= COUNT;
                        count <= 7'd0;
                        ones  <= 12'd0;
                    end else begin
                        wait_words <= wait_words - 8'd1;
                    end
                end
                COUNT: begin
                    ones  <= ones + {6'd0, word_ones};
                    count <= count + 7'd1;
                    if (count == 7'd126)
                        state <= DECIDE;
                end
                DECIDE: begin
                    if (accepted || step == 8'd0) begin
                        state   <= IDLE;
                        done    <= 1'b1;
                        success <= accepted;
                    end else begin
                        if (deviation > 0)
                            trim <= trim - {1'b0, step};
                        else
                            trim <= trim + {1'b0, step};
                        step       <= step >> 1;
                        wait_words <= settle;
                        state      <= SETTLE;
                    end
                end
                default: ;
            endcase
        end
    end

endmodule
