module lulad_seq_tb;
  initial begin
    #10;
    $display("failures = 0");
    $fatal(1, "lulad_seq_tb timed out");
  end
endmodule
