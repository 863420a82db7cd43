// Test input: an instance whose connections are cut short
module top (A, CLK, Y);
    input A, CLK;
    output Y;
    sg13g2_inv_1 inv_a (.A(A), .Y(;
endmodule
