// Kit flip-flops on CLK driving the rail pairs of one sdl_and2_1 on CLKB
module constraints_demo (CLK, CLKB, DA, DB, RESET_B, QH, QL);
    input CLK, CLKB, DA, DB, RESET_B;
    output QH, QL;
    wire ah, al, bh, bl;

    sg13g2_dfrbpq_1 flop_a (.CLK(CLK), .D(DA), .RESET_B(RESET_B), .Q(ah));
    sg13g2_dfrbpq_1 flop_b (.CLK(CLK), .D(DB), .RESET_B(RESET_B), .Q(bh));
    sg13g2_inv_1 rail_a (.A(ah), .Y(al));
    sg13g2_inv_1 rail_b (.A(bh), .Y(bl));
    sdl_and2_1 gate (.AH(ah), .AL(al), .BH(bh), .BL(bl), .CLKB(CLKB), .QH(QH), .QL(QL));
endmodule
