# Design failures

Each failure met while designing, with its cause and the fix. The run that showed it is named
where it was a bench of the project.

## Reference and PTAT source

- **Trial reference pair was CTAT.** M2 (nfet_01v8_lvt W1/L20) over M1 (nfet_01v8 W4/L20) gave 63 mV falling to 55 mV over 0 to 70 C in refdrift, because k came out near −2. A smaller M1 and a larger M2 raised k to about 0.04, which puts Vref at the zero-drift point near 127 mV.
- **No model above L = 20 um.** Longer devices stop ngspice with "could not find a valid modelname", because the kit's bins end at 20 um. Long devices are two in series.
- **PTAT core with only the zero-current solution.** With S2 = 4·S1 the weak-inversion drop of one self-cascode pair (φt·ln 9) exceeded the other's (φt·ln 8), so no current could flow. Equal aspect ratios (φt·ln 3) give a working point.
- **Start-up by injection alone failed.** Current into nstart left i_na at 0.0017 nA in ptatstart, because the pair's gate stays at 0 V and cannot pull pbias down. The start-up leg now senses the core, and its inverter pulls pbias down until the core runs.
- **Unit copy at 8.95 nA.** Eight separate W4 units do not equal one W32 device, so the self-cascode pair's width was trimmed from 0.48 to 0.535 um to bring the unit back to 10 nA.
- **Drift of 52 ppm/C.** M1's width was off the zero-drift point. W = 3.35 um gives 1.9 ppm/C in refdrift at tt.
- **Reference mirror at 0.57·I0.** The W5/L20 mirror legs have a higher threshold than the W2/L8 unit. This is kept, and the ACM figures use the current that was measured.
- **Vref sigma of 0.82 mV against 0.8 mV.** The two devices have different slope factors, so Vref moves 6.6 mV for each e-fold of bias current, and the 9.5% spread of I0 reaches Vref. This is open, and larger PTAT devices are the likely fix.

## Divider and comparator

- **Hysteresis of 1.5 mV instead of 3.3 mV.** The textbook cross-coupled ratio of 1.047 loses part of its feedback to drain-induced barrier lowering. A ratio of 1.07 gives about 2.7 mV at a slow input.
- **43 mV step took 31 us.** With a 20 nA tail the latch nodes, loaded by the large load gates, slewed too slowly. The tail is now four unit copies (40 nA), and the step takes 14 to 17 us.
- **Second stage never tripped.** Short drivers (6.5/0.8 and 4/0.5) sat below the 10 nA load because of their short-channel threshold. A 13/1.6 driver, about twice the diode's W/L, switches.
- **cmp_out at 1.0 V without bias.** The off PMOS stack leaked more than the gate-off NMOS that was meant to hold cmp_out low. The second stage is now driven from outp and buffered by two inverters, so the wide driver's leakage holds its node low.
- **Hysteresis grows with the input rate.** It reads 2.7 mV at 0.26 V/s and 7.6 mV at 26 V/s at the input, because the latch flips slowly close to its threshold. At the ramp bench's 0.3 V/ms walk that is about 90 mV at vdd.
- **Hysteresis and falling trip read wrong at a 0.3 V/ms walk.** The first ramp run at tt read 93 to 101 mV of hysteresis and a falling trip near 1.43 V, because the comparator's weak positive feedback takes about 100 us to flip near its threshold. The ramp bench now walks at 0.03 V/ms through the windows where the trips lie (1.62 to 1.38 V down, 1.42 to 1.68 V up), which gave 41 to 44 mV and 1.500 V at tt.
- **ngspice stopped at ss with the trip_test pull-down.** An nfet_01v8 of w=0.42 l=20 fails the model's parameter check at ss ("Pclm is not positive"), which voided every whole-detector run at ss_cold. Every leaker is now w=0.55 l=20.
- **Slow assertion after a supply fall.** step read 42 us at tt and 52 us at ss_cold. The input pair's gates couple to their n-well at vdd, so the fall from 1.8 to 1.3 V in 10 us dragged vref from 127 mV to −65 mV, and the reference's 11.5 nA needed about 25 us to bring it back above vtap. A first fix, 30 pF from vref to vss, brought step to 13.5 us at tt and 21 us at ss_cold, but see the next entry.
- **Comparator released early after a power cycle.** With 30 pF on vref and 11.5 nA to charge it, vref took about 330 us to settle after power-up, longer than t_ready at ff. In dip at ff_hot the comparator reported a good supply from 1.25 V on the 100 us ramp, and the reset after the power cycle lasted only 162 us. The reference now runs four legs a side (46 nA) with 15 pF, so it settles well within t_ready and recovers quickly from a fall. The timer capacitor grew from 27 × 27 to 30 × 30 um for more margin. dip at ff_hot now reads 270 us, and step 25 us at ss_cold.
- **Reference drift of 99 ppm/C after the current was raised.** Scaling M1 by four in width shifted its zero-drift point, because the wider device has a lower specific current per square. refdrift at tt put zero drift at W = 15.0 um instead of 13.4 um, which gives 5.3 ppm/C at 122.7 mV, and the divider tap was moved to match.

