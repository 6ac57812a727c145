// lp_counter reset test
`timescale 1ns / 1ps

module lp_counter_reset_tb;

  localparam int SETTLE = 16384;
  localparam int TRIALS = 64;

  // counter under reset, everything unknown at power-up
  logic clk_ref = 1'bx;
  logic en = 1'bx;
  logic test_en = 1'bx;
  logic clock_on = 1'b0;

  logic [15:0] count;
  logic        valid, overflow, st_done, st_pass, out;
  logic [1:0]  tap;
  logic [4:0]  sel;

  always #10 if (clock_on) clk_ref = (clk_ref === 1'b1) ? 1'b0 : 1'b1;

  lp_model model (
    .vdd  (1.8),
    .vss  (0.0),
    .sens (100.0e3),
    .en   (en),
    .sel  (sel),
    .out  (out)
  );

  lp_counter dut (
    .clk_ref  (clk_ref),
    .en       (en),
    .test_en  (test_en),
    .out      (out),
    .count    (count),
    .valid    (valid),
    .tap      (tap),
    .overflow (overflow),
    .st_done  (st_done),
    .st_pass  (st_pass),
    .sel      (sel)
  );

  // second counter with en tied high from power-up
  logic        high_clk = 1'b0;
  logic [15:0] high_count;
  logic        high_valid, high_overflow, high_st_done, high_st_pass;
  logic [1:0]  high_tap;
  logic [4:0]  high_sel;

  always #10 high_clk = ~high_clk;

  lp_counter tied (
    .clk_ref  (high_clk),
    .en       (1'b1),
    .test_en  (1'b0),
    .out      (1'b0),
    .count    (high_count),
    .valid    (high_valid),
    .tap      (high_tap),
    .overflow (high_overflow),
    .st_done  (high_st_done),
    .st_pass  (high_st_pass),
    .sel      (high_sel)
  );

  int unknown_outputs = 0;

  function automatic int unknown_bits(input logic [27:0] value);
    unknown_bits = 0;
    foreach (value[k])
      unknown_bits += $isunknown(value[k]);
  endfunction

  // count unknown output bits at one point
  task automatic check(input string name, input bit counted = 1'b1);
    logic [27:0] outputs;
    int bad;
    outputs = {count, valid, tap, overflow, st_done, st_pass, sel};
    bad = unknown_bits(outputs);
    if (counted)
      unknown_outputs += bad;
    $display("  %-34s count %h valid %b tap %b overflow %b st %b%b sel %b  unknown %0d",
             name, count, valid, tap, overflow, st_done, st_pass, sel, bad);
  endtask

  int multiple_sel = 0;
  int high_unknown = 0;

  function automatic int ones(input logic [4:0] value);
    ones = 0;
    foreach (value[k])
      ones += (value[k] === 1'b1);
  endfunction

  // power-up states of the en-high counter, one random state a trial
  task automatic scramble(input int seed);
    int s;
    s = seed;
    tied.enable_meta = $random(s);
    tied.enable_sync = $random(s);
    tied.out_meta = $random(s);
    tied.out_sync = $random(s);
    tied.out_last = $random(s);
    tied.test_meta = $random(s);
    tied.test_sync = $random(s);
    tied.phase = $random(s);
    tied.testing = $random(s);
    tied.tap_code = $random(s);
    tied.edges = $random(s);
    tied.limit = $random(s);
    tied.pass_so_far = $random(s);
    tied.judging = $random(s);
    tied.shifted_out = $random(s);
    tied.carry_allowance = $random(s);
    tied.carry_low = $random(s);
    tied.carry_high = $random(s);
    tied.timer = $random(s);
    tied.count = $random(s);
    tied.valid = $random(s);
    tied.tap = $random(s);
    tied.overflow = $random(s);
    tied.st_done = $random(s);
    tied.st_pass = $random(s);
  endtask

  initial begin
    $display("reset test: en low at power-up");

    // power up with the clock stopped, then assert en low
    #5;
    check("power-up, not counted", 1'b0);
    en = 1'b0;
    #5;
    check("en low, no clock edge");

    // start the clock under reset
    clk_ref = 1'b0;
    clock_on = 1'b1;
    repeat (4) @(negedge clk_ref);
    check("en low, 4 cycles");

    // release and run past the first wait
    test_en = 1'b0;
    en = 1'b1;
    repeat (10) @(negedge clk_ref);
    check("en high, 10 cycles");
    repeat (SETTLE + 2000) @(negedge clk_ref);
    check("en high, first window open");
    repeat (2000) @(negedge clk_ref);
    check("en high, first count");
    if (count == 0)
      $display("  note: no count yet");

    $display("unknown_outputs = %0d", unknown_outputs);

    // en tied high at power-up, reported only
    $display("reset test: en tied high at power-up (not gating)");
    high_unknown = unknown_bits({high_count, high_valid, high_tap, high_overflow,
                                 high_st_done, high_st_pass, high_sel});
    $display("  all flip-flops unknown: %0d output bits unknown, sel %b", high_unknown, high_sel);
    for (int trial = 1; trial <= TRIALS; trial++) begin
      scramble(trial);
      repeat (200) begin
        @(negedge high_clk);
        if (ones(high_sel) != 1 || $isunknown(high_sel))
          multiple_sel++;
      end
    end
    $display("en_high_unknown_outputs = %0d", high_unknown);
    $display("  sel checked for %0d cycles after each of %0d random power-up states", 200, TRIALS);
    $display("en_high_sel_not_one_hot = %0d", multiple_sel);
    $finish;
  end

endmodule
