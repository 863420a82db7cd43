// Test input: the routed block with a buffer the flow added
module top (A,
    CLK,
    Y);
 input A;
 input CLK;
 output Y;

 wire n1;
 wire n2;

 sg13g2_and2_1 gate_b (.A(n1),
    .B(CLK),
    .X(n2));
 sg13g2_inv_1 inv_a (.Y(n1),
    .A(A));
 sg13g2_inv_1 inv_y (.Y(Y),
    .A(n2));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_fill_1 FILLER_0_1 ();
 sg13g2_buf_1 rebuffer1 (.A(n2),
    .X(n3));
endmodule
