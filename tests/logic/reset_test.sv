`timescale 1ns / 1ps

module reset_test;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic tm_start = 1'b0;
  logic rail_high = 1'b1;
  logic [7:0] tm_count = 8'd2;
  logic [1:0] sel;
  logic tm_fail;

  int checks = 0;
  int failures = 0;
  int seed = 1;

  localparam int RANDOM_STARTS = 16;
  localparam int RANDOM_LIMIT = 1200;

  // every flop of the sequencer starts unknown, as Icarus leaves it
  ldo_seq u_seq (
      .clk,
      .rst_n,
      .tm_start,
      .rail_high,
      .tm_count,
      .sel,
      .tm_fail
  );

  always #250 clk = ~clk;

  task automatic check(input logic condition, input string message);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %0.1f us: %s", $realtime / 1000.0, message);
    end
  endtask

  // sel and tm_fail each count once
  task automatic expect_reset_values(input string when);
    check(sel === 2'b00, $sformatf("%s: sel %b, expected 00", when, sel));
    check(tm_fail === 1'b0, $sformatf("%s: tm_fail %b, expected 0", when, tm_fail));
  endtask

  task automatic expect_known(input string when);
    check(!$isunknown(sel), $sformatf("%s: sel %b", when, sel));
    check(!$isunknown(tm_fail), $sformatf("%s: tm_fail %b", when, tm_fail));
  endtask

  task automatic expect_flops_known(input string when);
    check(!$isunknown(u_seq.state), $sformatf("%s: state %b", when, u_seq.state));
    check(!$isunknown(u_seq.start_sync), $sformatf("%s: start_sync %b", when, u_seq.start_sync));
    check(!$isunknown(u_seq.rail_sync), $sformatf("%s: rail_sync %b", when, u_seq.rail_sync));
    check(!$isunknown(u_seq.armed), $sformatf("%s: armed %b", when, u_seq.armed));
    check(!$isunknown(u_seq.step_count), $sformatf("%s: step_count %b", when, u_seq.step_count));
    check(!$isunknown(u_seq.step_length), $sformatf("%s: step_length %b", when, u_seq.step_length));
    check(!$isunknown(u_seq.wait_count), $sformatf("%s: wait_count %b", when, u_seq.wait_count));
  endtask

  // rst_n falls a quarter clock after a falling edge, away from both clock edges
  task automatic apply_reset(input string name);
    @(negedge clk);
    #125 rst_n = 1'b0;
    #1 expect_reset_values({name, ", 1 ns into reset"});
    repeat (4) begin
      @(negedge clk);
      expect_reset_values({name, ", within reset"});
    end
    #125 rst_n = 1'b1;
    repeat (10) begin
      @(negedge clk);
      expect_reset_values({name, ", after reset"});
    end
  endtask

  // a whole sequence through all three steps, outputs known at every clock, back to idle at the end
  task automatic run_sequence(input string name);
    int length;
    logic [3:0] seen;
    @(negedge clk);
    tm_start = 1'b1;
    length = 0;
    seen = 4'b0000;
    repeat (300) begin
      @(negedge clk);
      expect_known(name);
      if (!$isunknown(sel)) seen[sel] = 1'b1;
      length++;
      if (length > 4 && sel === 2'b00 && u_seq.state == u_seq.IDLE) break;
    end
    tm_start = 1'b0;
    check(seen[3:1] === 3'b111, $sformatf("%s: selects seen %b, expected all three", name, seen[3:1]));
    check(sel === 2'b00, $sformatf("%s: sel %b after %0d clocks, expected idle", name, sel, length));
  endtask

  // Every flop takes a random value from a fixed seed at once, between two
  // clock edges. The sequencer must then end in idle with known outputs within
  // a wait, three steps of 256 clocks and a spurious start's wait, and run the
  // next sequence.
  task automatic random_start(input int start);
    int idle;
    int elapsed;
    @(negedge clk);
    #125;
    $deposit(u_seq.state, $random(seed));
    u_seq.start_sync = $random(seed);
    u_seq.rail_sync = $random(seed);
    u_seq.armed = $random(seed);
    u_seq.step_count = $random(seed);
    u_seq.step_length = $random(seed);
    u_seq.wait_count = $random(seed);
    u_seq.tm_fail = $random(seed);
    u_seq.sel = $random(seed);
    idle = 0;
    elapsed = 0;
    while (idle < 20 && elapsed < RANDOM_LIMIT) begin
      @(negedge clk);
      elapsed++;
      expect_known($sformatf("random start %0d", start));
      idle = sel === 2'b00 ? idle + 1 : 0;
    end
    check(idle == 20, $sformatf("random start %0d: not idle after %0d clocks", start, RANDOM_LIMIT));
    run_sequence($sformatf("sequence after random start %0d", start));
  endtask

  initial begin
    #30ms;
    check(1'b0, "reset test time-out at 30 ms");
    $display("reset_checks = %0d", checks);
    $display("reset_failures = %0d", failures);
    $finish;
  end

  initial begin
    // the outputs must start unknown, or the test shows nothing
    #100;
    check($isunknown(sel), $sformatf("before reset: sel %b is already known", sel));
    check($isunknown(tm_fail), $sformatf("before reset: tm_fail %b is already known", tm_fail));

    // The first reset falls before the first clock edge. A case default turns
    // an unknown state into idle at the first clock, which would hide a flop
    // that lacks its reset, so every flop is read before any edge.
    rst_n = 1'b0;
    #1 expect_reset_values("1 ns into the first reset");
    expect_flops_known("1 ns into the first reset");
    repeat (4) begin
      @(negedge clk);
      expect_reset_values("within the first reset");
    end
    #125 rst_n = 1'b1;
    repeat (10) begin
      @(negedge clk);
      expect_reset_values("after the first reset");
    end
    run_sequence("sequence after the first reset");

    // reset inside the fb step, tm_start held high through it
    @(negedge clk);
    tm_start = 1'b1;
    wait (sel === 2'b01);
    apply_reset("reset in the fb step with tm_start high");
    tm_start = 1'b0;
    run_sequence("sequence after the fb step reset");

    // reset with tm_fail set by a rail that was never reported
    rail_high = 1'b0;
    run_sequence("sequence without the rail");
    check(tm_fail === 1'b1, $sformatf("sequence without the rail: tm_fail %b, expected 1", tm_fail));
    apply_reset("reset with tm_fail set");

    // from random flop contents without a reset, illegal states included
    tm_start = 1'b0;
    rail_high = 1'b1;
    for (int start = 0; start < RANDOM_STARTS; start++) random_start(start);

    $display("reset_checks = %0d", checks);
    $display("reset_failures = %0d", failures);
    $finish;
  end

endmodule
