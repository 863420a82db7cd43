* Unbroken chain with restorers on the n2 and n4 pairs only
.subckt mcc4_restorers_2_4 C0H C0L G0H G0L G1H G1L G2H G2L G3H G3L P0H P0L P1H P1L P2H P2L P3H P3L CLKB C1H C1L C2H C2L C3H C3L C4H C4L VDD VSS
xbit0 C0L C0H G0H G0L P0H P0L CLKB n1h n1l C1H C1L VDD VSS mcc4_bit_bare
xbit1 n1h n1l G1H G1L P1H P1L CLKB n2h n2l C2H C2L VDD VSS mcc4_bit
xbit2 n2h n2l G2H G2L P2H P2L CLKB n3h n3l C3H C3L VDD VSS mcc4_bit_bare
xbit3 n3h n3l G3H G3L P3H P3L CLKB n4h n4l C4H C4L VDD VSS mcc4_bit
.ends
