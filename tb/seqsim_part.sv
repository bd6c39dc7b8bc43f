`timescale 1ns/1ps
// One part on the tester, with its defect made by wiring
module seqsim_part #(
  parameter real CLOCK_NS = 1000.0,
  parameter bit DEAD_TAP = 1'b0,
  parameter bit STUCK_FLAG = 1'b0,
  parameter real T_READY = 0.0
) (
  input  real  vdd,
  input  logic clock_on,
  input  logic test_rst_n,
  input  logic test_start,
  input  logic trip_test_pin,
  output logic test_done,
  output logic test_pass,
  output logic trip_test,
  output logic flag
);

  logic clk = 1'b0;
  logic detector_trip;
  logic sensed_flag;
  logic stuck = 1'b0;
  real atest;

  // tester clock, held while clock_on is low
  always #(CLOCK_NS / 2.0) if (clock_on) clk = ~clk;

  // A dead test tap: the model's trip_test is tied low
  assign detector_trip = DEAD_TAP ? 1'b0 : trip_test;

  // model defaults unless T_READY is given
  if (T_READY > 0.0) begin : g_slow
    dipvane_model #(.T_READY_LOW(T_READY), .T_READY_HIGH(T_READY)) u_detector (
      .vdd(vdd), .vss(0.0),
      .test_en(1'b0), .test_sel(1'b0), .trip_test(detector_trip), .test_rst_n(test_rst_n),
      .trim(5'b0), .trim_load(1'b0), .reset_n(flag), .atest(atest)
    );
  end else begin : g_typical
    dipvane_model u_detector (
      .vdd(vdd), .vss(0.0),
      .test_en(1'b0), .test_sel(1'b0), .trip_test(detector_trip), .test_rst_n(test_rst_n),
      .trim(5'b0), .trim_load(1'b0), .reset_n(flag), .atest(atest)
    );
  end

  // A flag that never releases: held low from the first assertion under trip_test
  always @(negedge flag) if (STUCK_FLAG && trip_test) stuck = 1'b1;
  assign sensed_flag = flag & ~stuck;

  selftest u_sequencer (
    .clk(clk), .test_rst_n(test_rst_n), .test_start(test_start),
    .trip_test_pin(trip_test_pin), .reset_n(sensed_flag),
    .trip_test(trip_test), .test_done(test_done), .test_pass(test_pass)
  );

endmodule
