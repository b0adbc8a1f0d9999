// ==============================================================================
// gearbox.sv  8:32 gearbox and word clock divider
// ==============================================================================

module gearbox (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic [7:0]  data,
    output logic        clk_word,
    output logic [31:0] word
);

    logic [1:0]  phase;
    logic [23:0] earlier;

    // The word is loaded two clk_div cycles before clk_word rises and held
    // two cycles after it, so the word clock samples it mid-window.
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= 2'd0;
            earlier <= '0;
            word    <= '0;
        end else begin
            phase   <= phase + 2'd1;
            earlier <= {data, earlier[23:8]};
            if (phase == 2'd3)
                word <= {data, earlier};
        end
    end

    assign clk_word = phase[1];

endmodule
