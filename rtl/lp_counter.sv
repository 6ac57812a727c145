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

  localparam logic [5:0]  LAST_EDGE   = 6'd63;
  localparam logic [15:0] FULL_SCALE  = 16'hffff;
  localparam logic [1:0]  LAST_TAP    = 2'b10;

  // reset synchronizer, asserted at once by en low
  // It runs on the clock of the running count's upper bits, which passes
  // every clk_ref edge while enable_sync is low. Both stages hold a constant
  // 1 afterwards, so they need no faster clock.
  logic enable_meta, enable_sync;
  logic mid_clk, upper_clk;

  always_ff @(posedge upper_clk or negedge en)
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

  // running count
  // Bits 1:0 count in Gray code (00 01 11 10), so that only one of the two
  // flip-flops that switch every cycle toggles at a time.
  logic [15:0] timer;

  wire low_full = timer[1] && !timer[0];   // binary 3

  // mode changes and window events
  wire test_start = test_sync & ~testing;
  wire test_stop  = ~test_sync & (testing | phase == DONE);
  wire restart    = test_start | test_stop;
  wire measuring  = phase == ARM || phase == WINDOW;

  // compare the low bits only once the upper ones match
  wire       upper_equal = timer[15:2] == limit[15:2];
  wire [1:0] low_held;

  lp_hold_low #(.WIDTH(2)) compare_hold (.value(timer[1:0]), .enable(upper_equal), .held(low_held));

  wire settle_end = phase == SETTLE && &timer[13:2] && low_full;
  wire timeout    = measuring && upper_equal && low_held == {limit[1], ^limit[1:0]};
  wire open_edge  = phase == ARM && rise && !timeout;
  wire close_edge = phase == WINDOW && rise && edges == LAST_EDGE && !timeout;
  wire report     = !restart && (timeout || close_edge);

  // pass the count to count and limit only on an out edge
  wire [15:0] timer_gated;

  lp_hold_low #(.WIDTH(16)) sample_hold (.value(timer), .enable(rise), .held(timer_gated));

  wire [15:0] timer_sample = {timer_gated[15:1], ^timer_gated[1:0]};
  wire [15:0] result = timeout ? FULL_SCALE : timer_sample;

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

  // hold the bit select still outside the check
  wire [4:0] index_gated;

  lp_hold_low #(.WIDTH(5)) index_hold (.value(timer[4:0]), .enable(judging), .held(index_gated));

  wire [4:0] bit_index = {index_gated[4:1], ^index_gated[1:0]};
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
  wire load_timer  = clear_timer || start_timer;

  // clock bits 4:2 on the carry of 1:0, and 15:5 on the carry of both
  wire  mid_full = low_full && &timer[4:2];

  lp_clock_gate mid_gate (
    .clk    (clk_ref),
    .enable (load_timer || low_full || !enable_sync),
    .gclk   (mid_clk)
  );

  lp_clock_gate #(.DRIVE(2)) upper_gate (
    .clk    (mid_clk),
    .enable (load_timer || mid_full || !enable_sync),
    .gclk   (upper_clk)
  );

  always @(posedge clk_ref or negedge reset_n)
    if (!reset_n)
      timer[1:0] <= 2'b00;
    else if (clear_timer)
      timer[1:0] <= 2'b00;
    else if (start_timer)
      timer[1:0] <= 2'b01;
    else
      timer[1:0] <= {timer[0], !timer[1]};

  always @(posedge mid_clk or negedge reset_n)
    if (!reset_n)
      timer[4:2] <= '0;
    else if (load_timer)
      timer[4:2] <= '0;
    else
      timer[4:2] <= timer[4:2] + 3'd1;

  always @(posedge upper_clk or negedge reset_n)
    if (!reset_n)
      timer[15:5] <= '0;
    else if (load_timer)
      timer[15:5] <= '0;
    else
      timer[15:5] <= timer[15:5] + 11'd1;

  // clock gates, one for each group of registers that loads together
  wire load_count   = report;
  wire load_limit   = settle_end | open_edge | report | judging;
  wire load_edges   = open_edge | (phase == WINDOW & rise);
  wire load_control = restart | settle_end | open_edge | report | valid | judge_end;
  wire load_any     = load_count | load_limit | load_edges | load_control;
  logic event_clk;
  logic count_clk, limit_clk, edges_clk, judge_clk, control_clk;

  // open the group gates only in a cycle in which one of them loads
  // The gated clocks get no buffer tree of their own, so each gate is sized
  // for the registers it drives.
  lp_clock_gate #(.DRIVE(2)) event_gate (.clk(clk_ref), .enable(load_any), .gclk(event_clk));

  lp_clock_gate #(.DRIVE(4)) count_gate   (.clk(event_clk), .enable(load_count),   .gclk(count_clk));
  lp_clock_gate #(.DRIVE(4)) limit_gate   (.clk(event_clk), .enable(load_limit),   .gclk(limit_clk));
  lp_clock_gate #(.DRIVE(2)) edges_gate   (.clk(event_clk), .enable(load_edges),   .gclk(edges_clk));
  lp_clock_gate #(.DRIVE(2)) judge_gate   (.clk(event_clk), .enable(judging),      .gclk(judge_clk));
  lp_clock_gate #(.DRIVE(4)) control_gate (.clk(event_clk), .enable(load_control), .gclk(control_clk));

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
      limit <= ~timer_sample;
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
module lp_clock_gate #(
  parameter int DRIVE = 1
) (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

`ifdef SYNTHESIS
  if (DRIVE >= 4) begin : drive_4
    sky130_fd_sc_hd__dlclkp_4 gate_cell (.CLK(clk), .GATE(enable), .GCLK(gclk));
  end else if (DRIVE == 2) begin : drive_2
    sky130_fd_sc_hd__dlclkp_2 gate_cell (.CLK(clk), .GATE(enable), .GCLK(gclk));
  end else begin : drive_1
    sky130_fd_sc_hd__dlclkp_1 gate_cell (.CLK(clk), .GATE(enable), .GCLK(gclk));
  end
`else
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gclk = clk & enable_latched;
`endif

endmodule

// bus held low while its consumers are idle
// Kept as a module of its own, because synthesis otherwise moves the AND
// gates behind the logic they are meant to hold still.
(* keep_hierarchy *)
module lp_hold_low #(
  parameter int WIDTH = 1
) (
  input  logic [WIDTH-1:0] value,
  input  logic             enable,
  output logic [WIDTH-1:0] held
);

  assign held = value & {WIDTH{enable}};

endmodule