## Reset driver and test path

- **Logic PMOS could not pull up at 0.8 V.** With the standard pfet_01v8 (threshold near 1 V at l ≥ 0.5) the timer was cleared during the dip but ready stayed high. The logic PMOS are pfet_01v8_lvt.
- **pfet_01v8_lvt leaked 16 nA a device at ff 70 C at l=0.5.** That gave 64 nA at rest in reset_driver. At l=2 each leaks about 0.34 nA.
- **No pfet_01v8_lvt bin below l=0.35.** Every lvt device is at least 0.35 long.
- **The first supply-loss clear sensed the timer node and never fired,** because the timer follows vdd down through the reversed charging PMOS (the mechanism of the DR6 finding). The clear now compares vdd with vmem, a node that holds the highest recent supply through a diode in an n-well on vmem.
- **A standard pfet_01v8 sense device gave only nA at 0.66 V of gate drive,** so the clear never fired. The sense device is lvt.
- **vmem drained within 1 us** with 0.5 pF and one leaker, so the clear did not hold through a 20 us dip. vmem has 2 pF, a stack of four leakers and a w=2 sense device.
- **Buffer tail at 10 uA and strongly corner-dependent.** The standard pfet bias diode took 1.13 V of gate drive. The bias diode and tail are lvt (w=8 l=4).
- **An lvt input pair read 8 to 13 mV high** because its diode-side device sat near triode. A pfet_01v8 pair with an nfet_01v8_lvt mirror (w=100 l=4) reads 2.7 to 3.2 mV high.
- **The buffer bias rose in only 5 to 7 us** with a 20 Mohm and 2 pF filter. A 30 Mohm and 6 pF filter gives about 50 us.
- **Test exit kicked vref by −30 mV** when the filter was emptied at once and the output clamp was strong. Exit goes through the same filter, the clamp is weak (w=0.55 l=20) and the pair is half as wide, giving +4.2 mV at entry and −3.6 mV at exit.
- **Mux break-before-make gap of only 115 ps** with minimum delay inverters. The second delay inverter has l=1, giving 210 to 270 ps.

## Second release: comparator

- **Hysteresis spread under mismatch.** The weak-inversion latch of nfet_01v8 (41.6 µm² a device, ratio 1.07) gave 45.7 mV mean and 11.6 mV sigma in 30 ramp samples at tt, four of them at 64 to 71 mV, and four samples at ff_hot read 17.8 to 19.6 mV. Each switching point carried one load device's threshold mismatch one to one. The latch devices now have source resistors and half-current sinks, which took the sigma to 4.2 to 4.7 mV.
- **Falling trip late on a 1 V/ms fall.** The slow latch and its 40 nA tail tripped 1.396 V at ss_cold on fallrate, 57 mV below the slow walk. A 100 nA tail and a smaller latch brought it to 1.422 V.
- **lvt driver alone in the second stage.** The falling trip came 17 mV earlier, but the nominal hysteresis at ff_hot fell to 20 mV, because much of the slow-walk hysteresis had been comparator delay. The ratio was raised to match.
- **nfet_01v8 latch with source resistors.** The hysteresis at ff_hot fell to 3.3 mV, because the high latch node left the input pair about 60 mV of source-drain voltage. The latch devices are lvt.
- **lvt latch of 100 µm² a device with resistors.** The sigma was 3.3 mV, but the 1 V/ms trip was 71 mV late at tt. The latch went to 30.5 µm² with the sinks and the larger tail.
- **lvt latch at L = 2.5 um with a 7 Mohm resistor.** The hysteresis at ff_hot was 14 mV, from lost headroom and drain-induced barrier lowering. Dropped.
- **A wider, shorter second-stage driver** barely helped, because at ss_cold the lvt threshold (about 0.31 V) stays above the slowly rising latch node. Dropped.
- **Extracting the core cost about 6 mV on the 1 V/ms trip at ss_cold,** so the latch area went from 49 to 30.5 µm² a device.
- **Extracted PTAT core slowed the step bench.** With the schematic comparator of the first release, step read 48 us at ss_cold on the extracted core against 23 us on the schematic. The core's wiring couples pbias to nstart and x, so pbias follows a supply fall less closely, the unit current drops by about half, and vref recovers more slowly from the charge that the input pair couples onto it. Halving the vref hold capacitor made it worse (52 us). The 100 nA tail of the new comparator brought step to 7 to 9 us.

