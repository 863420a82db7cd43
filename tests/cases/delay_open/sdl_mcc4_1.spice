* Carry cell whose outputs never move, for the delay bench's failure test
.subckt sdl_mcc4_1 C0H C0L G0H G0L G1H G1L G2H G2L G3H G3L P0H P0L P1H P1L P2H P2L P3H P3L CLKB C1H C1L C2H C2L C3H C3L C4H C4L VDD VSS
rc1h C1H VSS 1k
rc1l C1L VSS 1k
rc2h C2H VSS 1k
rc2l C2L VSS 1k
rc3h C3H VSS 1k
rc3l C3L VSS 1k
rc4h C4H VSS 1k
rc4l C4L VSS 1k
.ends
