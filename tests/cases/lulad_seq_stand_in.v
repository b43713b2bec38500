module lulad_seq (clk, rst_n, level, en9, off6, on6, on3, off3, en0);
  input clk;
  input rst_n;
  input [1:0] level;
  output reg en9, off6, on6, on3, off3, en0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {en9, on6, on3, en0} <= 4'b0000;
      off6 <= 1'b1;
      // off3 stays unknown unless RESET_OFF3 is defined
`ifdef RESET_OFF3
      off3 <= 1'b1;
`endif
    end else
      en0 <= level == 2'b00;
endmodule
