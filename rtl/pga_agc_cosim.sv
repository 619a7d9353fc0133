`timescale 1ns/1ps
// AGC logic behind one input and one output vector, for ngspice's d_cosim.
module pga_agc_cosim (
    input  wire [9:0] inputs,   // clk rst_n agc_en man[4:0] hi lo
    output wire [5:0] outputs   // clr code[4:0]
);

    pga_agc_logic logic_core (
        .clk    (inputs[9]),
        .rst_n  (inputs[8]),
        .agc_en (inputs[7]),
        .man    (inputs[6:2]),
        .hi     (inputs[1]),
        .lo     (inputs[0]),
        .clr    (outputs[5]),
        .code   (outputs[4:0])
    );

endmodule
