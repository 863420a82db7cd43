* SDL four-bit Manchester carry schematic
.SUBCKT sdl_mcc4_1 C0H C0L G0H G0L G1H G1L G2H G2L G3H G3L P0H P0L P1H P1L P2H P2L P3H P3L CLKB C1H C1L C2H C2L C3H C3L C4H C4L VDD VSS
*.PININFO C0H:I C0L:I G0H:I G0L:I G1H:I G1L:I G2H:I G2L:I G3H:I G3L:I P0H:I P0L:I P1H:I P1L:I P2H:I P2L:I P3H:I P3L:I CLKB:I C1H:O C1L:O C2H:O C2L:O C3H:O C3L:O C4H:O C4L:O VDD:B VSS:B
* bit 0: frame of carry pair C1
MP1_1 vdd_v1 CLKB VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=2
MP3_1 n1h n1l vdd_v1 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP4_1 n1l n1h vdd_v1 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP2_1 C1H n1h vdd_v1 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN2_1 C1H n1h VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP5_1 C1L n1l vdd_v1 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN4_1 C1L n1l VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1_1 C1H CLKB VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN5_1 C1L CLKB VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3_1 n1h CLKB n1l VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* bit 0: the node passes the carry below it where P0 is high and takes G0 where P0 is low
MN6_1 n1h P0H C0L VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN7_1 n1h P0L G0L VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN8_1 n1l P0H C0H VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN9_1 n1l P0L G0H VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* bit 1: frame of carry pair C2
MP1_2 vdd_v2 CLKB VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=2
MP3_2 n2h n2l vdd_v2 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP4_2 n2l n2h vdd_v2 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP2_2 C2H n2h vdd_v2 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN2_2 C2H n2h VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP5_2 C2L n2l vdd_v2 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN4_2 C2L n2l VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1_2 C2H CLKB VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN5_2 C2L CLKB VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3_2 n2h CLKB n2l VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* bit 1: the node passes the carry below it where P1 is high and takes G1 where P1 is low
MN6_2 n2h P1H n1h VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN7_2 n2h P1L G1L VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN8_2 n2l P1H n1l VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN9_2 n2l P1L G1H VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* bit 2: frame of carry pair C3
MP1_3 vdd_v3 CLKB VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=2
MP3_3 n3h n3l vdd_v3 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP4_3 n3l n3h vdd_v3 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP2_3 C3H n3h vdd_v3 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN2_3 C3H n3h VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP5_3 C3L n3l vdd_v3 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN4_3 C3L n3l VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1_3 C3H CLKB VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN5_3 C3L CLKB VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3_3 n3h CLKB n3l VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* bit 2: the node passes the carry below it where P2 is high and takes G2 where P2 is low
MN6_3 n3h P2H n2h VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN7_3 n3h P2L G2L VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN8_3 n3l P2H n2l VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN9_3 n3l P2L G2H VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* bit 3: frame of carry pair C4
MP1_4 vdd_v4 CLKB VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=2
MP3_4 n4h n4l vdd_v4 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP4_4 n4l n4h vdd_v4 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP2_4 C4H n4h vdd_v4 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN2_4 C4H n4h VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP5_4 C4L n4l vdd_v4 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN4_4 C4L n4l VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1_4 C4H CLKB VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN5_4 C4L CLKB VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3_4 n4h CLKB n4l VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* bit 3: the node passes the carry below it where P3 is high and takes G3 where P3 is low
MN6_4 n4h P3H n3h VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN7_4 n4h P3L G3L VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN8_4 n4l P3H n3l VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN9_4 n4l P3L G3H VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
.ENDS
