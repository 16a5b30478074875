// Trim search testbench
`timescale 1ns / 1ns

module trim_search_tb;

    localparam int HALF_PERIOD = 50;
    localparam int DONE_EDGE = 10;
    localparam int LAST_EDGE = 13;
    localparam int SHOWN = 20;

    logic       trim_clk = 1'b1;
    logic       rst_n = 1'b1;
    logic       decision = 1'b0;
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

    int failures = 0;
    int done_rises = 0;
    string group = "";
    string label = "";

    // Run the trim clock at 10 MHz
    always #HALF_PERIOD trim_clk = ~trim_clk;

    // Count rises of done
    always @(posedge done) done_rises++;

    // Count a failed check and show the first few
    function automatic void check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL %s %s: %s (code %h, cal_sel %b, done %b, %0t ns)",
                         group, label, what, code, cal_sel, done, $time);
            if (failures == SHOWN)
                $display("further failures are counted but not shown");
        end
    endfunction

    task automatic run_case(input logic [255:0] answers, input int expected);
        // Pulse reset in the high phase, clear of the falling edges
        @(posedge trim_clk);
        #10 rst_n = 1'b0;
        #10 check(code === 8'h80 && cal_sel === 1'b1 && done === 1'b0, "reset values");
        rst_n = 1'b1;
        done_rises = 0;

        // Answer each step half a period ahead of the edge that reads it
        decision = answers[code];
        for (int edge_count = 1; edge_count <= LAST_EDGE; edge_count++) begin
            @(negedge trim_clk);
            #1;
            if (edge_count < DONE_EDGE) begin
                check(cal_sel === 1'b1 && done === 1'b0, $sformatf("flags after falling edge %0d", edge_count));
                check(!$isunknown(code), $sformatf("code unknown after falling edge %0d", edge_count));
            end else begin
                check(cal_sel === 1'b0 && done === 1'b1, $sformatf("flags after falling edge %0d", edge_count));
                check(code === expected[7:0],
                      $sformatf("code after falling edge %0d, model %0d", edge_count, expected));
            end
            @(posedge trim_clk);
            decision = answers[code];
        end
        check(done_rises == 1, $sformatf("done rose %0d times", done_rises));
    endtask

    initial begin
        string path;
        string case_group;
        int file;
        int count;
        int expected;
        int group_cases;
        int group_failures;
        logic [255:0] answers;

        // Open the model's cases
        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "no case file given (+cases=FILE)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open the case file %s", path);
        if ($fscanf(file, "%d", count) != 1 || count < 1)
            $fatal(1, "no case count at the top of %s", path);
        $display("%0d cases from %s", count, path);

        // Run every case, reporting each group as it ends
        group_cases = 0;
        group_failures = 0;
        for (int index = 0; index < count; index++) begin
            if ($fscanf(file, "%s %s %d %h", case_group, label, expected, answers) != 4) begin
                failures++;
                $display("FAIL case file ends after %0d of %0d cases", index, count);
                break;
            end
            if (case_group != group) begin
                if (group_cases > 0)
                    $display("%s: %0d cases, %0d failures", group, group_cases, failures - group_failures);
                group = case_group;
                group_cases = 0;
                group_failures = failures;
            end
            run_case(answers, expected);
            group_cases++;
        end
        if (group_cases > 0)
            $display("%s: %0d cases, %0d failures", group, group_cases, failures - group_failures);
        $fclose(file);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
