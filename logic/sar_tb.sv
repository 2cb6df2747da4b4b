// Trim search testbench

`timescale 1ns / 1ps

module sar_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal_en;
    logic       comp;
    logic       comp_model;
    logic       comp_forced = 1'b0;
    logic [5:0] code;
    logic       cal_done;

    real threshold;
    int  failures = 0;
    int  unknown_outputs = 0;
    bit  watch_unknown = 1'b0;

    sar dut (.*);

    always #500 clk = ~clk;

    // model the trimmed current settling 300 ns after each code change
    always @(code or threshold) comp_model <= #300 (real'(code) < threshold);
    assign comp = comp_forced ? 1'bx : comp_model;

    // count unknown outputs once reset has been applied
    // A reduction XOR is used because this Icarus returns 1 from $isunknown on a concatenation.
    always @(posedge clk or negedge clk)
        if (watch_unknown && (^{code, cal_done} === 1'bx)) unknown_outputs++;

    task automatic calibrate(input real target, output int result, output int cycles);
        int edges;
        threshold = target;
        @(negedge clk) cal_en = 1'b1;
        edges = 0;
        do begin
            @(posedge clk);
            #1 edges++;
        end while (!cal_done && edges < 20);
        cycles = edges;
        result = code;
        @(negedge clk) cal_en = 1'b0;
    endtask

    initial begin
        int result, cycles, expected;
        real target;

        // check outputs during and right after an asynchronous reset
        rst_n = 1'b1;
        cal_en = 1'b0;
        threshold = 32.5;
        #10 rst_n = 1'b0;
        #1 if ((^{code, cal_done} === 1'bx) || code != 6'd32 || cal_done) begin
            $display("FAIL reset: code=%b cal_done=%b at %t", code, cal_done, $time);
            failures++;
        end
        watch_unknown = 1'b1;
        #2000 rst_n = 1'b1;
        #2000;

        // sweep every target code with four threshold fractions
        for (int t = 0; t < 64; t++) begin
            for (int f = 0; f < 4; f++) begin
                target = t + (f == 0 ? 0.0 : f == 1 ? 0.02 : f == 2 ? 0.5 : 0.98);
                calibrate(target, result, cycles);
                expected = $ceil(target) - 1;
                if (expected < 0) expected = 0;
                if (result != expected || !(result == t || result == t - 1 || (t == 0 && result == 0))) begin
                    $display("FAIL target %0.2f: code %0d, expected %0d", target, result, expected);
                    failures++;
                end
                if (cycles != 8) begin
                    $display("FAIL target %0.2f: cal_done after %0d cycles", target, cycles);
                    failures++;
                end
            end
        end
        $display("swept 256 targets");

        // hold cal_en high and check that no second search starts
        threshold = 10.5;
        @(negedge clk) cal_en = 1'b1;
        repeat (12) @(posedge clk);
        #1 if (code != 6'd10 || !cal_done) begin
            $display("FAIL held enable: code %0d cal_done %b", code, cal_done);
            failures++;
        end
        threshold = 40.5;
        repeat (12) @(posedge clk);
        #1 if (code != 6'd10) begin
            $display("FAIL held enable restarted the search: code %0d", code);
            failures++;
        end
        @(negedge clk) cal_en = 1'b0;
        $display("checked a held enable");

        // reset in the middle of a search
        threshold = 50.5;
        @(negedge clk) cal_en = 1'b1;
        repeat (3) @(posedge clk);
        #100 rst_n = 1'b0;
        #1 if (code != 6'd32 || cal_done) begin
            $display("FAIL reset mid-search: code %0d cal_done %b", code, cal_done);
            failures++;
        end
        @(negedge clk) cal_en = 1'b0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        calibrate(50.5, result, cycles);
        if (result != 50 || cycles != 8) begin
            $display("FAIL search after reset: code %0d in %0d cycles", result, cycles);
            failures++;
        end
        $display("checked a reset during a search");

        // feed an unknown comparator output while idle
        comp_forced = 1'b1;
        threshold = 1.0e9;
        repeat (4) @(posedge clk);
        #1 if ((^{code, cal_done} === 1'bx)) begin
            $display("FAIL idle unknown comp reached the outputs");
            failures++;
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
