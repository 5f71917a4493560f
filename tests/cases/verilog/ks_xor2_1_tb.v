// ks_xor2_1 rail-state testbench

`timescale 1ns / 1ps
module ks_xor2_1_tb;
  reg A, A_N, B, B_N;
  wire Y, Y_N;
  integer state;

  ks_xor2_1 dut (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y), .Y_N(Y_N));

  // Apply all 16 rail states and print each settled output pair
  initial begin
    for (state = 0; state < 16; state = state + 1) begin
      {A, A_N, B, B_N} = state[3:0];
      #1 $display("state %b%b%b%b Y %b Y_N %b", A, A_N, B, B_N, Y, Y_N);
    end
    $finish(0);
  end
endmodule
