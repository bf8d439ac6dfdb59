// ============================================================================
// tb_decode.sv -- thermometer decode of every trim code
// ============================================================================

`timescale 1ns / 1ps

module tb_decode;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp = 1'b0;
  logic [7:0]  code_p, code_n;
  logic [14:0] unit_p, unit_n;
  logic        half_p, half_n, pre, sel, swap, strobe, pd, ready;

  int failures = 0;
  int codes    = 0;

  refdrive_cal dut (
    .clk, .rst_n, .cmp,
    .code_p, .unit_p, .half_p, .code_n, .unit_n, .half_n,
    .pre, .sel, .swap, .strobe, .pd, .ready
  );

  // Units 0 to n - 1 on and the rest off, for n the top four bits
  function automatic bit named(input logic [7:0] code, input logic [14:0] unit);
    for (int k = 0; k < 15; k++)
      if (unit[k] !== (k < code[7:4])) return 1'b0;
    return 1'b1;
  endfunction

  // The codes are held as an offset from mid code inside the logic, so each
  // code is forced there and read back at both outputs.
  initial begin
    #1;
    for (int code = 0; code < 256; code++) begin
      force dut.offset_p = 8'(code) ^ 8'd128;
      force dut.offset_n = 8'(255 - code) ^ 8'd128;
      #1;
      codes++;
      if (code_p !== 8'(code) || !named(code_p, unit_p)) begin
        failures++;
        $display("FAIL Vrefp code %0d gives units %b", code, unit_p);
      end
      if (code_n !== 8'(255 - code) || !named(code_n, unit_n)) begin
        failures++;
        $display("FAIL Vrefn code %0d gives units %b", 255 - code, unit_n);
      end
    end
    $display("decode_codes = %0d", codes);
    $display("decode_failures = %0d", failures);
    $finish;
  end

endmodule
