`timescale 1ns / 1ps

// ngspice d_cosim maps one input and one output vector reliably, so clkgen is wrapped
// with its ports gathered into vectors in the order of the instance's node lists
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
