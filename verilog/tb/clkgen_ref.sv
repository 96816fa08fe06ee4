`timescale 1ns / 1ps

// cycle model of clkgen: each output follows the enable samples taken at earlier rising edges
module clkgen_ref (
    input  logic CLK,
    input  logic RST_N,
    input  logic CHOP_EN,
    input  logic BOOST_EN,
    output logic PH,
    output logic BST
);

    int edges;
    bit chop_seen [2];
    bit boost_seen[2];
    bit chop_old;
    bit boost_old;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            edges = 0;
            PH    = 1'b0;
            BST   = 1'b0;
        end else begin
            edges = edges + 1;

            // slot edges % 2 still holds the sample of two edges back, the other slot that of the last edge
            chop_old  = (edges >= 3) ? chop_seen[edges % 2] : 1'b0;
            boost_old = (edges >= 2) ? boost_seen[(edges + 1) % 2] : 1'b0;
            PH  = chop_old ? ~PH : 1'b0;
            BST = boost_old;

            chop_seen [edges % 2] = CHOP_EN;
            boost_seen[edges % 2] = BOOST_EN;
        end
    end

endmodule
