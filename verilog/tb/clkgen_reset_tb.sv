`timescale 1ns / 1ps

module clkgen_reset_tb;

    localparam real HALF_NS = 3125.0;

    logic clk, rst_n, chop_en, boost_en;
    logic ph, bst;

    int unknown = 0;
    int samples = 0;

    clkgen dut (
        .CLK(clk), .RST_N(rst_n), .CHOP_EN(chop_en), .BOOST_EN(boost_en), .PH(ph), .BST(bst)
    );

    task automatic sample(input string where);
        samples++;
        if ($isunknown(ph)) begin
            unknown++;
            $display("UNKNOWN %0.1f ns %s: PH %b", $realtime, where, ph);
        end
        if ($isunknown(bst)) begin
            unknown++;
            $display("UNKNOWN %0.1f ns %s: BST %b", $realtime, where, bst);
        end
    endtask

    task automatic run(input int cycles);
        repeat (cycles) begin
            #(HALF_NS / 2) sample("running, clock low");
            #(HALF_NS / 2) clk = 1'b1;
            #(HALF_NS / 2) sample("running, clock high");
            #(HALF_NS / 2) clk = 1'b0;
        end
    endtask

    initial begin
        // power-up: every input unknown and no clock, then reset alone
        #10 rst_n = 1'b0;
        #10 sample("reset from power-up, clock and enables unknown");

        // reset released with known enables, then running
        clk = 1'b0;
        chop_en = 1'b1;
        boost_en = 1'b1;
        #100 sample("reset, clock low");
        #100 rst_n = 1'b1;
        #100 sample("released, clock low");
        run(50);

        // reset with the clock stopped high and the enables unknown
        clk = 1'b1;
        #100 chop_en = 1'bx;
        boost_en = 1'bx;
        #100 rst_n = 1'b0;
        #100 sample("reset, clock high, enables unknown");
        #1000 sample("reset held, clock high, enables unknown");
        chop_en = 1'b0;
        boost_en = 1'b1;
        #100 rst_n = 1'b1;
        #100 sample("released, clock high");
        #100 clk = 1'b0;
        run(20);

        // chopping restarted after the stop
        chop_en = 1'b1;
        run(20);

        // reset pulse while the clock runs
        #(HALF_NS / 3) rst_n = 1'b0;
        #10 sample("reset pulse");
        #10 rst_n = 1'b1;
        run(20);

        $display("reset test: %0d samples", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
