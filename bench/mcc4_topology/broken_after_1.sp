* Carry chain broken after bit 1, slowest carry at the typical corner
.lib cornerMOSlv.lib mos_tt
.include mcc4_bit.sp
.include mcc4_broken_after_1.sp
.include stimulus.sp

xgen C0H C0L G0H G0L G1H G1L G2H G2L G3H G3L P0H P0L P1H P1L P2H P2L P3H P3L CLKB
+ C1H C1L C2H C2L C3H C3L C4H C4L VDDG 0 mcc4_broken_after_1
xkill C0H C0L G0H_K G0L_K G1H G1L G2H G2L G3H G3L P0H P0L P1H P1L P2H P2L P3H P3L CLKB
+ K1H K1L K2H K2L K3H K3L K4H K4L VDDK 0 mcc4_broken_after_1
.end
