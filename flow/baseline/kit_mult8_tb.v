// Vector testbench for the routed kit_mult8

`timescale 1ns/1ps

module kit_mult8_tb;
  parameter integer COUNT = 1;
  parameter real PERIOD = 5.0;
  parameter real LEAD = 5.0;
  parameter real SAMPLE = 0.01;

  reg [7:0] a, b;
  wire [15:0] p;
  reg [15:0] vectors [0:COUNT-1];
  reg signed [15:0] expected;
  integer index, mismatches;

  kit_mult8 dut (.a(a), .b(b), .p(p));

  initial begin
    $sdf_annotate("kit_mult8.sdf", dut);
    $readmemh("vectors.hex", vectors);
    mismatches = 0;

    // Hold the last pair before the window, so the window ends in the state it starts from
    {a, b} = vectors[COUNT - 1];
    #(LEAD);

    // Dump the nets and cell pins over the vector window
    $dumpfile("window.vcd");
    $dumpvars(2, dut);

    // Apply one pair per period and check the product just before the next
    for (index = 0; index < COUNT; index = index + 1) begin
      {a, b} = vectors[index];
      #(PERIOD - SAMPLE);
      expected = $signed(a) * $signed(b);
      $display("product %0d %0d %0d", $signed(a), $signed(b), $signed(p));
      if (p !== expected)
        mismatches = mismatches + 1;
      #(SAMPLE);
    end
    $display("mismatches %0d", mismatches);
    $finish;
  end
endmodule
