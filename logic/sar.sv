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

    logic       enable_prev;
    logic       busy;
    logic [5:0] trial_bit;

    wire start = cal_en && !enable_prev && !busy;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_prev <= 1'b0;
            busy        <= 1'b0;
            trial_bit   <= 6'd0;
            code        <= NOMINAL;
            cal_done    <= 1'b0;
        end else begin
            enable_prev <= cal_en;

            // apply the MSB trial on the enable edge
            if (start) begin
                busy      <= 1'b1;
                trial_bit <= 6'b100000;
                code      <= 6'b100000;
                cal_done  <= 1'b0;

            // decide one bit, then try the next
            end else if (busy && trial_bit != 6'd0) begin
                code      <= (comp ? code : code & ~trial_bit) | (trial_bit >> 1);
                trial_bit <= trial_bit >> 1;

            // latch the final code
            end else if (busy) begin
                busy     <= 1'b0;
                cal_done <= 1'b1;
            end
        end
    end

endmodule
