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

  function automatic logic [1:0] level_at(input int index);
    case (index % 4)
      0:       return LEVEL0;
      1:       return LEVEL3;
      2:       return LEVEL6;
      default: return LEVEL9;
    endcase
  endfunction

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

  // every pattern that a sequence or a reset produces
  function automatic bit produced(input logic [5:0] pattern);
    produced = pattern == CLEARED;
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++) begin
        produced |= pattern == rest(level_at(from));
        produced |= pattern == (rest(level_at(from)) & ~ON_DRIVERS);
        produced |= pattern == released(rest(level_at(from)), level_at(to));
        produced |= pattern == released(CLEARED, level_at(to));
        produced |= pattern == broken(level_at(to));
      end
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

  task automatic hold(input logic [1:0] target, input int edges, input string what);
    repeat (edges) begin
      edge_after();
      expect_outputs(rest(target), {what, ", held"});
    end
  endtask

  // the three edges of a change, from the outputs before its sampling edge
  task automatic change_edges(input logic [5:0] earlier, input logic [1:0] target,
                              input string what);
    edge_after();
    expect_outputs(released(earlier, target), {what, ", edge 1"});
    edge_after();
    expect_outputs(broken(target), {what, ", edge 2"});
    edge_after();
    expect_outputs(rest(target), {what, ", edge 3"});
  endtask

  // one command, checked edge by edge
  task automatic step(input logic [1:0] target);
    string what;

    what = $sformatf("%s to %s", name(present), name(target));
    command(target);
    if (target == present) begin
      hold(target, 6, {what, ", repeated"});
    end else begin
      change_edges(outputs, target, what);
      hold(target, 3, what);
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

  // command changed before edge 2 or 3 of a sequence, or after edge 3
  task automatic change_during(input logic [1:0] from, input logic [1:0] target,
                               input logic [1:0] later, input int at_edge);
    logic [5:0] earlier;
    string      what;

    if (present != from) step(from);
    what = $sformatf("%s to %s, changed to %s before edge %0d",
                     name(from), name(target), name(later), at_edge);
    command(target);
    earlier = outputs;
    for (int index = 1; index <= 3; index++) begin
      if (index == at_edge) command(later);
      edge_after();
      case (index)
        1:       expect_outputs(released(earlier, target), {what, ", edge 1"});
        2:       expect_outputs(broken(target), {what, ", edge 2"});
        default: expect_outputs(rest(target), {what, ", edge 3"});
      endcase
    end
    if (at_edge == 4) command(later);
    if (later == target) begin
      hold(target, 3, what);
    end else begin
      change_edges(rest(target), later, {what, ", taken after the sequence"});
      hold(later, 2, what);
    end
    present = later;
  endtask

  // async reset just after an edge, checked at once, at the next edge and on release
  task automatic reset_after_edge(input logic [1:0] after, input string what);
    logic [5:0] earlier;

    #29;
    earlier = outputs;
    rst_n = 1'b0;
    #1;
    expect_outputs(earlier & ~ON_DRIVERS, {what, ", at once"});
    edge_after();
    expect_outputs(CLEARED, {what, ", next edge"});
    command(after);
    repeat (3) begin
      edge_after();
      expect_outputs(CLEARED, {what, ", held in reset"});
    end
    @(negedge clk);
    rst_n = 1'b1;

    // the on-driver engages on the sixth edge after release
    repeat (3) begin
      edge_after();
      expect_outputs(CLEARED, {what, ", released"});
    end
    change_edges(CLEARED, after, {what, ", then command ", name(after)});
    hold(after, 2, what);
    present = after;
  endtask

  task automatic reset_at(input logic [1:0] value, input logic [1:0] after);
    string what;

    what = $sformatf("reset at %s", name(value));
    if (present != value) step(value);
    expect_outputs(rest(value), {what, ", before"});
    @(posedge clk);
    reset_after_edge(after, what);
  endtask

  // reset just after edge 1 or 2 of a change
  task automatic reset_during(input logic [1:0] from, input logic [1:0] target, input int at_edge);
    if (present != from) step(from);
    command(target);
    repeat (at_edge) @(posedge clk);
    reset_after_edge(LEVEL0, $sformatf("reset after edge %0d of %s to %s",
                                       at_edge, name(from), name(target)));
  endtask

  // illegal pattern, every output forced between edges, and the recovery to a new command
  task automatic inject(input logic [5:0] pattern, input logic [1:0] after);
    string what;

    what = $sformatf("pattern %b at %s", pattern, name(present));
    @(negedge clk);
    level = after;
    if (pattern[5]) force dut.en9 = 1'b1;
    else force dut.en9 = 1'b0;
    if (pattern[4]) force dut.off6 = 1'b1;
    else force dut.off6 = 1'b0;
    if (pattern[3]) force dut.on6 = 1'b1;
    else force dut.on6 = 1'b0;
    if (pattern[2]) force dut.on3 = 1'b1;
    else force dut.on3 = 1'b0;
    if (pattern[1]) force dut.off3 = 1'b1;
    else force dut.off3 = 1'b0;
    if (pattern[0]) force dut.en0 = 1'b1;
    else force dut.en0 = 1'b0;
    #1;
    release dut.en9;
    release dut.off6;
    release dut.on6;
    release dut.on3;
    release dut.off3;
    release dut.en0;
    expect_outputs(pattern, {what, ", forced"});
    edge_after();
    expect_outputs(pattern & ~ON_DRIVERS, {what, ", next edge"});
    edge_after();
    expect_outputs(CLEARED, {what, ", second edge"});
    change_edges(CLEARED, after, {what, ", recovery to ", name(after)});
    hold(after, 2, what);
    present = after;
  endtask

  // break-before-make and known outputs on every edge
  always @(posedge clk) begin
    logic [5:0] earlier, later;
    logic [3:0] on_earlier, on_later, rising;
    logic [1:0] off_rising;

    earlier = outputs;
    #1;
    later = outputs;
    if (checking) begin
      on_earlier = {earlier[5], earlier[3], earlier[2], earlier[0]};
      on_later   = {later[5], later[3], later[2], later[0]};
      rising     = on_later & ~on_earlier;
      off_rising = {later[4], later[1]} & ~{earlier[4], earlier[1]};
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
      if (rising != 0 && off_rising != 0) begin
        failures++;
        $display("FAIL %0t ns: on-driver made on the edge that engages an off-driver %b to %b",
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
    int count;

    // power-up under reset
    repeat (3) @(posedge clk);
    #1;
    expect_outputs(CLEARED, "power-up reset");
    checking = 1'b1;
    @(negedge clk);
    rst_n = 1'b1;
    reach(LEVEL0, 8, "first command 0");

    // every ordered pair once, 0-6 and 3-9 flipping both bits
    step(LEVEL3);
    step(LEVEL6);
    step(LEVEL9);
    step(LEVEL6);
    step(LEVEL3);
    step(LEVEL0);
    step(LEVEL9);
    step(LEVEL0);
    step(LEVEL6);
    step(LEVEL0);
    step(LEVEL3);
    step(LEVEL9);
    step(LEVEL3);

    // repeated commands
    for (int index = 0; index < 4; index++) begin
      step(level_at(index));
      step(level_at(index));
    end

    // command changed mid-sequence
    step(LEVEL3);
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

    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++)
        for (int at_edge = 2; at_edge <= 4; at_edge++)
          for (int later = 0; later < 4; later++)
            if (to != from) change_during(level_at(from), level_at(to), level_at(later), at_edge);

    // reset at every level, then command 0 or the level held before
    for (int index = 0; index < 4; index++) begin
      reset_at(level_at(index), LEVEL0);
      reset_at(level_at(index), level_at(index));
    end

    // reset inside a sequence
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++)
        for (int at_edge = 1; at_edge <= 2; at_edge++)
          if (to != from) reset_during(level_at(from), level_at(to), at_edge);

    // every pattern that no sequence produces
    count = 0;
    for (int pattern = 0; pattern < 64; pattern++)
      if (!produced(pattern)) begin
        inject(pattern, level_at(count + 1));
        count++;
      end
    if (count != 56) begin
      failures++;
      $display("FAIL %0d illegal patterns injected, expected 56", count);
    end

    repeat (4) edge_after();
    $display("failures = %0d", failures);
    $finish;
  end

  // a hang is no count
  initial begin
    #2ms;
    $fatal(1, "lulad_seq_tb timed out");
  end

endmodule
