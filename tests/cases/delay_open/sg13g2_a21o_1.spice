* Kit a21o whose output never moves, for the delay bench's failure test
.subckt sg13g2_a21o_1 X A1 A2 B1 VDD VSS
rx X VSS 1k
.ends
