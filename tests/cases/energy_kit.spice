* kit cells for the energy tests
.subckt sg13g2_and2_1 X A B VDD VSS
.ends
.subckt sg13g2_and2_2 X A B C VDD VSS
.ends
