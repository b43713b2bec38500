`timescale 1ns / 1ps

module lulad_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] level,
    output logic       en9,
    output logic       off6,
    output logic       on6,
    output logic       on3,
    output logic       off3,
    output logic       en0
);

  // gray-coded levels
  localparam logic [1:0] LEVEL0 = 2'b00;
  localparam logic [1:0] LEVEL3 = 2'b01;
  localparam logic [1:0] LEVEL6 = 2'b11;
  localparam logic [1:0] LEVEL9 = 2'b10;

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
  logic [1:0] held;

  assign holding = en9 | on6 | on3 | en0;

  always_comb
    if (en9) held = LEVEL9;
    else if (on6) held = LEVEL6;
    else if (on3) held = LEVEL3;
    else held = LEVEL0;

  // patterns no sequence makes
  // An on-driver without both off-drivers of its own rest pattern counts too,
  // because it leaves the gate of S6 or S3 undriven.
  logic illegal;

  assign illegal = (en9 & on6) | (en9 & on3) | (en9 & en0) | (on6 & on3) |
                   (on6 & en0) | (on3 & en0) | (on6 & off6) | (on3 & off3) |
                   ((en9 | en0) & ~(off6 & off3)) | (on6 & ~off3) | (on3 & ~off6);

  // phase, target and on-drivers
  phase_t     phase;
  logic [1:0] target;

  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      phase  <= CLEAR;
      target <= LEVEL0;
      en9    <= 1'b0;
      on6    <= 1'b0;
      on3    <= 1'b0;
      en0    <= 1'b0;
    end else if (illegal) begin
      phase <= CLEAR;
      en9   <= 1'b0;
      on6   <= 1'b0;
      on3   <= 1'b0;
      en0   <= 1'b0;
    end else
      case (phase)
        CLEAR: phase <= IDLE;

        IDLE:
          if (!holding || level != held) begin
            phase  <= BREAK;
            target <= level;
            en9    <= 1'b0;
            on6    <= 1'b0;
            on3    <= 1'b0;
            en0    <= 1'b0;
          end

        BREAK: phase <= MAKE;

        MAKE: begin
          phase <= IDLE;
          en9   <= target == LEVEL9;
          on6   <= target == LEVEL6;
          on3   <= target == LEVEL3;
          en0   <= target == LEVEL0;
        end
      endcase

  // off-drivers
  // These have no reset. They engage on the edge that closes CLEAR, one clock
  // after the on-drivers drop, because M3u can lag M3d by 20 ns and flipping
  // on3 and off3 together would short v6 to ground.
  always_ff @(posedge clk)
    if (illegal) begin
      off6 <= off6;
      off3 <= off3;
    end else
      case (phase)
        CLEAR: begin
          off6 <= 1'b1;
          off3 <= 1'b1;
        end

        IDLE:
          if (!holding || level != held) begin
            off6 <= off6 & (level != LEVEL6);
            off3 <= off3 & (level != LEVEL3);
          end

        BREAK: begin
          off6 <= target != LEVEL6;
          off3 <= target != LEVEL3;
        end

        default: ;
      endcase

endmodule
