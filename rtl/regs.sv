// ==============================================================================
// regs.sv  register block on the word-clock bus
// ==============================================================================

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // control and settings
    output logic        enable,
    output logic        start,
    output logic        pattern,
    output logic [2:0]  default_boost,
    output logic [8:0]  default_trim,
    output logic [7:0]  margin,
    output logic [7:0]  settle,
    output logic [23:0] powerup,
    output logic [23:0] cal_timeout,
    output logic [23:0] lock_timeout,
    output logic [23:0] search_timeout,

    // status and results
    input  logic [2:0]  state,
    input  logic        locked,
    input  logic        ready,
    input  logic [3:0]  flags,
    input  logic [2:0]  boost,
    input  logic [8:0]  trim,
    input  logic [8:0]  calibrated_trim,
    input  logic [15:0] error_count,
    input  logic [79:0] spans
);

    // ---------------------------------------------------------------------------
    // register map
    // ---------------------------------------------------------------------------

    localparam logic [5:0] CONTROL         = 6'h00;
    localparam logic [5:0] STATUS          = 6'h01;
    localparam logic [5:0] DEFAULT_BOOST   = 6'h02;
    localparam logic [5:0] DEFAULT_TRIM    = 6'h03;
    localparam logic [5:0] MARGIN          = 6'h04;
    localparam logic [5:0] SETTLE          = 6'h05;
    localparam logic [5:0] POWERUP_LOW     = 6'h08;
    localparam logic [5:0] POWERUP_HIGH    = 6'h09;
    localparam logic [5:0] CAL_LOW         = 6'h0a;
    localparam logic [5:0] CAL_HIGH        = 6'h0b;
    localparam logic [5:0] LOCK_LOW        = 6'h0c;
    localparam logic [5:0] LOCK_HIGH       = 6'h0d;
    localparam logic [5:0] SEARCH_LOW      = 6'h0e;
    localparam logic [5:0] SEARCH_HIGH     = 6'h0f;
    localparam logic [5:0] FLAGS           = 6'h10;
    localparam logic [5:0] BOOST           = 6'h11;
    localparam logic [5:0] TRIM            = 6'h12;
    localparam logic [5:0] CALIBRATED_TRIM = 6'h13;
    localparam logic [5:0] ERROR_COUNT     = 6'h14;
    localparam logic [5:0] SPAN_BASE       = 6'h18;

    // ---------------------------------------------------------------------------
    // writes
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable         <= 1'b1;
            start          <= 1'b0;
            pattern        <= 1'b0;
            default_boost  <= 3'd5;
            default_trim   <= 9'd256;
            margin         <= 8'd4;
            settle         <= 8'd4;
            powerup        <= 24'd64;
            cal_timeout    <= 24'd4096;
            lock_timeout   <= 24'd1024;
            search_timeout <= 24'h100000;
        end else begin
            start <= we && addr == CONTROL && wdata[1];
            if (we) begin
                case (addr)
                    CONTROL: begin
                        enable  <= wdata[0];
                        pattern <= wdata[2];
                    end
                    DEFAULT_BOOST: default_boost         <= wdata[2:0];
                    DEFAULT_TRIM:  default_trim          <= wdata[8:0];
                    MARGIN:        margin                <= wdata[7:0];
                    SETTLE:        settle                <= wdata[7:0];
                    POWERUP_LOW:   powerup[15:0]         <= wdata;
                    POWERUP_HIGH:  powerup[23:16]        <= wdata[7:0];
                    CAL_LOW:       cal_timeout[15:0]     <= wdata;
                    CAL_HIGH:      cal_timeout[23:16]    <= wdata[7:0];
                    LOCK_LOW:      lock_timeout[15:0]    <= wdata;
                    LOCK_HIGH:     lock_timeout[23:16]   <= wdata[7:0];
                    SEARCH_LOW:    search_timeout[15:0]  <= wdata;
                    SEARCH_HIGH:   search_timeout[23:16] <= wdata[7:0];
                    default: ;
                endcase
            end
        end
    end

    // ---------------------------------------------------------------------------
    // reads, one word after the address
    // ---------------------------------------------------------------------------

    logic [15:0] value;

    always @* begin
        value = 16'd0;
        case (addr)
            CONTROL:         value = {13'd0, pattern, 1'b0, enable};
            STATUS:          value = {11'd0, ready, locked, state};
            DEFAULT_BOOST:   value = {13'd0, default_boost};
            DEFAULT_TRIM:    value = {7'd0, default_trim};
            MARGIN:          value = {8'd0, margin};
            SETTLE:          value = {8'd0, settle};
            POWERUP_LOW:     value = powerup[15:0];
            POWERUP_HIGH:    value = {8'd0, powerup[23:16]};
            CAL_LOW:         value = cal_timeout[15:0];
            CAL_HIGH:        value = {8'd0, cal_timeout[23:16]};
            LOCK_LOW:        value = lock_timeout[15:0];
            LOCK_HIGH:       value = {8'd0, lock_timeout[23:16]};
            SEARCH_LOW:      value = search_timeout[15:0];
            SEARCH_HIGH:     value = {8'd0, search_timeout[23:16]};
            FLAGS:           value = {12'd0, flags};
            BOOST:           value = {13'd0, boost};
            TRIM:            value = {7'd0, trim};
            CALIBRATED_TRIM: value = {7'd0, calibrated_trim};
            ERROR_COUNT:     value = error_count;
            default: begin
                if (addr[5:3] == SPAN_BASE[5:3])
                    value = {6'd0, spans[addr[2:0]*10 +: 10]};
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rdata <= 16'd0;
        else
            rdata <= value;
    end

endmodule
