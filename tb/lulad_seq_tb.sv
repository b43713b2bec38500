`timescale 1ns / 1ps

module lulad_seq_tb;

  localparam logic [1:0] LEVEL0 = 2'b00;
  localparam logic [1:0] LEVEL3 = 2'b01;
  localparam logic [1:0] LEVEL6 = 2'b11;
  localparam logic [1:0] LEVEL9 = 2'b10;

  // output vector order {en9, off6, on6, on3, off3, en0}
  localparam logic [5:0] CLEARED = 6'b010010;
  localparam logic [5:0] ON_DRIVERS = 6'b101101;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [1:0] level = LEVEL0;
  logic       en9, off6, on6, on3, off3, en0;
  logic [5:0] outputs;
  logic [1:0] present = LEVEL0;
  int         failures = 0;
  bit         checking = 1'b0;

  lulad_seq dut (.*);

  assign outputs = {en9, off6, on6, on3, off3, en0};

  always #50 clk = ~clk;

  function automatic logic [5:0] rest(input logic [1:0] value);
    case (value)
      LEVEL9:  return 6'b110010;
      LEVEL6:  return 6'b001010;
      LEVEL3:  return 6'b010100;
      default: return 6'b010011;
    endcase
  endfunction

  function automatic string name(input logic [1:0] value);
    case (value)
      LEVEL9:  return "9";
      LEVEL6:  return "6";
      LEVEL3:  return "3";
      default: return "0";
    endcase
  endfunction

  function automatic logic [5:0] released(input logic [5:0] earlier, input logic [1:0] target);
    released = earlier & ~ON_DRIVERS;
    if (target == LEVEL6) released[4] = 1'b0;
    if (target == LEVEL3) released[1] = 1'b0;
  endfunction

  function automatic logic [5:0] broken(input logic [1:0] target);
    broken = CLEARED;
    if (target == LEVEL6) broken[4] = 1'b0;
    if (target == LEVEL3) broken[1] = 1'b0;
  endfunction

  task automatic expect_outputs(input logic [5:0] want, input string what);
    if (outputs !== want) begin
      failures++;
      $display("FAIL %0t ns %s: outputs %b, expected %b", $time, what, outputs, want);
    end
  endtask

  task automatic edge_after;
    @(posedge clk);
    #1;
  endtask

  task automatic command(input logic [1:0] value);
    @(negedge clk);
    level = value;
  endtask

  // one step, checked edge by edge
  task automatic step(input logic [1:0] target);
    logic [5:0] earlier;
    string      what;

    what = $sformatf("%s to %s", name(present), name(target));
    command(target);
    earlier = outputs;
    edge_after();
    expect_outputs(released(earlier, target), {what, ", edge 1"});
    edge_after();
    expect_outputs(broken(target), {what, ", edge 2"});
    edge_after();
    expect_outputs(rest(target), {what, ", edge 3"});
    repeat (3) begin
      edge_after();
      expect_outputs(rest(target), {what, ", held"});
    end
    present = target;
  endtask

  task automatic reach(input logic [1:0] target, input int edges, input string what);
    int count;

    count = 0;
    while (outputs !== rest(target) && count < edges) begin
      edge_after();
      count++;
    end
    expect_outputs(rest(target), what);
    present = target;
  endtask

  // async reset, checked at once and at the next edge
  task automatic reset_at(input logic [1:0] value);
    logic [5:0] earlier;
    string      what;

    what = $sformatf("reset at %s", name(value));
    expect_outputs(rest(value), {what, ", before"});
    @(posedge clk);
    #30;
    earlier = outputs;
    rst_n = 1'b0;
    #1;
    expect_outputs(earlier & ~ON_DRIVERS, {what, ", at once"});
    edge_after();
    expect_outputs(CLEARED, {what, ", next edge"});
    level = LEVEL0;
    repeat (3) begin
      edge_after();
      expect_outputs(CLEARED, {what, ", held in reset"});
    end
    @(negedge clk);
    rst_n = 1'b1;
    repeat (2) begin
      edge_after();
      expect_outputs(CLEARED, {what, ", released"});
    end
    reach(LEVEL0, 8, {what, ", then command 0"});
  endtask

  // illegal pattern, forced between edges
  task automatic inject(input logic [5:0] pattern, input string what);
    logic [5:0] earlier;

    @(negedge clk);
    if (pattern[5]) force dut.en9 = 1'b1;
    if (pattern[4]) force dut.off6 = 1'b1;
    if (pattern[3]) force dut.on6 = 1'b1;
    if (pattern[2]) force dut.on3 = 1'b1;
    if (pattern[1]) force dut.off3 = 1'b1;
    if (pattern[0]) force dut.en0 = 1'b1;
    #1;
    release dut.en9;
    release dut.off6;
    release dut.on6;
    release dut.on3;
    release dut.off3;
    release dut.en0;
    earlier = outputs;
    edge_after();
    expect_outputs(earlier & ~ON_DRIVERS, {what, ", next edge"});
    edge_after();
    expect_outputs(CLEARED, {what, ", second edge"});
    reach(level, 6, {what, ", recovery"});
  endtask

  // break-before-make and known outputs on every edge
  always @(posedge clk) begin
    logic [5:0] earlier, later;
    logic [3:0] on_earlier, on_later, rising;

    earlier = outputs;
    #1;
    later = outputs;
    if (checking) begin
      on_earlier = {earlier[5], earlier[3], earlier[2], earlier[0]};
      on_later   = {later[5], later[3], later[2], later[0]};
      rising     = on_later & ~on_earlier;
      if ($isunknown(later)) begin
        failures++;
        $display("FAIL %0t ns: unknown output %b", $time, later);
      end
      if ($countones(on_later) > 1) begin
        failures++;
        $display("FAIL %0t ns: two on-drivers %b", $time, later);
      end
      if ((later[3] && later[4]) || (later[2] && later[1])) begin
        failures++;
        $display("FAIL %0t ns: on- and off-driver of one gate %b", $time, later);
      end
      if (rising != 0 && on_earlier != 0) begin
        failures++;
        $display("FAIL %0t ns: on-driver made within a clock of a release %b to %b",
                 $time, earlier, later);
      end
      if ((later[3] && earlier[4]) || (later[2] && earlier[1]) ||
          (later[4] && !earlier[4] && earlier[3]) || (later[1] && !earlier[1] && earlier[2])) begin
        failures++;
        $display("FAIL %0t ns: gate driver made within a clock of its partner %b to %b",
                 $time, earlier, later);
      end
    end
  end

  initial begin
    // power-up under reset
    repeat (3) @(posedge clk);
    #1;
    expect_outputs(CLEARED, "power-up reset");
    checking = 1'b1;
    @(negedge clk);
    rst_n = 1'b1;
    reach(LEVEL0, 8, "first command 0");

    // normal sequence
    step(LEVEL3);
    step(LEVEL6);
    step(LEVEL9);
    step(LEVEL6);
    step(LEVEL3);
    step(LEVEL0);

    // jumps, some flipping both bits
    step(LEVEL9);
    step(LEVEL0);
    step(LEVEL6);
    step(LEVEL0);
    step(LEVEL3);
    step(LEVEL9);
    step(LEVEL3);

    // command changed mid-sequence
    command(LEVEL9);
    edge_after();
    expect_outputs(released(rest(LEVEL3), LEVEL9), "3 to 9 changed to 6, edge 1");
    level = LEVEL6;
    edge_after();
    expect_outputs(broken(LEVEL9), "3 to 9 changed to 6, edge 2");
    level = LEVEL0;
    edge_after();
    expect_outputs(rest(LEVEL9), "3 to 9 changed to 0, edge 3");
    edge_after();
    expect_outputs(released(rest(LEVEL9), LEVEL0), "9 to 0 taken after the sequence");
    reach(LEVEL0, 4, "9 to 0 after a changed command");

    command(LEVEL6);
    edge_after();
    level = LEVEL0;
    reach(LEVEL6, 4, "0 to 6 withdrawn mid-sequence");
    reach(LEVEL0, 6, "back to 0 after a withdrawn command");

    // reset at every level
    reset_at(LEVEL0);
    step(LEVEL3);
    reset_at(LEVEL3);
    step(LEVEL3);
    step(LEVEL6);
    reset_at(LEVEL6);
    step(LEVEL9);
    reset_at(LEVEL9);

    // illegal patterns
    step(LEVEL9);
    inject(6'b101000, "en9 with on6");
    inject(6'b100100, "en9 with on3");
    inject(6'b100001, "en9 with en0");
    step(LEVEL6);
    inject(6'b001100, "on6 with on3");
    inject(6'b001001, "on6 with en0");
    inject(6'b011000, "on6 with off6");
    step(LEVEL3);
    inject(6'b000110, "on3 with off3");
    inject(6'b000101, "on3 with en0");
    step(LEVEL0);
    inject(6'b101101, "every on-driver");

    repeat (4) edge_after();
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "lulad_seq_tb failed");
    $finish;
  end

  initial begin
    #1ms;
    $display("failures = %0d", failures + 1);
    $fatal(1, "lulad_seq_tb timed out");
  end

endmodule
