// SDL four-bit adder slice
module slice_sdl (A0H, A0L, A1H, A1L, A2H, A2L, A3H, A3L,
                  B0H, B0L, B1H, B1L, B2H, B2L, B3H, B3L,
                  C0H, C0L, CLKB,
                  S0H, S0L, S1H, S1L, S2H, S2L, S3H, S3L, C4H, C4L);
    input A0H, A0L, A1H, A1L, A2H, A2L, A3H, A3L;
    input B0H, B0L, B1H, B1L, B2H, B2L, B3H, B3L;
    input C0H, C0L, CLKB;
    output S0H, S0L, S1H, S1L, S2H, S2L, S3H, S3L, C4H, C4L;

    wire CLK;
    wire P0H, P0L, P1H, P1L, P2H, P2L, P3H, P3L;
    wire G0H, G0L, G1H, G1L, G2H, G2L, G3H, G3L;
    wire C1H, C1L, C2H, C2L, C3H, C3L;
    wire CMP1, CMPS0, CMPS1, CMPS2, CMPS3;

    // A CMPG evaluates while its CLK is high, so it takes the inverse of CLKB
    sg13g2_inv_2 clock_inv (.A(CLKB), .Y(CLK));

    // stage 1: propagate and generate pairs on CLKB
    sdl_xor2_1 prop_0 (.AH(A0H), .AL(A0L), .BH(B0H), .BL(B0L), .CLKB(CLKB), .QH(P0H), .QL(P0L));
    sdl_xor2_1 prop_1 (.AH(A1H), .AL(A1L), .BH(B1H), .BL(B1L), .CLKB(CLKB), .QH(P1H), .QL(P1L));
    sdl_xor2_1 prop_2 (.AH(A2H), .AL(A2L), .BH(B2H), .BL(B2L), .CLKB(CLKB), .QH(P2H), .QL(P2L));
    sdl_xor2_1 prop_3 (.AH(A3H), .AL(A3L), .BH(B3H), .BL(B3L), .CLKB(CLKB), .QH(P3H), .QL(P3L));
    sdl_and2_1 gen_0 (.AH(A0H), .AL(A0L), .BH(B0H), .BL(B0L), .CLKB(CLKB), .QH(G0H), .QL(G0L));
    sdl_and2_1 gen_1 (.AH(A1H), .AL(A1L), .BH(B1H), .BL(B1L), .CLKB(CLKB), .QH(G1H), .QL(G1L));
    sdl_and2_1 gen_2 (.AH(A2H), .AL(A2L), .BH(B2H), .BL(B2L), .CLKB(CLKB), .QH(G2H), .QL(G2L));
    sdl_and2_1 gen_3 (.AH(A3H), .AL(A3L), .BH(B3H), .BL(B3L), .CLKB(CLKB), .QH(G3H), .QL(G3L));

    // stage 2 evaluates once P0 has resolved. Every P pair comes from an XOR2, which is
    // slower than the AND2 of the G pairs, and drives two pass gates a rail in the carry
    // cell and two in a sum XOR2 (about 5 fF against 1 fF on a G rail); P0 also drives
    // the CMPG of S0 and this one, so it is the stage-1 pair that resolves last
    sdl_cmpg_1 done_carry (.QH(P0H), .QL(P0L), .CLK(CLK), .CMP(CMP1));
    sdl_mcc4_1 carry (.C0H(C0H), .C0L(C0L),
                      .G0H(G0H), .G0L(G0L), .G1H(G1H), .G1L(G1L), .G2H(G2H), .G2L(G2L), .G3H(G3H), .G3L(G3L),
                      .P0H(P0H), .P0L(P0L), .P1H(P1H), .P1L(P1L), .P2H(P2H), .P2L(P2L), .P3H(P3H), .P3L(P3L),
                      .CLKB(CMP1),
                      .C1H(C1H), .C1L(C1L), .C2H(C2H), .C2L(C2L), .C3H(C3H), .C3L(C3L), .C4H(C4H), .C4L(C4L));

    // stage 3: each sum on a CMPG of the pair that resolves last at its own XOR2.
    // C0 is resolved during precharge, long before P0, so S0 waits for P0.
    sdl_cmpg_1 done_s0 (.QH(P0H), .QL(P0L), .CLK(CLK), .CMP(CMPS0));
    sdl_cmpg_1 done_s1 (.QH(C1H), .QL(C1L), .CLK(CLK), .CMP(CMPS1));
    sdl_cmpg_1 done_s2 (.QH(C2H), .QL(C2L), .CLK(CLK), .CMP(CMPS2));
    sdl_cmpg_1 done_s3 (.QH(C3H), .QL(C3L), .CLK(CLK), .CMP(CMPS3));
    sdl_xor2_1 sum_0 (.AH(P0H), .AL(P0L), .BH(C0H), .BL(C0L), .CLKB(CMPS0), .QH(S0H), .QL(S0L));
    sdl_xor2_1 sum_1 (.AH(P1H), .AL(P1L), .BH(C1H), .BL(C1L), .CLKB(CMPS1), .QH(S1H), .QL(S1L));
    sdl_xor2_1 sum_2 (.AH(P2H), .AL(P2L), .BH(C2H), .BL(C2L), .CLKB(CMPS2), .QH(S2H), .QL(S2L));
    sdl_xor2_1 sum_3 (.AH(P3H), .AL(P3L), .BH(C3H), .BL(C3L), .CLKB(CMPS3), .QH(S3H), .QL(S3L));
endmodule
