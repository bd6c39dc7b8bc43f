// Real-number model of the Dipvane brown-out detector
//
// The supply is divided down to the comparator's input and held against the reference. The
// comparator flips once the input has stayed past its switching point long enough for the
// overdrive, integrated over time, to reach its regeneration charge, so a slow walk trips a
// little beyond the static point and a fast fall trips after a delay that shrinks with the
// overdrive. The reset driver's timer charges for t_ready while the comparator reports a good
// supply, and the supply-loss clear empties it once the supply has fallen V_DROP below vmem, a
// memory of its recent peak. The defaults are the block figures of the model bench at tt on
// commit e568370 (signoff sim, extracted core), rounded. The model testbench overrides them.

`timescale 1ns / 1ps

module dipvane_model #(
    // reference, V, linear in the supply about V_LINE
    parameter real VREF = 0.12234,
    parameter real VREF_LINE = 1.229e-3,
    parameter real V_LINE = 1.5,

    // divider tap ratios
    parameter real R_NORMAL = 0.080276,
    parameter real R_TEST = 0.054581,

    // comparator, input referred: static switching points from vref (V) and the
    // regeneration charge of the overdrive past them (V s)
    parameter real V_FALL_IN = -1.4661e-3,
    parameter real V_RISE_IN = 1.2520e-3,
    parameter real Q_FALL = 4.257e-8,
    parameter real Q_RISE = 7.110e-8,

    // bias start (V), supply-loss clear drop (V) and the relaxation of its memory (s)
    parameter real V_BIAS = 0.9486,
    parameter real V_DROP = 0.7432,
    parameter real TAU_MEM = 4.730e-3,

    // reset driver: timer at two supplies, flag delay after the comparator (s)
    parameter real T_READY_LOW = 481.9e-6,
    parameter real T_READY_HIGH = 483.3e-6,
    parameter real V_READY_LOW = 1.55,
    parameter real V_READY_HIGH = 1.8,
    parameter real T_DRIVER = 9.5e-9,

    // test buffer settling into its load (s), not calibrated by the model bench
    parameter real TAU_ATEST = 20e-6,

    // evaluation step (s)
    parameter real TICK = 250e-9
) (
    input real vdd,
    input real vss,
    input logic test_en,
    input logic test_sel,
    input logic trip_test,
    input logic test_rst_n,
    output logic reset_n,
    output real atest
);

  localparam real TICK_NS = TICK * 1e9;

  real supply, vmem, vref, vtap, overdrive, charge, timer, t_ready;
  logic bias_on, supply_ok, cmp_out, ready;

  // test_rst_n only has its pad pull-down here; the self-test sequencer reads it
  logic unused_rst;
  assign unused_rst = test_rst_n;

  initial begin
    supply = 0.0;
    vmem = 0.0;
    vref = 0.0;
    vtap = 0.0;
    overdrive = 0.0;
    charge = 0.0;
    timer = 0.0;
    t_ready = T_READY_HIGH;
    bias_on = 1'b0;
    supply_ok = 1'b0;
    cmp_out = 1'b0;
    ready = 1'b0;
    atest = 0.0;
  end

  always #(TICK_NS) begin
    supply = vdd - vss;
    bias_on = supply > V_BIAS;

    // supply-loss clear
    if (supply > vmem) vmem = supply;
    else vmem = vmem + (supply - vmem) * TICK / (TAU_MEM + TICK);
    supply_ok = supply > vmem - V_DROP;

    // reference and tap
    vref = bias_on ? VREF + VREF_LINE * (supply - V_LINE) : 0.0;
    vtap = (trip_test === 1'b1 ? R_TEST : R_NORMAL) * supply;

    // comparator regeneration
    if (!bias_on) begin
      cmp_out = 1'b0;
      charge = 0.0;
    end else begin
      overdrive = cmp_out ? vref + V_FALL_IN - vtap : vtap - vref - V_RISE_IN;
      charge = overdrive > 0.0 ? charge + overdrive * TICK : 0.0;
      if (charge >= (cmp_out ? Q_FALL : Q_RISE)) begin
        cmp_out = !cmp_out;
        charge = 0.0;
      end
    end

    // timer, cleared by the comparator and by the supply-loss clear
    t_ready = T_READY_LOW + (T_READY_HIGH - T_READY_LOW) * (supply - V_READY_LOW)
        / (V_READY_HIGH - V_READY_LOW);
    if (t_ready < TICK) t_ready = TICK;
    if (!cmp_out || !supply_ok) timer = 0.0;
    else if (timer < 1.0) timer = timer + TICK / t_ready;
    ready = timer >= 1.0;

    // test buffer, only while test_en is high
    if (test_en === 1'b1 && supply_ok)
      atest = atest + ((test_sel === 1'b1 ? vtap : vref) - atest) * TICK / (TAU_ATEST + TICK);
    else atest = 0.0;
  end

  // flag
  assign #(T_DRIVER * 1e9) reset_n = cmp_out & ready & supply_ok;

endmodule
