// Test input: a small hand-written block
module top (A, CLK, Y);
    input A, CLK;
    output Y;
    wire n1, n2;

    sg13g2_inv_1 inv_a (.A(A), .Y(n1));
    sg13g2_and2_1 gate_b (.A(n1), .B(CLK), .X(n2));
    sg13g2_inv_1 inv_y (.A(n2), .Y(Y));
endmodule
