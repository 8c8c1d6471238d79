// Port packing of the state machine for ngspice's d_cosim: one input and one output vector.

`timescale 1ns / 1ps

module tidslope_cosim (
    input  logic [3:0]  inputs,     // zcd start rst_n clk
    output logic [24:0] outputs     // ovr done code[10:0] tz tn tp rz rn rp ph2 ph1 integ azg azs clr
);

    // The delay line's output comes back as the steering clock, as at the top level.
    logic clk_late;

    tidslope_ctrl ctrl (
        .clk   (inputs[0]),
        .clk_line  (inputs[0]),
        .clk_late  (clk_late),
        .clk_steer (clk_late),
        .rst_n (inputs[1]),
        .start (inputs[2]),
        .zcd   (inputs[3]),
        .clr   (outputs[0]),
        .azs   (outputs[1]),
        .azg   (outputs[2]),
        .integ (outputs[3]),
        .ph1   (outputs[4]),
        .ph2   (outputs[5]),
        .rp    (outputs[6]),
        .rn    (outputs[7]),
        .rz    (outputs[8]),
        .tp    (outputs[9]),
        .tn    (outputs[10]),
        .tz    (outputs[11]),
        .code  (outputs[22:12]),
        .done  (outputs[23]),
        .ovr   (outputs[24])
    );

endmodule
