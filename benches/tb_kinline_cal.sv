`timescale 1ns/1ps
module tb_cal;
    logic clk = 0, rst_n, cmp, range_lo;
    logic [3:0] code;
    logic done, range_sel, sense_on;
    integer failures = 0, unknown = 0, cycles_max = 0;
    logic [3:0] target;
    logic latch_out;
    bit use_latch;
    logic random_cmp = 0;

    kinline_cal dut (.*);

    always #5 clk = ~clk;

    // latch model: evaluates on the rising edge
    always @(posedge clk) latch_out <= (code > target);
    always_comb cmp = use_latch ? latch_out : random_cmp;

    task check(input bit cond, input string what);
        if (!cond) begin failures++; $display("FAIL %0t %s code=%b done=%b", $time, what, code, done); end
    endtask

    task check_known(input string what);
        if ((^{code, done, range_sel, sense_on}) === 1'bx) begin
            unknown++;
            $display("UNKNOWN %0t %s %b %b %b %b", $time, what, code, done, range_sel, sense_on);
        end
    endtask

    initial begin
        integer t, n, expect_code;
        logic [3:0] trace [0:31];
        use_latch = 0;
        range_lo = 1;
        rst_n = 0;
        #1 check_known("reset before clock");
        check(code == 4'b1000 && !done && !range_sel && sense_on, "reset values");
        @(posedge clk); #1 check_known("reset with clock");

        for (t = 0; t < 16; t++) begin
            target = t;
            use_latch = 1;
            range_lo = t[0];
            // a reset after done wakes the sense path at once, before any clock edge
            rst_n = 0;
            #1 check(sense_on, "sense path woken by reset");
            @(negedge clk); @(negedge clk);
            check_known("in reset");
            check(code == 4'b1000 && !done && !range_sel && sense_on, "reset values");
            rst_n = 1;
            n = 0;
            while (!done && n < 40) begin
                @(posedge clk); #1 n++;
                check_known("searching");
                trace[n] = code;
                if (!done) check(!range_sel, "range held during calibration");
                check(sense_on == !done, "sense path awake exactly until done");
            end
            if (n > cycles_max) cycles_max = n;
            check(n == 28, $sformatf("done at edge %0d for target %0d", n, t));
            check(code == target, $sformatf("final code %b for target %0d", code, t));
            // code may only change at the decision edges
            expect_code = 4'b1000;
            trace[0] = 4'b1000;
            for (integer k = 1; k <= 28; k++) begin
                if (k % 7 != 0) check(trace[k] == trace[k - 1], $sformatf("code moved at edge %0d", k));
                else check(trace[k] != trace[k - 1] || k == 28, $sformatf("no decision at edge %0d", k));
            end
            check(trace[6] == 4'b1000, "bit 3 window");
            check(trace[7][3] == (4'b1000 <= target) && trace[7][2], "bit 3 decision");
            check(range_sel == range_lo, "range after done");

            // hold after done whatever cmp does
            use_latch = 0;
            repeat (10) begin
                random_cmp = $urandom_range(0, 1);
                @(posedge clk); #1 check(code == target && done && !sense_on, "hold after done");
            end
            range_lo = ~range_lo; #1 check(range_sel == range_lo, "range follows pin after done");
        end

        // reset in mid search restarts from 1000
        target = 4'd5; use_latch = 1;
        rst_n = 0; @(negedge clk); rst_n = 1;
        repeat (10) @(posedge clk);
        #2 rst_n = 0; #1 check(code == 4'b1000 && !done && !range_sel && sense_on, "reset mid search");
        check_known("reset mid search");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $display("cycles_max = %0d", cycles_max);
        $finish;
    end
endmodule
