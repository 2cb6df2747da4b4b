// Trim path model

`timescale 1ns / 1ps

module trim_path #(
    parameter int SEED = 1
) (
    input  logic [5:0] code,
    input  logic       cal_done,
    input  real        mismatch,
    input  real        offset,
    input  real        ramp_start,
    input  real        ramp_time,
    output real        bank_current,
    output real        sense,
    output real        reference,
    output real        settle_lsb,
    output logic       comp
);

    // DAC (circuits/dac.spice)
    localparam real IREF = 50e-6;
    localparam real REFERENCE_UNITS = 29.0;
    localparam real UNIT_CURRENT = IREF / REFERENCE_UNITS;
    localparam real FIXED_UNITS = 68.0;

    // Q1 bank against the replica, 32 devices of Nx = 4 against 4 of Nx = 1 (circuits/core.spice)
    localparam real BANK_RATIO = 32.0;

    // sense slivers and loads (circuits/core.spice, circuits/sense_ref.spice)
    localparam real SENSE_SHARE = 0.249;
    localparam real SENSE_LOAD = 219.0;
    localparam real REFERENCE_LOAD = 6.05e3;

    // settling limit of the trim bench, 1 % of the reference drop
    localparam real LSB_VOLTS = 0.01 * REFERENCE_LOAD * IREF;

    // DAC step response, 1 LSB to 2 % in 143 ns at fast_hot (112 ns at tt)
    localparam real STEP_SETTLE_TIME = 143.0;
    localparam real STEP_SETTLE_LEFT = 0.02;
    localparam real STEP_TAU = STEP_SETTLE_TIME / $ln(1.0 / STEP_SETTLE_LEFT);

    // power-up shortfall at the reset code, worst of four corners (trim bench, 1 us ramp)
    localparam real SHORT_AT_END = 0.16;
    localparam real SHORT_AFTER_1US = 0.0016;
    localparam real SHORT_AFTER_1US5 = 0.0008;
    localparam real SHORT_FAST_TAU = 1000.0 / $ln(SHORT_AT_END / SHORT_AFTER_1US);
    localparam real SHORT_SLOW_TAU = 500.0 / $ln(SHORT_AFTER_1US / SHORT_AFTER_1US5);

    // Comparator out of park, with 0.25 LSB on its input: 70 to 72 ns over the corners
    localparam real WAKE_TIME = 100.0;

    // rail at tt and update step
    localparam real SUPPLY = 2.0;
    localparam real STEP = 10.0;

    real units_from = FIXED_UNITS + 32.0;
    real units_to = FIXED_UNITS + 32.0;
    real change_time = 0.0;
    real wake_start = 0.0;
    int  seed = SEED;

    initial comp = 1'b0;

    // settled bank current at a code
    function automatic real settled_current(input logic [5:0] trial);
        return mismatch * BANK_RATIO * UNIT_CURRENT * (FIXED_UNITS + trial);
    endfunction

    // settled comparator input in LSB, positive while the current is below the threshold
    function automatic real settled_input_lsb(input logic [5:0] trial);
        return (REFERENCE_LOAD * IREF - SENSE_SHARE * SENSE_LOAD * settled_current(trial) + offset) / LSB_VOLTS;
    endfunction

    // awake once CAL_DONE has been low for the wake time
    function automatic bit awake(input real now);
        return cal_done !== 1'b1 && now >= wake_start + WAKE_TIME;
    endfunction

    // share of the full supply
    function automatic real supply_share(input real now);
        if (now <= ramp_start) return 0.0;
        if (now >= ramp_start + ramp_time) return 1.0;
        return (now - ramp_start) / ramp_time;
    endfunction

    // share of its settled value that the bias has reached since power-up
    // The shortfall is the larger of a fast term through the first two measured points and a slow term
    // through the next two, so it lies above the 0.004 % measured 2 us after the ramp. A longer ramp is
    // taken to leave the same shortfall at its end as the 1 us ramp.
    function automatic real powerup_share(input real now);
        real after, fast, slow;
        after = now - ramp_start - ramp_time;
        if (after < 0.0) return (1.0 - SHORT_AT_END) * supply_share(now);
        fast = SHORT_AT_END * $exp(-after / SHORT_FAST_TAU);
        slow = SHORT_AFTER_1US * $exp(-(after - 1000.0) / SHORT_SLOW_TAU);
        return 1.0 - (fast > slow ? fast : slow);
    endfunction

    // replica units on their way to the code
    function automatic real dac_units(input real now);
        return units_to + (units_from - units_to) * $exp(-(now - change_time) / STEP_TAU);
    endfunction

    // evaluate the path now
    task automatic update();
        real now, share, error;
        now = $realtime;
        share = supply_share(now);
        bank_current = mismatch * BANK_RATIO * UNIT_CURRENT * dac_units(now) * powerup_share(now);
        sense = SUPPLY * share - SENSE_SHARE * SENSE_LOAD * bank_current;
        reference = SUPPLY * share - REFERENCE_LOAD * IREF * share;
        error = SENSE_SHARE * SENSE_LOAD * (bank_current - settled_current(code));
        settle_lsb = (error < 0.0 ? -error : error) / LSB_VOLTS;

        // Hold the output low while parked. Draw a random decision until the supply is up, because the
        // comparator output means nothing then.
        if (!awake(now)) comp = 1'b0;
        else if (share < 1.0) comp = $random(seed) % 2 != 0;
        else comp = sense - reference + offset > 0.0;
    endtask

    // start a DAC step from where the last one has reached
    always @(code)
        if (!$isunknown(code)) begin
            units_from = dac_units($realtime);
            units_to = FIXED_UNITS + code;
            change_time = $realtime;
            update();
        end

    // park with CAL_DONE and wake when it falls
    always @(cal_done) begin
        if (cal_done === 1'b0) wake_start = $realtime;
        update();
    end

    // Update half a step off the clock grid, so no update shares a time with a clock edge.
    initial begin
        #(STEP / 2);
        forever begin
            update();
            #STEP;
        end
    end

endmodule
