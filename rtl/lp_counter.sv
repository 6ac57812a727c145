// lapperiod period counter
`timescale 1ns / 1ps

module lp_counter (
  input  logic        clk_ref,
  input  logic        en,
  input  logic        test_en,
  input  logic        out,
  output logic [15:0] count,
  output logic        valid,
  output logic [1:0]  tap,
  output logic        overflow,
  output logic        st_done,
  output logic        st_pass,
  output logic [4:0]  sel
);

  // phases
  localparam logic [1:0] SETTLE = 2'b00;
  localparam logic [1:0] ARM    = 2'b01;
  localparam logic [1:0] WINDOW = 2'b11;
  localparam logic [1:0] DONE   = 2'b10;

  localparam logic [13:0] SETTLE_LAST = 14'h3fff;
  localparam logic [5:0]  LAST_EDGE   = 6'd63;
  localparam logic [15:0] FULL_SCALE  = 16'hffff;
  localparam logic [1:0]  LAST_TAP    = 2'b10;

  // reset synchronizer, asserted at once by en low
  logic enable_meta, enable_sync;

  always_ff @(posedge clk_ref or negedge en)
    if (!en) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enable_sync <= enable_meta;
    end

  wire reset_n = enable_sync;

  // synchronize out and test_en, detect the rising edge of out
  logic out_meta, out_sync, out_last;
  logic test_meta, test_sync;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      out_meta  <= 1'b0;
      out_sync  <= 1'b0;
      out_last  <= 1'b0;
      test_meta <= 1'b0;
      test_sync <= 1'b0;
    end else begin
      out_meta  <= out;
      out_sync  <= out_meta;
      out_last  <= out_sync;
      test_meta <= test_en;
      test_sync <= test_meta;
    end

  wire rise = out_sync & ~out_last;

  // gated state
  logic [1:0]  phase;
  logic        testing;
  logic [1:0]  tap_code;   // Gray code, taps 1 to 4 as 00 01 11 10
  logic [5:0]  edges;
  logic [15:0] limit;
  logic        pass_so_far;
  logic [15:0] timer;

  // mode changes and window events
  wire test_start = test_sync & ~testing;
  wire test_stop  = ~test_sync & (testing | phase == DONE);
  wire restart    = test_start | test_stop;
  wire measuring  = phase == ARM || phase == WINDOW;

  wire settle_end = phase == SETTLE && timer[13:0] == SETTLE_LAST;
  wire timeout    = measuring && timer == limit;
  wire open_edge  = phase == ARM && rise && !timeout;
  wire close_edge = phase == WINDOW && rise && edges == LAST_EDGE && !timeout;
  wire report     = !restart && (timeout || close_edge);

  wire [15:0] result = timeout ? FULL_SCALE : timer;

  // ratio of the reported tap to the last one within 2.00 +- 1.5 %
  // The check runs in the cycle after the report, on the new count and a
  // copy of the last one in limit, so that it does not toggle with timer.
  // The allowance for 0.03 c is c/32 - c/1024 - c/4096 (0.030029 c), each
  // term rounded down, so no multiplier or divider is needed.
  wire [10:0] allowance = limit[15:5] - {5'b0, limit[15:10]} - {7'b0, limit[15:12]};
  wire [17:0] deviation = {2'b00, count} - {1'b0, limit, 1'b0};
  wire        far_off   = deviation[17] ? !(&deviation[16:11]) || deviation[10:0] == '0
                                        : |deviation[16:11];
  wire [10:0] magnitude = deviation[17] ? -deviation[10:0] : deviation[10:0];
  wire        ratio_ok  = !far_off && magnitude <= allowance;

  wire pass_now = !overflow && (tap == 2'b00 || (pass_so_far && ratio_ok));

  // running count, clocked every cycle
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n)
      timer <= '0;
    else if (restart || settle_end || phase == DONE || (report && testing))
      timer <= '0;
    else if (open_edge || report)
      timer <= 16'd1;
    else
      timer <= timer + 16'd1;

  // clock gate for everything else
  wire gate_enable = restart | settle_end | (rise & measuring) | timeout | valid;
  logic gated_clk;

  lp_clock_gate gate (
    .clk    (clk_ref),
    .enable (gate_enable),
    .gclk   (gated_clk)
  );

  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) begin
      phase       <= SETTLE;
      testing     <= 1'b0;
      tap_code    <= 2'b00;
      edges       <= '0;
      limit       <= FULL_SCALE;
      pass_so_far <= 1'b0;
      count       <= '0;
      valid       <= 1'b0;
      tap         <= 2'b00;
      overflow    <= 1'b0;
      st_done     <= 1'b0;
      st_pass     <= 1'b0;
    end else begin
      valid <= 1'b0;

      if (restart) begin
        // enter or leave the self-test with a fresh wait
        phase    <= SETTLE;
        testing  <= test_start;
        tap_code <= 2'b00;
        st_done  <= 1'b0;
        st_pass  <= 1'b0;
      end else begin
        if (settle_end) begin
          phase <= ARM;
          limit <= FULL_SCALE;
        end

        if (open_edge) begin
          phase <= WINDOW;
          limit <= ~timer;
          edges <= '0;
        end

        if (phase == WINDOW && rise && !report)
          edges <= edges + 6'd1;

        if (report) begin
          count    <= result;
          overflow <= timeout;
          valid    <= 1'b1;
          tap      <= testing ? {tap_code[1], ^tap_code} : 2'b00;
          limit    <= FULL_SCALE;
          phase    <= ARM;

          // step the self-test to the next tap, keep the last count
          if (testing) begin
            limit    <= count;
            phase    <= SETTLE;
            tap_code <= {tap_code[0], ~tap_code[1]};
            if (tap_code == LAST_TAP) begin
              phase    <= DONE;
              tap_code <= LAST_TAP;
            end
          end
        end

        // judge the self-test count reported in the last cycle
        if (valid && testing) begin
          pass_so_far <= pass_now;
          if (phase == DONE) begin
            st_done <= 1'b1;
            st_pass <= pass_now;
          end
        end
      end
    end

  // decode the mux select, one-hot for every register value
  assign sel[0] = ~testing;
  assign sel[1] = testing & ~tap_code[1] & ~tap_code[0];
  assign sel[2] = testing & ~tap_code[1] &  tap_code[0];
  assign sel[3] = testing &  tap_code[1] &  tap_code[0];
  assign sel[4] = testing &  tap_code[1] & ~tap_code[0];

endmodule

// latch-based clock gate
module lp_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate_cell (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gclk)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gclk = clk & enable_latched;
`endif

endmodule
