`timescale 1ns / 1ps

module logic_bench;

  localparam logic [1:0] SEL_OPEN = 2'b00;
  localparam logic [1:0] SEL_FB = 2'b01;
  localparam logic [1:0] SEL_RAIL = 2'b10;
  localparam logic [1:0] SEL_SENSE = 2'b11;

  // fb is four of the divider's six units above vss
  localparam real FB_RATIO = 4.0 / 6.0;
  localparam real ATEST_TOLERANCE = 5e-3;

  // Beyond the pump's 60 to 70 uA at its threshold, as the 75 kOhm of the
  // weak_pump_never bench, so that VPUMP never reports with any corner's parameters.
  localparam real WEAK_PUMP_LOAD = 100e-6;

  localparam int CLOCK_LIMIT = 16384;
  localparam int RESET_LIMIT = 400;
  localparam int REPORT_LIMIT = 40;

  real vin = 3.3;
  real vss = 0.0;
  real vref = 1.2;
  real vout;
  real atest;
  logic en = 1'b0;
  logic clk = 1'b0;
  logic tm_start = 1'b0;
  logic [7:0] tm_count = 8'd32;
  logic tm_fail;

  int checks = 0;
  int failures = 0;
  int clock = 0;
  logic rail_at[CLOCK_LIMIT];
  logic fail_expected = 1'b0;

  // The model runs at a 5 ns step rather than its 1 ns default, so the bench
  // takes a few CPU-seconds. rst_n was released under 0.1 us later at start-up.
  alyservoldo #(.step(5e-9)) u_ldo (
      .vin,
      .vss,
      .vref,
      .vout,
      .en,
      .clk,
      .tm_start,
      .tm_count,
      .atest,
      .tm_fail
  );

  always #250 clk = ~clk;

  // rail_high as the synchroniser's first flop reads it at each clock
  always @(posedge clk) begin
    clock = clock + 1;
    if (clock < CLOCK_LIMIT) rail_at[clock] = u_ldo.rail_high;
  end

  task automatic check(input logic condition, input string message);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      if (failures <= REPORT_LIMIT) $display("FAIL %0.1f us, clock %0d: %s", $realtime / 1000.0, clock, message);
    end
  endtask

  task automatic finish;
    $display("bench_checks = %0d", checks);
    $display("bench_failures = %0d", failures);
    $finish;
  endtask

  function automatic real expected_atest(input logic [1:0] select);
    case (select)
      SEL_FB: return vout * FB_RATIO;
      SEL_RAIL: return u_ldo.vpump / 5.0;
      SEL_SENSE: return 1.0;
      default: return 0.0;
    endcase
  endfunction

  // sel, tm_fail and ATEST at the falling edge after clock edge number index
  task automatic expect_clock(input int index, input logic [1:0] select, input string what);
    real expected;
    while (clock < index) @(negedge clk);
    check(clock == index, $sformatf("%s: bench reached clock %0d late", what, index));
    check(u_ldo.u_seq.sel === select, $sformatf("%s: sel %b, expected %b", what, u_ldo.u_seq.sel, select));
    check(tm_fail === fail_expected, $sformatf("%s: tm_fail %b, expected %b", what, tm_fail, fail_expected));
    expected = expected_atest(select);
    check(atest >= expected - ATEST_TOLERANCE && atest <= expected + ATEST_TOLERANCE,
          $sformatf("%s: ATEST %f V, expected %f V", what, atest, expected));
  endtask

  function automatic int steps(input logic [7:0] count);
    return count == 8'd0 ? 256 : int'(count);
  endfunction

  // The sequencer enters its rail wait at clock wait_clock. It leaves on the
  // first clock whose synchronised rail_high, read two clocks earlier, is
  // high. The time-out is asserted 255 clocks into the wait, when the wait
  // counter reaches 255, and the wait ends one clock later with tm_fail set.
  task automatic follow_sequence(input int wait_clock, input int length, input string name,
                                 output int fb_clock, output int end_clock);
    int c;
    fail_expected = 1'b0;
    fb_clock = 0;
    c = wait_clock;
    while (fb_clock == 0) begin
      if (c - 2 >= CLOCK_LIMIT) begin
        check(1'b0, $sformatf("%s: bench ran past its clock record", name));
        finish;
      end
      while (clock < c) @(negedge clk);
      if (c > wait_clock && rail_at[c-2] === 1'b1) fb_clock = c;
      else if (c == wait_clock + 256) begin
        fb_clock = c;
        fail_expected = 1'b1;
      end else begin
        expect_clock(c, SEL_OPEN, {name, ", rail wait"});
        c++;
      end
    end

    for (int i = 0; i < length; i++) expect_clock(fb_clock + i, SEL_FB, {name, ", fb step"});
    expect_clock(fb_clock + length, SEL_OPEN, {name, ", gap after fb"});
    for (int i = 0; i < length; i++) expect_clock(fb_clock + length + 1 + i, SEL_RAIL, {name, ", rail step"});
    expect_clock(fb_clock + 2 * length + 1, SEL_OPEN, {name, ", gap after rail"});
    for (int i = 0; i < length; i++) expect_clock(fb_clock + 2 * length + 2 + i, SEL_SENSE, {name, ", sense step"});
    end_clock = fb_clock + 3 * length + 2;
    expect_clock(end_clock, SEL_OPEN, {name, ", idle"});
  endtask

  // tm_start rises after being low for four clocks
  task automatic raise_start(input logic [7:0] count, output int start_clock);
    tm_count = count;
    tm_start = 1'b0;
    repeat (4) @(negedge clk);
    tm_start = 1'b1;
    start_clock = clock;
  endtask

  // a whole sequence, with tm_start falling after it
  task automatic run_sequence(input logic [7:0] count, input logic rail_expected, input string name);
    int start_clock, fb_clock, end_clock;
    raise_start(count, start_clock);

    // two synchroniser clocks, then the wait
    expect_clock(start_clock + 1, SEL_OPEN, {name, ", synchroniser"});
    expect_clock(start_clock + 2, SEL_OPEN, {name, ", synchroniser"});
    follow_sequence(start_clock + 3, steps(count), name, fb_clock, end_clock);
    tm_start = 1'b0;

    if (rail_expected) begin
      check(fb_clock < start_clock + 3 + 256, $sformatf("%s: the rail was not reported", name));
      check(tm_fail === 1'b0, $sformatf("%s: tm_fail set with the rail reported", name));
    end else begin
      check(fb_clock == start_clock + 3 + 256, $sformatf("%s: the wait ended after %0d clocks, not at the time-out",
                                                         name, fb_clock - start_clock - 3));
      check(tm_fail === 1'b1, $sformatf("%s: tm_fail not set", name));
    end
    expect_idle(8, {name, ", after the sequence"});
  endtask

  task automatic expect_idle(input int length, input string name);
    int first;
    first = clock + 1;
    for (int i = 0; i < length; i++) expect_clock(first + i, SEL_OPEN, name);
  endtask

  // sel and tm_fail at their reset values while rst_n is low
  task automatic follow_reset(input string name);
    int held;
    held = 0;
    fail_expected = 1'b0;
    @(negedge clk);
    while (u_ldo.rst_n !== 1'b1 && held < RESET_LIMIT) begin
      check(u_ldo.rst_n === 1'b0, $sformatf("%s: rst_n is %b", name, u_ldo.rst_n));
      expect_clock(clock, SEL_OPEN, {name, ", in reset"});
      held++;
      @(negedge clk);
    end
    if (u_ldo.rst_n !== 1'b1) begin
      check(1'b0, $sformatf("%s: rst_n not released within %0d clocks", name, RESET_LIMIT));
      finish;
    end
  endtask

  // bench time-out
  initial begin
    #5ms;
    check(1'b0, "bench time-out at 5 ms");
    finish;
  end

  initial begin
    int start_clock, fb_clock, end_clock, chained_clock;

    // power-up with tm_start held high through reset, which starts nothing
    tm_start = 1'b1;
    @(posedge clk);
    #2us en = 1'b1;
    follow_reset("power-up");
    expect_idle(40, "tm_start held high through reset");

    // healthy pump at several step lengths
    run_sequence(8'd32, 1'b1, "tm_count 32");
    run_sequence(8'd0, 1'b1, "tm_count 0");
    run_sequence(8'd1, 1'b1, "tm_count 1");
    run_sequence(8'd7, 1'b1, "tm_count 7");

    // tm_start raised again during a sequence and held, with tm_count changed:
    // the running sequence keeps its length and a second one follows it
    raise_start(8'd32, start_clock);
    fork
      follow_sequence(start_clock + 3, 32, "restart held", fb_clock, end_clock);
      begin
        repeat (40) @(negedge clk);
        tm_count = 8'd40;
        tm_start = 1'b0;
        repeat (3) @(negedge clk);
        tm_start = 1'b1;
      end
    join
    follow_sequence(end_clock + 1, 40, "second sequence", fb_clock, chained_clock);
    check(fb_clock < end_clock + 1 + 256, "second sequence: the rail was not reported");
    expect_idle(20, "tm_start still high after the second sequence");

    // a low-high-low pulse of tm_start inside a sequence starts nothing
    raise_start(8'd32, start_clock);
    fork
      follow_sequence(start_clock + 3, 32, "restart pulse", fb_clock, end_clock);
      begin
        repeat (20) @(negedge clk);
        tm_start = 1'b0;
        repeat (3) @(negedge clk);
        tm_start = 1'b1;
        repeat (3) @(negedge clk);
        tm_start = 1'b0;
      end
    join
    expect_idle(20, "after a tm_start pulse inside a sequence");

    // the pump sags after the rail was reported, then recovers, and the next sequence clears tm_fail
    u_ldo.pump_load = WEAK_PUMP_LOAD;
    repeat (20) @(negedge clk);
    run_sequence(8'd32, 1'b0, "pump sag");
    u_ldo.pump_load = 0.0;
    repeat (40) @(negedge clk);
    run_sequence(8'd1, 1'b1, "pump recovered");

    // en low, then a pump that never reaches its threshold from en
    en = 1'b0;
    // en's deglitch in the model is ldo_bias's measured delay, about 4 us at tt
    repeat (12) @(negedge clk);
    check(u_ldo.rst_n === 1'b0, "rst_n still high 12 clocks after en fell");
    u_ldo.pump_load = WEAK_PUMP_LOAD;
    fork
      follow_reset("restart with a weak pump");
      begin
        repeat (10) @(negedge clk);
        en = 1'b1;
      end
    join
    expect_idle(10, "weak pump, after reset");
    run_sequence(8'd32, 1'b0, "pump never reports");

    finish;
  end

endmodule
