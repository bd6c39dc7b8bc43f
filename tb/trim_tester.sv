// Production tester's trim search, for the trim bench's d_cosim
//
// After the power-up release, five successive-approximation trials find the trim code whose
// falling trip lies nearest the target, most significant bit first, on the offset code
// (code + 16, 0 to 31), where the trip rises with the offset. Each trial loads its code at the
// nominal supply, holds the supply at the read level and keeps the bit while reset_n stays
// high. After the power-up and after a trial that asserted the flag, the tester polls reset_n
// until it releases, for at most the longest t_ready with margin, and a release that does not
// come ends the search with a line that says so.

`timescale 1us / 1ns

module trim_tester (
  input  logic flag,
  output logic [7:0] drives
);

  // Schedule, us. A release is awaited for at most T_RELEASE after the power-up and
  // T_RECOVER after a reading, polled every T_POLL, and followed by T_AFTER.
  localparam real T_RELEASE = 2100.0;
  localparam real T_PINS = 10.0;
  localparam real T_LOAD = 10.0;
  localparam real T_HOLD = 1300.0;
  localparam real T_RETURN = 250.0;
  localparam real T_RECOVER = 1600.0;
  localparam real T_POLL = 10.0;
  localparam real T_AFTER = 50.0;
  localparam real T_SHOW = 20.0;

  // One vector out, most significant bit on the first node of the instance
  logic done, drop, load;
  logic [4:0] pins;
  assign drives = {done, drop, load, pins};

  logic [4:0] offset, trial;
  logic reading, released;
  integer bit_index, number;
  real t_wait;

  // Polls the flag until it is high, for at most limit
  task automatic await_release(input real limit);
    t_wait = 0.0;
    while (flag !== 1'b1 && t_wait < limit) begin
      #T_POLL t_wait = t_wait + T_POLL;
    end
    released = (flag === 1'b1);
    if (released) #T_AFTER;
  endtask

  // The pins fall again once the latch holds the code, so that no pin sits above the supply
  // while the level is held.
  task automatic load_code(input logic [4:0] chosen);
    pins = chosen ^ 5'b10000;
    #T_PINS load = 1'b1;
    #T_LOAD load = 1'b0;
    #T_PINS pins = 5'b00000;
  endtask

  initial begin
    done = 1'b0;
    drop = 1'b0;
    load = 1'b0;
    pins = 5'b00000;
    offset = 5'b00000;
    number = 1;
    await_release(T_RELEASE);

    for (bit_index = 4; bit_index >= 0 && released; bit_index = bit_index - 1) begin
      trial = offset | (5'b00001 << bit_index);
      load_code(trial);
      drop = 1'b1;
      #T_HOLD reading = flag;
      $display("trim_tester trial %0d offset %0d read_us %0.3f flag %0d",
               number, trial, $realtime, reading);
      drop = 1'b0;
      number = number + 1;
      if (reading === 1'b1) begin
        offset = trial;
        #T_RETURN;
      end else begin
        await_release(T_RECOVER);
      end
    end

    if (released) begin
      load_code(offset);
      #T_SHOW done = 1'b1;
      $display("trim_tester final offset %0d done_us %0.3f", offset, $realtime);
    end else begin
      done = 1'b1;
      $display("trim_tester no release by %0.3f us", $realtime);
    end
  end

endmodule
