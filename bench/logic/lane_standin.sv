// ==============================================================================
// lane_standin.sv  lane decisions from a flip table
// ==============================================================================

module lane_standin #(
    parameter int BITS  = 4064,
    parameter int CODES = 8
) (
    input  logic       clk_div,
    input  logic [2:0] boost,
    input  logic [8:0] trim,
    output logic [7:0] data,
    output int         loaded
);

    localparam int ROWS = BITS / 8;

    logic [9:0]  table_values [0:(CODES+1)*BITS-1];
    logic [79:0] rows [0:CODES*ROWS-1];
    logic [79:0] row;
    logic [9:0]  level;
    int          position;

    // table, eight flip codes a row, and the starting row
    initial begin
        string path;
        loaded = 0;
        for (int k = 0; k < (CODES + 1) * BITS; k++)
            table_values[k] = 10'bx;
        if (!$value$plusargs("table=%s", path))
            $fatal(1, "no +table given");
        $readmemh(path, table_values);
        for (int k = 0; k < (CODES + 1) * BITS; k++)
            if (!$isunknown(table_values[k]))
                loaded++;
        for (int r = 0; r < CODES * ROWS; r++)
            for (int i = 0; i < 8; i++)
                rows[r][10*i +: 10] = table_values[8*r + i];
        if (!$value$plusargs("phase=%d", position))
            position = 0;
        if (position % 8 != 0 || position < 0 || position >= BITS)
            $fatal(1, "+phase must be a multiple of 8 below %0d", BITS);
        position = position / 8;
    end

    // bit n is 1 when trim >= flip[boost][n]
    always @(posedge clk_div) begin
        row   = rows[boost * ROWS + position];
        level = {1'b0, trim};
        data <= {level >= row[79:70], level >= row[69:60], level >= row[59:50], level >= row[49:40],
                 level >= row[39:30], level >= row[29:20], level >= row[19:10], level >= row[9:0]};
        position <= position == ROWS - 1 ? 0 : position + 1;
    end

endmodule
