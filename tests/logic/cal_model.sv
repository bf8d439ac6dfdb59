// ============================================================================
// cal_model.sv -- behavioural buffers and calibration comparator
// ============================================================================

`timescale 1ns / 1ps

// Levels are in trim steps. A buffer sits at code + half / 2 steps and meets
// its target at the crossing. The comparator offset adds to its positive
// input, so a positive offset makes OUT rise early with SWAP low.
module cal_model (
  input  logic [7:0] code_p,
  input  logic       half_p,
  input  logic [7:0] code_n,
  input  logic       half_n,
  input  logic       pre,
  input  logic       sel,
  input  logic       swap,
  input  logic       strobe,
  input  logic       pd,
  input  real        crossing_p,
  input  real        crossing_n,
  input  real        offset_p,
  input  real        offset_n,
  output logic       cmp
);

  real level, target, offset, positive, negative;

  always @* begin
    if (sel) begin
      level  = code_n + 0.5 * half_n;
      target = crossing_n;
      offset = offset_n;
    end else begin
      level  = code_p + 0.5 * half_p;
      target = crossing_p;
      offset = offset_p;
    end

    if (pre) begin
      positive = level;
      negative = level;
    end else if (swap) begin
      positive = target;
      negative = level;
    end else begin
      positive = level;
      negative = target;
    end
  end

  // SR latch output, cleared by power-down
  initial cmp = 1'b0;

  always @(posedge strobe or posedge pd)
    if (pd)          cmp <= 1'b0;
    else if (strobe) cmp <= (positive + offset > negative);

endmodule
