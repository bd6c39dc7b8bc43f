`timescale 1ns/1ps
// Sequencer testbench around the detector model
module seqsim_tb;

  localparam real SLOW_NS = 10000.0;
  localparam real FAST_NS = 1000.0;
  localparam int WAIT_CYCLES = 4000;

  // one part for each case
  typedef enum int {
    GOOD_SLOW, GOOD_FAST, DEAD_TAP, STUCK_FLAG, EARLY_DEAD_TAP, EARLY_GOOD, RESET_TEST,
    STOPPED_CLOCK, SLOW_RELEASE, PARTS
  } part_t;

  real vdd = 0.0;
  logic [PARTS-1:0] clock_on = '1;
  logic [PARTS-1:0] test_rst_n = '0;
  logic [PARTS-1:0] test_start = '0;
  logic [PARTS-1:0] trip_test_pin = '0;
  logic [PARTS-1:0] test_done;
  logic [PARTS-1:0] test_pass;
  logic [PARTS-1:0] trip_test;
  logic [PARTS-1:0] flag;
  logic [PARTS-1:0] tripped = '0;
  int failures = 0;

  // One part for each case. Dead taps and a stuck flag are made by the part's wiring, and one
  // part has t_ready at the design's bound of 1.5 ms.
  for (genvar part = 0; part < PARTS; part++) begin : g_part
    seqsim_part #(
      .CLOCK_NS(part == GOOD_SLOW ? SLOW_NS : FAST_NS),
      .DEAD_TAP(part == DEAD_TAP || part == EARLY_DEAD_TAP),
      .STUCK_FLAG(part == STUCK_FLAG),
      .T_READY(part == SLOW_RELEASE ? 1.5e-3 : 0.0)
    ) u_part (
      .vdd(vdd), .clock_on(clock_on[part]), .test_rst_n(test_rst_n[part]),
      .test_start(test_start[part]), .trip_test_pin(trip_test_pin[part]),
      .test_done(test_done[part]), .test_pass(test_pass[part]),
      .trip_test(trip_test[part]), .flag(flag[part]));
  end

  // supply ramp, 0 to 1.8 V in 100 us
  initial begin
    for (int step = 1; step <= 1000; step++) begin
      #100;
      vdd = 1.8 * step / 1000.0;
    end
  end

  // flag asserted under the sequencer's own request
  for (genvar part = 0; part < PARTS; part++) begin : g_watch
    always @(negedge flag[part]) if (trip_test[part]) tripped[part] = 1'b1;
  end

  // Run one test: request, wait up to limit_us for done, check that done and pass hold,
  // then drop the request and check the return to idle.
  task automatic run_test(input int part, input real period_ns, input int limit_us,
                          output logic finished, output logic passed, output logic settled,
                          output real elapsed_us);
    real begun;
    begun = $realtime;
    test_start[part] = 1'b1;
    finished = 1'b0;
    for (int us = 0; us < limit_us && !finished; us++) begin
      #1000;
      finished = test_done[part];
    end
    elapsed_us = ($realtime - begun) / 1000.0;
    passed = test_pass[part];
    settled = finished;

    if (finished) begin
      #(10 * period_ns);
      settled = test_done[part] && test_pass[part] === passed && !trip_test[part];
      test_start[part] = 1'b0;
      #(3 * period_ns);
      settled = settled && !test_done[part] && !test_pass[part];
    end
  endtask

  // Icarus 13 reports a concatenation of bit-selects as unknown, so each bit is checked alone.
  function automatic logic known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic report(input string name, input logic ok);
    $display("%-16s %s", name, ok === 1'b1 ? "PASS" : "MISS");
    if (ok !== 1'b1) failures++;
  endtask

  // Part tested after its power-up. A defective part must fail after about one full wait.
  task automatic powered_part(input int part, input real period_ns, input logic expect_pass,
                              input string name);
    logic finished, passed, settled;
    real elapsed_us;
    #1000000;
    test_rst_n[part] = 1'b1;
    #(5 * period_ns);
    run_test(part, period_ns, 45000, finished, passed, settled, elapsed_us);
    if (expect_pass) report(name, finished && passed && settled && tripped[part]);
    else report(name, finished && !passed && settled
                      && elapsed_us >= 0.99 * WAIT_CYCLES * period_ns / 1000.0);
  endtask

  // request made during the power-up reset, before the flag has released
  task automatic early_part(input int part, input logic expect_pass, input string name);
    logic finished, passed, settled;
    real elapsed_us;
    #10000;
    test_rst_n[part] = 1'b1;
    #10000;
    run_test(part, FAST_NS, 15000, finished, passed, settled, elapsed_us);
    report(name, finished && passed === expect_pass && settled && flag[part]);
  endtask

  // Reset test: held from time 0, request flip-flop forced to 1, then released with no request
  task automatic reset_test();
    logic ok;
    ok = 1'b1;
    #(5 * FAST_NS);
    ok = ok && known(test_done[RESET_TEST]) && known(test_pass[RESET_TEST])
            && known(trip_test[RESET_TEST]);
    ok = ok && {test_done[RESET_TEST], test_pass[RESET_TEST], trip_test[RESET_TEST]} === 3'b000;

    force g_part[RESET_TEST].u_part.u_sequencer.request = 1'b1;
    #(3 * FAST_NS);
    ok = ok && trip_test[RESET_TEST] === 1'b0;
    release g_part[RESET_TEST].u_part.u_sequencer.request;
    #(3 * FAST_NS);
    ok = ok && trip_test[RESET_TEST] === 1'b0;

    // the tester's own pin still trips the part
    trip_test_pin[RESET_TEST] = 1'b1;
    #1;
    ok = ok && trip_test[RESET_TEST] === 1'b1;
    trip_test_pin[RESET_TEST] = 1'b0;
    #1;
    ok = ok && trip_test[RESET_TEST] === 1'b0;

    #1000000;
    test_rst_n[RESET_TEST] = 1'b1;
    for (int cycle = 0; cycle < 200; cycle++) begin
      #FAST_NS;
      ok = ok && {test_done[RESET_TEST], test_pass[RESET_TEST], trip_test[RESET_TEST]} === 3'b000;
    end
    ok = ok && flag[RESET_TEST] === 1'b1;
    report("reset_test", ok);
  endtask

  // Clock stopped with the request up: test_rst_n alone must drop trip_test and free the part
  task automatic stopped_clock();
    logic ok;
    ok = 1'b1;
    #1000000;
    test_rst_n[STOPPED_CLOCK] = 1'b1;
    test_start[STOPPED_CLOCK] = 1'b1;
    for (int us = 0; us < 100 && !tripped[STOPPED_CLOCK]; us++) #1000;
    clock_on[STOPPED_CLOCK] = 1'b0;
    #100000;
    ok = ok && tripped[STOPPED_CLOCK] && trip_test[STOPPED_CLOCK] === 1'b1
            && flag[STOPPED_CLOCK] === 1'b0 && test_done[STOPPED_CLOCK] === 1'b0;
    test_rst_n[STOPPED_CLOCK] = 1'b0;
    #1;
    ok = ok && trip_test[STOPPED_CLOCK] === 1'b0;
    for (int us = 0; us < 2000 && !flag[STOPPED_CLOCK]; us++) #1000;
    ok = ok && flag[STOPPED_CLOCK] === 1'b1;
    report("stopped_clock", ok);
  endtask

  initial begin
    fork
      powered_part(GOOD_SLOW, SLOW_NS, 1'b1, "good_slow");
      powered_part(GOOD_FAST, FAST_NS, 1'b1, "good_fast");
      powered_part(DEAD_TAP, FAST_NS, 1'b0, "dead_tap");
      powered_part(STUCK_FLAG, FAST_NS, 1'b0, "stuck_flag");
      early_part(EARLY_DEAD_TAP, 1'b0, "early_dead_tap");
      early_part(EARLY_GOOD, 1'b1, "early_good");
      early_part(SLOW_RELEASE, 1'b1, "slow_release");
      reset_test();
      stopped_clock();
    join
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
