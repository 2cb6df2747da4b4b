// Quiescent-current trim search

`timescale 1ns / 1ps

module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       comp,
    output logic [5:0] code,
    output logic       cal_done
);

    localparam logic [5:0] NOMINAL = 6'd32;

    // Hold the first trial, the reset code, for two cycles. A search starts on the third edge after
    // RST_N and CAL_EN are both high, so the first bit is decided at least four clock periods after
    // RST_N rises, even with RST_N released as the supplies start to ramp. The bias settles to 0.25 LSB
    // within 1 us of the end of the ramp, so the hold allows for supply ramps of up to 2.5 us at 1 MHz.
    localparam logic [1:0] FIRST_HOLD = 2'd2;

    logic [1:0] reset_sync;
    logic [1:0] enable_sync;
    logic       enable_prev;
    logic       busy;
    logic [1:0] hold;
    logic [5:0] trial_bit;

    wire rst_sync_n = reset_sync[1];
    // A search past its last bit is no state that a reset leaves, but registers powered up with RST_N
    // already high can hold it, so it starts a new search rather than hang.
    wire stuck = busy && trial_bit == 6'd0;
    wire start = (enable_sync[1] && !enable_prev && !busy) || stuck;

    // assert the reset at once and release it on a clock edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    // Synchronise the enable under the pin reset, so it is ready when the search logic leaves reset.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) enable_sync <= 2'b00;
        else        enable_sync <= {enable_sync[0], cal_en};

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            enable_prev <= 1'b0;
            busy        <= 1'b0;
            hold        <= 2'd0;
            trial_bit   <= 6'd0;
            code        <= NOMINAL;
            cal_done    <= 1'b0;
        end else begin
            enable_prev <= enable_sync[1];

            // apply the MSB trial on the enable edge
            if (start) begin
                busy      <= 1'b1;
                hold      <= FIRST_HOLD - 2'd1;
                trial_bit <= 6'b100000;
                code      <= NOMINAL;
                cal_done  <= 1'b0;

            // hold the first trial
            end else if (busy && hold != 2'd0) begin
                hold <= hold - 2'd1;

            // decide one bit, then try the next or finish
            end else if (busy) begin
                code      <= (comp ? code : code & ~trial_bit) | (trial_bit >> 1);
                trial_bit <= trial_bit >> 1;
                if (trial_bit == 6'b000001) begin
                    busy     <= 1'b0;
                    cal_done <= 1'b1;
                end
            end
        end
    end

endmodule
