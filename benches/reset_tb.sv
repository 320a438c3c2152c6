// SAC logic out of reset from unknown inputs and an unknown register, in Icarus
`timescale 1ns / 1ps

module reset_tb;

    logic sac_en, rst, decision, lclk;
    wire [2:0] out;
    int unknowns = 0;
    int checks = 0;

    sac_ctrl dut (
        .in({sac_en, rst, decision, lclk}),
        .out(out)
    );

    task automatic check(string step);
        int count = 0;
        #1;
        checks++;
        for (int index = 0; index < 3; index++)
            if (out[index] !== 1'b0 && out[index] !== 1'b1) count++;
        if (count > 0) begin
            unknowns += count;
            $display("miss: %s, in sac_en %b rst %b bit %b lclk %b, out %b", step, sac_en, rst, decision, lclk, out);
        end
    endtask

    // every sac_en and bit, ending on the given pair
    task automatic sweep(string step, logic sac_level, logic bit_level);
        for (int pair = 0; pair < 4; pair++) begin
            {sac_en, decision} = pair[1:0];
            check(step);
        end
        {sac_en, decision} = {sac_level, bit_level};
        check(step);
    endtask

    initial begin
        for (int pair = 0; pair < 4; pair++) begin

            // unknown inputs and register
            {sac_en, rst, decision, lclk} = 4'bxxxx;
            force dut.owed = 1'bx;
            force dut.positive = 1'bx;
            #10;
            release dut.owed;
            release dut.positive;
            #10;

            // reset, then the inputs become known
            rst = 1'b1;
            #10 lclk = 1'b0;
            #10 sweep("in reset", pair[1], pair[0]);

            // release and the following edges, with decisions of both signs
            #10 rst = 1'b0;
            sweep("after release", pair[1], pair[0]);
            for (int edge_count = 0; edge_count < 6; edge_count++) begin
                #10 lclk = 1'b1;
                check("at an lclk edge");
                #10 lclk = 1'b0;
                sweep("after an lclk edge", pair[1], edge_count % 3 == 0);
            end
        end

        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
