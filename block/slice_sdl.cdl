* SDL four-bit adder slice schematic
.SUBCKT slice_sdl A0H A0L A1H A1L A2H A2L A3H A3L B0H B0L B1H B1L B2H B2L B3H B3L C0H C0L CLKB S0H S0L S1H S1L S2H S2L S3H S3L C4H C4L VDD VSS
*.PININFO A0H:I A0L:I A1H:I A1L:I A2H:I A2L:I A3H:I A3L:I B0H:I B0L:I B1H:I B1L:I B2H:I B2L:I B3H:I B3L:I C0H:I C0L:I CLKB:I
*.PININFO S0H:O S0L:O S1H:O S1L:O S2H:O S2L:O S3H:O S3L:O C4H:O C4L:O VDD:B VSS:B
* CMPG clock, the inverse of CLKB
Xclock_inv CLK CLKB VDD VSS sg13g2_inv_2
* stage 1: propagate and generate pairs on CLKB
Xprop_0 A0H A0L B0H B0L CLKB P0H P0L VDD VSS sdl_xor2_1
Xprop_1 A1H A1L B1H B1L CLKB P1H P1L VDD VSS sdl_xor2_1
Xprop_2 A2H A2L B2H B2L CLKB P2H P2L VDD VSS sdl_xor2_1
Xprop_3 A3H A3L B3H B3L CLKB P3H P3L VDD VSS sdl_xor2_1
Xgen_0 A0H A0L B0H B0L CLKB G0H G0L VDD VSS sdl_and2_1
Xgen_1 A1H A1L B1H B1L CLKB G1H G1L VDD VSS sdl_and2_1
Xgen_2 A2H A2L B2H B2L CLKB G2H G2L VDD VSS sdl_and2_1
Xgen_3 A3H A3L B3H B3L CLKB G3H G3L VDD VSS sdl_and2_1
* stage 2 on a CMPG of P0, the stage-1 pair that resolves last (block/slice_sdl.v says why)
Xdone_carry P0H P0L CLK CMP1 VDD VSS sdl_cmpg_1
Xcarry C0H C0L G0H G0L G1H G1L G2H G2L G3H G3L P0H P0L P1H P1L P2H P2L P3H P3L CMP1
+ C1H C1L C2H C2L C3H C3L C4H C4L VDD VSS sdl_mcc4_1
* stage 3: S0 on a CMPG of P0, S1 to S3 on a CMPG of their own carry pair
Xdone_s0 P0H P0L CLK CMPS0 VDD VSS sdl_cmpg_1
Xdone_s1 C1H C1L CLK CMPS1 VDD VSS sdl_cmpg_1
Xdone_s2 C2H C2L CLK CMPS2 VDD VSS sdl_cmpg_1
Xdone_s3 C3H C3L CLK CMPS3 VDD VSS sdl_cmpg_1
Xsum_0 P0H P0L C0H C0L CMPS0 S0H S0L VDD VSS sdl_xor2_1
Xsum_1 P1H P1L C1H C1L CMPS1 S1H S1L VDD VSS sdl_xor2_1
Xsum_2 P2H P2L C2H C2L CMPS2 S2H S2L VDD VSS sdl_xor2_1
Xsum_3 P3H P3L C3H C3L CMPS3 S3H S3L VDD VSS sdl_xor2_1
.ENDS
