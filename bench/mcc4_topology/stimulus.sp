* Slowest carry of sdl_mcc4_1
.temp 25
.param vdd=1.2

* give each instance its own supply, so that each energy is its own
VDDG VDDG 0 {vdd}
VDDK VDDK 0 {vdd}

* one evaluate phase from 1 to 3 ns
VCK CLKB 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})

* carry-in low, bit 0 generates (xgen) or kills (xkill), bits 1 to 3 propagate
VC0H C0H 0 0
VC0L C0L 0 {vdd}
VG0H G0H 0 {vdd}
VG0L G0L 0 0
VG0H_K G0H_K 0 0
VG0L_K G0L_K 0 {vdd}
VP0H P0H 0 0
VP0L P0L 0 {vdd}
VG1H G1H 0 0
VG1L G1L 0 {vdd}
VG2H G2H 0 0
VG2L G2L 0 {vdd}
VG3H G3H 0 0
VG3L G3L 0 {vdd}
VP1H P1H 0 {vdd}
VP1L P1L 0 0
VP2H P2H 0 {vdd}
VP2L P2L 0 0
VP3H P3H 0 {vdd}
VP3L P3L 0 0

* 3 fF on every output of both instances
CC1H C1H 0 3f
CC1L C1L 0 3f
CC2H C2H 0 3f
CC2L C2L 0 3f
CC3H C3H 0 3f
CC3L C3L 0 3f
CC4H C4H 0 3f
CC4L C4L 0 3f
CK1H K1H 0 3f
CK1L K1L 0 3f
CK2H K2H 0 3f
CK2L K2L 0 3f
CK3H K3H 0 3f
CK3L K3L 0 3f
CK4H K4H 0 3f
CK4L K4L 0 3f

.tran 5p 4n

* delays from the CLKB fall, 50% to 50%
.meas tran c4h_delay trig v(CLKB) val={vdd/2} fall=1 targ v(C4H) val={vdd/2} rise=1
.meas tran c1h_delay trig v(CLKB) val={vdd/2} fall=1 targ v(C1H) val={vdd/2} rise=1
.meas tran killed_c4l_delay trig v(CLKB) val={vdd/2} fall=1 targ v(K4L) val={vdd/2} rise=1

* peaks of the rails that must stay low, over the evaluate phase
.meas tran c4l_max max v(C4L) from=1n to=3n
.meas tran c4l_peak param='c4l_max/vdd'
.meas tran killed_c4h_max max v(K4H) from=1n to=3n
.meas tran killed_c4h_peak param='killed_c4h_max/vdd'

* energy from VDD of the generating instance over the evaluate phase
.meas tran vdd_charge integ i(VDDG) from=1n to=3n
.meas tran energy param='-vdd*vdd_charge'
