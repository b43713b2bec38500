`timescale 1ns / 1ps

module lulad_seq_reset_tb;

  localparam int RESET_CYCLES = 4;
  localparam int CHECKED_CYCLES = 10;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [1:0] level = 2'b10;
  logic       en9, off6, on6, on3, off3, en0;
  logic [5:0] outputs;
  logic [5:0] unknown = '0;
  int         count = 0;

  lulad_seq dut (.*);

  assign outputs = {en9, off6, on6, on3, off3, en0};

  always #50 clk = ~clk;

  // an output counts once, however many samples find it unknown
  task automatic sample;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
  endtask

  // power-up with every flip-flop unknown, rst_n low and level at 9 V
  initial begin
    repeat (RESET_CYCLES) @(posedge clk);

    // release and the 0 V command both fall on a low clock, away from the edges
    @(negedge clk);
    sample();
    rst_n = 1'b1;
    level = 2'b00;

    repeat (CHECKED_CYCLES) begin
      @(negedge clk);
      sample();
    end

    for (int bit_index = 0; bit_index < 6; bit_index++) count += unknown[bit_index];
    $display("outputs at the end %b (en9 off6 on6 on3 off3 en0)", outputs);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

  initial begin
    #100000;
    $fatal(1, "reset test did not finish");
  end

endmodule
