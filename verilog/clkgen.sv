`timescale 1ns / 1ps

module clkgen (
    input  logic CLK,
    input  logic RST_N,
    input  logic CHOP_EN,
    input  logic BOOST_EN,
    output logic PH,
    output logic BST
);

    logic [1:0] chop_sync;
    logic [1:0] boost_sync;

    // synchronisers, first stage in bit 0
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            chop_sync  <= 2'b00;
            boost_sync <= 2'b00;
        end else begin
            chop_sync  <= {chop_sync[0], CHOP_EN};
            boost_sync <= {boost_sync[0], BOOST_EN};
        end
    end

    // divide by 2, held in phase 1 while chopping is off
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            PH <= 1'b0;
        else
            PH <= chop_sync[1] & ~PH;
    end

    assign BST = boost_sync[1];

endmodule
