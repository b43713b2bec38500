`timescale 1ns / 1ps

module lulad6_seq_tb;

  localparam logic [2:0] LEVEL0 = 3'b000;
  localparam logic [2:0] LEVEL1 = 3'b001;
  localparam logic [2:0] LEVEL3 = 3'b011;
  localparam logic [2:0] LEVEL5 = 3'b010;
  localparam logic [2:0] LEVEL7 = 3'b110;
  localparam logic [2:0] LEVEL9 = 3'b111;
  localparam logic [2:0] IGNORED_100 = 3'b100;
  localparam logic [2:0] IGNORED_101 = 3'b101;

  // output vector order {en9, off7, on7, off5, on5, on3, off3, on1, off1, en0}
  localparam logic [9:0] CLEARED = 10'b0101001010;
  localparam logic [9:0] ON_DRIVERS = 10'b1010110101;
  localparam int ILLEGAL_PATTERNS = 1007;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [2:0] level = IGNORED_101;
  logic       en9, off7, on7, off5, on5, on3, off3, on1, off1, en0;
  logic [9:0] outputs;
  logic [2:0] present = LEVEL0;
  int         failures = 0;
  bit         checking = 1'b0;

  lulad6_seq dut (.*);

  assign outputs = {en9, off7, on7, off5, on5, on3, off3, on1, off1, en0};

  always #50 clk = ~clk;

  // levels in order of voltage
  function automatic logic [2:0] level_at(input int index);
    case (index % 6)
      0:       return LEVEL0;
      1:       return LEVEL1;
      2:       return LEVEL3;
      3:       return LEVEL5;
      4:       return LEVEL7;
      default: return LEVEL9;
    endcase
  endfunction

  function automatic bit named(input logic [2:0] code);
    return code != IGNORED_100 && code != IGNORED_101;
  endfunction

  function automatic string name(input logic [2:0] code);
    case (code)
      LEVEL9:  return "9";
      LEVEL7:  return "7.2";
      LEVEL5:  return "5.4";
      LEVEL3:  return "3.6";
      LEVEL1:  return "1.8";
      LEVEL0:  return "0";
      default: return $sformatf("code %b", code);
    endcase
  endfunction

  function automatic logic [9:0] on_driver(input logic [2:0] value);
    case (value)
      LEVEL9:  return 10'b1000000000;
      LEVEL7:  return 10'b0010000000;
      LEVEL5:  return 10'b0000100000;
      LEVEL3:  return 10'b0000010000;
      LEVEL1:  return 10'b0000000100;
      default: return 10'b0000000001;
    endcase
  endfunction

  // S9 and S0 have none
  function automatic logic [9:0] off_driver(input logic [2:0] value);
    case (value)
      LEVEL7:  return 10'b0100000000;
      LEVEL5:  return 10'b0001000000;
      LEVEL3:  return 10'b0000001000;
      LEVEL1:  return 10'b0000000010;
      default: return 10'b0000000000;
    endcase
  endfunction

  function automatic logic [9:0] rest(input logic [2:0] value);
    return (CLEARED & ~off_driver(value)) | on_driver(value);
  endfunction

  function automatic logic [9:0] released(input logic [9:0] earlier, input logic [2:0] target);
    return earlier & ~ON_DRIVERS & ~off_driver(target);
  endfunction

  function automatic logic [9:0] broken(input logic [2:0] target);
    return CLEARED & ~off_driver(target);
  endfunction

  // every pattern that a sequence or a reset produces, tabulated at time 0
  bit legal[1024];

  initial begin
    legal[CLEARED] = 1'b1;
    for (int from = 0; from < 6; from++)
      for (int to = 0; to < 6; to++) begin
        legal[rest(level_at(from))] = 1'b1;
        legal[rest(level_at(from)) & ~ON_DRIVERS] = 1'b1;
        legal[released(rest(level_at(from)), level_at(to))] = 1'b1;
        legal[released(CLEARED, level_at(to))] = 1'b1;
        legal[broken(level_at(to))] = 1'b1;
      end
  end

  function automatic bit produced(input logic [9:0] pattern);
    return !$isunknown(pattern) && legal[pattern];
  endfunction

  // the edge after an illegal pattern: every on-driver drops, and an
  // off-driver engages unless its own on-driver was up
  function automatic logic [9:0] dropped(input logic [9:0] pattern);
    dropped = pattern & ~ON_DRIVERS;
    for (int index = 1; index < 5; index++)
      if ((pattern & on_driver(level_at(index))) == 0) dropped |= off_driver(level_at(index));
  endfunction

  task automatic expect_outputs(input logic [9:0] want, input string what);
    if (outputs !== want) begin
      failures++;
      $display("FAIL %0t ns %s: outputs %b, expected %b", $time, what, outputs, want);
    end
  endtask

  task automatic edge_after;
    @(posedge clk);
    #1;
  endtask

  task automatic command(input logic [2:0] code);
    @(negedge clk);
    level = code;
  endtask

  task automatic hold(input logic [2:0] target, input int edges, input string what);
    repeat (edges) begin
      edge_after();
      expect_outputs(rest(target), {what, ", held"});
    end
  endtask

  // the three edges of a change, from the outputs before its sampling edge
  task automatic change_edges(input logic [9:0] earlier, input logic [2:0] target,
                              input string what);
    edge_after();
    expect_outputs(released(earlier, target), {what, ", edge 1"});
    edge_after();
    expect_outputs(broken(target), {what, ", edge 2"});
    edge_after();
    expect_outputs(rest(target), {what, ", edge 3"});
  endtask

  // one command, checked edge by edge
  task automatic step(input logic [2:0] code);
    logic [2:0] target;
    string      what;

    target = named(code) ? code : present;
    what = $sformatf("%s to %s", name(present), name(code));
    command(code);
    if (target == present) begin
      hold(target, 6, {what, ", no change"});
    end else begin
      change_edges(outputs, target, what);
      hold(target, 3, what);
    end
    present = target;
  endtask

  // command changed before edge 2 or 3 of a sequence, or after edge 3
  task automatic change_during(input logic [2:0] from, input logic [2:0] target,
                               input logic [2:0] later, input int at_edge);
    logic [9:0] earlier;
    logic [2:0] final_level;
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
    final_level = named(later) ? later : target;
    if (final_level == target) begin
      hold(target, 3, what);
    end else begin
      change_edges(rest(target), final_level, {what, ", taken after the sequence"});
      hold(final_level, 2, what);
    end
    present = final_level;
  endtask

  // async reset just after an edge, checked at once, at the next edge and on release
  task automatic reset_after_edge(input logic [2:0] after, input string what);
    logic [9:0] earlier;
    logic [2:0] target;

    target = named(after) ? after : LEVEL0;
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
    change_edges(CLEARED, target, {what, ", then command ", name(after)});
    hold(target, 2, what);
    present = target;
  endtask

  task automatic reset_at(input logic [2:0] value, input logic [2:0] after);
    string what;

    what = $sformatf("reset at %s", name(value));
    if (present != value) step(value);
    expect_outputs(rest(value), {what, ", before"});
    @(posedge clk);
    reset_after_edge(after, what);
  endtask

  // reset just after edge 1 or 2 of a change
  task automatic reset_during(input logic [2:0] from, input logic [2:0] target, input int at_edge);
    if (present != from) step(from);
    command(target);
    repeat (at_edge) @(posedge clk);
    reset_after_edge(LEVEL0, $sformatf("reset after edge %0d of %s to %s",
                                       at_edge, name(from), name(target)));
  endtask

  // illegal pattern, every output forced between edges, and the recovery to a new command
  task automatic inject(input logic [9:0] pattern, input logic [2:0] after);
    logic [2:0] target;
    string      what;

    target = named(after) ? after : LEVEL0;
    what = $sformatf("pattern %b at %s", pattern, name(present));
    @(negedge clk);
    level = after;
    if (pattern[9]) force dut.en9 = 1'b1;
    else force dut.en9 = 1'b0;
    if (pattern[8]) force dut.off7 = 1'b1;
    else force dut.off7 = 1'b0;
    if (pattern[7]) force dut.on7 = 1'b1;
    else force dut.on7 = 1'b0;
    if (pattern[6]) force dut.off5 = 1'b1;
    else force dut.off5 = 1'b0;
    if (pattern[5]) force dut.on5 = 1'b1;
    else force dut.on5 = 1'b0;
    if (pattern[4]) force dut.on3 = 1'b1;
    else force dut.on3 = 1'b0;
    if (pattern[3]) force dut.off3 = 1'b1;
    else force dut.off3 = 1'b0;
    if (pattern[2]) force dut.on1 = 1'b1;
    else force dut.on1 = 1'b0;
    if (pattern[1]) force dut.off1 = 1'b1;
    else force dut.off1 = 1'b0;
    if (pattern[0]) force dut.en0 = 1'b1;
    else force dut.en0 = 1'b0;
    #1;
    release dut.en9;
    release dut.off7;
    release dut.on7;
    release dut.off5;
    release dut.on5;
    release dut.on3;
    release dut.off3;
    release dut.on1;
    release dut.off1;
    release dut.en0;
    expect_outputs(pattern, {what, ", forced"});
    edge_after();
    expect_outputs(dropped(pattern), {what, ", next edge"});

    // three or more on-drivers with their own off-drivers down leave an
    // illegal pattern for one more edge
    if (!produced(dropped(pattern))) begin
      edge_after();
      expect_outputs(CLEARED, {what, ", cleared after a second illegal pattern"});
    end
    edge_after();
    expect_outputs(CLEARED, {what, ", cleared"});
    change_edges(CLEARED, target, {what, ", recovery to ", name(after)});
    hold(target, 2, what);
    present = target;
  endtask

  // break-before-make and known, legal outputs on every edge
  always @(posedge clk) begin
    logic [9:0] earlier, later, rising, falling;

    earlier = outputs;
    #1;
    later = outputs;
    if (checking) begin
      rising  = later & ~earlier;
      falling = earlier & ~later;
      if ($isunknown(later)) begin
        failures++;
        $display("FAIL %0t ns: unknown output %b", $time, later);
      end
      if ($countones(later & ON_DRIVERS) > 1) begin
        failures++;
        $display("FAIL %0t ns: two on-drivers %b", $time, later);
      end
      if ((rising & ON_DRIVERS) != 0 && (earlier & ON_DRIVERS) != 0) begin
        failures++;
        $display("FAIL %0t ns: on-driver made within a clock of a release %b to %b",
                 $time, earlier, later);
      end
      if ((rising & ON_DRIVERS) != 0 && (rising & CLEARED) != 0) begin
        failures++;
        $display("FAIL %0t ns: on-driver made on the edge that engages an off-driver %b to %b",
                 $time, earlier, later);
      end
      if (produced(earlier) && !produced(later)) begin
        failures++;
        $display("FAIL %0t ns: legal pattern %b led to %b", $time, earlier, later);
      end
      for (int index = 0; index < 6; index++) begin
        logic [9:0] own_on, own_off;

        own_on  = on_driver(level_at(index));
        own_off = off_driver(level_at(index));
        if ((later & own_on) != 0 && (later & own_off) != 0) begin
          failures++;
          $display("FAIL %0t ns: on- and off-driver of S%s both up %b",
                   $time, name(level_at(index)), later);
        end
        if (((rising & own_on) != 0 && (earlier & own_off) != 0) ||
            ((rising & own_off) != 0 && (earlier & own_on) != 0)) begin
          failures++;
          $display("FAIL %0t ns: driver of S%s made within a clock of its partner %b to %b",
                   $time, name(level_at(index)), earlier, later);
        end
        if ((rising & own_on) != 0 && (earlier & CLEARED) != (CLEARED & ~own_off)) begin
          failures++;
          $display("FAIL %0t ns: S%s made while another gate was not held off %b to %b",
                   $time, name(level_at(index)), earlier, later);
        end
        if ((falling & own_on) != 0 && (later & ON_DRIVERS) != 0) begin
          failures++;
          $display("FAIL %0t ns: S%s broken while another switch is made %b to %b",
                   $time, name(level_at(index)), earlier, later);
        end
      end
    end
  end

  initial begin
    int count;

    // power-up under reset, with an ignored code that must take 0 V
    repeat (3) @(posedge clk);
    #1;
    expect_outputs(CLEARED, "power-up reset");
    checking = 1'b1;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) begin
      edge_after();
      expect_outputs(CLEARED, "power-up release");
    end
    change_edges(CLEARED, LEVEL0, "first command code 101");
    hold(LEVEL0, 2, "first command code 101");
    present = LEVEL0;

    // every ordered pair
    for (int from = 0; from < 6; from++)
      for (int to = 0; to < 6; to++)
        if (to != from) begin
          if (present != level_at(from)) step(level_at(from));
          step(level_at(to));
        end

    // repeated and ignored commands at every level
    for (int index = 0; index < 6; index++) begin
      step(level_at(index));
      step(level_at(index));
      step(IGNORED_100);
      step(IGNORED_101);
      step(level_at(index));
    end

    // command changed mid-sequence, to a level or an ignored code
    for (int from = 0; from < 6; from++)
      for (int to = 0; to < 6; to++)
        for (int at_edge = 2; at_edge <= 4; at_edge++)
          for (int later = 0; later < 8; later++)
            if (to != from) change_during(level_at(from), level_at(to), 3'(later), at_edge);

    // reset at every level, then 0, the level held before or an ignored code
    for (int index = 0; index < 6; index++) begin
      reset_at(level_at(index), LEVEL0);
      reset_at(level_at(index), level_at(index));
      reset_at(level_at(index), IGNORED_100);
      reset_at(level_at(index), IGNORED_101);
    end

    // reset inside a sequence
    for (int from = 0; from < 6; from++)
      for (int to = 0; to < 6; to++)
        for (int at_edge = 1; at_edge <= 2; at_edge++)
          if (to != from) reset_during(level_at(from), level_at(to), at_edge);

    // every pattern that no sequence produces
    count = 0;
    for (int pattern = 0; pattern < 1024; pattern++)
      if (!produced(10'(pattern))) begin
        inject(10'(pattern), 3'(count + 1));
        count++;
      end
    if (count != ILLEGAL_PATTERNS) begin
      failures++;
      $display("FAIL %0d illegal patterns injected, expected %0d", count, ILLEGAL_PATTERNS);
    end

    repeat (4) edge_after();
    $display("failures = %0d", failures);
    $finish;
  end

  // a hang is no count
  initial begin
    #20ms;
    $fatal(1, "lulad6_seq_tb timed out");
  end

endmodule
