// Sequencer wrapper for the selftest bench's d_cosim

`timescale 1ns / 1ps

module selftest_cosim (
  input  logic [4:0] pins,
  output logic [2:0] drives
);

  // One vector each way, most significant bit on the first node of the instance. d_cosim
  // maps ports by position, and vlnggen reorders separate ports.
  selftest sequencer (
    .clk(pins[4]),
    .test_rst_n(pins[3]),
    .test_start(pins[2]),
    .trip_test_pin(pins[1]),
    .reset_n(pins[0]),
    .trip_test(drives[2]),
    .test_done(drives[1]),
    .test_pass(drives[0])
  );

endmodule
