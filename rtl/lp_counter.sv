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
  // Its clock stops once en is through, because both stages then hold a
  // constant 1. en low clears enable_sync and so opens the gate again.
  logic enable_meta, enable_sync;
  logic enable_clk;

  lp_clock_gate enable_gate (.clk(clk_ref), .enable(!enable_sync), .gclk(enable_clk));

  always_ff @(posedge enable_clk or negedge en)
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

  // running count, low bits every cycle, upper bits on their carry
  localparam int LOW_BITS = 3;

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
  // The new count n and a copy c of the last one in limit are judged bit by
  // bit in the first 19 cycles of the next wait, LSB first, to save area:
  // both n - 2c + a and 2c + a - n must not be negative. The allowance a
  // for 0.03 c is c/32 - c/1024 - c/4096 (0.030029 c), each term rounded down.
  // limit shifts right once a cycle meanwhile, so c's bits sit at fixed taps.
  localparam logic [4:0] LAST_BIT = 5'd18;

  logic       judging;
  logic       shifted_out;   // bit i - 1 of c
  logic [1:0] carry_allowance, carry_low, carry_high;

  // hold the bit select still outside the check to save power
  wire [4:0] bit_index = timer[4:0] & {5{judging}};
  wire       first_bit = bit_index == 5'd0;
  wire       judge_end = judging && bit_index == LAST_BIT;
  wire       new_bit   = !bit_index[4] && count[bit_index[3:0]];

  // a, then n - 2c + a and 2c + a - n
  wire [2:0] sum_allowance = limit[5] + !limit[10] + !limit[12]
                             + (first_bit ? 2'd2 : carry_allowance);
  wire       allowance_bit = sum_allowance[0];
  wire       old_bit  = !first_bit && shifted_out;
  wire [2:0] sum_low  = new_bit + !old_bit + allowance_bit
                        + (first_bit ? 2'd1 : carry_low);
  wire [2:0] sum_high = !new_bit + old_bit + allowance_bit
                        + (first_bit ? 2'd1 : carry_high);
  wire       ratio_ok = !sum_low[0] && !sum_high[0];

  wire pass_now = !overflow && (tap == 2'b00 || (pass_so_far && ratio_ok));

  // restart or advance the running count
  // The count runs on through DONE, where nothing reads it, and restarts
  // from zero when test_en falls.
  wire clear_timer = restart || settle_end || (report && testing);
  wire start_timer = open_edge || report;

  wire [15:0] timer_next = clear_timer ? 16'd0
                         : start_timer ? 16'd1
                         : timer + 16'd1;

  // clock the upper bits on a carry out of the low bits or a load
  wire  load_upper = clear_timer || start_timer || &timer[LOW_BITS-1:0];
  logic upper_clk;

  lp_clock_gate upper_gate (.clk(clk_ref), .enable(load_upper), .gclk(upper_clk));

  always @(posedge clk_ref or negedge reset_n)
    if (!reset_n)
      timer[LOW_BITS-1:0] <= '0;
    else
      timer[LOW_BITS-1:0] <= timer_next[LOW_BITS-1:0];

  always @(posedge upper_clk or negedge reset_n)
    if (!reset_n)
      timer[15:LOW_BITS] <= '0;
    else
      timer[15:LOW_BITS] <= timer_next[15:LOW_BITS];

  // clock gates, one for each group of registers that loads together
  wire load_count   = report;
  wire load_limit   = settle_end | open_edge | report | judging;
  wire load_edges   = open_edge | (phase == WINDOW & rise);
  wire load_control = restart | settle_end | open_edge | report | valid | judge_end;
  wire load_any     = load_count | load_limit | load_edges | load_control;
  logic event_clk;
  logic count_clk, limit_clk, edges_clk, judge_clk, control_clk;

  // open the group gates only in a cycle in which one of them loads
  lp_clock_gate event_gate (.clk(clk_ref), .enable(load_any), .gclk(event_clk));

  lp_clock_gate count_gate   (.clk(event_clk), .enable(load_count),   .gclk(count_clk));
  lp_clock_gate limit_gate   (.clk(event_clk), .enable(load_limit),   .gclk(limit_clk));
  lp_clock_gate edges_gate   (.clk(event_clk), .enable(load_edges),   .gclk(edges_clk));
  lp_clock_gate judge_gate   (.clk(event_clk), .enable(judging),      .gclk(judge_clk));
  lp_clock_gate control_gate (.clk(event_clk), .enable(load_control), .gclk(control_clk));

  // reported count
  always_ff @(posedge count_clk or negedge reset_n)
    if (!reset_n) begin
      count    <= '0;
      overflow <= 1'b0;
      tap      <= 2'b00;
    end else begin
      count    <= result;
      overflow <= timeout;
      tap      <= testing ? {tap_code[1], ^tap_code} : 2'b00;
    end

  // time-out limit, or the last count while it is judged
  always_ff @(posedge limit_clk or negedge reset_n)
    if (!reset_n)
      limit <= FULL_SCALE;
    else if (judging)
      limit <= {1'b0, limit[15:1]};
    else if (open_edge)
      limit <= ~timer;
    else if (report && testing)
      limit <= count;
    else
      limit <= FULL_SCALE;

  // output edges in the window
  always_ff @(posedge edges_clk or negedge reset_n)
    if (!reset_n)
      edges <= '0;
    else if (open_edge)
      edges <= '0;
    else
      edges <= edges + 6'd1;

  // carries of the ratio check
  always_ff @(posedge judge_clk or negedge reset_n)
    if (!reset_n) begin
      shifted_out     <= 1'b0;
      carry_allowance <= '0;
      carry_low       <= '0;
      carry_high      <= '0;
    end else begin
      shifted_out     <= limit[0];
      carry_allowance <= sum_allowance[2:1];
      carry_low       <= sum_low[2:1];
      carry_high      <= sum_high[2:1];
    end

  // phase, self-test and flags
  always_ff @(posedge control_clk or negedge reset_n)
    if (!reset_n) begin
      phase       <= SETTLE;
      testing     <= 1'b0;
      tap_code    <= 2'b00;
      pass_so_far <= 1'b0;
      judging     <= 1'b0;
      valid       <= 1'b0;
      st_done     <= 1'b0;
      st_pass     <= 1'b0;
    end else begin
      valid <= report;

      if (restart) begin
        // enter or leave the self-test with a fresh wait
        phase    <= SETTLE;
        testing  <= test_start;
        tap_code <= 2'b00;
        judging  <= 1'b0;
        st_done  <= 1'b0;
        st_pass  <= 1'b0;
      end else begin
        if (settle_end)
          phase <= ARM;

        if (open_edge)
          phase <= WINDOW;

        if (report) begin
          phase <= ARM;

          // step the self-test to the next tap, judge this count
          if (testing) begin
            phase   <= SETTLE;
            judging <= 1'b1;
            if (tap_code != LAST_TAP)
              tap_code <= {tap_code[0], ~tap_code[1]};
          end
        end

        // finish after the last tap
        if (judge_end) begin
          judging     <= 1'b0;
          pass_so_far <= pass_now;
          if (tap == 2'b11) begin
            phase   <= DONE;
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
