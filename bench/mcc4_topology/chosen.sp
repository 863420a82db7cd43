* sdl_mcc4_1 as drawn, slowest carry at the typical corner
.lib cornerMOSlv.lib mos_tt
.include ../../cells/sdl_mcc4_1/sdl_mcc4_1.cdl
.include mcc4_bit.sp
.include mcc4_chain.sp
.include stimulus.sp

xgen C0H C0L G0H G0L G1H G1L G2H G2L G3H G3L P0H P0L P1H P1L P2H P2L P3H P3L CLKB
+ C1H C1L C2H C2L C3H C3L C4H C4L VDDG 0 sdl_mcc4_1
xkill C0H C0L G0H_K G0L_K G1H G1L G2H G2L G3H G3L P0H P0L P1H P1L P2H P2L P3H P3L CLKB
+ K1H K1L K2H K2L K3H K3L K4H K4L VDDK 0 sdl_mcc4_1

* The same chain built from mcc4_bit.sp, which the other decks use, so that the runner
* can hold their bit to the cell's schematic
xrebuild C0H C0L G0H G0L G1H G1L G2H G2L G3H G3L P0H P0L P1H P1L P2H P2L P3H P3L CLKB
+ R1H R1L R2H R2L R3H R3L R4H R4L VDDR 0 mcc4_chain
VDDR VDDR 0 {vdd}
CR1H R1H 0 3f
CR1L R1L 0 3f
CR2H R2H 0 3f
CR2L R2L 0 3f
CR3H R3H 0 3f
CR3L R3L 0 3f
CR4H R4H 0 3f
CR4L R4L 0 3f
.meas tran rebuild_c4h_delay trig v(CLKB) val={vdd/2} fall=1 targ v(R4H) val={vdd/2} rise=1

* write the waveforms of the runner's second method
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(CLKB) v(C4H)
quit
.endc
.end
