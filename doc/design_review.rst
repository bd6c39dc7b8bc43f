Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it at the
worst corner. The table keeps every fault that held, what was changed, and the test or run in CI
that now covers it. DR10 to DR12 came from a second reading of the plan, after the first circuits. R1 to R13 came
from a review of the first release with decks outside the project, and from its second and third
releases. R14 to R16 came from a review of the third release with supply cases run outside the
project. P1 to P5 are faults found in the plan of the trim code and the early warning before any of
it was built. The fifth release built the trim, so P1, P3 and P5 name its benches and rows; P2
and P4 belong to the early warning, and their tests are the seventh release, which builds it.
R17 to R19 came from a review of the fourth release with the project's benches, probes of vref
and vtap and supply decks outside the project, and Q1 to Q5 from a reading of the plan for quiet
comparator inputs and the early warning. The sixth release built the quiet inputs (R17 to R19,
Q1 and Q2); Q3 to Q5 belong to the early warning.
A run named here is a bench of ``signoff/dipvane.toml`` at the corner given.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 29 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The plan held Vref near 0.3 V. The kit's threshold difference between nfet_01v8 and
       nfet_01v8_lvt is only 0.10 V and falls by 0.2 mV/K, so a 0.3 V reference drifts by
       +0.5 mV/K and the falling trip reaches about 1.62 V at 70 C.
     - serious
     - Vref is set at the zero-drift value that refdrift finds on the models (122.7 mV at tt),
       and the divider ratio follows from it (0.0804).
     - refdrift at every corner, ramp fall_v at 0 and 70 C at every corner
   * - DR2
     - At a ratio of 0.08 every input error counts 12 times at vdd. The first sigma budget
       left out the comparator load and understated the divider, about 33 mV in all.
     - serious
     - Input budget of 1.5 mV: input pair about 400 um² a device, load at least 40 um² a
       device, a wider bottom leg in the divider.
     - trip_sigma, 30 samples of ramp at tt
   * - DR3
     - reset_n releases t_ready after the comparator, so a rising trip read on reset_n is 67 to
       167 mV late on a 0.33 V/ms walk and hysteresis reads over 100 mV.
     - serious
     - The rising trip is read at cmp_out. ``errors`` checks that reset_n follows cmp_out,
       low at once and high within the run's own t_ready plus 50 us. The walk holds 2.5 ms at
       1.95 V.
     - unit test ``test_release_delayed_400us_reads_rise_at_comparator``, ramp at every corner.
       Outside CI, ramp at tt and ss_cold with the trip windows walked at half the rate
       (``--at slow=15``) moved each trip by less than 3 mV
   * - DR4
     - With its well on its source, the pfet_01v8_lvt input pair at a common mode of Vref
       leaves the NMOS load no headroom at ff 70 C. The buffer's pair and its output NMOS at
       Vds = Vref have the same problem.
     - serious
     - Both PMOS pairs have their n-well at vdd (since the sixth release on ``nwell_cmp``, which
       sits at vdd at DC at ff and 70 C). Comparator load W/L of 4 or more. The buffer's output
       NMOS is sized for a saturation voltage under 0.1 V.
     - ramp and testread at ff_hot; rows pair_vsd_ramp and pair_vsd_slowup, and lowhold in
       ``make crossings``
   * - DR5
     - With r = Vref/1.50 the falling trip lands half the hysteresis low, at 1.48 V.
     - moderate
     - r = Vref/1.52.
     - ramp at tt, 27 C (fall_v)
   * - DR6
     - A dip to 0.8 V for 20 us starves the bias before the comparator can react, and the
       timer node only falls to about 0.9 V, so no reset follows.
     - serious
     - A supply-loss clear in reset_driver discharges the timer below about 1.0 V without
       needing pbias or cmp_out.
     - dip at every corner, row dip_reset (reset_n low for at least 200 us after each return)
   * - DR7
     - A sequencer reset by reset_n resets itself in its own test. One with no reset can hold
       the part in reset. A release wait sized at tt times out at ss.
     - serious
     - test_rst_n with a pull-down resets the sequencer. reset_n is sampled as data. trip_test
       is the pin OR the gated request. Waits are bounded by a cycle count.
     - seqsim cases reset_test (outputs known, request forced to 1 while test_rst_n is low),
       stopped_clock, dead_tap and stuck_flag, in Icarus and Verilator; the pull-down on
       test_rst_n is in the top level
   * - DR8
     - Test entry with a grounded mux_out shares charge with vtap and gives a spurious reset.
     - moderate
     - The mux follows test_sel alone, breaks before it makes and never grounds mux_out. The
       buffer bias rises over at least 10 us.
     - testread at every corner, row test_glitches
   * - DR9
     - A 3.3 mV input hysteresis is as large as the threshold mismatch of 10 um² load devices,
       so about 6% of parts fall outside 20 to 60 mV.
     - moderate
     - Load devices of at least 40 um² each (41.6 um²). That run still showed 45.7 mV mean and
       11.6 mV sigma, because the hysteresis is the difference of two switching points that
       each carry a load device's mismatch. The degenerated latch of R1 closed it.
     - rows hyst_samples_tt and hyst_samples_ff, and hyst_mean and hyst_sigma, on the
       30-sample ramp runs
   * - DR10
     - ``errors`` compared reset_n only with cmp_out, so a comparator that loses headroom
       near 1.15 V and reports a good supply gives a release that counts as correct. The walk
       also spent only 0.33 ms below 1.15 V, shorter than t_ready.
     - serious
     - ``errors`` also counts the flag high at any supply from 1.1 V to the measured falling
       trip. The walk holds 1.7 ms at 1.2 V and at 1.1 V, longer than the longest t_ready.
     - unit test ``test_comparator_without_headroom_releases_on_the_low_hold``, row
       brownout_low on ramp at every corner
   * - DR11
     - A self-test wait count sized for 2 ms at the slowest tester clock lasts only 0.2 ms at
       a ten times faster clock, so good parts time out.
     - serious
     - The count (4000 clocks) covers 2 ms plus the 1.5 ms bound on t_ready at the fastest
       permitted tester clock of 1 MHz, which the pin table states.
     - seqsim cases good_fast and slow_release (t_ready of 1.5 ms at 1 MHz); selftest at every
       corner, clocked at 1 MHz
   * - DR12
     - A self-test started during the power-up reset samples reset_n low, takes it as the
       trip, and passes a part whose test tap is dead.
     - serious
     - The sequencer waits for the synchronised reset_n to be high, with the same timeout,
       before it raises its request. A bench case starts in the power-up reset with the test
       tap disabled.
     - seqsim case early_dead_tap, and the planted fault selftest_ready_slip (the sequencer
       without that wait), which seqsim catches; selftest starts its request inside the
       power-up reset
   * - R1
     - Hysteresis under mismatch. Of 30 ramp samples at tt four read 64 to 71 mV (sigma
       11.6 mV), and at ff_hot four read 17.8 to 19.6 mV, because each switching point carried
       one weak-inversion load device's threshold mismatch one to one.
     - serious
     - The latch devices are lvt with a res_xhigh_po source resistor each (gm·R near 2), and
       sinks take half of each side's current. Sigma 4.2 to 4.7 mV.
     - rows hyst_samples_tt and hyst_samples_ff (every sample within 20 to 60 mV); hyst_mean
       and hyst_sigma as stretch rows
   * - R2
     - Falling trip at a real fall rate. A linear fall at 1 V/ms tripped at 1.396 V at
       ss_cold, outside 1.40 to 1.60 V, from the latch's slow regeneration.
     - serious
     - A 100 nA tail, a smaller latch and an lvt second-stage driver.
     - bench fallrate, row fall_rate at every corner and at 0, 27 and 70 C
   * - R3
     - Slow power-up. On a 10 ms ramp cmp_out reported a good supply up to 1.07 to 1.27 V,
       and the flag stayed low only because the unstarted bias starved the timer.
     - serious
     - The start-up leg keeps kicking until the unit copies can outrun a long sink, so the bias
       and vref settle by 1.08 V at every corner and cmp_out reads right from 0.9 V up.
     - bench slowup, rows slow_power_up (flag low from 1.1 V to the trip) and
       slow_power_up_bias (cmp_out low from 1.1 V to the trip) at every corner
   * - R4
     - Dip measurement. A flag that never released counted as a long reset, so a detector
       stuck in reset passed dip_reset.
     - moderate
     - A missing release is an error of the measurement, and each release must come within
       2 ms of its return.
     - unit test ``test_dip_flag_that_never_releases_fails``, row dip_release
   * - R5
     - Contact bounce. A 1 us fall that found the timer partly charged flipped the Schmitt
       trigger while cmp_out was still high, and the flag rose for 0.24 us near 1.5 V. Resets
       after a 1 us rise lasted only 100 to 153 us at ff_hot.
     - serious
     - The trigger and the ready inverter run from vmem, ready rises about 1 us late, and the
       start-up kick is clamped so that pbias is not overdriven after a fast rise.
     - bench bounce, rows bounce_edges and bounce_reset at every corner
   * - R6
     - Trip tails at the extreme corners. The corner trips sat 47 to 55 mV from 1.50 V with a
       16 mV sigma.
     - moderate
     - The new comparator brought the trip sigma to 13.5 mV.
     - rows trip_samples_ss and trip_samples_ff (every one of 30 samples within 1.40 to
       1.60 V)
   * - R7
     - Crossings. At ff, 70 C and 1.1 V the comparator pair keeps only 46.8 mV of
       source-drain voltage, against 50 mV asked.
     - minor
     - The latch's source resistors are 20% shorter, which gives 58.6 mV there, and the
       cross-coupled ratio went from 1.17 to 1.16 to keep the hysteresis centred in its
       window under mismatch.
     - make crossings (outside CI), row pair_headroom of ``benches/crossings.toml``; rows
       hyst_samples_tt and hyst_samples_ff
   * - R8
     - The core cells held parts that are not drawn with them: the vref hold capacitor and
       estimated wire loads.
     - minor
     - The hold capacitor moved to the top level, the wire loads went, and cmp_pair got a vss
       port for its substrate ring.
     - LVS of each core cell
   * - R9
     - The extracted PTAT core slowed the step bench from 23 to 48 us at ss_cold with the first
       comparator, because its wiring loosens pbias from vdd during a fall.
     - serious
     - The 100 nA comparator tail of R2 brings step to 7 to 9 us on the extracted core.
     - step at every corner on the extracted core
   * - R10
     - A start-up leg whose pull-down gate is on the wrong node leaves the source dead.
     - planted
     - A planted circuit fault.
     - ``[[fault]]`` on row ptat_start in ``signoff/dipvane.toml``
   * - R11
     - The reference's M2 drawn without lvtn becomes a standard-threshold device.
     - planted
     - A planted layout fault.
     - ``[[fault]]`` on lvs in ``signoff/ref_core.toml``
   * - R12
     - The divider's bottom leg typed with a wrong digit moves the trip of the transistors and
       of the model together, so the model's agreement row alone cannot see it.
     - planted
     - A planted circuit fault that moves a model figure.
     - ``[[fault]]`` on row model_fall in ``signoff/dipvane.toml``
   * - R13
     - A sequencer that raises its request without first seeing the released flag passes a
       part with a dead test tap when the test starts in the power-up reset (DR12).
     - planted
     - A planted logic fault.
     - ``[[fault]]`` on row seq_bench in ``signoff/dipvane.toml``
   * - R14
     - The hysteresis read on the ramp's 0.03 V/ms walk held the comparator's regeneration lag,
       about a third of the figure. The model bench's static points gave 28.8 to 29.0 mV at tt
       and ss_cold and 21.4 mV at ff_hot against 42 to 44 and 33 mV on the walk, so the lowest
       ff_hot sample (28.7 mV on the walk) lay near 17 mV static.
     - serious
     - The ramp bench finds both trips by a search of settled levels with a lag under 1 mV, and
       the cross-coupled ratio went from 1.16 to 1.1725 to centre the static hysteresis, with the
       divider tap 0.18% lower to hold the falling trip.
     - every ramp row on static figures, and the new row hyst_samples_ss (30 samples at
       ss_cold); unit tests of the search reading in ``tests/test_ramp.py``. Outside CI, ramp at
       a tenth of the approach rate (``--at pace=10``) and the model bench's static points
   * - R15
     - At ss_cold a sag from 1.8 V to 0.7 V for 2 ms with 10 us edges released the flag 2542 us
       after the return. The start-up leg's sense node stayed at the low supply, the kick never
       fired, and the core restarted from its own leakage while the timer was starved.
     - serious
     - The start-up leg clears its sense node when the supply falls below about half of its
       recent peak, its kick inverter switches 0.6 to 0.8 V below vdd, and its sense capacitor
       is 16 × 16 um, so it kicks again whatever the sag's length.
     - bench sag (2 ms at 0.5, 0.6, 0.7, 0.8 and 0.9 V), rows sag_reset and sag_release at every
       corner; ptat_start with its planted fault, slowup, bounce and dip
   * - R16
     - At ff_hot a fall from 1.95 V to 1.61 V in 1 us, above every falling trip, held the flag
       low for 337 us. The input pair's coupling to its n-well dragged vtap below 0 V, because
       vtap had only the divider's 1.85 Mohm and about 8 fF to vss.
     - serious
     - A 57 × 57 um MIM from vtap to vss at the top level, 1/r − 1 times the pair's coupling, so
       vtap follows r·vdd on any edge. It slows the assertion on a real fall, which now waits
       for vref to recover from its own dip.
     - bench fastedge, row fastedge_edges at every corner; step (row fall_assert) and fallrate
       (row fall_rate) for its cost. The sixth release removed the capacitor with the coupling
       itself (R17), and fastedge still holds with the new tap compensation to vdd.
   * - P1
     - A trim code held in a register cleared by reset_n returns to 0 on every sag, because the
       fuse read-out runs only after reset_n releases, so a part trimmed up cycles through resets
       while the rail rests between the two trips, and a register that loses its contents at 0 V
       comes back with a random code.
     - serious
     - A latch inside the IP, loaded by trim_load and cleared only by the IP's own supply loss.
     - bench trimhold at every corner: code +15 loaded with the flag low and the rail 70 mV above
       the untrimmed trip (row trim_rest_hold), a 20 ms sag to 1.49 V with one assertion and no
       release (trim_sag_hold), the code held through that sag and a sag to 1.1 V and cleared by
       a power cycle (trim_code_hold), and the untrimmed trip found again after the cycle
       (trim_cycle_trip); idle with the code pins high and open (idd_trim_pins)
   * - P2
     - Trimming the reset adds its comparator's offset to the warning, so the warning keeps 13 to
       17 mV of sigma and its trimmed rising trip reaches 1.69 to 1.71 V.
     - serious
     - A three-bit tap select of the warning's own, searched on warn_n after the reset's code.
     - the seventh release (the early warning)
   * - P3
     - One reading a bit at 1.50 V returns the code just below 1.50 V, and a walk that verifies
       reads a few millivolts below the static trip, so an ss part trimmed at 27 C and verified
       at 0 C lands near −14 mV.
     - serious
     - Compare at 1.50 V plus half a step after a settled hold, and verify by the static trip.
     - bench trim: the search reads at 1.50375 V after at least 1 ms settled within 0.5 mV, which
       ``dipvane/trim.py`` checks on the waveform, and the chosen code is verified by the ramp
       deck's static falling search at the corner's own temperature on the same sample (rows
       trim_fall and trim_errors at every corner and at 0, 27 and 70 C, and trim_fall_samples
       and trim_errors_samples over 30 samples at tt); ``make trimsamples`` for 30 samples each
       at ss_cold and ff_hot, outside CI
   * - P4
     - A warning comparator at half the tail reads more hysteresis on a walk (the top tt sample
       near 61 mV) and leads by only 55 us at 1 V/ms at ss.
     - moderate
     - Static hysteresis for both comparators, the warning's tail at least half of the reset's,
       and a stage variant where its ratio must differ.
     - the seventh release (the early warning)
   * - P5
     - A search with one power-up for each trial takes 204 transients for 30 tt samples and the
       three corners, 8.5 to 17 min on 8 cores on top of the present CI.
     - moderate
     - One transient a sample, with a tester model in d_cosim driving the code pins through
       1 kohm.
     - bench trim: one search transient and one ramp run a sample, with ``tb/trim_tester.sv`` in
       d_cosim (rows trim_fall_samples and trim_errors_samples at tt in CI, ``make trimsamples``
       at ss_cold and ff_hot)
   * - R17
     - The input pair's gates couple to their n-well at vdd with 0.51 to 0.60 pF a side. The
       compensated tap followed the supply, but vref, on 14.4 pF, took about 3.5% of every step:
       on the step bench's fall it dipped 16.1 to 17.3 mV, and the flag waited 29.7, 44.6 and
       18.4 us at tt, ss_cold and ff_hot, and 34.9 to 51.9 us over 30 samples at ss_cold.
     - serious
     - The pair's n-well, and the test buffer's input pair's, on ``nwell_cmp``, charged from vdd
       by an lvt diode with its body on the node and held by 5 pF of MIM; the vtap MIM to vss
       removed and a small one to vdd added; vref's hold capacitance doubled and pbias's
       decoupling raised to 0.8 pF against the reference's own answer to the fall.
     - step at every corner: rows vref_step (vref within 2 mV of its settled value at 1.3 V) and
       fall_assert, stretch row fall_assert_design (35 us), row fall_assert_samples_ss (30
       samples at ss_cold); fastedge_edges; ramp rows pair_vsd_ramp and the printed well figures,
       slowup row pair_vsd_slowup; the second draw at ss_cold outside CI
   * - R18
     - The trip at 1 V/ms was 1.408 V at ss_cold and 0 C, and 6 of 30 samples at ss_cold tripped
       below 1.40 V (1.388 V lowest). About 40 mV of it was the comparator's regeneration lag.
     - serious
     - Held well (R17); the lag found to belong to the tail (doc/design.md, Trip on a 1 V/ms
       fall), which went from 100 to 150 nA, paid by a divider at half the current and half the
       second stage's current, with a tap compensation to vdd; 1.421 V at ss_cold and 0 C. After
       three recorded attempts 2 of CI's 30 samples (1.397 V lowest) and 3 of a second draw's
       (1.374 V) still trip below 1.40 V, so row fall_rate_samples_ss stays on the pending list.
     - fallrate rows fall_rate (every corner, 0, 27 and 70 C) and fall_rate_samples_ss (30
       samples at ss_cold); the second draw outside CI, recorded in doc/design.md
   * - R19
     - A second draw of 30 samples at ff_hot (seed 7) read falling trips up to 1.5912 V and
       hysteresis down to 22.8 mV, and the ff_hot hysteresis sat about 7 mV below tt and
       ss_cold.
     - moderate
     - The cross-coupled ratio at 1.1785, which puts the lowest ff_hot and the highest ss_cold
       hysteresis sample about equally far inside the window; every sample row run on a second
       draw (seed 7) outside CI and recorded.
     - ramp rows hyst_samples_tt, hyst_samples_ss, hyst_samples_ff, trip_samples_ss and
       trip_samples_ff; ``signoff sim ... --seed 7`` of ramp, step and fallrate, doc/design.md
       (Second draw)
   * - Q1
     - A resistor or pseudo-resistor from vdd slow enough to hold the well through a 500 us fall
       lags the 100 us power-up: the well reaches about 18 mV, the pair's sources are
       forward-biased, and the release comes 2 to 5.5 ms late.
     - serious
     - An lvt diode with its body on ``nwell_cmp`` follows every rise at once, and 5 pF of MIM
       keeps the gates from pulling the node. A diode cannot also hold the well within 20 mV of
       vdd at DC at ss and 0 C, where the pair's junctions take 26 pA from it, so row well_dc
       stays on the pending list (118 to 138 mV there, 0.6 to 0.9 mV at ff_hot and 70 C).
     - ramp row startup_release and slowup rows at every corner; wellhold row well_dc at 1.1,
       1.8 and 1.95 V and 0, 27 and 70 C; rows pair_vsd_ramp and pair_vsd_slowup
   * - Q2
     - Holding the well removes only about 7 mV of the 1 V/ms error, and cutting the lag from 40
       to 30 mV costs 43 to 100 nA of comparator current, past the reset path's 300 nA.
     - serious
     - The lag was found to belong to the tail, and the current came from the divider and the
       second stage, not from the warning's share: 293 nA at tt and code 0.
     - fallrate rows, idle row idd and idd_trim_pins; the tail and second-stage sweep in
       doc/design.md
   * - Q3
     - warn_n is low whenever reset_n is low, so a self-test that asserts both with trip_test
       cannot see a warning output stuck high, and the sequencer reports pass.
     - serious
     - The warning's test tap gets its own select (``warn_test``), checked with reset_n high
       before trip_test; the self-test bench includes a stuck-high warning.
     - the seventh release (the early warning)
   * - Q4
     - At 1 V/ms the lead of warn_n is the separation less the difference of the lags. A
       half-current warning lags 17 to 40 mV more than the reset at ss_cold, so 70 mV of
       separation gives 20 to 66 us.
     - serious
     - The warning's lag at ss_cold at most the reset's plus 20 mV, and the lead judged on 30
       samples at ss_cold.
     - the seventh release (the early warning)
   * - Q5
     - A trimmed warning falling trip of 1.645 V plus 60 mV of hysteresis is 1.705 V, above a
       1.8 V rail's −5%.
     - moderate
     - Warning hysteresis 20 to 55 mV, about 35 mV design.
     - the seventh release (the early warning)
