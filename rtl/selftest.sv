// Self-test sequencer of the detector, clocked by the production tester. On a request it waits
// for the synchronised flag to be high, raises trip_test until the flag asserts, drops it and
// waits for the release, then reports done with pass. Each wait times out after WAIT_CYCLES
// clocks with done and no pass. test_rst_n is the only reset, because reset_n falls during its
// own test and is therefore sampled as data.
module selftest #(
  parameter int WAIT_CYCLES = 4000
) (
  input  logic clk,
  input  logic test_rst_n,
  input  logic test_start,
  input  logic trip_test_pin,
  input  logic reset_n,
  output logic trip_test,
  output logic test_done,
  output logic test_pass
);

  typedef enum logic [2:0] {
    IDLE,
    WAIT_READY,
    WAIT_TRIP,
    WAIT_RELEASE,
    DONE
  } state_t;

  localparam int COUNT_BITS = $clog2(WAIT_CYCLES);

  state_t state;
  logic [1:0] flag_sync;
  logic flag;
  logic request;
  logic [COUNT_BITS-1:0] count;
  logic timeout;

  // flag synchroniser
  always_ff @(posedge clk or negedge test_rst_n) begin
    if (!test_rst_n) flag_sync <= 2'b00;
    else flag_sync <= {flag_sync[0], reset_n};
  end

  assign flag = flag_sync[1];
  assign timeout = (count == COUNT_BITS'(WAIT_CYCLES - 1));

  // The request is gated by test_rst_n outside the flip-flop, so a flip-flop that powers up
  // at 1 cannot hold the part in reset while the sequencer is held.
  assign trip_test = trip_test_pin | (request & test_rst_n);

  // sequence
  always_ff @(posedge clk or negedge test_rst_n) begin
    if (!test_rst_n) begin
      state <= IDLE;
      request <= 1'b0;
      count <= '0;
      test_done <= 1'b0;
      test_pass <= 1'b0;
    end else begin
      count <= count + 1'b1;

      case (state)
        IDLE: begin
          count <= '0;
          if (test_start) state <= WAIT_READY;
        end

        WAIT_READY: begin
          if (flag) begin
            state <= WAIT_TRIP;
            request <= 1'b1;
            count <= '0;
          end else if (timeout) begin
            state <= DONE;
            test_done <= 1'b1;
          end
        end

        WAIT_TRIP: begin
          if (!flag) begin
            state <= WAIT_RELEASE;
            request <= 1'b0;
            count <= '0;
          end else if (timeout) begin
            state <= DONE;
            request <= 1'b0;
            test_done <= 1'b1;
          end
        end

        WAIT_RELEASE: begin
          if (flag || timeout) begin
            state <= DONE;
            test_done <= 1'b1;
            test_pass <= flag;
          end
        end

        DONE: begin
          count <= '0;
          if (!test_start) begin
            state <= IDLE;
            test_done <= 1'b0;
            test_pass <= 1'b0;
          end
        end

        default: begin
          state <= IDLE;
          request <= 1'b0;
        end
      endcase
    end
  end

endmodule
