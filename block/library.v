// Library block: two SDL stages between kit registers
module library (CLK, RST_N, A, B, C, YH, YL, WH, WL);
    input CLK, RST_N, A, B, C;
    output YH, YL, WH, WL;

    wire CLKB, qa, qb, qc, qa_n, qb_n, qc_n;
    wire AH, AL, BH, BL, CH, CL;
    wire CMP1, XH, XL, CMP2, ZH, ZL, VH, VL;

    // registers change only while CLK is low, so they are clocked by CLKB
    sg13g2_inv_1 clock_inv (.A(CLK), .Y(CLKB));
    sg13g2_dfrbpq_1 reg_a (.D(A), .CLK(CLKB), .RESET_B(RST_N), .Q(qa));
    sg13g2_dfrbpq_1 reg_b (.D(B), .CLK(CLKB), .RESET_B(RST_N), .Q(qb));
    sg13g2_dfrbpq_1 reg_c (.D(C), .CLK(CLKB), .RESET_B(RST_N), .Q(qc));
    sg13g2_inv_1 inv_a (.A(qa), .Y(qa_n));
    sg13g2_inv_1 inv_b (.A(qb), .Y(qb_n));
    sg13g2_inv_1 inv_c (.A(qc), .Y(qc_n));

    // return-to-zero rail pairs, empty while CLK is low; every rail rises through the
    // same gate input from CLK, so that the pairs resolve together whatever the data
    sg13g2_and2_1 rail_ah (.A(qa), .B(CLK), .X(AH));
    sg13g2_and2_1 rail_al (.A(qa_n), .B(CLK), .X(AL));
    sg13g2_and2_1 rail_bh (.A(qb), .B(CLK), .X(BH));
    sg13g2_and2_1 rail_bl (.A(qb_n), .B(CLK), .X(BL));
    sg13g2_and2_1 rail_ch (.A(qc), .B(CLK), .X(CH));
    sg13g2_and2_1 rail_cl (.A(qc_n), .B(CLK), .X(CL));

    // stage 1 evaluates once pair B has resolved; pair A resolves with it, and the
    // completion generator's own delay covers their skew
    sdl_cmpg_1 done_b (.QH(BH), .QL(BL), .CLK(CLK), .CMP(CMP1));
    sdl_and2_1 stage_1 (.AH(AH), .AL(AL), .BH(BH), .BL(BL), .CLKB(CMP1), .QH(XH), .QL(XL));

    // the XOR of A and C evaluates beside stage 1 on the same completion signal
    sdl_xor2_1 stage_x (.AH(AH), .AL(AL), .BH(CH), .BL(CL), .CLKB(CMP1), .QH(VH), .QL(VL));

    // stage 2 evaluates once stage 1 has resolved
    sdl_cmpg_1 done_x (.QH(XH), .QL(XL), .CLK(CLK), .CMP(CMP2));
    sdl_and2_1 stage_2 (.AH(XH), .AL(XL), .BH(CH), .BL(CL), .CLKB(CMP2), .QH(ZH), .QL(ZL));

    // capture the result at the end of evaluation
    sg13g2_dfrbpq_1 reg_yh (.D(ZH), .CLK(CLKB), .RESET_B(RST_N), .Q(YH));
    sg13g2_dfrbpq_1 reg_yl (.D(ZL), .CLK(CLKB), .RESET_B(RST_N), .Q(YL));
    sg13g2_dfrbpq_1 reg_wh (.D(VH), .CLK(CLKB), .RESET_B(RST_N), .Q(WH));
    sg13g2_dfrbpq_1 reg_wl (.D(VL), .CLK(CLKB), .RESET_B(RST_N), .Q(WL));
endmodule
