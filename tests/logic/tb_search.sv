// ============================================================================
// tb_search.sv -- self-checking trim search against the behavioural model
// ============================================================================

`timescale 1ns / 1ps

module tb_search;

  localparam real Period      = 10.0;
  localparam int  ReadyCycles = 250;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic [7:0] code_p, code_n;
  logic       half_p, half_n, pre, sel, swap, strobe, pd, ready;

  real crossing_p, crossing_n, offset_p, offset_n;

  int failures = 0;
  int checks   = 0;
  int strobes  = 0;
  int cycles   = 0;
  realtime code_change = 0.0;
  realtime select_change = 0.0;
  realtime swap_change = 0.0;

  always #(Period / 2) clk = ~clk;

  refdrive_cal dut (
    .clk, .rst_n, .cmp,
    .code_p, .half_p, .code_n, .half_n,
    .pre, .sel, .swap, .strobe, .pd, .ready
  );

  cal_model model (
    .code_p, .half_p, .code_n, .half_n,
    .pre, .sel, .swap, .strobe, .pd,
    .crossing_p, .crossing_n, .offset_p, .offset_n,
    .cmp
  );

  // --------------------------------------------------------------------------
  // Checks on every strobe
  // --------------------------------------------------------------------------

  always @(code_p or code_n or half_p or half_n) code_change = $realtime;
  always @(sel or pd) select_change = $realtime;
  always @(swap) swap_change = $realtime;

  // The first strobe after a select change follows 16 cycles of wait and one
  // apply and one settle cycle, and the first after a swap follows 8 and two.
  always @(posedge strobe) begin
    strobes++;
    check(!pre && !pd, "strobe with precharge or power-down");
    check($realtime - code_change >= 2 * Period - 0.001, "code not settled two cycles before the strobe");
    check($realtime - select_change >= 18 * Period - 0.001, "strobe within 16 cycles of the select change");
    check($realtime - swap_change >= 10 * Period - 0.001, "strobe within 8 cycles of the swap");
  end

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s (crossings %0.4f %0.4f, offsets %0.2f %0.2f, t=%0t)",
               what, crossing_p, crossing_n, offset_p, offset_n, $realtime);
    end
  endtask

  // --------------------------------------------------------------------------
  // Expected result of one buffer
  // --------------------------------------------------------------------------

  // Each search returns the floor of its crossing, clipped to the code range.
  // The first search sees the crossing moved down by the offset, the swapped
  // one sees it moved up, and the logic applies the sum plus one in half steps.
  function automatic int clipped_floor(input real value);
    int result;
    result = $floor(value);
    if (result < 0)   result = 0;
    if (result > 255) result = 255;
    return result;
  endfunction

  function automatic real expected_level(input real crossing, input real offset);
    return (clipped_floor(crossing - offset) + clipped_floor(crossing + offset) + 1) / 2.0;
  endfunction

  // --------------------------------------------------------------------------
  // One calibration from reset
  // --------------------------------------------------------------------------

  task automatic calibrate(input real cross_p, input real cross_n,
                           input real off_p, input real off_n, input bit clip_case);
    real level_p, level_n;
    int  start;

    crossing_p = cross_p;
    crossing_n = cross_n;
    offset_p   = off_p;
    offset_n   = off_n;

    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    check(code_p == 8'd128 && code_n == 8'd128 && !half_p && !half_n, "codes not at 128 in reset");
    check(!ready && pd, "ready or comparator power in reset");

    rst_n   = 1'b1;
    strobes = 0;
    start   = cycles;
    while (!ready && cycles - start < ReadyCycles) @(negedge clk);
    check(ready, "ready not within 250 cycles");
    check(strobes == 32, "not 32 strobes");
    check(pd, "comparator not powered down at ready");

    level_p = code_p + 0.5 * half_p;
    level_n = code_n + 0.5 * half_n;
    check(level_p == expected_level(cross_p, off_p), "Vrefp code differs from the expected search");
    check(level_n == expected_level(cross_n, off_n), "Vrefn code differs from the expected search");
    if (!clip_case) begin
      check(level_p - cross_p <= 0.5 && cross_p - level_p <= 0.5, "Vrefp beyond half a step");
      check(level_n - cross_n <= 0.5 && cross_n - level_n <= 0.5, "Vrefn beyond half a step");
    end

    repeat (20) @(negedge clk);
    check(ready && level_p == code_p + 0.5 * half_p && level_n == code_n + 0.5 * half_n,
          "codes or ready moved after calibration");
  endtask

  always @(posedge clk) cycles++;

  // --------------------------------------------------------------------------
  // Sweeps
  // --------------------------------------------------------------------------

  real offsets[13] = '{-10.0, -7.5, -5.0, -2.5, -1.0, -0.3, 0.0, 0.3, 1.0, 2.5, 5.0, 7.5, 10.0};

  initial begin
    real fraction;
    int  runs;

    runs = 0;
    // Crossing over one step in eighths, offset over +-10 steps, both orders.
    // The odd sixteenths keep every crossing off an exact code.
    for (int k = 0; k < 8; k++) begin
      fraction = (2 * k + 1) / 16.0;
      foreach (offsets[i]) begin
        calibrate(141.0 + fraction, 117.0 + 0.5 * fraction, offsets[i], 0.6 * offsets[i] - 0.7, 1'b0);
        calibrate(117.0 + 0.5 * fraction, 141.0 + fraction, 0.6 * offsets[i] - 0.7, offsets[i], 1'b0);
        runs += 2;
      end
    end

    // Clipping at the code ends. A crossing near a code end with an offset
    // that carries one search past the end averages a clipped result, so the
    // buffer lands short of its crossing by half the overshoot. A crossing
    // beyond the range gives code 255 with the half cell, or code 0 with it.
    calibrate(254.3125, 3.6875, 3.0, -4.0, 1'b1);
    calibrate(3.6875, 254.3125, -4.0, 3.0, 1'b1);
    calibrate(300.0, -40.0, 0.0, 0.0, 1'b1);
    runs += 3;

    // A new reset in mid search returns the codes to 128 and calibrates again.
    crossing_p = 90.3125;
    crossing_n = 170.6875;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (100) @(negedge clk);
    calibrate(90.3125, 170.6875, 1.0, -2.0, 1'b0);
    runs++;

    $display("runs = %0d", runs);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