## Second release: start-up and reset driver

- **Start-up leg let go too early.** On a 10 ms power-up it turned off near 0.8 V with the core at about 1% of its current, so cmp_out read a good supply up to 1.07 to 1.27 V. A stack of long NMOS gated by the kick now holds the sense node down until the unit copies can outrun it, near 1 V.
- **Overdrive after a fast rise.** The unclamped kick (a strong l=2 pull) drove pbias to 200 to 780 nA a unit copy for about 100 us, so the timer charged two to three times too fast and resets on the bounce bench lasted 67 to 136 us. The kick is clamped by two diodes and the pull is a long device.
- **Flag released while the supply fell.** A vdd-supplied Schmitt trigger flipped on a partly charged timer during a 1 us fall. The trigger now runs from vmem.
- **vmem sag.** With the whole trigger on vmem, the feedback NMOS drew current through the weak vmem diode during the timer ramp and vmem fell by about 0.45 V, which shortened t_ready. That NMOS draws from vdd.
- **Flag high near 0.5 V.** With only the trigger on vmem, reset_n followed vdd up to 0.53 V at ss_cold, because vmem trails vdd at a low supply. The ready inverter is on vmem too.
- **t_ready 20% short** with thresholds referred to vmem (331 us at tt). The timer capacitor grew from 30 × 30 to 34 × 34 um.
- **No start-up on a 50 ms ramp.** With a standard-threshold kick pull-up, the clamp diodes' leakage held the kick low, and at tt and ss_cold the source never started. The pull-up is lvt. The 10 ms bench did not show this.
- **Flag edge at 1.100 V at ss_cold** at the end of a 1 us fall, where the trigger's feedback NMOS loses its drain and races the clear. A timer capacitor split between vdd and vss fixed bounce but broke the ramp bench, because supply rises pushed the timer up. The fix is a delay of about 1 us on the rise of ready.

## Second release: layout

- **Latch-up rule on ptat_core.** Magic's LU.2 wants every n+ diffusion within 15 um of a substrate tap, which the KLayout deck does not check. The weak pair got a tie ring of its own.
- **li1 enclosure of contacts (li.5)** failed on the first unit device and was mended in the device function.


## Third release: comparator headroom and trip sigma

- **Input pair headroom at ff, 70 C and 1.1 V.** The crossings run read 46.8 mV of source-drain voltage on the comparator pair against the 50 mV that the crossings configuration asks, because the latch's source resistors lift its nodes by about 70 mV. With the resistors at 0.8, 0.6 and 0.4 of their length, `lowhold` at that crossing read 58.6, 74.7 and 94.5 mV (schematic). At 0.8 the hysteresis under mismatch moved up, to 39.7 to 56.3 mV at tt and 32.7 to 46.7 mV at ff_hot (ramp, 30 samples each, extracted core), and 58.0 mV at one ss_cold sample, which is too close to 60 mV. Lowering the cross-coupled ratio from 1.17 to 1.16 with the resistors at 0.8 re-centred it at 35.9 to 52.0 mV at tt and 28.7 to 42.4 mV at ff_hot, with the pair at 58.6 mV. That is the design now.
- **Falling trip sigma against the 12 mV stretch goal.** Three designs have been run with 30 samples at tt: the plain weak-inversion latch of the first release gave 16.1 mV, the degenerated latch of the second release 13.5 mV (extracted core), and the same latch with the input pair doubled to 800 um2 a side 14.1 mV (schematic, resistors at 0.8), so a larger pair alone buys nothing measurable in 30 samples. By hand each pair device is 0.55 mV, so the pair's offset is 0.77 mV, the largest term on paper, ahead of vref's share of the PTAT current spread (about 0.6 mV, 9.5% current sigma times 6.6 mV per e-fold). The doubled pair should then have brought the sigma near 11.7 mV, but it read 14.1 mV, and a sigma from 30 samples is itself uncertain by about 13%. These runs do not settle which term dominates. Reaching 12 mV would need a larger PTAT core and a larger pair together, which means redrawing two of the three core cells. The goal was left open. In the fourth release the static trip sigma read 14.2 mV on commit 0408d15 and 10.2 mV in the CI run on commit dfae987, where the new start-up leg had shifted the order of the mismatch draws. The design of the comparator and the reference did not change between the two, so the spread is that of a 30-sample estimate, and we do not count the goal as settled.

