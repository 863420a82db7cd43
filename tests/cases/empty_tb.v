// Test input: a testbench that prints nothing
module tb;
    initial $finish;
endmodule
