* Ripple of four SDL carry gates: every bit takes the output rails of the bit below
.subckt mcc4_ripple C0H C0L G0H G0L G1H G1L G2H G2L G3H G3L P0H P0L P1H P1L P2H P2L P3H P3L CLKB C1H C1L C2H C2L C3H C3L C4H C4L VDD VSS
xbit0 C0L C0H G0H G0L P0H P0L CLKB n1h n1l C1H C1L VDD VSS mcc4_bit
xbit1 C1L C1H G1H G1L P1H P1L CLKB n2h n2l C2H C2L VDD VSS mcc4_bit
xbit2 C2L C2H G2H G2L P2H P2L CLKB n3h n3l C3H C3L VDD VSS mcc4_bit
xbit3 C3L C3H G3H G3L P3H P3L CLKB n4h n4l C4H C4L VDD VSS mcc4_bit
.ends