## Third release: self-test sequencer

- **Reset test missed with every output at 0.** Icarus Verilog 13 returns 1 from `$isunknown` on a concatenation of bit-selects (`{done[6], pass[6]}`) even when every bit is 0 or 1, while a whole vector or a single bit-select reads correctly. The testbench now checks each output on its own with `===` against 0 and 1.
- **Sequencer at X for a whole run in Icarus.** The early cases raised test_rst_n at time 0, while it had been low only through its declaration. A value set by a declaration is no edge, so the asynchronous reset never fired, and with test_rst_n already high the first clock did not reset the flip-flops either. The testbench holds test_rst_n low for 10 us before it rises, as the pad pull-down does on the part. In silicon the reset acts on the level, but a tester program should still hold test_rst_n low for a few clocks before a request.

## Third release: self-test bench

- **Self-test run 70% slower than needed.** ngspice lowers trtol from 7 to 1 in any deck with an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices"), whatever `.option trtol` says. The first 200 µs of the bench took 36 s at tt that way and 21 s with trtol at 7. The deck now sets `xtrtol=7` in its control block, the value that every other bench runs with, and the figures at tt moved by less than 0.1 µs.

## Fourth release: static trips

- **Hysteresis read on the walk held the comparator's regeneration lag.** The ramp bench walked through the trips at 0.03 V/ms and read 42 to 44 mV of hysteresis at tt and ss_cold and 33 mV at ff_hot. The first settled searches on the same comparator read 34.5, 35.3 and 27.9 mV, and the lowest ff_hot sample 22.0 mV against 28.7 mV on the walk. The ramp bench now searches for the static trips, and the cross-coupled ratio went from 1.16 to 1.1725, with the divider's bottom leg 0.18% shorter, to centre the static hysteresis.
- **A stop that never came.** ngspice meets `stop when time = X` only when a time point lies within 3 ulp of X. One trial of a ss_cold sample missed it, the transient ran on to its 0.3 s end, and the next `resume` started a new run without the search's vectors. Every stop is now `time > X`, and the transient ends at 80 ms, so a missed stop fails within seconds.
- **Trial end times rounded.** `echo` prints a vector with six digits, so the end of a trial that stopped on its flip was written before the flip's own sample, and the trial read as held. The deck writes the trials with `print` at ten digits, and the measurement also judges the interpolated value at the trial's end.
- **Divider in a false state.** Three search runs ended in a state that ngspice kept for the rest of the run: with 5 us steps, a comparator flip during a hold at ff_hot and 70 C put vtap and vref near −0.7 V; with 2 us steps and a behavioural sum for the supply, the power-up of ss_cold sample 9 sent 7 mA back into the supply; with 2 us steps and a linear source, the same sample's top leg sat at 5.7 MV and −2.4 kV. The kit's res_xhigh_po body resistance falls with the voltage across it and turns negative above about 2 kV across a 310 um segment, so such a state solves the equations. The steps are held to 1 us, which gave no such run in 99 (three corners and 90 samples). Each of the three was refused by the search's own checks, a held level that did not settle or a flag that never released.
- **A negative timer from long steps.** With 20 us steps the comparator's edge on a re-arm fell inside one step, and the timer node read −0.13 V, which lengthened the next t_ready by 20%. At 0.5 us the timer stays at 0 V. This was a numerical effect of the same long steps.
- **Releases after the power-up are slower.** The flag check holds every release to the run's own power-up t_ready plus 50 us. The searches release the flag many times, and each release after the power-up takes 6 to 9% longer. In a scratch deck at tt and 0 C the timer ramped at 2.6 V/ms in the first 150 us of the power-up and at 2.26 to 2.28 V/ms after that and after a re-arm. A second look showed the cause at power-up: the timer ramps faster for the first 150 us or so, while pbias settles (its gate drive is 3.5% above the settled value when the supply reaches 1.8 V), and afterwards at the same rate as after a re-arm. A release at 1.95 V took 13% longer, because the trigger's thresholds rise with vmem, so the bench now releases at 1.8 V and then rises to 1.95 V. At ss_cold the excess over the power-up t_ready reached 47 to 53 us, and with the new start-up leg the power-up t_ready at ss and 0 C fell by 13 us, so the nominal ss_cold run at 0 C read one error. Every release is now held to the run's settled t_ready, the delay of its first release after the power-up (605 us against 552 us at power-up at ss and 0 C), plus the same 50 us.

