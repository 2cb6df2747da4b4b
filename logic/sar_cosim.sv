// Trim search wrapper for d_cosim

`timescale 1ns / 1ps

module sar_cosim (
    input  logic [3:0] in_vec,
    output logic [6:0] out_vec
);

    // unpack {comp, cal_en, rst_n, clk}
    logic       cal_done;
    logic [5:0] code;

    sar search (
        .clk     (in_vec[0]),
        .rst_n   (in_vec[1]),
        .cal_en  (in_vec[2]),
        .comp    (in_vec[3]),
        .code    (code),
        .cal_done(cal_done)
    );

    assign out_vec = {cal_done, code};

endmodule
