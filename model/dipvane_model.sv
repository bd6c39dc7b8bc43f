// Real-number model of the Dipvane brown-out detector
//
// The supply is divided down to the comparator's input and held against the reference, through
// a tap ratio that the trim code sets. The comparator flips once the input has stayed past its
// switching point long enough for the overdrive, integrated over time, to reach its regeneration
// charge, so a slow walk trips a little beyond the static point and a fast fall trips after a
// delay that shrinks with the overdrive. The reset driver's timer charges for t_ready while the
// comparator reports a good supply, and the supply-loss clear empties it once the supply has
// fallen V_DROP below vmem, a memory of its recent peak. The trim latch takes the code while
// trim_load is high and is cleared to 0 while the bias has not started, as the start-up leg's
// kick clears it. The defaults are the block figures of the model bench at tt on the cells of
// commit e95f3a9 (signoff sim, extracted core), rounded. The model testbench overrides them.

`timescale 1ns / 1ps

module dipvane_model #(
    // reference, V, linear in the supply about V_LINE
    parameter real VREF = 0.12234,
    parameter real VREF_LINE = 1.229e-3,
    parameter real V_LINE = 1.5,

    // divider tap ratios at code 0, and the change of the normal tap's inverse ratio that each
    // code bit makes (bit 4 shorts the 16-step segment, the others add their segments)
    parameter real R_NORMAL = 0.080274,
    parameter real R_TEST = 0.049770,
    parameter real TRIM_WEIGHT4 = -0.99567,
    parameter real TRIM_WEIGHT3 = 0.49772,
    parameter real TRIM_WEIGHT2 = 0.24877,
    parameter real TRIM_WEIGHT1 = 0.12424,
    parameter real TRIM_WEIGHT0 = 0.061961,

    // comparator, input referred: static switching points from vref (V) and the
    // regeneration charge of the overdrive past them (V s)
    parameter real V_FALL_IN = -1.4545e-3,
    parameter real V_RISE_IN = 1.2516e-3,
    parameter real Q_FALL = 4.197e-8,
    parameter real Q_RISE = 7.140e-8,

    // bias start (V), supply-loss clear drop (V) and the relaxation of its memory (s)
    parameter real V_BIAS = 0.9486,
    parameter real V_DROP = 0.7432,
    parameter real TAU_MEM = 4.730e-3,

    // reset driver: timer at two supplies, flag delay after the comparator (s)
    parameter real T_READY_LOW = 481.9e-6,
    parameter real T_READY_HIGH = 483.3e-6,
    parameter real V_READY_LOW = 1.55,
    parameter real V_READY_HIGH = 1.8,
    parameter real T_DRIVER = 9.52e-9,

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
    input logic [4:0] trim,
    input logic trim_load,
    output logic reset_n,
    output real atest
);

  localparam real TICK_NS = TICK * 1e9;

  real supply, vmem, vref, inverse_ratio, vtap, overdrive, charge, timer, t_ready;
  logic bias_on, supply_ok, cmp_out, ready;
  logic [4:0] code;

  // test_rst_n only has its pad pull-down here; the self-test sequencer reads it
  logic unused_rst;
  assign unused_rst = test_rst_n;

  initial begin
    supply = 0.0;
    vmem = 0.0;
    vref = 0.0;
    inverse_ratio = 1.0 / R_NORMAL;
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

  // trim latch, cleared while the start-up leg kicks
  always_latch begin
    if (!bias_on) code = '0;
    else if (trim_load === 1'b1) code = trim;
  end

  always #(TICK_NS) begin
    supply = vdd - vss;
    bias_on = supply > V_BIAS;

    // supply-loss clear
    if (supply > vmem) vmem = supply;
    else vmem = vmem + (supply - vmem) * TICK / (TAU_MEM + TICK);
    supply_ok = supply > vmem - V_DROP;

    // reference
    vref = bias_on ? VREF + VREF_LINE * (supply - V_LINE) : 0.0;

    // tap, with the trim segments in the string above both taps
    inverse_ratio = 1.0 / R_NORMAL + TRIM_WEIGHT4 * code[4] + TRIM_WEIGHT3 * code[3]
        + TRIM_WEIGHT2 * code[2] + TRIM_WEIGHT1 * code[1] + TRIM_WEIGHT0 * code[0];
    vtap = (trip_test === 1'b1 ? R_TEST / R_NORMAL : 1.0) * supply / inverse_ratio;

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