## Fourth release: restart after a brown-out

- **No restart after a sag.** A sag from 1.8 V to 0.6 to 0.8 V held 2 ms with 10 us edges left the start-up leg's sense node at the low supply, so on the return the kick rose only to 0.1 to 0.4 V and the core restarted from its own leakage. The flag released 1.4 ms after the return at ff_hot and had not released 5.7 ms later at ss_cold. The leg now clears sense on a supply loss and kicks again on the return (see the PTAT source).
- **A fixed weak sink does not fit.** The copies of a collapsed core still carry 0.5 to 1 nA at 1.8 V, while the running copies give 25 to 43 nA at 1.1 V. A fixed sink on sense would have to stay within about 1.5 to 8 nA from 1.1 to 1.95 V at all three corners, and no single long device does that (0.74 to 0.88 uA with its gate at vdd, under 1 pA at ss with its gate at vss). We built a detector of supply loss instead.
- **Raising the kick threshold alone.** A kick inverter that switches 0.6 to 0.8 V below vdd fixed the 10 us returns. A 1 ms return left the core collapsed (2.2 ms release at ss), because the collapsed copies kept sense up with the supply, and a return to only 1.1 V failed at ss and tt. The sense capacitor grew to 16 × 16 um and the supply-loss clear holds the kick on through the sag.
- **First supply memory for the clear.** With 200 fF and a short lvt diode, the sense device and the leakers conducted together while vdd passed 1 V and drained the memory by about 0.3 V. At ff_hot the diode's 3 nA reverse leakage added to this, and the clear never fired. It now has 2 pF, a long weak lvt sense device and six leakers.
- **Kick driven straight from the memory.** The kick node could not rise above the low supply, because the lvt pull-up with its n-well at vdd conducts back into vdd, and at a 0.7 V sag the sink stack never beat the copies. The clear now empties sense through a small NMOS on a node of a few femtofarads.
- **Held copy of the core current.** Sampling nstart through a switch gated by vdd held only a tenth of the running current, because nstart had already fallen to 0.33 V at tt when the switch opened near 1 V on a 10 us fall. Dropped.
- **No model bin.** pfet_01v8_lvt w=0.55 l=20 stops ngspice at ff ("Pclm is not positive"). The lvt leakers are w=0.42 l=20, which runs at all three corners.

## Fourth release: fast falls above the window

- **Reset on a fall that stays above the window.** At ff_hot a 1 us fall from 1.95 V to 1.61 V held the flag low for 337 us. The input pair's gates coupled vtap, which has only the divider's 1.85 Mohm behind it, to vdd through their n-well and dragged it from 157 mV to −24 mV. A 57 × 57 um MIM from vtap to vss, 11.4 times the coupling, makes vtap follow r·vdd, and fastedge reads 0 edges at every corner.
- **First capacitor size slowed the step assertion to 47 us.** A 60 × 60 um MIM, the size of the vref hold capacitors, is 8.1 pF at ss_cold with its high capacitor corner, 34% over the balance, and step read 47.3 us there in a scratch run. Sized at the ff_hot balance (57 × 57 um), step reads 44.4 us.
- **The step assertion lost the tap's dive.** The old 5.7 to 8.6 us came largely from vtap diving under the coupling. With the tap compensated, the assertion waits for vref to recover from its own coupled dip (16 mV on the 0.5 V fall at ss_cold, with a time constant of about 25 us), which gives 18 to 44 us. A third 7.2 pF on vref gained only 2.6 us in a scratch run, because the recovery slows as the dip shrinks, so the vref hold capacitors are unchanged.
- **The 1 V/ms trip fell by 9 to 16 mV.** The uncompensated coupling made vtap lead the supply on every fall and hid part of the comparator's regeneration lag. fall_rate now reads 1.408 V at ss_cold and 0 C, 8 mV above the limit.

