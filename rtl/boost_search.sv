// ==============================================================================
// boost_search.sv  vertical margin scan over the CTLE codes
// ==============================================================================

module boost_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic        clear,
    input  logic [7:0]  settle,
    input  logic [7:0]  margin,
    input  logic [8:0]  centre,
    input  logic        error,
    output logic [2:0]  boost,
    output logic [8:0]  trim,
    output logic        done,
    output logic        success,
    output logic [2:0]  best_boost,
    output logic [8:0]  best_trim,
    output logic [79:0] spans
);

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] LOAD   = 3'd1;
    localparam logic [2:0] SETTLE = 3'd2;
    localparam logic [2:0] COUNT  = 3'd3;
    localparam logic [2:0] DECIDE = 3'd4;
    localparam logic [2:0] NEXT   = 3'd5;

    localparam logic [1:0] AT_CENTRE = 2'd0;
    localparam logic [1:0] UPWARDS   = 2'd1;
    localparam logic [1:0] DOWNWARDS = 2'd2;

    logic [2:0]  state;
    logic [1:0]  direction;
    logic [7:0]  wait_words;
    logic [6:0]  count;
    logic        failed;

    // The span is held as its two exclusive edges, with the lower one plus
    // one, so that an open lower edge (-1) stays unsigned.
    logic [9:0]  high;
    logic [9:0]  low_next;
    logic [9:0]  span;
    logic [9:0]  middle;
    logic [9:0]  kept_span;
    logic [10:0] needed;
    logic        wider;

    assign span   = high - low_next;
    assign middle = (low_next + high - 10'd1) >> 1;
    assign needed = {1'b0, kept_span} + {3'd0, margin};
    assign wider  = {1'b0, span} > needed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            direction  <= AT_CENTRE;
            wait_words <= 8'd0;
            count      <= 7'd0;
            failed     <= 1'b0;
            high       <= 10'd0;
            low_next   <= 10'd0;
            boost      <= 3'd0;
            trim       <= 9'd256;
            done       <= 1'b0;
            success    <= 1'b0;
            best_boost <= 3'd0;
            best_trim  <= 9'd256;
            kept_span  <= 10'd0;
            spans      <= '0;
        end else if (clear) begin
            state   <= IDLE;
            done    <= 1'b0;
            success <= 1'b0;
            spans   <= '0;
        end else if (abort) begin
            state <= IDLE;
            done  <= 1'b0;
        end else if (start) begin
            state   <= LOAD;
            boost   <= 3'd0;
            done    <= 1'b0;
            success <= 1'b0;
            spans   <= '0;
        end else begin
            done <= 1'b0;
            case (state)
                LOAD: begin
                    trim       <= centre;
                    direction  <= AT_CENTRE;
                    wait_words <= settle;
                    state      <= SETTLE;
                end
                SETTLE: begin
                    if (wait_words == 8'd0) begin
                        state  <= COUNT;
                        count  <= 7'd0;
                        failed <= 1'b0;
                    end else begin
                        wait_words <= wait_words - 8'd1;
                    end
                end
                COUNT: begin
                    failed <= failed | error;
                    count  <= count + 7'd1;
                    if (count == 7'd126)
                        state <= DECIDE;
                end
                DECIDE: begin
                    wait_words <= settle;
                    state      <= SETTLE;
                    case (direction)
                        AT_CENTRE: begin
                            if (failed) begin
                                high     <= {1'b0, centre};
                                low_next <= {1'b0, centre};
                                state    <= NEXT;
                            end else if (centre == 9'd511) begin
                                high      <= 10'd512;
                                trim      <= centre - 9'd1;
                                direction <= DOWNWARDS;
                            end else begin
                                trim      <= centre + 9'd1;
                                direction <= UPWARDS;
                            end
                        end
                        UPWARDS: begin
                            if (failed || trim == 9'd511) begin
                                high <= failed ? {1'b0, trim} : 10'd512;
                                if (centre == 9'd0) begin
                                    low_next <= 10'd0;
                                    state    <= NEXT;
                                end else begin
                                    trim      <= centre - 9'd1;
                                    direction <= DOWNWARDS;
                                end
                            end else begin
                                trim <= trim + 9'd1;
                            end
                        end
                        default: begin
                            if (failed || trim == 9'd0) begin
                                low_next <= failed ? {1'b0, trim} + 10'd1 : 10'd0;
                                state    <= NEXT;
                            end else begin
                                trim <= trim - 9'd1;
                            end
                        end
                    endcase
                end
                NEXT: begin
                    spans[boost*10 +: 10] <= span;

                    // Ties keep the lower boost: a higher code must be wider
                    // by more than the margin.
                    if (boost == 3'd0 || wider) begin
                        kept_span  <= span;
                        best_boost <= boost;
                        best_trim  <= middle[8:0];
                    end

                    if (boost == 3'd7) begin
                        state   <= IDLE;
                        done    <= 1'b1;
                        success <= wider ? span != 10'd0 : kept_span != 10'd0;
                    end else begin
                        boost <= boost + 3'd1;
                        state <= LOAD;
                    end
                end
                default: ;
            endcase
        end
    end

endmodule
