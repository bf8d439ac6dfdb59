// ============================================================================
// cal_model.sv -- behavioural buffers and calibration comparator
// ============================================================================

`timescale 1ns / 1ps

// Levels are in trim steps. A buffer sits at code + half / 2 steps, plus the
// width errors of the cells that are on, and meets its target at the
// crossing. The comparator offset adds to its positive input, so a positive
// offset makes OUT rise early with SWAP low.
module cal_model (
  input  logic [14:0] unit_p,
  input  logic [3:0]  low_p,
  input  logic        half_p,
  input  logic [14:0] unit_n,
  input  logic [3:0]  low_n,
  input  logic        half_n,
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

  // Cell width errors in steps, set by the testbench; zero for a linear trim
  real unit_error_p [15];
  real unit_error_n [15];
  real binary_error_p [4];
  real binary_error_n [4];

  initial
    for (int k = 0; k < 15; k++) begin
      unit_error_p[k] = 0.0;
      unit_error_n[k] = 0.0;
      if (k < 4) begin
        binary_error_p[k] = 0.0;
        binary_error_n[k] = 0.0;
      end
    end

  // Side 1 is the Vrefn buffer
  function automatic real trim_level(input bit side, input logic [14:0] unit, input logic [3:0] low,
                                     input logic half);
    real sum;
    sum = 0.5 * half;
    for (int k = 0; k < 15; k++)
      if (unit[k]) sum += 16.0 + (side ? unit_error_n[k] : unit_error_p[k]);
    for (int k = 0; k < 4; k++)
      if (low[k]) sum += (1 << k) + (side ? binary_error_n[k] : binary_error_p[k]);
    return sum;
  endfunction

  real level, target, offset, positive, negative;

  always @* begin
    if (sel) begin
      level  = trim_level(1'b1, unit_n, low_n, half_n);
      target = crossing_n;
      offset = offset_n;
    end else begin
      level  = trim_level(1'b0, unit_p, low_p, half_p);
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