## Fifth release: trim code

- **No model bin for the trim_load leaker.** A first trim_load pull-down of nfet_01v8 at W 0.42 / L 20 stops ngspice at ss ("Pclm is not positive"). The leaker is 0.55 µm wide, as the test inputs' pull-downs are, which runs at all three corners.
- **A comparison in a control block.** In an ngspice control block `<` and `>` redirect input and output, so the trimsweep deck's `let offset = code + 32 * (code < 0)` did not parse. The deck writes `lt`.
- **A blocking assignment in the model's latch.** The model's trim latch first used a non-blocking assignment in `always_latch`, which Verilator reports as COMBDLY. It uses a blocking assignment, as combinational logic should.
- **A stale default in the model.** After the test tap moved from 0.68·r to 0.62·r, the model's default R_TEST still held the old ratio, so a model run without the bench's parameters would have put the test trip at about 2.2 V instead of 2.4 V. The defaults now hold the model bench's tt figures of this design.
- **A planted fault that no longer applied.** The divider's bottom leg changed length with the new test tap, so the fourth release's planted fault `divider_leg_slip.patch` no longer matched its lines and would have failed to apply. It was written again against the new leg, with the same slip.
- **A latch bit cleared in one time step.** In the CI run on commit 31d4a72, the trim bench's tt sample 14 read its fourth trial with the latch at code 0 instead of +2. Bit 1 had fallen from 1.505 V to 0 in the 0.4 µs step in which the comparator flipped, with trim_load low, the kick at 0 V and nothing else in the circuit to clear it. The deck had set `xtrtol` to 7, as the selftest deck does for speed. Run again with trtol at 1, the value that ngspice gives any deck with XSPICE devices, the bit held, and a 20 fF capacitor on each latch node did not help at 7, so it was the time-step control and not the circuit. The trim deck now keeps trtol at 1, at no cost in run time. The selftest deck still runs at 7; it holds code 0 and reads no trip, so a flipped bit there would move its test trip by one step and not change its verdict.
- **CI over its 30 minutes.** The first full CI run with the trim (commit 31d4a72) took 35 minutes on 8 cores: the trim bench's 39 runs took about 70 core-minutes, the latch's 43 devices made every whole-detector run about 30% slower (184 to 227 MOSFETs), and the planted divider fault ran the model bench, now with two transistor ramps, in two rounds of about 2.7 minutes. Four changes brought it to 21 min 8 s (the CI run on commit 70f70e8) without dropping a row's corner or sample: a mismatch sample of the ramp bench leaves out the rests and the final release, which only the nominal runs' rows read; the model and trim benches run the ramp deck's falling search alone (`rising=0`); the trim tester polls reset_n for each release instead of waiting fixed times; and the model's own trips moved to a bench of their own (`modelfit`), which the divider fault reruns without the transistor ramps. The trim bench's hysteresis row went with the rising search; the hysteresis at the codes is read in the curve runs instead (see Trim code in the design notes).

## Sixth release: quiet comparator inputs

