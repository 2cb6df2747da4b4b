// Trim search testbench

`timescale 1ns / 1ps

module sar_tb;

    localparam real PERIOD = 1000.0;
    localparam real FIRST_EDGE = 500.0;
    localparam int  CYCLE_LIMIT = 12;
    localparam real SETTLE_LIMIT = 0.25;
    localparam int  GRID_CASES = 256;
    localparam int  RANDOM_CASES = 64;
    localparam int  ORDERS = 11;

    // Sweep the bank past both ends of the trim range (0.77 to 1.48), then draw it as the bank
    // mismatch does (10 % an instance over 32 and 32 instances). The offset adds 0.57 mV from the
    // input pair and 0.2 mV from the second stage in quadrature.
    localparam real MISMATCH_LOW = 0.72;
    localparam real MISMATCH_HIGH = 1.54;
    localparam real MISMATCH_SIGMA = 0.025;
    localparam real OFFSET_SIGMA = 0.6e-3;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal_en;
    logic       comp;
    logic       comp_model;
    logic       comp_forced = 1'b0;
    logic [5:0] code;
    logic       cal_done;

    real mismatch = 1.0;
    real offset = 0.0;
    real ramp_start = 0.0;
    real ramp_time = 1000.0;
    real bank_current;
    real sense;
    real reference;
    real settle_lsb;

    int    failures = 0;
    int    unknown_outputs = 0;
    int    cycles_max = 0;
    bit    watch_unknown = 1'b0;
    int    seed = 5;
    string label = "start";

    // search record
    real enable_time = 0.0;
    real release_time = 0.0;
    real origin = 0.0;
    real first_decision = -1.0;
    real done_time = 0.0;
    real settle_worst = 0.0;
    real settle_search = 0.0;
    real last_settle = 0.0;
    int  decisions = 0;
    int  beside_ideal = 0;
    int  searches = 0;
    int  last_cycles = 0;

    sar dut (.*);

    trim_path #(.SEED(17)) model (
        .code        (code),
        .cal_done    (cal_done),
        .mismatch    (mismatch),
        .offset      (offset),
        .ramp_start  (ramp_start),
        .ramp_time   (ramp_time),
        .bank_current(bank_current),
        .sense       (sense),
        .reference   (reference),
        .settle_lsb  (settle_lsb),
        .comp        (comp_model)
    );

    assign comp = comp_forced ? 1'bx : comp_model;

    always #(PERIOD / 2) clk = ~clk;

    // count unknown outputs once reset has been applied
    // A reduction XOR is used because this Icarus returns 1 from $isunknown on a concatenation.
    always @(posedge clk or negedge clk)
        if (watch_unknown && (^{code, cal_done} === 1'bx)) unknown_outputs++;

    function automatic int lowest_bit(input logic [5:0] value);
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (value[bit_index]) return bit_index;
        return -1;
    endfunction

    function automatic real later(input real first, input real second);
        return first > second ? first : second;
    endfunction

    // count edges after one time, up to and including another, as the trim bench does
    function automatic int edges_between(input real start_time, input real end_time);
        return $rtoi($floor((end_time - FIRST_EDGE) / PERIOD) - $floor((start_time - FIRST_EDGE) / PERIOD));
    endfunction

    // Find the code of an ideal search on the settled model, which is the largest code whose settled
    // comparator input exceeds the margin (bank current below the threshold), or 0 when there is none.
    function automatic logic [5:0] ideal_code(input real margin);
        for (int trial = 63; trial > 0; trial--)
            if (model.settled_input_lsb(trial) > margin) return trial;
        return 6'd0;
    endfunction

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    task automatic fail(input string message);
        $display("FAIL %s: %s at %0.3f us", label, message, $realtime / 1000.0);
        failures++;
    endtask

    task automatic check_reset(input string where);
        if ((^{code, cal_done} === 1'bx) || code != 6'd32 || cal_done)
            fail($sformatf("%s left code %b and cal_done %b", where, code, cal_done));
    endtask

    // note the enable rise and the reset release that a search counts from
    always @(posedge cal_en) enable_time = $realtime;
    always @(posedge rst_n) release_time = $realtime;

    // drop the search under way on a reset
    always @(negedge rst_n) begin
        decisions = 0;
        settle_search = 0.0;
        first_decision = -1.0;
    end

    // Judge each edge after the outputs have moved. A decision is an edge that moves the trial down
    // one bit, or the edge at which CAL_DONE rises after the last bit.
    always @(posedge clk) begin : judge
        logic [5:0] code_before;
        logic       done_before;
        real        settle_before;
        real        edge_time;

        edge_time = $realtime;
        code_before = code;
        done_before = cal_done;
        settle_before = settle_lsb;
        #1;
        if (rst_n === 1'b1) begin
            if (lowest_bit(code) == lowest_bit(code_before) - 1 || (cal_done && !done_before)) begin
                if (decisions == 0) begin
                    first_decision = edge_time;
                    if (edge_time - model.wake_start < 2.0 * PERIOD - 1.0)
                        fail($sformatf("first bit decided %0.3f us after the comparator was woken",
                                       (edge_time - model.wake_start) / 1000.0));
                end
                if (done_before === 1'b1) fail("bit decided on a parked comparator");
                decisions++;
                if (settle_before > settle_search) settle_search = settle_before;
                if (settle_before > settle_worst) settle_worst = settle_before;
                if (settle_before > SETTLE_LIMIT)
                    fail($sformatf("bit decided on a bias %0.3f LSB from settled", settle_before));
            end

            if (cal_done && !done_before) begin
                searches++;
                done_time = edge_time;
                last_cycles = edges_between(later(enable_time, release_time), edge_time);
                if (last_cycles > cycles_max) cycles_max = last_cycles;
                if (last_cycles > CYCLE_LIMIT) fail($sformatf("CAL_DONE after %0d cycles", last_cycles));
                if (decisions != 6) fail($sformatf("%0d decisions in one search", decisions));
                decisions = 0;
                last_settle = settle_search;
                settle_search = 0.0;
            end
        end
    end

    // power up, assert RST_N with the ramp, then release it and raise CAL_EN at the given times
    task automatic power_up(input real ramp, input real lead, input real release_at, input real enable_at,
                            input real case_mismatch, input real case_offset);
        cal_en = 1'b0;
        origin = FIRST_EDGE + PERIOD * ($floor(($realtime - FIRST_EDGE) / PERIOD) + 3.0) - lead;
        #(origin - $realtime);
        ramp_start = origin;
        ramp_time = ramp;
        mismatch = case_mismatch;
        offset = case_offset;
        rst_n = 1'b0;
        if (enable_at <= 0.0) cal_en = 1'b1;
        fork
            begin
                #0.1 check_reset("power-up reset");
            end
            begin
                #(release_at) rst_n = 1'b1;
            end
            begin
                if (enable_at > 0.0) #(enable_at) cal_en = 1'b1;
            end
        join
    endtask

    // Wait for the next CAL_DONE and check the code against an ideal search on the settled model.
    // A decision taken on a bias that is still settling can go either way within that error of the
    // threshold, so the code may lie between the ideal codes with the threshold moved by the worst
    // settling error at this search's decisions. A fully settled search must land on the ideal code.
    task automatic expect_search(input int edges_limit);
        int         searches_before;
        logic [5:0] lowest, highest;
        searches_before = searches;
        for (int edge_count = 0; edge_count < edges_limit && searches == searches_before; edge_count++)
            @(posedge clk) #2;
        lowest = ideal_code(last_settle);
        highest = ideal_code(-last_settle);
        if (searches == searches_before) fail("CAL_DONE never rose");
        else if (code < lowest || code > highest || $isunknown(code))
            fail($sformatf("code %0d, ideal %0d to %0d", code, lowest, highest));
        else if (code != ideal_code(0.0)) beside_ideal++;
    endtask

    // check that no search starts and the outputs stay put
    task automatic expect_quiet(input int edges);
        int         searches_before;
        logic [5:0] code_before;
        logic       done_before;
        searches_before = searches;
        code_before = code;
        done_before = cal_done;
        repeat (edges) @(posedge clk);
        #2 if (searches != searches_before || code !== code_before || cal_done !== done_before)
            fail($sformatf("outputs moved to code %0d cal_done %b", code, cal_done));
    endtask

    task automatic release_enable();
        @(negedge clk) cal_en = 1'b0;
    endtask

    // look up an order of supply ramp, reset release and enable rise, in ns from the start of the ramp
    task automatic order(input int index, output string name, output real ramp, output real lead,
                         output real release_at, output real enable_at);
        ramp = 1000.0;
        lead = 500.0;
        case (index)
            0: begin name = "trim bench";                      release_at = 1500.0; enable_at = 3200.0; end
            1: begin name = "power-up bench";                  release_at = 1500.0; enable_at = 2200.0; end
            2: begin name = "enable in the ramp after reset";  release_at = 100.0;  enable_at = 200.0;  end
            3: begin name = "enable in the ramp before reset"; release_at = 700.0;  enable_at = 300.0;  end
            4: begin name = "enable from t = 0, early reset";  release_at = 100.0;  enable_at = 0.0;    end
            5: begin name = "enable from t = 0, late reset";   release_at = 2700.0; enable_at = 0.0;    end
            6: begin name = "reset after enable, both late";   release_at = 2600.0; enable_at = 2000.0; end
            7: begin name = "2.5 us ramp, enable from t = 0";  release_at = 0.5;    enable_at = 0.0;    ramp = 2500.0; lead = 1.0; end
            8: begin name = "2.5 us ramp, reset then enable";  release_at = 0.5;    enable_at = 0.7;    ramp = 2500.0; lead = 1.0; end
            9: begin name = "2.5 us ramp, bench clock phase";  release_at = 100.0;  enable_at = 200.0;  ramp = 2500.0; end
            default: begin name = "0.1 us ramp";               release_at = 100.0;  enable_at = 150.0;  ramp = 100.0; end
        endcase
    endtask

    initial begin
        string name;
        real   ramp, lead, release_at, enable_at, case_mismatch;
        int    order_cases [ORDERS];
        int    order_low [ORDERS];
        int    order_high [ORDERS];
        real   order_settle [ORDERS];
        bit    codes_seen [64];
        int    seen;
        real   bank_nominal, bank_step;

        // check outputs during and right after an asynchronous reset
        rst_n = 1'b1;
        cal_en = 1'b0;
        #10 rst_n = 1'b0;
        #1 check_reset("first reset");
        watch_unknown = 1'b1;

        // check the model at nominal against the circuit figures
        label = "model";
        bank_nominal = model.settled_current(6'd32);
        bank_step = model.settled_current(6'd33) - bank_nominal;
        $display("model: %0.3f mA at code 32, %0.1f uA a code, ideal code %0d", 1e3 * bank_nominal, 1e6 * bank_step,
                 ideal_code(0.0));
        if (bank_nominal < 5.45e-3 || bank_nominal > 5.55e-3) fail("bank current at code 32 is not 5.5 mA");
        if (bank_step < 0.0095 * bank_nominal || bank_step > 0.0105 * bank_nominal) fail("a code step is not 1 %");
        if (ideal_code(0.0) != 6'd32) fail("nominal bank does not trim to code 32");

        // sweep mismatch evenly in its inverse, so the final code steps evenly, then draw at random
        for (int index = 0; index < ORDERS; index++) begin
            order_cases[index] = 0;
            order_low[index] = 1000;
            order_high[index] = 0;
            order_settle[index] = 0.0;
        end
        for (int index = 0; index < GRID_CASES + RANDOM_CASES; index++) begin
            if (index < GRID_CASES)
                case_mismatch = 1.0 / (1.0 / MISMATCH_HIGH
                                       + (1.0 / MISMATCH_LOW - 1.0 / MISMATCH_HIGH) * index / (GRID_CASES - 1));
            else
                case_mismatch = 1.0 + MISMATCH_SIGMA * normal();
            order(index % ORDERS, name, ramp, lead, release_at, enable_at);
            label = $sformatf("case %0d (%s, mismatch %0.4f)", index, name, case_mismatch);
            settle_worst = 0.0;
            power_up(ramp, lead, release_at, enable_at, case_mismatch, OFFSET_SIGMA * normal());
            expect_search(20);
            codes_seen[code] = 1'b1;
            order_cases[index % ORDERS]++;
            if (last_cycles < order_low[index % ORDERS]) order_low[index % ORDERS] = last_cycles;
            if (last_cycles > order_high[index % ORDERS]) order_high[index % ORDERS] = last_cycles;
            if (settle_worst > order_settle[index % ORDERS]) order_settle[index % ORDERS] = settle_worst;
            if (index % ORDERS == 2 && index < ORDERS)
                $display("reset released at 0.1 us and enable at 0.2 us: first decision at %0.1f us, CAL_DONE at %0.1f us",
                         (first_decision - origin) / 1000.0, (done_time - origin) / 1000.0);
            if (index % 64 == 63) $display("ran %0d power-up searches", index + 1);
        end
        for (int index = 0; index < ORDERS; index++) begin
            order(index, name, ramp, lead, release_at, enable_at);
            $display("%s: %0d searches, %0d to %0d cycles, worst settling %0.3f LSB", name, order_cases[index],
                     order_low[index], order_high[index], order_settle[index]);
        end
        seen = 0;
        foreach (codes_seen[trial]) seen += codes_seen[trial];
        $display("final codes reached: %0d of 64", seen);
        $display("searches that ended beside the ideal code on a settling bias: %0d", beside_ideal);
        label = "sweep";
        if (seen != 64) fail("the sweep missed some final codes");

        // hold the enable and check that no second search starts
        label = "held enable";
        power_up(1000.0, 500.0, 1500.0, 3200.0, 1.0, 0.0);
        expect_search(20);
        mismatch = 1.2;
        expect_quiet(20);
        $display("checked a held enable");

        // drop the enable and raise it again for a new search, after one cycle and after several
        label = "enable raised again";
        release_enable();
        repeat (3) @(negedge clk);
        #200 cal_en = 1'b1;
        expect_search(16);
        mismatch = 0.9;
        release_enable();
        @(negedge clk) cal_en = 1'b1;
        expect_search(16);
        $display("checked two recalibrations after CAL_DONE, each woke the comparator %0.1f us before its first bit",
                 (first_decision - model.wake_start) / 1000.0);

        // pulse the enable between edges, where no flop sees it
        label = "enable glitch between edges";
        mismatch = 1.1;
        release_enable();
        repeat (2) @(negedge clk);
        #300 cal_en = 1'b1;
        #20 cal_en = 1'b0;
        expect_quiet(16);

        // pulse it across an edge, which starts one whole search
        label = "enable glitch across an edge";
        @(posedge clk) #(PERIOD - 10.0) cal_en = 1'b1;
        #20 cal_en = 1'b0;
        expect_search(16);
        expect_quiet(16);

        // drop a held enable between edges, which changes nothing
        label = "enable dropout between edges";
        @(negedge clk) cal_en = 1'b1;
        expect_search(16);
        mismatch = 0.95;
        @(negedge clk) #300 cal_en = 1'b0;
        #20 cal_en = 1'b1;
        expect_quiet(16);

        // drop it across an edge, which starts a new search
        label = "enable dropout across an edge";
        @(posedge clk) #(PERIOD - 10.0) cal_en = 1'b0;
        #20 cal_en = 1'b1;
        expect_search(16);

        // drop it across an edge during a search, which runs on
        label = "enable dropout during a search";
        mismatch = 1.05;
        release_enable();
        @(negedge clk) cal_en = 1'b1;
        repeat (6) @(posedge clk);
        #(PERIOD - 10.0) cal_en = 1'b0;
        #20 cal_en = 1'b1;
        expect_search(12);
        expect_quiet(16);
        $display("checked glitches on CAL_EN");

        // assert the reset at every stage of a search with the enable held, then release it for a new one
        for (int stage = 1; stage <= 11; stage++) begin
            label = $sformatf("reset %0d edges into a search", stage);
            power_up(1000.0, 500.0, 1500.0, 3200.0, 0.85 + 0.03 * stage, 0.0);
            repeat (stage) @(posedge clk);
            #300 rst_n = 1'b0;
            #1 check_reset("reset");
            #1300 rst_n = 1'b1;
            expect_search(16);
        end

        // reset a search after the enable has dropped, so none follows
        label = "reset with the enable low";
        power_up(1000.0, 500.0, 1500.0, 3200.0, 1.0, 0.0);
        repeat (6) @(posedge clk);
        #100 cal_en = 1'b0;
        #200 rst_n = 1'b0;
        #1 check_reset("reset");
        #1300 rst_n = 1'b1;
        expect_quiet(16);
        check_reset("idle after reset");
        $display("checked resets during a search");

        // leave a search state that no reset leaves, as registers powered up may hold it
        label = "search past its last bit";
        release_enable();
        repeat (2) @(negedge clk);
        cal_en = 1'b1;
        force dut.busy = 1'b1;
        force dut.trial_bit = 6'd0;
        @(negedge clk);
        release dut.busy;
        release dut.trial_bit;
        expect_search(16);
        expect_quiet(16);
        $display("checked the way out of a search past its last bit");

        // feed an unknown comparator output while idle
        label = "idle unknown comp";
        comp_forced = 1'b1;
        repeat (4) @(posedge clk);
        #1 if ((^{code, cal_done} === 1'bx)) fail("idle unknown comp reached the outputs");
        comp_forced = 1'b0;

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("cycles_max = %0d", cycles_max);
        $finish;
    end

endmodule
