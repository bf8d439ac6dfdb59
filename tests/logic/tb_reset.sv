// ============================================================================
// tb_reset.sv -- unknown outputs after reset, four-state
// ============================================================================

`timescale 1ns / 1ps

module tb_reset;

  localparam real Period = 10.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'b0;
  logic [7:0]  code_p, code_n;
  logic [14:0] unit_p, unit_n;
  logic       half_p, half_n, pre, sel, swap, strobe, pd, ready;

  int unknown = 0;
  int samples = 0;
  int seed    = 7;

  always #(Period / 2) clk = ~clk;

  refdrive_cal dut (
    .clk, .rst_n, .cmp,
    .code_p, .unit_p, .half_p, .code_n, .unit_n, .half_n,
    .pre, .sel, .swap, .strobe, .pd, .ready
  );

  // Random decisions, changed away from the clock edges
  always @(negedge strobe) cmp <= $random(seed);

  task automatic sample();
    samples++;
    if ($isunknown({code_p, unit_p, half_p, code_n, unit_n, half_n, pre, sel, swap, strobe, pd, ready})) begin
      unknown++;
      $display("FAIL unknown output at t=%0t: %b %b %b %b %b %b %b%b%b%b%b%b", $realtime,
               code_p, unit_p, half_p, code_n, unit_n, half_n, pre, sel, swap, strobe, pd, ready);
    end
  endtask

  // Reset is asserted from time zero, with every flop still unknown, and
  // outputs are sampled from the second cycle of reset to well past ready.
  initial begin
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    repeat (4) begin
      @(negedge clk);
      sample();
    end
    rst_n = 1'b1;
    repeat (260) begin
      @(negedge clk);
      sample();
    end
    if (!ready) begin
      unknown++;
      $display("FAIL no ready after reset");
    end
    $display("reset_samples = %0d", samples);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