- **vref still moved 2.5 to 3.6 mV with the well held.** With the pair's well on `nwell_cmp` through a 4/0.5 diode, vref's dip on the step bench fell from about 16 mV to 2.5, 2.7 and 3.6 mV (ss_cold, tt, ff_hot), still over the 2 mV budget. Scratch runs that cut one path at a time (the comparator's input, the mux and the test buffer taken off vref, the well tied to an ideal 1.8 V) each changed it by under 0.1 mV. The rest was the reference's own answer: the PTAT core's gate drive fell 20 mV short during the 10 us fall, and the mirror current sagged with it. The test buffer's input device added another 0.5 mV until its well went to `nwell_cmp` too. A pbias decoupling of 7.2 pF (60 × 60 um) brought vref to 1.2 to 1.4 mV but left pbias overdriven longer after every start-up kick, and the reset after a dip at ff_hot fell from 315 to 247 us. The design now has 0.8 pF on pbias and 28.8 pF on vref (four 60 × 60 um MIMs), which gives 1.1 to 1.3 mV and a reset of 309 us in the same scratch runs.
- **A short well diode let the well go at ff_hot.** The 4/0.5 lvt diode leaked about 14 nA back into vdd at ff, 70 C once the well sat 0.5 V above it, and the well fell from 1.8 V to 1.33 V within 200 us of the step bench's fall, so vref still moved 2.9 to 3.6 mV there. A 4/1 diode holds the well at 1.72 V 200 us after the fall.
- **The well cannot sit within 20 mV of vdd at ss and 0 C.** The pair's source and drain junctions take about 2.6 pA a device from the well at ss and 0 C, about 26 pA in all with the test buffer's pair. A diode's forward current at a small drop and its reverse leakage after a fall are in a fixed ratio (about e^(V/nUT)), so a diode that carries 26 pA within 20 mV at ss and 0 C leaks some 50 times more at ff and 70 C and lets go of the well after a fall. Three diodes were run on the wellhold bench after 2 s at ss, 0 C and 1.1 V: 4/1 left the well 118 mV low, 4/0.5 81 mV, and 40/0.5 57 mV, which let vref move 7.1 mV on the step at ff_hot. The design keeps 4/1. The row stays open (see the design notes, Input well).
- **The latch's resistors at a larger tail left the input pair 40 mV.** With the tail at 150 nA and the latch's source resistors unchanged, each latch device drew 37.5 nA, its resistor dropped about 80 mV, and the pair's source-drain voltage at 1.1 V, ff and 70 C fell from 58 to 40 mV. The hysteresis at ff_hot and 70 C fell to 25.5 mV. The resistors now scale inversely with the latch's current (2/3 of their length), which gives 60 mV and 33 mV.
- **Moving the extra tail current into the sinks.** Holding the latch at 25 nA a side with the sinks taking the rest restored the headroom, but the pair's larger transconductance against the same latch shrank the hysteresis to 8 to 18 mV and the lag on a 1 V/ms fall did not improve (41.9 mV at ss, 0 C). Dropped.
- **Trim segments split in halves.** A first halved-current divider drew every segment as two devices in series. The midpoint of a shorted segment carries no current, and in the ramp bench's tt sample 2 one settled near −4e9 V in the poly model's false state, with 0.7 mA flowing back into the supply, so the search's held level ended 0.7 mV off its target and the post refused the run. The trim segments are single devices of twice the length; the top and bottom legs, whose midpoints carry the string's current, stay in halves.
- **The tap lagged the supply without the pair's well coupling.** With the well held, the tap's 1.4 pF all went to quiet nodes, and at the halved current (3.7 Mohm behind the tap) vtap lagged a 1 V/ms fall by 5 mV at vdd, which cost the fallrate trip 5 mV. A 7 × 7 um MIM from vtap to vdd balanced tt and ss_cold but made the tap lead at ff_hot, so it is 6 × 6 um.
- **Scratch runs without the run's .spiceinit.** The first scratch reruns of sign-off decks ran ngspice without the `ngbehavior=hsa` of the run folder's `.spiceinit`, and the tt sample 2 false state above did not show. Every scratch run since sets HOME to the run's spice folder.
- **A sign-off run over 30 minutes.** The first whole sign-off run of this release (commit 5858dc4) took 30 min 48 s on 8 cores, against the fifth release's 19 to 21 min, because the string drawn in halves made every whole-detector run about 60% longer in the poly model (a ramp run at tt, 27 C: 56 s with ten top devices, 92 s with twenty, three runs at a time). The string went back to ten and six devices of twice the length, and the run took 24 min 4 s on commit 96e8e46, with the new fallrate and step samples and the wellhold bench.
- **make sim stopped before its table.** With a row of the pending list missed at tt (well_dc), `signoff sim` ends non-zero, and the new single-run `make sim` stopped before printing the table. It now prints the table and the pending list and then returns signoff's status.
