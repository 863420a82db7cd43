* Kit xor2 whose output never moves, for the delay bench's failure test
.subckt sg13g2_xor2_1 X A B VDD VSS
rx X VSS 1k
.ends
