// ==============================================================================
// logic_tb.sv  self-checking testbench of the receive logic
// ==============================================================================

`timescale 1ps / 1ps

module logic_tb;

    localparam int HALF_PERIOD = 1600;      // clk_div at 312.5 MHz

    logic        clk_div = 1'b0;
    logic        rst_n;
    logic [7:0]  data;
    logic [5:0]  addr = 6'd0;
    logic [15:0] wdata = 16'd0;
    logic        we = 1'b0;
    logic [15:0] rdata;
    logic [2:0]  boost;
    logic [8:0]  trim;
    logic        clk_word;
    logic [31:0] word;
    logic        ready;
    int          loaded;

    int failures = 0;

    always #HALF_PERIOD clk_div = !clk_div;

    // Reset is asserted by an edge from x at time 0, as the flip-flops reset
    // on the falling edge of rst_n.
    initial rst_n = 1'b0;

    core dut (
        .clk_div  (clk_div),
        .rst_n    (rst_n),
        .data     (data),
        .addr     (addr),
        .wdata    (wdata),
        .we       (we),
        .rdata    (rdata),
        .boost    (boost),
        .trim     (trim),
        .clk_word (clk_word),
        .word     (word),
        .ready    (ready)
    );

    lane_standin lane (
        .clk_div (clk_div),
        .boost   (boost),
        .trim    (trim),
        .data    (data),
        .loaded  (loaded)
    );

    // ---------------------------------------------------------------------------
    // register map
    // ---------------------------------------------------------------------------

    localparam logic [5:0] CONTROL         = 6'h00;
    localparam logic [5:0] STATUS          = 6'h01;
    localparam logic [5:0] FLAGS           = 6'h10;
    localparam logic [5:0] BOOST           = 6'h11;
    localparam logic [5:0] TRIM            = 6'h12;
    localparam logic [5:0] CALIBRATED_TRIM = 6'h13;
    localparam logic [5:0] ERROR_COUNT     = 6'h14;
    localparam logic [5:0] SPAN_BASE       = 6'h18;

    // settings: name, low address, high address (0 for none), width, reset value
    string      setting_names [8];
    logic [5:0] setting_low   [8];
    logic [5:0] setting_high  [8];
    int         setting_width [8];
    int         setting_reset [8];

    task automatic setting(input int k, input string name, input logic [5:0] low,
                           input logic [5:0] high, input int width, input int reset);
        setting_names[k] = name;
        setting_low[k]   = low;
        setting_high[k]  = high;
        setting_width[k] = width;
        setting_reset[k] = reset;
    endtask

    initial begin
        setting(0, "default_code",   6'h02, 6'h00, 3,  5);
        setting(1, "default_trim",   6'h03, 6'h00, 9,  256);
        setting(2, "margin",         6'h04, 6'h00, 8,  4);
        setting(3, "settle",         6'h05, 6'h00, 8,  4);
        setting(4, "powerup",        6'h08, 6'h09, 24, 64);
        setting(5, "cal_timeout",    6'h0a, 6'h0b, 24, 4096);
        setting(6, "lock_timeout",   6'h0c, 6'h0d, 24, 1024);
        setting(7, "search_timeout", 6'h0e, 6'h0f, 24, 1048576);
    end

    // ---------------------------------------------------------------------------
    // bus and checks
    // ---------------------------------------------------------------------------

    task automatic write_reg(input logic [5:0] address, input logic [15:0] value);
        @(negedge clk_word);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        @(negedge clk_word);
        we = 1'b0;
    endtask

    task automatic read_reg(input logic [5:0] address, output logic [15:0] value);
        @(negedge clk_word);
        addr = address;
        we   = 1'b0;
        @(negedge clk_word);
        value = rdata;
    endtask

    task automatic write_setting(input int index, input int value);
        write_reg(setting_low[index], value[15:0]);
        if (setting_high[index] != 6'h00)
            write_reg(setting_high[index], {8'd0, value[23:16]});
    endtask

    task automatic read_setting(input int index, output int value);
        logic [15:0] low, high;
        read_reg(setting_low[index], low);
        high = 16'd0;
        if (setting_high[index] != 6'h00)
            read_reg(setting_high[index], high);
        value = {high, low};
    endtask

    task automatic check(input string name, input logic [63:0] got, input logic [63:0] expected);
        if (got !== expected) begin
            failures++;
            $display("mismatch %s: got %0d, expected %0d", name, got, expected);
        end
    endtask

    function automatic int expected_value(input string name);
        int value;
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "no +%s given", name);
        return value;
    endfunction

    function automatic int unknown_outputs();
        int count = 0;
        if ($isunknown(rdata))    count++;
        if ($isunknown(boost))    count++;
        if ($isunknown(trim))     count++;
        if ($isunknown(clk_word)) count++;
        if ($isunknown(word))     count++;
        if ($isunknown(ready))    count++;
        return count;
    endfunction

    // ---------------------------------------------------------------------------
    // sequence monitor
    // ---------------------------------------------------------------------------

    localparam logic [2:0] CAL    = 3'd2;
    localparam logic [2:0] SEARCH = 3'd4;

    int          calibrations = 0;
    int          searches = 0;
    longint      words = 0;
    logic [2:0]  last_state = 3'd0;
    logic [2:0]  tried [8];

    always @(posedge clk_word) begin
        words++;
        if (dut.u_sequencer.state != last_state) begin
            if (dut.u_sequencer.state == CAL) begin
                if (calibrations < 8)
                    tried[calibrations] = boost;
                calibrations++;
            end
            if (dut.u_sequencer.state == SEARCH) searches++;
            last_state = dut.u_sequencer.state;
        end
    end

    // ---------------------------------------------------------------------------
    // reset test and register read-back
    // ---------------------------------------------------------------------------

    task automatic reset_test();
        int unknown_during, unknown_after, value, pattern;
        logic [15:0] readback, original;
        logic [31:0] previous;

        repeat (4) @(posedge clk_div);
        #1;
        unknown_during = unknown_outputs();
        check("boost in reset", boost, setting_reset[0]);
        check("trim in reset", trim, setting_reset[1]);
        rst_n = 1'b1;
        repeat (40) @(posedge clk_div);
        #1;
        unknown_after = unknown_outputs();
        $display("reset_unknown_outputs = %0d", unknown_during > unknown_after ? unknown_during : unknown_after);

        // reset values
        for (int k = 0; k < 8; k++) begin
            read_setting(k, value);
            check({"reset value of ", setting_names[k]}, value, setting_reset[k]);
        end
        read_reg(CONTROL, readback);
        check("reset value of control", readback, 16'h0001);

        // read-back of every setting with two patterns
        for (int p = 0; p < 2; p++) begin
            for (int k = 0; k < 8; k++) begin
                pattern = (p == 0 ? 32'h00a5a5a5 : 32'h005a5a5a) & ((1 << setting_width[k]) - 1);
                write_setting(k, pattern);
                read_setting(k, value);
                check({"read-back of ", setting_names[k]}, value, pattern);
            end
        end
        for (int k = 0; k < 8; k++)
            write_setting(k, setting_reset[k]);

        // read-only registers ignore writes
        read_reg(CALIBRATED_TRIM, original);
        write_reg(CALIBRATED_TRIM, ~original);
        read_reg(CALIBRATED_TRIM, readback);
        check("write to the calibrated trim", readback, original);

        // disabled logic holds the default codes
        write_setting(0, 3);
        write_setting(1, 300);
        write_reg(CONTROL, 16'h0000);
        repeat (4) @(posedge clk_word);
        check("boost when disabled", boost, 3);
        check("trim when disabled", trim, 300);
        read_reg(STATUS, readback);
        check("state when disabled", readback[2:0], 0);

        // pattern generator on the word output
        write_reg(CONTROL, 16'h0004);
        @(posedge clk_word);
        #1 previous = word;
        for (int w = 0; w < 8; w++) begin
            @(posedge clk_word);
            #1;
            for (int k = 0; k < 32; k++) begin
                logic [38:0] bits;
                bits = {word, previous[31:25]};
                check("pattern bit", bits[k + 7], bits[k + 1] ^ bits[k]);
            end
            previous = word;
        end
        write_reg(CONTROL, 16'h0001);
    endtask


    // ---------------------------------------------------------------------------
    // training case
    // ---------------------------------------------------------------------------

    task automatic training_case();
        int value, limit, settle, expected_error, centre, tolerance;
        logic [15:0] flags, readback, locked_status;
        bit written = 0;

        repeat (4) @(posedge clk_div);
        rst_n = 1'b1;
        repeat (4) @(posedge clk_word);

        // settings, then a restart
        for (int k = 0; k < 8; k++) begin
            if ($value$plusargs({"set_", setting_names[k], "=%d"}, value)) begin
                write_setting(k, value);
                written = 1;
            end
        end
        if (written)
            write_reg(CONTROL, 16'h0003);

        // training, bounded in words
        limit = expected_value("max_words");
        words = 0;
        calibrations = 0;
        searches = 0;
        while (!ready && words < limit)
            @(posedge clk_word);
        if (!ready) begin
            $display("unfinished = 1");
            $display("failures = %0d", failures + 1);
            $fatal(1, "training did not finish within %0d words", limit);
        end
        $display("training_words = %0d", words);

        // run: settle, relock and at least 127 checked words
        read_setting(3, settle);
        repeat (settle + 400) @(posedge clk_word);

        read_reg(BOOST, readback);
        $display("boost_code = %0d", readback);
        check("boost port", boost, readback);
        check("boost_code", readback, expected_value("boost_code"));
        read_reg(TRIM, readback);
        $display("trim_code = %0d", readback);
        check("trim port", trim, readback);
        check("trim_code", readback, expected_value("trim_code"));
        read_reg(CALIBRATED_TRIM, readback);
        $display("calibrated_trim = %0d", readback);
        check("calibrated_trim", readback, expected_value("calibrated_trim"));

        read_reg(FLAGS, flags);
        $display("calibration_failed = %0d", flags[0]);
        $display("lock_failed = %0d", flags[1]);
        $display("search_failed = %0d", flags[2]);
        $display("data_error = %0d", flags[3]);
        check("calibration_failed", flags[0], expected_value("calibration_failed"));
        check("lock_failed", flags[1], expected_value("lock_failed"));
        check("search_failed", flags[2], expected_value("search_failed"));
        expected_error = expected_value("data_error");
        check("data_error", flags[3], expected_error);

        for (int c = 0; c < 8; c++) begin
            read_reg(SPAN_BASE + c, readback);
            $display("span%0d = %0d", c, readback);
            check($sformatf("span%0d", c), readback, expected_value($sformatf("span%0d", c)));
        end

        // sequence
        check("calibrations", calibrations, expected_value("lock_attempts"));
        check("searches", searches, expected_value("lock_code") >= 0 ? 1 : 0);
        read_setting(0, value);
        for (int k = 0; k < calibrations && k < 8; k++)
            check($sformatf("code of calibration %0d", k + 1), tried[k], (value + k) % 8);

        // checker in the run state
        read_reg(ERROR_COUNT, readback);
        read_reg(STATUS, locked_status);
        $display("error_count = %0d", readback);
        if (expected_error == 0) begin
            check("error count in run", readback, 0);
            check("checker locked in run", locked_status[3], 1);
        end else begin
            check("error count above zero", readback > 0, 1);
        end
        check("ready in status", locked_status[4], 1);

        // eye centre of the chosen code
        if ($value$plusargs("centre=%d", centre)) begin
            tolerance = expected_value("centre_tolerance");
            check("trim within tolerance of the eye centre",
                  trim + tolerance >= centre && trim <= centre + tolerance, 1);
        end
    endtask

    // ---------------------------------------------------------------------------
    // main
    // ---------------------------------------------------------------------------

    initial begin
        string mode;
        #1;
        if (loaded != 9 * 4064)
            $fatal(1, "the table holds %0d of %0d values", loaded, 9 * 4064);
        if (!$value$plusargs("mode=%s", mode))
            mode = "case";
        if (mode == "reset")
            reset_test();
        else
            training_case();
        $display("failures = %0d", failures);
        $display("finished = 1");
        $finish;
    end

endmodule
