// SDL AND2
`timescale 1ns / 1ps
`celldefine
module sdl_and2_1 (AH, AL, BH, BL, CLKB, QH, QL);
    input AH, AL, BH, BL, CLKB;
    output QH, QL;

    // An input pair that is empty or both-high while CLKB is low breaks the
    // cell's input rule; the pass-gate tree then drives both outputs, so X.
    wire resolved = (AH ^ AL) & (BH ^ BL);

    assign QH = CLKB ? 1'b0 : (resolved ? (AH & BH) : 1'bx);
    assign QL = CLKB ? 1'b0 : (resolved ? (AL | BL) : 1'bx);
endmodule
`endcelldefine
