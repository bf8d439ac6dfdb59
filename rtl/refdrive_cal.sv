// ============================================================================
// refdrive_cal.sv -- start-up trim search of both reference buffers
// ============================================================================

`timescale 1ns / 1ps

module refdrive_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [7:0]  code_p,
  output logic [14:0] unit_p,
  output logic        half_p,
  output logic [7:0]  code_n,
  output logic [14:0] unit_n,
  output logic        half_n,
  output logic       pre,
  output logic       sel,
  output logic       swap,
  output logic       strobe,
  output logic       pd,
  output logic       ready
);

  // --------------------------------------------------------------------------
  // Timing in clock cycles
  // --------------------------------------------------------------------------

  localparam int WaitCycles      = 32;
  localparam int PrechargeCycles = 4;
  localparam int ConnectCycles   = 16;
  localparam int SwapCycles      = 8;
  localparam int FinishCycles    = 4;
  localparam int SettleCycles    = 2;
  localparam logic [7:0] MidCode = 8'd128;

  typedef enum logic [2:0] {
    WAIT    = 3'd0,
    CONNECT = 3'd1,
    SEARCH  = 3'd2,
    REVERSE = 3'd3,
    FINISH  = 3'd4,
    DONE    = 3'd5
  } state_t;

  // --------------------------------------------------------------------------
  // Reset release synchroniser
  // --------------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------

  // Every flop resets to zero, so the codes are held as an offset from mid
  // code and power-down is held inverted. The two-state d_cosim model starts
  // from zero without a reset edge and must show the reset outputs from time
  // zero.
  state_t     state;
  logic [4:0] count;
  logic       buffer;
  logic [7:0] mask;
  logic [7:0] trial;
  logic [7:0] first;
  logic [7:0] offset_p, offset_n;
  logic       active;

  logic       above;
  logic [7:0] kept;
  logic [7:0] next;
  logic [8:0] sum;

  assign above = cmp ^ swap;
  assign kept  = above ? (trial & ~mask) : trial;
  assign next  = kept | (mask >> 1);
  assign sum   = {1'b0, first} + {1'b0, kept} + 9'd1;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      state    <= WAIT;
      count    <= '0;
      buffer   <= 1'b0;
      mask     <= '0;
      trial    <= '0;
      first    <= '0;
      offset_p <= '0;
      offset_n <= '0;
      half_p   <= 1'b0;
      half_n   <= 1'b0;
      pre      <= 1'b0;
      sel      <= 1'b0;
      swap     <= 1'b0;
      strobe   <= 1'b0;
      active   <= 1'b0;
      ready    <= 1'b0;
    end else begin
      strobe <= 1'b0;
      count  <= count + 5'd1;

      case (state)

        // comparator wakes up, inputs held on the Vrefp buffer
        WAIT: begin
          active <= 1'b1;
          pre    <= 1'b1;
          if (count == 5'(WaitCycles - 1)) begin
            state <= CONNECT;
            count <= '0;
          end
        end

        // precharge from the buffer, then settle on the target
        CONNECT: begin
          if (count == 5'(PrechargeCycles - 1)) pre <= 1'b0;
          if (count == 5'(ConnectCycles - 1)) begin
            state <= SEARCH;
            count <= '0;
            mask  <= 8'h80;
            trial <= 8'h80;
          end
        end

        // Apply, settle for two cycles, strobe. The decision is taken on the
        // edge that ends the strobe. The second settle cycle is there for the
        // Vrefn buffer, whose loop takes about 30 ns to absorb the charge of
        // four thermometer units switching at once.
        SEARCH: begin
          if (count == 5'(SettleCycles)) strobe <= 1'b1;
          if (count == 5'(SettleCycles + 1)) begin
            count <= '0;
            if (mask != 8'h01) begin
              mask  <= mask >> 1;
              trial <= next;
              if (buffer) offset_n <= next ^ MidCode;
              else        offset_p <= next ^ MidCode;
            end else if (!swap) begin
              state <= REVERSE;
              first <= kept;
              swap  <= 1'b1;
              mask  <= 8'h80;
              trial <= 8'h80;
              if (buffer) offset_n <= '0;
              else        offset_p <= '0;
            end else if (!buffer) begin
              offset_p <= sum[8:1] ^ MidCode;
              half_p   <= sum[0];
              state    <= CONNECT;
              buffer   <= 1'b1;
              sel      <= 1'b1;
              pre      <= 1'b1;
              swap     <= 1'b0;
            end else begin
              offset_n <= sum[8:1] ^ MidCode;
              half_n   <= sum[0];
              state    <= FINISH;
              active   <= 1'b0;
              sel      <= 1'b0;
              swap     <= 1'b0;
            end
          end
        end

        // second search starts after the inputs have swapped
        REVERSE: begin
          if (count == 5'(SwapCycles - 1)) begin
            state <= SEARCH;
            count <= '0;
          end
        end

        // last code settles before ready
        FINISH: begin
          if (count == 5'(FinishCycles - 1)) begin
            state <= DONE;
            ready <= 1'b1;
          end
        end

        DONE: count <= count;

        default: state <= WAIT;

      endcase
    end

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  assign code_p = offset_p ^ MidCode;
  assign code_n = offset_n ^ MidCode;
  assign pd = ~active;

  // --------------------------------------------------------------------------
  // Thermometer decode of the top four bits
  // --------------------------------------------------------------------------

  // Unit k is on when the top four bits exceed k, so code 128 turns on units
  // 0 to 7. The low four bits drive the binary cells as they are.
  function automatic logic [14:0] thermometer(input logic [3:0] top);
    for (int k = 0; k < 15; k++) thermometer[k] = (top > 4'(k));
  endfunction

  assign unit_p = thermometer(code_p[7:4]);
  assign unit_n = thermometer(code_n[7:4]);

endmodule

// ============================================================================
// Single input and output vectors for d_cosim
// ============================================================================

// The d_cosim shim takes ports in the order that the compiler chose, and it
// maps the first node of a vector to its MSB, so the SPICE side lists them
// from the top bit down. The shim reads each output bit with a 32-bit shift,
// so the 46 outputs leave in two halves of 23 bits, upper half first. Only the
// 20 trim lines of each buffer leave the logic, so the top four code bits stay
// inside.
module refdrive_cal_cosim (
  input  logic [2:0]  din,
  output logic [22:0] dout_upper,
  output logic [22:0] dout_lower
);

  logic [7:0]  code_p, code_n;
  logic [14:0] unit_p, unit_n;
  logic        half_p, half_n, pre, sel, swap, strobe, pd, ready;

  refdrive_cal core (
    .clk    (din[0]),
    .rst_n  (din[1]),
    .cmp    (din[2]),
    .code_p, .unit_p, .half_p,
    .code_n, .unit_n, .half_n,
    .pre, .sel, .swap, .strobe, .pd, .ready
  );

  assign {dout_upper, dout_lower} = {ready, pd, strobe, swap, sel, pre,
                                     half_n, code_n[3:0], unit_n,
                                     half_p, code_p[3:0], unit_p};

endmodule
