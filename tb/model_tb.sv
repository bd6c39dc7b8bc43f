// Model testbench: drives the supply along a piecewise-linear profile and records the flag
//
// +profile=FILE holds "time vdd" lines in seconds and volts. +out=FILE gets the columns that
// the ramp measurement reads (time vdd reset_n cmp_out, logic levels as volts). A sample is
// written every +every=N ticks and on both sides of every edge. The supply moves every
// +tick=SECONDS, which must match the model's own TICK. +code=N (-16 to 15, default 0) is loaded
// into the trim latch at 200 us, as on the ramp deck. The parameter overrides come from
// params.svh, written by the model bench.

`timescale 1ns / 1ps

module model_tb;

  real vdd, atest;
  logic reset_n;
  logic low = 1'b0;
  logic [4:0] trim = '0;
  logic trim_load = 1'b0;
  integer code;

  dipvane_model #(
      `include "params.svh"
  ) dut (
      .vdd(vdd),
      .vss(0.0),
      .test_en(low),
      .test_sel(low),
      .trip_test(low),
      .test_rst_n(low),
      .trim(trim),
      .trim_load(trim_load),
      .reset_n(reset_n),
      .atest(atest)
  );

  string profile_name, out_name;
  integer profile, out, every, status, ticks;
  real tick_s, t_now, t0, v0, t1, v1;
  logic last_reset, last_cmp;

  task automatic write_sample(input real t, input real v, input logic flag, input logic cmp);
    $fwrite(out, "%.9e %.6f %.6f %.6f\n", t, v, flag === 1'b1 ? v : 0.0, cmp === 1'b1 ? v : 0.0);
  endtask

  // trim code, pins at 150 us and a load pulse at 200 us
  initial begin
    if (!$value$plusargs("code=%d", code)) code = 0;
    if (code < -16 || code > 15) $fatal(1, "code %0d is not a 5-bit two's complement code", code);
    #150_000 trim = code[4:0];
    #50_000 trim_load = 1'b1;
    #20_000 trim_load = 1'b0;
  end

  initial begin
    if (!$value$plusargs("profile=%s", profile_name)) $fatal(1, "no +profile");
    if (!$value$plusargs("out=%s", out_name)) $fatal(1, "no +out");
    if (!$value$plusargs("every=%d", every)) every = 1;
    if (!$value$plusargs("tick=%f", tick_s)) tick_s = 250e-9;
    profile = $fopen(profile_name, "r");
    if (profile == 0) $fatal(1, "cannot open %s", profile_name);
    out = $fopen(out_name, "w");
    if (out == 0) $fatal(1, "cannot open %s", out_name);
    $fwrite(out, "time vdd reset_n cmp_out\n");

    // first two breakpoints
    status = $fscanf(profile, "%f %f\n", t0, v0);
    if (status != 2) $fatal(1, "%s: no first breakpoint", profile_name);
    status = $fscanf(profile, "%f %f\n", t1, v1);
    if (status != 2) $fatal(1, "%s: no second breakpoint", profile_name);

    vdd = v0;
    last_reset = 1'b0;
    last_cmp = 1'b0;
    ticks = 0;
    forever begin
      #(tick_s * 1e9);
      t_now = $realtime * 1e-9;

      // next segment
      while (t_now > t1) begin
        t0 = t1;
        v0 = v1;
        status = $fscanf(profile, "%f %f\n", t1, v1);
        if (status != 2) begin
          write_sample(t_now, vdd, reset_n, dut.cmp_out);
          $fclose(out);
          $display("model_tb: done at %.6e s", t_now);
          $finish;
        end
      end
      vdd = t1 > t0 ? v0 + (v1 - v0) * (t_now - t0) / (t1 - t0) : v1;

      // the model evaluates on the same tick; sample after it
      #0.001;
      ticks = ticks + 1;
      if (reset_n !== last_reset || dut.cmp_out !== last_cmp) begin
        write_sample(t_now - 1e-12, vdd, last_reset, last_cmp);
        write_sample(t_now, vdd, reset_n, dut.cmp_out);
        last_reset = reset_n;
        last_cmp = dut.cmp_out;
      end else if (ticks % every == 0) begin
        write_sample(t_now, vdd, reset_n, dut.cmp_out);
      end
    end
  end

endmodule
