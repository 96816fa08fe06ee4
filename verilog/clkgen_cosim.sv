`timescale 1ns / 1ps

// ngspice's vlnggen does not keep the order of separate ports, so clkgen's ports are gathered into one
// input and one output vector, the first node of the d_cosim instance on the top bit
module clkgen_cosim (
    input  logic [3:0] in,
    output logic [1:0] out
);

    clkgen core (
        .CLK     (in[3]),
        .RST_N   (in[2]),
        .CHOP_EN (in[1]),
        .BOOST_EN(in[0]),
        .PH      (out[1]),
        .BST     (out[0])
    );

endmodule
