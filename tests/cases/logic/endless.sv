module lulad_seq_tb;
  logic clk = 1'b0;

  always #5 clk = ~clk;
endmodule
