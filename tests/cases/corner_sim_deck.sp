* Test input: a bench deck that promises peak, settled and delay, and copies a cell and its models
.lib /no/such/models.lib mos_tt
X1 A B VDD 0 inv_test
XCHAIN A B
+ VDD 0 buf_test w=1
VDD VDD 0 {vdd}
.subckt inv_test A Y VDD VSS
R1 A Y 1k
.ends
.tran 1p 1n
.control
run
let peak = vecmax(v(b))
echo "peak = $&peak"
echo "settled_$label = 1"
meas tran delay trig v(a) val=0.6 rise=1 targ v(b) val=0.6 fall=1
echo "settled = 1"
.endc
.end
