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
  logic [7:0]  code_p, code_n;
  logic [14:0] unit_p, unit_n;
  logic        half_p, half_n, pre, sel, swap, strobe, pd, ready;

  real crossing_p, crossing_n, offset_p, offset_n;

  int failures = 0;
  int checks   = 0;
  real worst_distance = 0.0;
  int strobes  = 0;
  int cycles   = 0;
  realtime code_change = 0.0;
  realtime select_change = 0.0;
  realtime swap_change = 0.0;

  always #(Period / 2) clk = ~clk;

  refdrive_cal dut (
    .clk, .rst_n, .cmp,
    .code_p, .unit_p, .half_p, .code_n, .unit_n, .half_n,
    .pre, .sel, .swap, .strobe, .pd, .ready
  );

  cal_model model (
    .unit_p, .low_p(code_p[3:0]), .half_p, .unit_n, .low_n(code_n[3:0]), .half_n,
    .pre, .sel, .swap, .strobe, .pd,
    .crossing_p, .crossing_n, .offset_p, .offset_n,
    .cmp
  );

  // --------------------------------------------------------------------------
  // Checks on every strobe
  // --------------------------------------------------------------------------

  always @(unit_p or unit_n or code_p or code_n or half_p or half_n) code_change = $realtime;
  always @(sel or pd) select_change = $realtime;
  always @(swap) swap_change = $realtime;

  // Every strobe follows its code by an apply and two settle cycles. The first
  // strobe after a select change follows 16 cycles of wait and those three,
  // and the first after a swap follows 8 and three.
  always @(posedge strobe) begin
    strobes++;
    check(!pre && !pd, "strobe with precharge or power-down");
    check($realtime - code_change >= 3 * Period - 0.001, "code not settled three cycles before the strobe");
    check($realtime - select_change >= 19 * Period - 0.001, "strobe within 16 cycles of the select change");
    check($realtime - swap_change >= 11 * Period - 0.001, "strobe within 8 cycles of the swap");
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

  // With cell errors the result is judged as the trimmed level against the
  // crossing, since the search then no longer follows the linear model.
  task automatic calibrate(input real cross_p, input real cross_n,
                           input real off_p, input real off_n, input bit clip_case,
                           input bit with_errors = 1'b0);
    real level_p, level_n, distance_p, distance_n;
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
    if (with_errors) begin
      distance_p = model.trim_level(1'b0, unit_p, code_p[3:0], half_p) - cross_p;
      distance_n = model.trim_level(1'b1, unit_n, code_n[3:0], half_n) - cross_n;
      if ($abs(distance_p) > worst_distance) worst_distance = $abs(distance_p);
      if ($abs(distance_n) > worst_distance) worst_distance = $abs(distance_n);
      check($abs(distance_p) <= 1.0, "Vrefp more than one step from its crossing with cell errors");
      check($abs(distance_n) <= 1.0, "Vrefn more than one step from its crossing with cell errors");
    end else begin
      check(level_p == expected_level(cross_p, off_p), "Vrefp code differs from the expected search");
      check(level_n == expected_level(cross_n, off_n), "Vrefn code differs from the expected search");
    end
    if (!clip_case && !with_errors) begin
      check(level_p - cross_p <= 0.5 && cross_p - level_p <= 0.5, "Vrefp beyond half a step");
      check(level_n - cross_n <= 0.5 && cross_n - level_n <= 0.5, "Vrefn beyond half a step");
    end

    repeat (20) @(negedge clk);
    check(ready && level_p == code_p + 0.5 * half_p && level_n == code_n + 0.5 * half_n,
          "codes or ready moved after calibration");
  endtask

  always @(posedge clk) cycles++;

  // --------------------------------------------------------------------------
  // Calibration with cell width errors
  // --------------------------------------------------------------------------

  // Each cell's width error has a variance in proportion to its width, scaled
  // so that a carry (one unit against the 15 steps of binary cells it
  // replaces) has a sigma of CarrySigma steps. Draws are clipped at three
  // sigma. The result is judged as the trimmed level against the crossing.
  localparam real CarrySigma = 0.3;

  int  error_seed = 11;

  function automatic real draw(input real sigma);
    real value;
    value = sigma * $dist_normal(error_seed, 0, 100000) / 100000.0;
    if (value > 3.0 * sigma)  value = 3.0 * sigma;
    if (value < -3.0 * sigma) value = -3.0 * sigma;
    return value;
  endfunction

  task automatic draw_cell_errors();
    for (int k = 0; k < 15; k++) begin
      model.unit_error_p[k] = draw(CarrySigma * $sqrt(16.0 / 31.0));
      model.unit_error_n[k] = draw(CarrySigma * $sqrt(16.0 / 31.0));
    end
    for (int k = 0; k < 4; k++) begin
      model.binary_error_p[k] = draw(CarrySigma * $sqrt((1 << k) / 31.0));
      model.binary_error_n[k] = draw(CarrySigma * $sqrt((1 << k) / 31.0));
    end
  endtask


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

    // Crossings next to every carry of the top four bits, with cell errors
    // drawn anew for each run and comparator offsets of up to 2 steps.
    for (int run = 0; run < 60; run++) begin
      draw_cell_errors();
      calibrate(16.0 * (1 + run % 15) - 0.3 + 0.02 * (run % 31),
                16.0 * (15 - run % 15) + 0.4 - 0.03 * (run % 17),
                2.0 * $sin(run), -1.5 * $cos(run), 1'b0, 1'b1);
      runs++;
    end
    $display("carry_worst_steps = %0.4f", worst_distance);

    $display("runs = %0d", runs);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
