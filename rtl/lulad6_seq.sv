`timescale 1ns / 1ps

module lulad6_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] level,
    output logic       en9,
    output logic       off7,
    output logic       on7,
    output logic       off5,
    output logic       on5,
    output logic       on3,
    output logic       off3,
    output logic       on1,
    output logic       off1,
    output logic       en0
);

  // gray-coded levels
  localparam logic [2:0] LEVEL0 = 3'b000;
  localparam logic [2:0] LEVEL1 = 3'b001;
  localparam logic [2:0] LEVEL3 = 3'b011;
  localparam logic [2:0] LEVEL5 = 3'b010;
  localparam logic [2:0] LEVEL7 = 3'b110;
  localparam logic [2:0] LEVEL9 = 3'b111;

  // each phase is named after what its closing edge does
  typedef enum logic [1:0] {
    CLEAR = 2'd0,
    IDLE  = 2'd1,
    BREAK = 2'd2,
    MAKE  = 2'd3
  } phase_t;

  // reset synchroniser
  // Assertion passes straight through, and release is retimed by two
  // flip-flops to keep rst_n's recovery timing off the state flip-flops.
  logic reset_meta, reset_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_sync <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_sync <= reset_meta;
    end

  // level now held
  logic       holding;
  logic [2:0] held;

  assign holding = en9 | on7 | on5 | on3 | on1 | en0;

  always_comb
    if (en9) held = LEVEL9;
    else if (on7) held = LEVEL7;
    else if (on5) held = LEVEL5;
    else if (on3) held = LEVEL3;
    else if (on1) held = LEVEL1;
    else held = LEVEL0;

  // level asked for
  // Codes 100 and 101 name no level and leave the held level in place. With
  // nothing held, after reset or an illegal pattern, they ask for 0 V so
  // that the output is not left floating.
  logic       named;
  logic [2:0] wanted;
  logic       change;

  assign named  = !(level[2] && !level[1]);
  assign wanted = named ? level : holding ? held : LEVEL0;
  assign change = !holding || wanted != held;

  // patterns no sequence makes
  // An on-driver is legal only in its own rest pattern. With no on-driver up,
  // a change leaves at most two off-drivers down (the old level's and the
  // target's), so three or four down count too.
  logic [5:0] on_drivers;
  logic [3:0] off_drivers;
  logic       several_on, several_off, illegal;

  assign on_drivers  = {en9, on7, on5, on3, on1, en0};
  assign off_drivers = {off7, off5, off3, off1};
  assign several_on  = |(on_drivers & (on_drivers - 6'd1));
  assign several_off = |(off_drivers & (off_drivers - 4'd1));

  assign illegal = several_on |
                   ((en9 | en0) & (off_drivers != 4'b1111)) |
                   (on7 & (off_drivers != 4'b0111)) |
                   (on5 & (off_drivers != 4'b1011)) |
                   (on3 & (off_drivers != 4'b1101)) |
                   (on1 & (off_drivers != 4'b1110)) |
                   (!holding & !several_off);

  // phase, target and on-drivers
  phase_t     phase;
  logic [2:0] target;

  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      phase  <= CLEAR;
      target <= LEVEL0;
      en9    <= 1'b0;
      on7    <= 1'b0;
      on5    <= 1'b0;
      on3    <= 1'b0;
      on1    <= 1'b0;
      en0    <= 1'b0;
    end else if (illegal) begin
      phase <= CLEAR;
      en9   <= 1'b0;
      on7   <= 1'b0;
      on5   <= 1'b0;
      on3   <= 1'b0;
      on1   <= 1'b0;
      en0   <= 1'b0;
    end else
      case (phase)
        CLEAR: phase <= IDLE;

        IDLE:
          if (change) begin
            phase  <= BREAK;
            target <= wanted;
            en9    <= 1'b0;
            on7    <= 1'b0;
            on5    <= 1'b0;
            on3    <= 1'b0;
            on1    <= 1'b0;
            en0    <= 1'b0;
          end

        BREAK: phase <= MAKE;

        MAKE: begin
          phase <= IDLE;
          en9   <= target == LEVEL9;
          on7   <= target == LEVEL7;
          on5   <= target == LEVEL5;
          on3   <= target == LEVEL3;
          on1   <= target == LEVEL1;
          en0   <= target == LEVEL0;
        end
      endcase

  // off-drivers
  // These have no reset. They engage on the edge that closes CLEAR, one clock
  // after the on-drivers drop, because the two shifters of one gate differ in
  // delay and flipping both of its drivers together would short its two rails
  // for the difference (v7p2 to ground at S3). On an illegal pattern only the
  // off-drivers whose own on-driver is up wait for that clock, and the rest
  // engage at once.
  always_ff @(posedge clk)
    if (illegal) begin
      off7 <= off7 | !on7;
      off5 <= off5 | !on5;
      off3 <= off3 | !on3;
      off1 <= off1 | !on1;
    end else
      case (phase)
        CLEAR: begin
          off7 <= 1'b1;
          off5 <= 1'b1;
          off3 <= 1'b1;
          off1 <= 1'b1;
        end

        IDLE:
          if (change) begin
            off7 <= off7 & (wanted != LEVEL7);
            off5 <= off5 & (wanted != LEVEL5);
            off3 <= off3 & (wanted != LEVEL3);
            off1 <= off1 & (wanted != LEVEL1);
          end

        BREAK: begin
          off7 <= target != LEVEL7;
          off5 <= target != LEVEL5;
          off3 <= target != LEVEL3;
          off1 <= target != LEVEL1;
        end

        default: ;
      endcase

endmodule
