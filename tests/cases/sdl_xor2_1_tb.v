// Test input: drives the sdl_xor2_1 model through precharge, evaluation and unresolved pairs
`timescale 1ns / 1ps
module tb;
    reg AH, AL, BH, BL, CLKB;
    wire QH, QL;
    sdl_xor2_1 dut (.AH(AH), .AL(AL), .BH(BH), .BL(BL), .CLKB(CLKB), .QH(QH), .QL(QL));

    task show(input [8*12-1:0] name);
        begin
            #1 $display("case %0s %b %b", name, QH, QL);
        end
    endtask

    task evaluate(input a, input b, input [8*12-1:0] name);
        begin
            CLKB = 1; AH = 0; AL = 0; BH = 0; BL = 0;
            #1 AH = a; AL = !a; BH = b; BL = !b;
            #1 CLKB = 0;
            show(name);
        end
    endtask

    initial begin
        CLKB = 1; AH = 1; AL = 0; BH = 1; BL = 0;
        show("precharge");
        evaluate(0, 0, "eval00");
        evaluate(0, 1, "eval01");
        evaluate(1, 0, "eval10");
        evaluate(1, 1, "eval11");

        // pair A empty, then both-high, while CLKB is low
        CLKB = 1; AH = 0; AL = 0; BH = 1; BL = 0;
        #1 CLKB = 0;
        show("a_empty");
        AH = 1; AL = 1;
        show("a_both");
        $finish;
    end
endmodule
