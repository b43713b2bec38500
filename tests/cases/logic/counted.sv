module lulad_seq_tb;
  initial begin
    #10;
    $display("FAIL 10 ns stand-in check");
    $display("failures = 3");
    $finish;
  end
endmodule
