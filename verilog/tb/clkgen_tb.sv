`timescale 1ns / 1ps

module clkgen_tb;

    localparam real HALF_NS = 3125.0;
    localparam int  CYCLES  = 20000;
    localparam int  STROBES = 25;
    localparam int  SHOWN   = 20;

    logic clk = 1'b0;
    logic rst_n;
    logic chop_en = 1'b0;
    logic boost_en = 1'b0;
    logic ph, bst, ph_ref, bst_ref;

    int seed = 1;
    int failures = 0;
    int checks = 0;
    bit clk_run = 1'b1;

    clkgen dut (
        .CLK(clk), .RST_N(rst_n), .CHOP_EN(chop_en), .BOOST_EN(boost_en), .PH(ph), .BST(bst)
    );

    clkgen_ref ref_model (
        .CLK(clk), .RST_N(rst_n), .CHOP_EN(chop_en), .BOOST_EN(boost_en), .PH(ph_ref), .BST(bst_ref)
    );

    function automatic int pick(input int range);
        pick = $unsigned($random(seed)) % range;
    endfunction

    task automatic compare(input string where);
        checks++;
        if (ph !== ph_ref || bst !== bst_ref) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL %0.1f ns %s: PH %b BST %b, reference PH %b BST %b", $realtime, where, ph, bst,
                         ph_ref, bst_ref);
        end
    endtask

    // clock, stopped now and then for up to 40 periods
    always begin
        #(HALF_NS);
        if (clk_run) clk = ~clk;
    end

    // inputs: changed only between edges, at least 50 ns from either
    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        #1 rst_n = 1'b0;
        #(HALF_NS / 2) rst_n = 1'b1;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge clk or posedge clk);
            #(50 + pick(3000));
            case (pick(16))
                0, 1, 2: chop_en = ~chop_en;
                3, 4, 5: boost_en = ~boost_en;
                6: begin
                    chop_en  = pick(2);
                    boost_en = pick(2);
                end
                7: begin
                    rst_n = 1'b0;
                    #1 compare("in reset");
                    repeat (pick(4)) @(negedge clk or posedge clk);
                    #(50 + pick(3000)) rst_n = 1'b1;
                end
                8: if (pick(8) == 0) begin
                    clk_run = 1'b0;
                    #(pick(40) * 2 * HALF_NS + 1);
                    compare("clock stopped");
                    clk_run = 1'b1;
                end
                default: ;
            endcase
        end

        $display("bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // strobes on the half nanosecond, so never at an edge or an input change
    initial begin
        #(HALF_NS + 0.5);
        forever begin
            for (int strobe = 1; strobe < STROBES; strobe++) begin
                #(2 * HALF_NS / STROBES);
                compare("strobe");
            end
            #(2 * HALF_NS / STROBES);
        end
    end

endmodule
