// Trim search reset testbench
`timescale 1ns / 1ns

module trim_search_reset_tb;

    localparam int HALF_PERIOD = 50;
    localparam int DONE_EDGE = 10;

    // Leave these without initial values: rst_n must fall from X at time
    // zero. A variable declared as 0 gives no edge, and the search would then
    // stay unknown until a clock edge.
    logic       trim_clk;
    logic       rst_n;
    logic       decision;
    logic       cal_sel;
    logic [7:0] code;
    logic       done;

    trim_search dut (
        .trim_clk(trim_clk),
        .rst_n(rst_n),
        .decision(decision),
        .cal_sel(cal_sel),
        .code(code),
        .done(done)
    );

    int unknown_outputs = 0;
    int failures = 0;

    // Count unknown output bits
    function automatic int unknown_bits();
        logic [9:0] outputs;
        int count;
        outputs = {code, cal_sel, done};
        count = 0;
        for (int index = 0; index < 10; index++)
            if ($isunknown(outputs[index]))
                count++;
        return count;
    endfunction

    // Check the outputs against their reset values
    function automatic void check_reset(input string what);
        int unknown;
        unknown = unknown_bits();
        unknown_outputs += unknown;
        if (unknown > 0) begin
            $display("FAIL %s: %0d outputs unknown (code %h, cal_sel %b, done %b)", what, unknown, code, cal_sel, done);
        end else if (code !== 8'h80 || cal_sel !== 1'b1 || done !== 1'b0) begin
            failures++;
            $display("FAIL %s: code %h, cal_sel %b, done %b against 80, 1, 0", what, code, cal_sel, done);
        end else begin
            $display("%s: reset values", what);
        end
    endfunction

    // Give each cycle a falling then a rising clock edge
    task automatic clock_cycles(input int cycles);
        repeat (cycles) begin
            #HALF_PERIOD trim_clk = 1'b0;
            #HALF_PERIOD trim_clk = 1'b1;
        end
    endtask

    // Run a search to its end and check that it finishes on time
    task automatic finish_search(input string what, input logic [7:0] expected);
        int unknown;
        clock_cycles(DONE_EDGE - 1);
        unknown = unknown_bits();
        unknown_outputs += unknown;
        if (unknown > 0 || cal_sel !== 1'b1 || done !== 1'b0) begin
            failures += (unknown == 0);
            $display("FAIL %s: search ended early (code %h, cal_sel %b, done %b)", what, code, cal_sel, done);
        end

        clock_cycles(1);
        unknown = unknown_bits();
        unknown_outputs += unknown;
        if (unknown > 0 || code !== expected || cal_sel !== 1'b0 || done !== 1'b1) begin
            failures += (unknown == 0);
            $display("FAIL %s: code %h, cal_sel %b, done %b against %h, 0, 1", what, code, cal_sel, done, expected);
        end else begin
            $display("%s: done at code %h", what, code);
        end
    endtask

    initial begin
        // Assert reset from time zero with the clock still
        trim_clk = 1'b1;
        rst_n = 1'b0;
        decision = 1'b0;
        #20 check_reset("reset from time zero");
        #20 rst_n = 1'b1;
        #20 check_reset("released, clock still");
        finish_search("search after time zero", 8'h00);

        // Reset a finished search with the clock still high
        #20 rst_n = 1'b0;
        #20 check_reset("rst_n falling, clock high");
        #20 rst_n = 1'b1;
        #20 check_reset("released, clock high");
        decision = 1'b1;
        finish_search("search after clock-high reset", 8'hff);

        // Reset a finished search with the clock still low
        #20 trim_clk = 1'b0;
        #20 rst_n = 1'b0;
        #20 check_reset("rst_n falling, clock low");
        #20 rst_n = 1'b1;
        #20 trim_clk = 1'b1;
        #20 check_reset("released, clock low");
        finish_search("search after clock-low reset", 8'hff);

        // Reset in the middle of a running search
        #20 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        decision = 1'b0;
        clock_cycles(4);
        #20 rst_n = 1'b0;
        #20 check_reset("rst_n falling mid-search");
        #20 rst_n = 1'b1;
        #20 check_reset("released mid-search");
        finish_search("search after mid-search reset", 8'h00);

        // Hold reset across clock edges
        #20 rst_n = 1'b0;
        clock_cycles(3);
        #20 check_reset("reset held over three clocks");
        #20 rst_n = 1'b1;
        finish_search("search after held reset", 8'h00);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
