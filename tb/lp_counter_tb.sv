// lp_counter testbench around lp_model
`timescale 1ns / 1ps

module lp_counter_tb;

  localparam real CLOCK_NS  = 20.0;
  localparam int  SETTLE    = 16384;
  localparam int  FULL      = 65535;
  localparam real OPEN_OHM  = 1.0e9;
  localparam real PATH_OHM  = 5200.0;  // model R_ARRAY + R_SERIES + R_GATE
  localparam real TAP_OHM   = 200.0;   // model R_TAP + R_GATE

  // stimulus
  logic clk_ref = 1'b0;
  logic clock_on = 1'b1;
  logic en = 1'b0;
  logic test_en = 1'b0;
  real  sens = 100.0e3;
  int   ladder_fault = 0;   // 0 none, 1 tap 3 also closes tap 2, 2 tap 3 open
  logic use_generator = 1'b0;

  // counter outputs
  logic [15:0] count;
  logic        valid, overflow, st_done, st_pass;
  logic [1:0]  tap;
  logic [4:0]  sel, model_sel;
  logic        model_out, generator_out, out;

  always #(CLOCK_NS / 2.0) if (clock_on) clk_ref = ~clk_ref;

  // break the ladder between counter and model when asked
  assign model_sel = ladder_fault == 1 ? sel | {2'b00, sel[3], 2'b00}
                   : ladder_fault == 2 ? sel & 5'b10111
                   : sel;

  lp_model model (
    .vdd  (1.8),
    .vss  (0.0),
    .sens (sens),
    .en   (en),
    .sel  (model_sel),
    .out  (model_out)
  );

  assign out = use_generator ? generator_out : model_out;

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

  // clock-synchronous out with exact periods
  // Rising edges repeat a cycle of `length` intervals, the first `base + extra`
  // clock cycles long and the rest `base`, with one pattern for each sel bit.
  int base [5];
  int extra [5];
  int length [5];
  int interval = 0, remaining = 0, step = 0;

  function automatic int selected();
    for (int k = 0; k < 5; k++)
      if (sel[k])
        return k;
    return 0;
  endfunction

  always @(negedge clk_ref) begin
    if (!use_generator || !en) begin
      generator_out <= 1'b0;
      remaining = 0;
      step = 0;
    end else if (remaining == 0) begin
      step = (step + 1) % length[selected()];
      interval = base[selected()] + (step == 0 ? extra[selected()] : 0);
      remaining = interval - 1;
      generator_out <= 1'b1;
    end else begin
      remaining--;
      if (remaining == interval / 2)
        generator_out <= 1'b0;
    end
  end

  // bookkeeping
  int failures = 0;
  int cycle = 0;
  int reports = 0;
  int report_cycle = 0;
  logic [15:0] report_count;
  logic        report_overflow;
  logic [1:0]  report_tap;
  logic        forbid = 1'b0;
  string       forbid_reason = "";
  int          sel_errors = 0;
  logic        sel_checked = 1'b0;   // from the first reset on

  task automatic fail(input string message);
    failures++;
    $display("FAIL  %0t ns  %s", $time, message);
  endtask

  function automatic int ones(input logic [4:0] value);
    ones = 0;
    for (int k = 0; k < 5; k++)
      ones += (value[k] === 1'b1);
  endfunction

  always @(posedge clk_ref) begin
    cycle++;
    if (valid === 1'b1) begin
      reports++;
      report_cycle = cycle;
      report_count = count;
      report_overflow = overflow;
      report_tap = tap;
      if (forbid)
        fail($sformatf("valid count %0d %s", count, forbid_reason));
    end
    if (sel_checked && (ones(sel) != 1 || $isunknown(sel))) begin
      sel_errors++;
      if (sel_errors <= 3)
        fail($sformatf("sel %b is not one-hot", sel));
    end
  end

  // wait for the next valid count, false after max_cycles
  task automatic next_report(input int max_cycles, output bit got);
    int start;
    start = reports;
    got = 0;
    for (int n = 0; n < max_cycles; n++) begin
      @(negedge clk_ref);
      if (reports != start) begin
        got = 1;
        return;
      end
    end
  endtask

  function automatic int expected(input real ohm);
    return $rtoi(0.016 * ohm + 0.5);
  endfunction

  // take the next count and hold it to lo..hi, overflow and tap
  task automatic expect_count(input string name, input int lo, input int hi,
                              input logic want_overflow, input logic [1:0] want_tap,
                              input int max_cycles);
    bit got;
    next_report(max_cycles, got);
    if (!got) begin
      fail($sformatf("%s: no valid count within %0d cycles", name, max_cycles));
      return;
    end
    $display("      %s: count %0d overflow %0b tap %0d at cycle %0d", name, report_count,
             report_overflow, report_tap, report_cycle);
    if (report_count < lo || report_count > hi)
      fail($sformatf("%s: count %0d outside %0d..%0d", name, report_count, lo, hi));
    if (want_overflow !== 1'bx && report_overflow !== want_overflow)
      fail($sformatf("%s: overflow %b, expected %b", name, report_overflow, want_overflow));
    if (report_tap !== want_tap)
      fail($sformatf("%s: tap %0d, expected %0d", name, report_tap, want_tap));
  endtask

  task automatic expect_near(input string name, input real ohm, input logic [1:0] want_tap,
                             input int max_cycles);
    int centre;
    centre = expected(ohm);
    expect_count(name, centre - 2, centre + 2, 1'b0, want_tap, max_cycles);
  endtask

  // forbid valid counts for a number of cycles
  task automatic quiet(input string reason, input int cycles);
    forbid = 1'b1;
    forbid_reason = reason;
    repeat (cycles) @(negedge clk_ref);
    forbid = 1'b0;
  endtask

  // check the reset values while en is low
  task automatic expect_reset(input string name);
    if (count !== 16'd0 || valid !== 1'b0 || overflow !== 1'b0 || tap !== 2'b00 ||
        st_done !== 1'b0 || st_pass !== 1'b0 || sel !== 5'b00001)
      fail($sformatf("%s: outputs not reset (count %0d valid %b overflow %b tap %b st %b%b sel %b)",
                     name, count, valid, overflow, tap, st_done, st_pass, sel));
  endtask

  // power up the converter at one sensor value
  task automatic start(input real ohm);
    en = 1'b0;
    test_en = 1'b0;
    repeat (4) @(negedge clk_ref);
    sens = ohm;
    expect_reset("start");
    sel_checked = 1'b1;
    en = 1'b1;
  endtask

  // self-test from the pad, four counts within slack, then st_done and st_pass
  // A count of 65535 is expected with overflow.
  typedef logic [3:0][16:0] four_t;

  function automatic four_t four(input int first, input int second, input int third,
                                 input int fourth);
    return {fourth[16:0], third[16:0], second[16:0], first[16:0]};
  endfunction

  task automatic self_test(input string name, input four_t counts, input int slack,
                           input logic want_pass);
    start(300.0e3);
    test_en = 1'b1;
    quiet({name, " in the first wait"}, SETTLE);
    for (int k = 1; k <= 4; k++) begin
      expect_count($sformatf("%s tap %0d", name, k), int'(counts[k - 1]) - slack,
                   int'(counts[k - 1]) + slack, counts[k - 1] == FULL, k - 1, 3 * FULL);
      if (k < 4 && st_done !== 1'b0)
        fail($sformatf("%s: st_done before the last tap", name));
    end
    // the ratio check takes 19 cycles after the last count
    repeat (17) @(negedge clk_ref);
    if (st_done !== 1'b0)
      fail($sformatf("%s: st_done early", name));
    repeat (4) @(negedge clk_ref);
    $display("      %s: st_done %b st_pass %b", name, st_done, st_pass);
    if (st_done !== 1'b1 || st_pass !== want_pass)
      fail($sformatf("%s: st_done %b st_pass %b, expected 1 %b", name, st_done, st_pass, want_pass));
    if (sel !== 5'b10000)
      fail($sformatf("%s: sel %b while done", name, sel));

    // hold the result while test_en stays high
    quiet({name, " while done"}, 4000);
    if (st_done !== 1'b1 || st_pass !== want_pass)
      fail($sformatf("%s: result not held", name));
    test_en = 1'b0;
    repeat (4) @(negedge clk_ref);
    if (st_done !== 1'b0 || sel !== 5'b00001)
      fail($sformatf("%s: st_done %b sel %b after test_en fell", name, st_done, sel));
  endtask

  // generator pattern for every sel value
  task automatic pattern(input int k, input int base_cycles, input int extra_cycles,
                         input int intervals);
    base[k] = base_cycles;
    extra[k] = extra_cycles;
    length[k] = intervals;
  endtask

  // count the edges of the counter's gated clocks over a number of cycles
  int group_edges = 0, middle_edges = 0, upper_edges = 0;
  logic counting_edges = 1'b0;

  always @(posedge dut.event_clk) if (counting_edges) group_edges++;
  always @(posedge dut.mid_clk) if (counting_edges) middle_edges++;
  always @(posedge dut.upper_clk) if (counting_edges) upper_edges++;

  task automatic count_gated_edges(input int cycles);
    group_edges = 0;
    middle_edges = 0;
    upper_edges = 0;
    counting_edges = 1'b1;
    repeat (cycles) @(negedge clk_ref);
    counting_edges = 1'b0;
  endtask

  initial begin
    bit got;
    int first;
    int taps [4];
    real values [4];

    for (int k = 0; k < 5; k++)
      pattern(k, 100, 0, 64);

    // pad at four resistances, en pulsed low at each column change
    $display("case: pad counts");
    begin
      values = '{100.0e3, 300.0e3, 1.0e6, 3.0e6};
      foreach (values[i]) begin
        start(values[i]);
        first = cycle;
        quiet($sformatf("at %0.0f ohm within the first wait", values[i]), SETTLE);
        expect_near($sformatf("%0.0f ohm first", values[i]), values[i] + PATH_OHM, 2'b00, 2 * FULL);
        if (report_cycle - first < SETTLE + 2)
          fail($sformatf("first count %0d cycles after en", report_cycle - first));
        if (values[i] < 2.0e6)
          expect_near($sformatf("%0.0f ohm next", values[i]), values[i] + PATH_OHM, 2'b00, 2 * FULL);
      end
    end

    // column change with en pulsed low in the middle of a window
    $display("case: en pulse at a column change");
    start(100.0e3);
    expect_near("100k before the change", 100.0e3 + PATH_OHM, 2'b00, 2 * SETTLE);
    repeat (800) @(negedge clk_ref);
    en = 1'b0;
    #3;
    expect_reset("en low in a window");
    repeat (5) @(negedge clk_ref);
    sens = 1.0e6;
    en = 1'b1;
    quiet("across the column change", SETTLE);
    expect_near("1M after the change", 1.0e6 + PATH_OHM, 2'b00, 2 * FULL);

    // column change without an en pulse marks the cut window valid
    // Kept as a record of why en must be pulsed: the count read across the
    // step is printed, not judged.
    $display("case: column change without en pulse (printed only)");
    sens = 100.0e3;
    next_report(2 * FULL, got);
    $display("      first count after an unpulsed change: %0d", report_count);
    expect_near("100k two windows on", 100.0e3 + PATH_OHM, 2'b00, 2 * FULL);

    // en low in the middle of a window at the same sensor
    $display("case: en low in a window");
    repeat (700) @(negedge clk_ref);
    en = 1'b0;
    #3;
    expect_reset("en low in a window");
    repeat (3) @(negedge clk_ref);
    en = 1'b1;
    quiet("after en low in a window", SETTLE);
    expect_near("100k after en low", 100.0e3 + PATH_OHM, 2'b00, 2 * FULL);

    // clk_ref stopped while en is pulsed low
    $display("case: clk_ref stopped during an en pulse");
    start(300.0e3);
    expect_near("300k", 300.0e3 + PATH_OHM, 2'b00, 2 * FULL);
    repeat (2000) @(negedge clk_ref);
    clock_on = 1'b0;
    #100;
    en = 1'b0;
    #1000;
    expect_reset("en low with clk_ref stopped");
    sens = 1.0e6;
    en = 1'b1;
    #2000;
    clock_on = 1'b1;
    quiet("after the stopped-clock en pulse", SETTLE);
    expect_near("1M after the stopped clock", 1.0e6 + PATH_OHM, 2'b00, 2 * FULL);

    // open sensor: out static, time-out from the start of each wait
    $display("case: open sensor");
    start(OPEN_OHM);
    first = cycle;
    quiet("with an open sensor in the first wait", SETTLE);
    expect_count("open first", FULL, FULL, 1'b1, 2'b00, 2 * FULL);
    if (report_cycle - first < SETTLE + FULL || report_cycle - first > SETTLE + FULL + 4)
      fail($sformatf("open sensor: first count %0d cycles after en", report_cycle - first));
    first = report_cycle;
    expect_count("open next", FULL, FULL, 1'b1, 2'b00, 2 * FULL);
    if (report_cycle - first != FULL)
      fail($sformatf("open sensor: %0d cycles between time-outs", report_cycle - first));

    // overflow at exactly 65535 cycles of wait and window
    // One interval of `base + extra` and 64 of `base` repeat, so every window
    // after the first spends exactly 64 base + extra + base cycles from the
    // start of its wait, whichever edge opens it.
    $display("case: overflow at exactly 65535");
    use_generator = 1'b1;
    pattern(0, 1000, 534, 65);
    start(300.0e3);
    expect_count("65534 first", 0, FULL, 1'bx, 2'b00, SETTLE + 2 * FULL);
    for (int n = 0; n < 2; n++) begin
      expect_count("65534 cycles", 64000, 64534, 1'b0, 2'b00, 2 * FULL);
      if (report_count != 64000 && report_count != 64534)
        fail($sformatf("window of 65534 cycles reads %0d", report_count));
    end
    pattern(0, 1000, 535, 65);
    start(300.0e3);
    expect_count("65535 first", 0, FULL, 1'bx, 2'b00, SETTLE + 2 * FULL);
    for (int n = 0; n < 2; n++)
      expect_count("65535 cycles", FULL, FULL, 1'b1, 2'b00, 2 * FULL);
    use_generator = 1'b0;

    // test_en raised in a pad window and dropped in a tap window
    $display("case: test_en raised and dropped in a window");
    start(300.0e3);
    expect_near("300k before test", 300.0e3 + PATH_OHM, 2'b00, 2 * FULL);
    repeat (2000) @(negedge clk_ref);
    test_en = 1'b1;
    quiet("after test_en rose", SETTLE);
    expect_near("tap 1 after test_en rose", 100.0e3 + TAP_OHM, 2'b00, 2 * FULL);
    repeat (SETTLE + 1500) @(negedge clk_ref);
    if (report_tap != 2'b00)
      fail("a count was reported before test_en fell");
    test_en = 1'b0;
    quiet("after test_en fell", SETTLE);
    if (st_done !== 1'b0 || sel !== 5'b00001)
      fail($sformatf("after test_en fell: st_done %b sel %b", st_done, sel));
    expect_near("300k after test_en fell", 300.0e3 + PATH_OHM, 2'b00, 2 * FULL);

    // self-test with a good and a broken ladder
    $display("case: self-test pass");
    taps = '{expected(100.0e3 + TAP_OHM), expected(200.0e3 + TAP_OHM),
             expected(400.0e3 + TAP_OHM), expected(800.0e3 + TAP_OHM)};
    self_test("self-test", four(taps[0], taps[1], taps[2], taps[3]), 2, 1'b1);
    expect_near("pad after self-test", 300.0e3 + PATH_OHM, 2'b00, SETTLE + 2 * FULL);

    $display("case: self-test, tap 3 shorted to tap 2");
    ladder_fault = 1;
    taps[2] = expected(1.0 / (1.0 / (400.0e3 + TAP_OHM) + 1.0 / (200.0e3 + TAP_OHM)));
    self_test("shorted tap", four(taps[0], taps[1], taps[2], taps[3]), 2, 1'b0);

    $display("case: self-test, tap 3 open");
    ladder_fault = 2;
    taps[2] = FULL;
    self_test("open tap", four(taps[0], taps[1], taps[2], taps[3]), 2, 1'b0);
    ladder_fault = 0;

    // ratio limits with exact counts
    // The allowance is c/32 - c/1024 - c/4096 rounded down term by term:
    // 97 for 3200, 196 for 6497 and 384 for 12798.
    $display("case: self-test at the ratio limits");
    use_generator = 1'b1;
    pattern(0, 100, 0, 64);
    pattern(1, 50, 0, 64);        // 3200
    pattern(2, 101, 33, 64);      // 6497 = 2 x 3200 + 97
    pattern(3, 199, 62, 64);      // 12798 = 2 x 6497 - 196
    pattern(4, 405, 60, 64);      // 25980 = 2 x 12798 + 384
    self_test("at the limits", four(3200, 6497, 12798, 25980), 0, 1'b1);
    pattern(4, 405, 61, 64);
    self_test("one count high", four(3200, 6497, 12798, 25981), 0, 1'b0);
    pattern(2, 98, 30, 64);       // 6302 = 2 x 3200 - 98
    pattern(3, 196, 60, 64);      // 12604
    pattern(4, 393, 56, 64);      // 25208
    self_test("one count low", four(3200, 6302, 12604, 25208), 0, 1'b0);
    use_generator = 1'b0;

    // gated clocks in the wait: the register groups shut, bits 4:2 of the
    // running count clocked once in 4 cycles and bits 15:5 once in 32
    $display("case: clock gates in the wait");
    start(300.0e3);
    repeat (1000) @(negedge clk_ref);
    count_gated_edges(4096);
    $display("      in 4096 cycles: %0d group, %0d middle and %0d upper clock edges",
             group_edges, middle_edges, upper_edges);
    if (group_edges != 0)
      fail($sformatf("register groups clocked %0d times in the wait", group_edges));
    if (middle_edges != 1024)
      fail($sformatf("bits 4:2 clocked %0d times in 4096 cycles, expected 1024", middle_edges));
    if (upper_edges != 128)
      fail($sformatf("bits 15:5 clocked %0d times in 4096 cycles, expected 128", upper_edges));

    $display("sel_errors = %0d", sel_errors);
    $display("failures = %0d", failures);
    $finish;
  end

  // stop a hung bench
  initial begin
    #400ms;
    fail("bench timed out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
