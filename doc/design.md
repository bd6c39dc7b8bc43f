# Dipvane design notes

## Reference

The reference is the two-transistor self-cascode pair of "A 2-Transistor Sub-1V Low Power Temperature Compensated CMOS Voltage Reference: Design and Application" (section III). M1 is an nfet_01v8 at the bottom and M2 an nfet_01v8_lvt on top. Their gates are joined at M2's drain, which a PMOS leg feeds with N·I, and a second leg adds I at node X, the drain of M1 and source of M2. M1 therefore carries (N+1)·I. Node X is `vref`.

We first looked for the voltage at which the models give zero drift. A sweep deck (kept outside the project) ran `.dc temp 0 70` on trial pairs at L = 20 µm, first with fixed 10 nA and 20 nA sources and then on the PTAT source. The drift changes sign between 116 mV and 122 mV with fixed currents and between 123 mV and 130 mV on the PTAT source, depending on the inversion level. The pair of M2 W1/L20 over M1 W4/L20 gave 63 mV falling to 55 mV, which is CTAT, so we moved to larger k (less M1 width, more M2 width).

The ACM figures come from the equations of sections II and III, on a first design with one mirror leg a side. The specific current of each composite device was read where its gm/ID in a diode connection falls to 2/3 of the weak-inversion value (i_f = 3). That design sat at 126.9 mV and 1.9 ppm/C.

| Quantity | Value |
| --- | --- |
| M2 (nfet_01v8_lvt), one leg | two W 4.8 / L 16 in series, S = 0.15, I_S = 12.2 nA |
| M1 (nfet_01v8), one leg | two W 3.35 / L 16 in series, S = 0.105, I_S = 23.6 nA |
| Mirror, one leg | pfet_01v8 W 5 / L 20, N = 1, I = 5.75 nA |
| i_f1, i_f2 | 0.49, 0.47 |
| alpha (eq. 13) | 0.97 |
| k (eq. 12) | 0.04 |

The final reference runs four times that current, with four mirror legs a side and M2 four times as wide (W 19.2). The extra current was put there for speed in the first release, when the comparator's input gates coupled vref to their n-well at vdd and a fast supply fall dragged it down; with 11.5 nA the reference needed about 25 µs to recover (see the design failures). The well now sits on a node of its own (see Input well). M1 at four times the width (13.4 µm) drifted by 99 ppm/C, because the wider device has a lower specific current per square. refdrift puts zero drift at W = 15.0 µm, so the inversion levels stay within about 12% of the table. Vref is 122.7 mV at tt, 27 C and 1.8 V, with 5.3 ppm/C over 0 to 70 C (refdrift, tt, schematic). Four 7.2 pF MIM capacitors at the top level (28.8 pF) hold vref. With the input well held, what is left of vref's movement on a fast fall is the reference's own answer to the supply: the PTAT core's gate drive falls about 20 mV short while the supply falls 0.5 V in 10 µs, and the mirror current sags with it. With 14.4 pF that moved vref by 2.5 to 2.7 mV on the step bench, with 28.8 pF by 1.1 to 1.3 mV (row vref_step).

The series pairs are needed because the kit's models stop at L = 20 µm. The mirror legs are longer than the w=2 l=8 unit, and the higher threshold of the longer channel gives them 0.57 of the unit current.

The divider ratio follows from r = Vref/1.52. With the comparator's offset and half its hysteresis taken into account, the tap sits at r = 0.0803, where the static falling trip is 1.5045 V at tt and 27 C. Every error referred to the comparator input counts 1/r = 12.4 times at vdd. Note that vref falls by about 1.3 mV/V with the supply, so at 1.50 V it sits about 0.4 mV below its 1.8 V value, which the tap absorbs.

With one leg a side, a 30-sample mismatch run at tt (fixed seeds 1 to 30, whole PTAT source included) gave a vref sigma of 0.82 mV. About 0.62 mV of it comes from the spread of the bias current (9.5 % sigma), because the two devices have different slope factors (1.46 and 1.19) and vref rises by 6.6 mV for each e-fold of current. The four-leg reference has not had its own vref mismatch run; the trip sigma below includes it.

## PTAT source

The bias is a resistor-less self-biased source with two pairs of nfet_01v8. A weak-inversion pair (M3, one unit, and M4, eight units, i_f of 0.044 and 0.006) puts roughly phi_t·ln(8) between their sources. That voltage sits across a self-cascode pair in moderate inversion (M2 over M1, each two W 0.535 / L 20 in series), which takes the place of a resistor. M2 carries I at i_f2 = 3.3 and M1 carries 2I at i_f1 = 10, so the current follows the specific current, which rises with mobility times T². Three w=2 l=8 PMOS devices mirror the current into the three branches, and `pbias` is the gate of that mirror, defined by the diode in M4's branch.

A unit copy, `sky130_fd_pr__pfet_01v8 w=2 l=8` with source and bulk at vdd and gate at `pbias`, gives I0 = 10.0 nA at tt, 27 C and 1.8 V. It falls to 9.4 nA at 1.5 V and 8.3 nA at 1.1 V, and goes from 9.1 nA at 0 C to 11.4 nA at 70 C. Its sigma under mismatch is 9.5 %. The core draws 30.1 nA, three branches of I0, against the 20 nA first planned, because the weak pair and the self-cascode pair each need a branch of their own.

The start-up leg holds a sense node low with a 16 × 16 µm MIM capacitor (about 0.5 pF). While it is low, an inverter drives `kick`, which turns on a long pull-down on `pbias`. Current into `nstart` alone cannot start the core, because the self-cascode pair stays off with its gate at 0 V, so the pull on `pbias` is what turns on every branch. Four unit copies charge the sense node once the source runs, and the leg turns off. A stack of six long NMOS, gated by `kick`, holds the sense node down against those copies while the supply is too low for them, so on a slow power-up the kick stays on until 0.87 V (ff, 70 C), 0.99 V (tt) and 1.06 V (ss, 0 C), where the core can hold its own current. The first leg let go near 0.8 V with the core at about 1% of its current. Two diodes clamp `kick` near 1.4 V, so a kick on a fast supply rise cannot overdrive `pbias` for long. `pbias` has a 0.8 pF MIM capacitor (20 × 20 µm) to vdd, so it follows a supply step. It was 0.2 pF until the sixth release. More decoupling keeps the mirror current steadier on a fall, but it also holds pbias overdriven longer after a start-up kick, which charges the reset timer faster: with 7.2 pF the reset after a dip at ff_hot fell from 315 to 247 µs in scratch runs, with 0.8 pF it reads 309 µs.

On the 10 ms power-up of slowup (scratch decks with a unit-copy probe, schematic), the bias and the reference settle at these supplies:

| Corner | Unit current within 10% of its value at that supply | vref within 2 mV of its final value | cmp_out last reads a good supply |
| --- | --- | --- | --- |
| tt, 27 C | 1.005 V | 1.035 V | below 0.81 V |
| ss, 0 C | 1.080 V | 1.072 V | below 0.90 V |
| ff, 70 C | 0.879 V | 0.979 V | below 0.32 V |

Note that the core's own headroom limits how close to its 1.8 V value the current can be at 1.1 V: 83% at tt, 77% at ss and 0 C, 87% at ff and 70 C. The reference moves much less than the current, so the comparator reads a low supply correctly from about 0.9 V up, and slowup's row slow_power_up_bias holds that from 1.1 V at every corner. A 50 ms power-up gives the same supplies within 15 mV.

The leg must also kick again after a brown-out. During a sag, sense follows the supply down through the unit copies, and at first nothing pulled it lower. On the return the kick then rose only to 0.1 to 0.4 V, pbias was carried up by its decoupling, and the core restarted from its own leakage in 1.5 to 10 ms. Two paths now re-arm the leg:

- A node `mem` keeps the highest recent supply on 2 pF, through an lvt diode whose n-well is `mem` itself. When vdd falls below about half of `mem`, a long lvt PMOS from `mem` lifts a small node above six long leakers gated by vdd, and an NMOS empties sense. The sink stack then holds the kick on for the rest of the sag, so the core is pulled on as soon as the supply returns, whatever the length of the sag and whether the supply returns to 1.8 V or only to 1.1 V.
- The kick inverter's pull-down is six long devices in series, which puts its switching point 0.6 to 0.8 V below vdd. A return from a sag that the first path misses, such as a slow fall or a sag to 0.7 to 0.9 V, still finds sense below that point and kicks.

The sense capacitor is 16 × 16 µm so that the copies of a collapsed core (0.5 to 1 nA) cannot pull sense up along with a return that takes up to 1 ms. None of this draws current at rest. The sag bench holds 2 ms at 0.5, 0.6, 0.7, 0.8 and 0.9 V with 10 µs edges, and its rows sag_release and sag_reset hold every release within 2 ms of the return and every reset to at least 200 µs (figures in the README). Scratch runs on the same leg (extracted core, outside the project) gave releases within 0.68 ms for sags held 20 µs and 10 ms, within 0.83 ms with 100 µs edges and within 1.04 ms with 1 ms edges. With 1 ms edges the shortest reset measured from the return reads 161 µs at ff_hot, because t_ready starts at the rising trip, about 0.2 ms before the supply reaches 1.79 V.

## Divider

The divider is a res_xhigh_po string of about 49.6 Mohm at code 0, which draws about 36 nA at 1.8 V. The top leg is ten 0.35 µm wide segments of 566 µm, followed by the five trim segments (see Trim code), which hold 16 of their 31 units at code 0. The bottom leg is 1.41 µm wide, because it sets the ratio's mismatch, and holds the normal tap at r = 0.0803 and the test tap at 0.62·r below it. A transmission-gate pair, selected by trip_test, puts one tap onto `vtap`. With trip_test high the falling trip moves to about 2.4 V at code 0 (the normal trip divided by 0.62), 2.2 V at code −16 and 2.6 V at code +15, so a part at 3 sigma stays above the 1.95 V top of the supply range at every code. The testtap bench checks the lowest code at every corner (row test_tap_lowest_code). By hand from the kit's 4.64 %·µm, the ratio sigma is about 0.11 %.

Until the sixth release the string drew 73 nA, with every device half as long. It gave half its current to the comparator's tail (see Comparator), and each device doubled in length, so the ratio keeps the same end resistances. The string stays in ten and six devices, because the poly model is slow: drawn as twenty and twelve halves, a whole-detector ramp ran about 60% longer. The trim segments are single devices for another reason. Drawn in halves, the midpoint of a shorted segment carries no current, and in one mismatch sample it fell into the poly model's false state at −4e9 V (see the design failures).

To move the trip, scale the six bottom-leg lengths together. For a ratio r the scale is (r/(1−r)) divided by its present value, 0.0873.

The tap sees about 1.4 pF: the input pair's gate, the switches and the string's own capacitance. Since the sixth release the pair's well no longer follows vdd, so all of it goes to quiet nodes, and behind the 3.7 Mohm of the halved string the tap lagged a 1 V/ms fall by 5 mV at vdd. A 6 × 6 µm MIM from vtap to vdd, about three quarters of r/(1 − r) times the tap's capacitance, makes the tap follow r·vdd within about 1 mV at vdd on that fall. A 7 × 7 µm one balanced tt and ss_cold and made the tap lead at ff_hot, and a tap that leads could reset the part on a fast fall above the window, so we stay under the balance (fastedge, 0 edges at every corner). The fourth release's 57 × 57 µm MIM from vtap to vss balanced the opposite coupling, that of the pair's gates to a well at vdd, and went with it.

## Input well

The input pair works in deep weak inversion, where most of each gate's capacitance (0.51 to 0.60 pF a side) goes to the n-well rather than to the channel. With the well at vdd, both inputs were coupled to the supply, and on the step bench's fall from 1.8 to 1.3 V in 10 µs vref dipped 16 to 17 mV and the flag waited for it to recover, up to 44.6 µs at ss_cold. So the pair's well, and that of the test buffer's input pair, which the mux keeps on vref while test_sel is low, sit on a node of their own, `nwell_cmp`. A pfet_01v8_lvt diode (W 4 / L 1) with its body on `nwell_cmp` charges the node from vdd, and a 50 × 50 µm MIM (5 pF) holds it. The node follows every rise through the diode, so after a 100 µs power-up the well is up with the supply and the pair's sources are never forward-biased into it, which a resistor from vdd slow enough to hold a fall could not give. On a fall the diode is reversed and the node droops only by leakage. In scratch runs of the step deck, 200 µs after the fall the well was still 0.33 V above the supply at ss_cold and 0.44 V at tt, and it had fallen by 80 mV at ff_hot, where the diode leaks most. A 4 / 0.5 diode lost the well within 200 µs at ff_hot.

The figures below are from `signoff run signoff/dipvane.toml` on commit 96e8e46 (extracted core). The wellhold bench is the crossings' lowhold deck held for 2 s instead of 4 ms, with a longer largest time step; its flag errors mean something only below the trip, and no row of the sign-off configuration reads them.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| vref's largest departure from its settled value at 1.3 V, step bench (row vref_step, at most 2 mV) | 1.24 mV | 1.10 mV | 1.31 mV |
| Step assertion (row fall_assert, design 35 µs) | 14.3 µs | 19.6 µs | 10.8 µs |
| Well above the supply after the step's fall | 442 mV | 329 mV | 492 mV |
| Well below vdd 3 ms after a 100 µs power-up | 54 mV | 168 mV | 0.9 mV |
| Well below vdd after 2 s at 1.1, 1.8 and 1.95 V, wellhold, corner's temperature (row well_dc, at most 20 mV) | 22 to 34 mV | 117 to 138 mV | 0.6 to 0.9 mV |
| Pair source-drain voltage while the flag is released, ramp at 0, 27 and 70 C (row pair_vsd_ramp) | 216 to 272 mV | 246 to 301 mV | 186 to 244 mV |
| The same on the 10 ms power-up, slowup (row pair_vsd_slowup) | 253 mV | 300 mV | 194 mV |
| Well below and above vdd while the flag is released, ramp at the corner's temperature | 168 and 270 mV | 279 and 292 mV | 70 and 334 mV |

The ramp's falling search walks down from 1.8 V, so it reads the static falling trip with the well 0.27 to 0.38 V above the supply. With the well tied to vdd in scratch runs of the same decks (commit eef8b0e, ramp at tt 27 C, ss_cold 0 C and ff_hot 70 C), the falling trip moved by −0.4, 0 and +0.8 mV and the rising trip by at most 0.4 mV, because the well is common to both sides of the pair.

The well cannot be held within 20 mV of vdd at DC at every corner, and row well_dc stays open. At ss and 0 C the pair's source and drain junctions take about 2.6 pA a device from the well, about 26 pA with the test buffer's pair, and the diode must carry that. A diode's forward current at a small drop and its reverse leakage after a fall are in a fixed ratio, about e^(V/nUT), whatever its size, so a diode that carries 26 pA within 20 mV at ss and 0 C leaks some 50 times more at ff and 70 C and lets the well go after a fall. We ran three diodes on the wellhold bench at ss_cold, 0 C and 1.1 V, 2 s after power-up: 4 / 1 left the well 118 mV low, 4 / 0.5 81 mV and 40 / 0.5 57 mV, and with 40 / 0.5 vref moved 7.1 mV on the step at ff_hot. The design keeps 4 / 1. A well 117 to 138 mV below vdd at ss and 0 C costs nothing that a row sees: the well's job at DC is to lift the pair's source with the body effect at 1.1 V, ff and 70 C, where the diode holds it within 0.6 mV and the pair keeps 60 mV of source-drain voltage (wellhold after 2 s at 1.1 V, same run), and at ss and 0 C the pair has 199 mV there (wellhold, same run).

## Trim code

The trip is trimmed by five binary segments of res_xhigh_po in the string between the top leg and the normal tap, so one code scales both tap ratios by the same factor and moves the normal and the test trips together. A unit is 248 kohm, 0.5% of the 49.6 Mohm string, so a code step moves the trip by about 7.5 mV at 1.50 V. The segments are 0.7 µm wide, twice the top leg, with lengths 1280, 640, 320, 160 and 80 µm for 16, 8, 4, 2 and 1 units, the smallest next to the tap (half these lengths until the sixth release halved the string's current). Each segment has an nfet_01v8 short (W 2 / L 0.15) across it. The segments sit 0.12 to 0.36 V above vss, so a short with its gate at vdd has 0.8 V of overdrive or more, and its W/L of 13 keeps its on-resistance under 1% of a step, and an open short sees only its segment's own drop. The code is two's complement: bit 4 shorts the 16-unit segment when it is 1, and bits 0 to 3 short their segments when they are 0, so code 0 keeps 16 units in the string (the untrimmed design of the fourth release), code −16 keeps none and code +15 keeps all 31. The trip is the reference over the tap ratio, so each unit moves the trip by the same fraction of itself, and the span is −120 to +112 mV at 1.50 V.

The trimsweep bench loads every one of the 32 codes into the latch through its pins and reads the tap ratio at 1.5 V, and `dipvane/trimsweep.py` turns the ratios into trips scaled to 1.50 V at code 0. Over the three corners at 0, 27 and 70 C the steps are 0.997 to 1.005 of the nominal step, the span is −119.9 to +112.4 mV, and no step inverts. Over 30 mismatch samples at tt the steps spread to 0.927 to 1.067, still inside 0.5 to 1.5 (`signoff run` on commit 96e8e46; the fifth release's shorter segments read 0.903 to 1.099). The planted fault `tests/faults/trim_bits_swapped.patch` wires the switches of bits 2 and 3 to each other's gate, so the string counts 0, 1, 2, 3, 8, 9, 10, 11, 4, ... units over the low four bits, and trimsweep then counts two inversions at all nine corner and temperature points, so row trim_monotonic catches it (the configuration's fourth planted fault, caught in the CI run on commit 70f70e8).

### Latch

`ip/trim_latch.spice` holds the five bits. Each bit is a pair of inverters, overwritten by a transmission gate from its pin while trim_load is high. The forward inverter is lvt PMOS 0.42/2 and NMOS 0.42/0.5, and the feedback inverter four times longer (0.42/8 and 0.42/2), so both the pin through the tester's 1 kohm and the clear NMOS win against it. The pin meets only the transmission gate's diffusions, so a pin driven high or low, or left open, draws nothing and disturbs nothing while trim_load is low. trim_load has a long nfet_01v8 pull-down (W 0.55 / L 20, where L 20 at W 0.42 has no valid model bin at ss).

The latch is cleared by the PTAT source's start-up leg, never by reset_n. The leg's kick is high from about 0.6 V of a power-up until the bias runs, and again after any supply loss deep enough to collapse the bias (see the PTAT source). That is the IP's own supply-loss condition: a sag that asserts reset_n but leaves the bias running keeps the code, and a collapse of the rail brings back code 0, where every untrimmed row holds. On scratch power-ups of 1 µs, 100 µs and 10 ms at tt, ss and ff, the latch ended at code 0 every time, and on the slow ramps the kick let go at 0.88 to 1.07 V, so the latch's lvt PMOS are sized to settle at 0.9 V. The whole latch leaks 0.04 nA at tt and 0.3 nA at ff and 70 C (scratch decks, outside the project).

The trimhold bench checks the latch on the whole detector at every corner. After the power-up it finds the untrimmed falling trip with a short settled search, rests the supply 70 mV above it (between the untrimmed rising trip and the trip at code +15) with the flag low, and loads code +15: the flag must release, so the code acts while reset_n is low. It then sags to 1.49 V for 20 ms, below the trimmed trip: the flag asserts once and stays low, with no reset cycling, and the code survives. A 2 ms sag to 1.1 V also keeps the code. A power cycle to 0 V brings back code 0, and the next search finds the untrimmed trip again. Rows trim_rest_hold, trim_sag_hold, trim_code_hold and trim_cycle_trip hold these at every corner (all four read 0 at every corner in `signoff run` on commit 96e8e46; the untrimmed falling trips there were 1.5003, 1.4572 and 1.5528 V at tt, ss_cold and ff_hot, the same before and after the power cycle, and each sag asserted the flag once and released it never). Where the code is lost was found with the same deck and a deeper second sag (`signoff sim signoff/dipvane.toml trimhold --corner tt,ss_cold,ff_hot --at deep_level=0.85,0.95` on commit 4ccac46 and again on commit c2ed65c, outside CI): at every corner a 2 ms sag to 0.95 V kept code +15, and one to 0.85 V cleared it to 0, because there the bias collapses and the start-up leg kicks again. trim_code_hold reads those cleared runs as one mismatch each, as it should for a deck that expects the code to survive.

The idle bench reads the supply current with every code pin driven high from the supply and with them left open: 293.091 and 293.093 nA at tt, against 293.093 nA with the pins tied low (row idd_trim_pins, at most 400 nA, `signoff run` on commit 96e8e46).

### Production search

The trim bench runs the production tester's search on the whole detector in one transient a sample, with the tester (`tb/trim_tester.sv`) in Icarus through ngspice's d_cosim, driving the code pins and trim_load through 1 kohm with 100 ns edges. The search runs at 27 C on the corner's process and mismatch sample. The tester polls reset_n every 10 µs until the power-up release, for at most 2.1 ms, and waits 50 µs more. For each of five successive-approximation steps, most significant bit first on the offset code (code + 16), it puts the trial code on the pins at 1.8 V, pulses trim_load for 10 µs, drops the pins again, brings the supply down through a 30 µs filter to 1.50 V plus half a step (1.50375 V) and reads reset_n 1.3 ms later, when the level has been settled within 0.5 mV for at least 1 ms. A high flag keeps the bit. The supply then returns to 1.8 V: after a high flag the tester waits 250 µs, and after a low one it polls for the release, for at most 1.6 ms (longer than the slowest t_ready), and waits 50 µs more. A release that does not come ends the search with a line that the bench refuses. At the end it loads the chosen code. Reading at half a step above 1.50 V picks the code whose trip lies nearest 1.50 V, not the one just below it, and the settled hold keeps the comparator's regeneration lag under about 0.5 mV (the design review's P3). A search takes 8.6 to 9.9 ms over the nominal runs and the 30 tt samples (`signoff run` on commit 96e8e46), depending on how many trials assert the flag. The first version of the tester waited fixed times (2.1 ms after power-up and 1.6 ms after each low reading), which took 11.4 to 14.1 ms (`make trimsamples` on commit 4ccac46); polling the flag took about 3 ms off and costs a tester nothing, because it reads reset_n anyway.

`dipvane/trim.py` judges the waveform as well as the tester's lines: every trial must load the code that the earlier readings ask for, at the nominal supply with the flag released, the latch must hold it when the flag is read, the level must have settled for 1 ms, and the flag that the tester read must be the one on the waveform. It then runs the ramp deck's falling search at the chosen code on the same header and netlist, so with the same mismatch sample, at the run's own temperature (0, 27 or 70 C), and reports the static falling trip and its error against 1.50 V. The search there runs eight halvings of 1.45 to 1.55 V, which leave the ramp bench's 0.39 mV bracket; a trimmed trip outside that range fails the search, as it would fail the window. The hysteresis moves with the code as the trip does: at 27 C it read 40.4 to 41.6 mV at code −16, 43.5 to 45.1 mV at code 0 and 47.4 to 48.6 mV at code +15 over the three corners (`make curves` on commit 3187478, the runs of the code-to-trip curve), inside 20 to 60 mV.

| Corner | Code | Falling trip at 0 C | at 27 C | at 70 C | Error against 1.50 V |
| --- | --- | --- | --- | --- | --- |
| tt | 0 | 1.5022 V | 1.5018 V | 1.5041 V | +1.8 to +4.1 mV |
| ss | +6 | 1.5025 V | 1.5010 V | 1.4994 V | −0.6 to +2.5 mV |
| ff | −6 | 1.4986 V | 1.5006 V | 1.5061 V | −1.4 to +6.1 mV |
| tt, 30 samples | −4 to +3 | | 1.4963 to 1.5037 V | | −3.7 to +3.7 mV |

These are from `signoff run` on commit 96e8e46 (trim bench, extracted core). Every search read its levels 1.108 ms after they settled, and no run counted a flag error on its falling search. The ff errors lean high at 70 C because the search runs at 27 C and the trip at ff rises by about 5.5 mV from 27 to 70 C, on top of up to half a step of the code's own rounding.

The samples at ss_cold and ff_hot do not fit in CI's 30 minutes: one sample costs a search and a falling search, about a minute of a core while eight run at once, and CI already runs the 30 samples at tt. `make trimsamples` runs them, with the rows at the two corners' three temperatures. It ran on commit 3187478, whose circuit is that of commit 96e8e46 (outside CI, 66 runs in 14 min 28 s with five at a time while `make curves` shared the cores), and every sample landed inside 1.485 to 1.515 V:

| Corner, temperature of the verification | Codes chosen | Trimmed falling trip | Error against 1.50 V |
| --- | --- | --- | --- |
| ss_cold, 0, 27 and 70 C, nominal | +6 | 1.5025, 1.5010 and 1.4994 V | +2.5, +1.0 and −0.6 mV |
| ss_cold, 0 C, 30 samples | +1 to +9 | 1.4975 to 1.5053 V | −2.5 to +5.3 mV |
| ff_hot, 0, 27 and 70 C, nominal | −6 | 1.4986, 1.5006 and 1.5061 V | −1.4, +0.6 and +6.1 mV |
| ff_hot, 70 C, 30 samples | −10 to −3 | 1.5002 to 1.5123 V | +0.2 to +12.3 mV |

No sample failed, and no run counted a flag error on its falling search. The ff_hot samples lean high for the reason above; the highest, 12.3 mV, keeps 18% of the 15 mV margin (31% on the fifth release's circuit, whose highest sample read 10.4 mV, on another draw of samples).

## Comparator

The input pair is pfet_01v8_lvt, four 20/5 fingers a side (400 µm²), with its n-well on `nwell_cmp`, which sits at vdd at DC (see Input well). The common mode is only vref, and the body effect lifts the pair's source enough to leave the load its headroom at ff and 70 C. The tail is fifteen unit copies (150 nA).

The load is a latch of nfet_01v8_lvt: a diode pair (W 10.5 / L 2.9) and a cross-coupled pair 1.1785 times as wide. Each latch device has its own res_xhigh_po source resistor of about 1.4 Mohm (1.2 Mohm for the wider cross-coupled devices), and two long NMOS sinks take 37.5 nA of the 75 nA on each side. A second stage with an lvt driver and half a unit copy as its load, and two inverters, follow. Without bias the second stage's driver leakage holds `cmp_out` low. Until the sixth release the tail was 100 nA, the sinks took 25 nA a side and the resistors were 1.5 times as long; the latch is the same one scaled to its new current, so its resistor drop, and with it the pair's headroom, stay as they were.

We came to this load because the first one, a plain weak-inversion latch of nfet_01v8 (41.6 µm² a device, ratio 1.07), gave a hysteresis of 45.7 mV mean and 11.6 mV sigma at tt. Each switching point carries the relative current error of one diode against the opposite cross-coupled device, and in weak inversion that error refers to the input one to one. Three things now shrink it:

- The source resistor drops about 55 mV, about 1.6 times n·UT, so the current error from a threshold mismatch falls by about 2.5.
- The sinks take half of each side's current, so the latch sees half of the pair's current difference, and a load error counts half at the input. The ratio is doubled to keep the hysteresis. The sinks' own mismatch moves both switching points together, so it adds offset but no spread.
- The smaller latch (30 µm² a device) has less gate capacitance, so the tail settles it quickly on a supply fall.

By hand that is about 0.4 mV of hysteresis sigma at the input, about 5 mV at vdd, and 30 ramp samples at tt read 4.6 mV of static hysteresis sigma (mean 40.5 mV, CI run on commit dfae987, extracted core). The devices are lvt because nfet_01v8 with a 70 mV resistor drop left the input pair only about 60 mV of source-drain voltage at ff and 70 C, and the hysteresis there collapsed to 3.3 mV at vdd. The resistors were first 25% longer (about 70 mV of drop), which left the pair 46.8 mV at ff, 70 C and 1.1 V in the crossings run. They were shortened for headroom, and the cross-coupled ratio came down from 1.17 to 1.16 (see the design failures). Longer resistors also make the hysteresis at ff_hot fall further behind tt.

The ratio was 1.1725 from the fourth release, which centred the static hysteresis in its 20 to 60 mV window at the time (corners 33.0 to 40.4 mV, CI samples 25.2 to 49.8 mV). With the tail and latch of the sixth release and that ratio, the corners read 33.4 to 43.1 mV, with ff_hot at 70 C about 8 mV below the others (`signoff sim` of the ramp bench before commit 5858dc4). The ratio is now 1.1785, which lifts the hysteresis by 2 to 4 mV, so that the lowest ff_hot sample and the highest ss_cold sample sit about equally far inside the window (see Second draw). A larger ratio also lowers the falling trip by half the added hysteresis.

### Trip on a 1 V/ms fall

On a linear fall at 1 V/ms the flag asserts below the static falling trip by the comparator's regeneration lag. With the well held and the fourth release's comparator, the lag at ss and 0 C was 44.6 mV (static 1.4607 V, fallrate 1.4161 V). To find which stage owns it, we ran the fallrate and ramp decks on scratch copies of the netlist at ss and 0 C (extracted core, the fallrate and ramp runs of `signoff sim`, ngspice rerun in their folders) with the tail, the sinks and the second stage changed one at a time:

| Change (tail, sinks, second stage in nA) | Static falling trip | Trip at 1 V/ms | Lag |
| --- | --- | --- | --- |
| 100, 20, 10 (fourth release) | 1.4607 V | 1.4161 V | 44.6 mV |
| 130, 20, 10 | 1.4537 V | 1.4143 V | 39.4 mV |
| 160, 20, 10 | 1.4494 V | 1.4141 V | 35.3 mV |
| 200, 20, 10 | 1.4467 V | 1.4154 V | 31.3 mV |
| 160, 30, 10 | 1.4604 V | 1.4244 V | 36.0 mV |
| 200, 40, 10 | 1.4635 V | 1.4312 V | 32.3 mV |
| 150, 30, 10 | 1.4619 V | 1.4250 V | 36.9 mV |
| 100, 20, 20 | 1.4607 V | 1.4140 V | 46.7 mV |
| 100, 20, 5 | 1.4607 V | 1.4163 V | 44.4 mV |
| 100, 20, 10, latch devices at 71% of their area | 1.4607 V | 1.4210 V | 39.7 mV |

The tail owns the lag, which goes about as its inverse square root, because the pair's current difference charges the latch's gate capacitance. The sinks and the second stage hardly matter, and more second-stage current even slows the trip a little. Raising the tail alone also raises the latch's current and with it the hysteresis (54 to 68 mV), so the sinks grow with it. The reset path may take 300 nA at tt, and the detector drew 269 nA, so the current came from the divider: at half the current (36 nA) it freed 36 nA, the second stage's half unit freed 5 nA, and the tail went to 150 nA with the sinks at 30 nA (+60 nA). The detector now draws 293.1 nA at tt and 27 C at code 0 (`signoff run` on commit 96e8e46), and 296.2 nA at code −16 and 290.6 nA at code +15, where the string is shortest and longest (scratch copies of the idle deck with the ramp deck's trim code block, on that run's netlist), so the reset path stays within its 300 nA at every code and leaves the early warning about 104 nA of the specification's 400 nA. The halved string's tap lagged the fall by 5 mV more, which the tap compensation to vdd took back (see Divider). With the latch's resistors scaled to the new current, the trip at 1 V/ms is 1.421 V at ss and 0 C against 1.408 V before, and the lag 37.1 mV (`signoff run` on commit 96e8e46).

The design aim of 1.425 V at ss and 0 C is missed by 4 mV, and row fall_rate_samples_ss misses on both draws (see Second draw). We made three attempts, each on the 30 samples of both draws at ss and 0 C (`signoff sim ... fallrate --samples 30`, with `--seed 7` for the second draw):

| Attempt | Supply current at tt | Trip at 1 V/ms, nominal | CI's draw | Second draw |
| --- | --- | --- | --- | --- |
| 1. tail 150 nA, sinks 30 nA, halved divider (this design) | 293 nA | 1.4222 V | 1.4063 to 1.4576 V | 1.3894 to 1.4463 V |
| 2. as 1, latch devices at 71% of their area | 293 nA | 1.4263 V | 1.4097 to 1.4625 V | 1.3934 to 1.4506 V |
| 3. as 1, tail 200 nA, sinks 40 nA | 353 nA | 1.4263 V | | 1.3825 to 1.4506 V |

These ran before commit 5858dc4, with the cross-coupled ratio at 1.1725 and the string in halves. On this release's circuit (commit 96e8e46) CI's draw reads 1.3973 to 1.4559 V, two samples below 1.40 V, and the second draw 1.374 to 1.446 V, three below: the new string and the new ratio reorder and move the samples. No attempt lifts the lowest sample of the second draw to 1.40 V, because that sample's static falling trip is low: the trip's sigma at ss_cold is 13 to 14 mV, the lag is 37 mV, and the lowest of 30 samples lies about 2.1 sigma below 1.460 V. Closing it with current alone would take the lag to about 25 mV, a tail of about 300 nA by the square-root law, or about 440 nA for the whole detector at tt, past the specification's 400 nA. Attempt 3 did not move the lowest sample at all, and the trip's sigma on that draw grew from 12.8 to 14.3 mV. Smaller latch devices (attempt 2) gain 4 mV and widen the hysteresis spread, so the design keeps attempt 1. Row fall_rate_samples_ss stays on the pending list with these figures; the best of the attempts on the second draw was 1.3934 V.

The comparator's budgets at the input follow from the ratio:

| Quantity | At the input | At vdd |
| --- | --- | --- |
| Falling trip limit | ±8.0 mV | ±100 mV |
| Vref over the three corners (refdrift) | 119.1 to 126.2 mV | about ±44 mV |
| Trip sigma limit | 2.0 mV | 25 mV |
| Input pair offset, by hand (10.9 mV·µm, 400 µm² a device, so 0.55 mV a device) | 0.77 mV | 9.6 mV |
| Hysteresis target | 3.3 mV | 40 mV |
| Hysteresis sigma, by hand | 0.35 mV | 4.3 mV |

## Static trips

The latch flips only once the overdrive past its switching point, integrated over time, reaches a regeneration charge of about 5e-7 V·s referred to vdd. A supply that moves therefore trips it beyond its static point, by about sqrt(2·Q·s) on a walk of rate s. On the 0.03 V/ms walk that the ramp bench used before, this lag was 4 mV on the falling trip and 5 mV on the rising one at tt, so the walk read 9 mV more hysteresis than the part shows on a slow supply. A battery or a regulator that loses its input moves far slower than 30 V/s, so every trip and hysteresis figure that a row judges is a static one. The fallrate bench still measures the trip at 1 V/ms on purpose.

The ramp bench finds each static trip by successive approximation on settled levels, in one transient. Its control block sets each trial level through a 30 µs filter and holds it for 1 ms (falling) or 1.5 ms (rising), and it stops a trial early once the flag falls or the comparator rises. A falling trial starts from 1.8 V with the flag released, and after a flip the bench returns to 1.8 V and waits for the release. A rising trial starts from below with the comparator low, and after a flip the bench drops to 1.30 V. Ten halvings of 1.30 to 1.70 V (falling) and 1.34 to 1.74 V (rising) leave a bracket of 0.39 mV, and the figure is its middle. A level x past the static point flips after about Q/x, so a level 0.5 mV past flips within the 1 ms hold, and the reading lies within about 1 mV of the static point. The falling trip is read on reset_n and the rising trip on the comparator's output, because the flag releases t_ready later by design. Between the searches the supply rests 1.7 ms at 1.2 V and at 1.1 V, and the bench ends with 2.5 ms at 1.8 V, where the flag releases, and 0.5 ms at 1.95 V. A mismatch sample leaves out the rests and the end, which only the nominal runs' rows read, and drops to 1.30 V before the rising search instead, so the 90 sample runs cost about a quarter less. With `rising=0` the deck ends after the falling search, for the model and trim benches, which need only the falling trip. `dipvane/ramp.py` reads the trials back from the deck's `trials.txt`, judges each one from the waveforms, and refuses a search that does not bracket a trip, trials that disagree, a trial that does not start on the right side, and a held level that did not settle within 0.5 mV of its target.

The flag checks of the walk carry over with two changes. Near the falling trip the comparator takes its regeneration time, so a flag that was high when the supply fell past the trip may stay high for up to 100 µs once the supply is 20 mV below the trip, and for any time closer than that. A flag that rises below that level is always an error, as is one that stays high longer. The searches also release the flag many times, and every release after the power-up takes 19 to 28% longer than the power-up one, because pbias is still settling after the start-up kick (6 to 10% before the sixth release's larger pbias decoupling). So each release is held to the run's settled t_ready, the delay of its first release after the power-up, plus 50 µs. At ss and 0 C that is 602 µs, against 470 µs at power-up (`signoff run` on commit 96e8e46).

Two outside runs check the method at each corner's own temperature, on the extracted core. The first slows the approach tenfold (`--at pace=10`, which stretches the filter and every hold), and the second compares the model bench's static points, which it extrapolates from two walk rates of the comparator alone.

| Corner | Falling trip, pace 1 and 10 | Rising trip, pace 1 and 10 | Model bench, falling and rising |
| --- | --- | --- | --- |
| tt, 27 C | 1.5045 V, 1.5045 V | 1.5441 V, 1.5441 V | 1.5052 V, 1.5409 V |
| ss, 0 C | 1.4604 V, 1.4607 V | 1.5007 V, 1.5007 V | 1.4619 V, 1.4973 V |
| ff, 70 C | 1.5549 V, 1.5553 V | 1.5878 V, 1.5878 V | 1.5559 V, 1.5844 V |

The tenfold slower approach moves no trip by more than one bracket (0.4 mV), well within the 1.5 mV asked. The model bench's falling points lie 0.7 to 1.5 mV above the search's, and its rising points 3.2 to 3.4 mV below, so it reads the hysteresis 4 to 5 mV low. Its extrapolation assumes that the lag grows exactly as the square root of the rate, and the search shows that the lag at the slow rate is smaller than that law predicts. The pace 1 figures are from `signoff sim signoff/dipvane.toml ramp` on commit 0408d15. The pace 10 figures (the same command with `--at pace=10`) and the model figures (`signoff sim signoff/dipvane.toml model`) are from commit e568370, which added only the new start-up leg to it.

## Reset driver

A timer capacitor (34 × 34 µm MIM) is charged by half a unit copy (5 nA) and emptied at once while `cmp_out` is low. A Schmitt trigger on the timer gives `ready`, and the output gate forms reset_n = cmp_out AND ready through a push-pull inverter. If the bias never starts, the timer current is zero and the flag stays low. t_ready on the ramp bench, at its power-up and settled (its first release after the power-up), from `signoff run` on commit 96e8e46:

| Corner | 0 C | 27 C | 70 C |
| --- | --- | --- | --- |
| tt | 400 and 511 µs | 377 and 473 µs | 351 and 427 µs |
| ss | 470 and 602 µs | 443 and 563 µs | 417 and 512 µs |
| ff | 339 and 429 µs | 319 and 394 µs | 292 and 348 µs |

The power-up t_ready is 16 to 22% shorter, because the timer charges faster while pbias settles after the start-up kick (see Static trips). It was 6 to 10% shorter before the sixth release put 0.8 pF on pbias in place of 0.2 pF, which holds the overdrive longer; the settled t_ready did not move.

The supply-loss clear keeps the timer empty through a fast dip. A node `vmem` holds the highest recent supply through a diode whose n-well is `vmem` itself, so it cannot discharge back into vdd. When vdd falls about a threshold below `vmem`, a sense PMOS powered from `vmem` turns on an NMOS that empties the timer, without pbias or cmp_out. Four long leakers let `vmem` follow slow supply changes.

Note that the clear senses a drop relative to `vmem`, not an absolute level near 1.0 V. A fall slow enough for `vmem` to follow never fires it, and then only the comparator clears the timer. `vmem` can also sit well above vdd for milliseconds. After a fall from 1.95 V to 1.52 V at 1 V/ms at ss and 0 C, `vmem` is 0.26 V above vdd at the end of the fall, 0.23 V a millisecond later and still 0.20 V after 4 ms (scratch deck on the ramp run's netlist, extracted core). The trigger's thresholds follow `vmem`, so t_ready after such a fall is longer than at power-up.

The trigger's PMOS side and the `ready` inverter also run from `vmem`. With them on vdd, a 1 µs fall carried the trigger's thresholds down past a partly charged timer while `cmp_out` was still high, and the flag rose for 0.24 µs on the bounce bench. On `vmem` the thresholds stay put while vdd falls. The trigger's feedback NMOS still draws from vdd, because its current during the timer ramp pulled `vmem` down by 0.4 V. Near 1.1 V at the end of a fast fall that NMOS loses its drain, and the trigger can flip for a few hundred nanoseconds before the clear empties the timer, so the `ready` pull-up is two l=20 devices with a 16 × 16 µm MIM, which delays its rise by about 1 µs.

## Test path

The mux is a pair of transmission gates driven by non-overlapping enables from test_sel alone, with a few hundred picoseconds with both switches open. It never grounds `mux_out`, so switching dumps well under 1 fC onto vref or vtap. The buffer is a five-transistor OTA in unity gain with a pfet_01v8 input pair (n-well on `nwell_cmp`, because the mux keeps its input on vref while test_sel is low and its gate coupled vref to vdd by another 0.5 mV on the step bench's fall) and an nfet_01v8_lvt mirror in weak inversion (W 100 / L 4), so the output device stays saturated at Vds = Vref. Its tail is about 14 µA at tt (11 to 18 µA over the corners), from a bias that follows test_en through a 30 Mohm and 6 pF filter. The tail rises over about 50 µs, which keeps the kick on vref at entry to a few millivolts. With test_en low the output is held at vss by a weak clamp and the buffer draws only leakage.

## Layout

The three core cells (ptat_core, ref_core and cmp_pair) are drawn by `layout/core.py`, a short klayout.db script that `make layout` runs and that writes the GDS under `build/gds`. One function draws every unit MOSFET: a single gate with a contact column on each side and its poly contact below the diffusion. The low-threshold devices carry lvtn. A plain pfet_01v8 carries no threshold marker, because Magic reads hvtp as the high-threshold device. Each row of devices has a channel of met2 buses below for the gates and one above for sources and drains, and met1 straps at the right-hand edge join the buses of one net. Every group sits in its own tie ring, so each cell ties its n-wells and the substrate inside: to vdd and vss in ref_core and ptat_core, and to `nwell_cmp` and vss in cmp_pair.

| Cell | Placement | Size |
| --- | --- | --- |
| cmp_pair | One row D A B B A A B B A D (A on inp, B on inn), the dummies and an n-well ring on `nwell_cmp`, a substrate ring to vss | 74.8 × 33.0 um |
| ref_core | Mirror legs in two rows, gate and vref legs in ABBA order with dummies. The pair as D M1a M2a M2b M1b D | 138.7 × 54.1 um |
| ptat_core | Mirror row D xpa xpb xpc D. The weak pair as a 3 by 3 array with M3 in the middle and a dummy column each side. The self-cascode pair as a cross-coupled quad | 98.0 × 63.9 um |

Two of these placements are weaker than common-centroid, and we describe them as drawn. In ref_core the M1 stack and the M2 stack share a centroid only as whole stacks. Each series half sits on one side of the centre (M1a left, M1b right), so a gradient along the row shifts the halves against each other, and only the stack's sum is symmetric. In ptat_core the three mirror copies stand in line between two dummies, so a gradient along the row reaches xpa and xpc with opposite signs. They are matched by proximity only. The cross-coupled quad and the 3 by 3 weak pair are common-centroid.

The weak pair has a ring of its own, because Magic's latch-up rule (LU.2) wants every n+ diffusion within 15 um of a substrate tap. The shorted dummies drop out of LVS. Each cell has its own sign-off configuration of kind analog (`signoff/CELL.toml`) with Magic DRC, netgen LVS and one row on the cell with its next stage: the unit current of ptatstart, vref of refdrift, and the input offset of the comparator on a slow walk (`benches/pairdc.sp`). `signoff/dipvane.toml` names the three layouts, so every bench of the detector simulates their extracted netlists (capacitance only) and the other cells' schematics.

![cmp_pair](layout_cmp_pair.png)
![ref_core](layout_ref_core.png)
![ptat_core](layout_ptat_core.png)

## Crossings

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow, by `make crossings` (`benches/crossings.toml`, schematic netlists, ngspice 45). The slow corner with low passives is ss at 0 C with low resistors and capacitors, the fast one ff at 70 C with high ones, both at 1.8 V. The low-supply crossings are ss at 0 C and ff at 70 C at 1.1 V, where `lowhold` powers the detector up to 1.1 V, holds it for 4 ms and checks that the flag and the comparator stay low.

| Bench | ss, 0 C, low R and C | ff, 70 C, high R and C | ss, 0 C, 1.1 V | ff, 70 C, 1.1 V |
| --- | --- | --- | --- | --- |
| ptatstart, unit current | 8.25 nA | 12.46 nA | 6.25 nA | 10.79 nA |
| refdrift, vref at 27 C | 119.1 mV | 126.2 mV | 118.0 mV | 125.2 mV |
| refdrift, drift | 28.3 ppm/C | 30.0 ppm/C | 11.8 ppm/C | 47.0 ppm/C |
| bufstab, phase margin | 90.5 deg | 91.3 deg | | |
| step, assertion | 15.5 µs | 10.0 µs | | |
| step, vref's largest departure | 0.61 mV | 0.82 mV | | |
| testread, error and glitches | 3.5 mV, 0 | 2.6 mV, 0 | | |
| lowhold, flag and comparator errors | | | 0 | 0 |
| lowhold, input pair source-drain voltage | | | 191.6 mV | 60.2 mV |
| lowhold, well below vdd after 4 ms | | | 158 mV | 0.6 mV |

Every block works at every crossing, and every row of the crossings configuration is met. The table is from `make crossings` on commit 96e8e46 (the sixth release's held well, halved divider and 150 nA tail). The first run of the second release missed one row, the comparator pair's source-drain voltage at ff, 70 C and 1.1 V, at 46.8 mV against the 50 mV asked, because the latch's source resistors then lifted its nodes by about 70 mV; with the shorter resistors of the third release it read 58.4 mV, and with the sixth release's latch scaled to its current it reads 60.2 mV. The held well brought the step assertion back to 15.5 µs and 10.0 µs from the fourth release's 31.2 µs and 18.2 µs.

## Model

The real-number model (`model/dipvane_model.sv`) follows the detector's equations: the tap ratio times vdd against vref, a comparator that flips once its overdrive past a static switching point has integrated to a regeneration charge, a timer that charges for t_ready while the comparator reports a good supply, and a supply-loss clear that acts when vdd falls V_DROP below a memory of its peak. The datasheet lists the equations and parameters.

The model bench (`dipvane/model.py`, a command bench of `signoff/dipvane.toml`) measures the parameters at its corner from four block decks in `benches/model/`, which it rewrites to include the run's header and cell netlist, so the drawn core is extracted:

| Deck | Circuit | Parameters |
| --- | --- | --- |
| bias | ptat_source, ref_core and the vref hold capacitor, 2 ms power-up, then 1.8 V and 1.5 V | VREF, VREF_LINE, V_BIAS |
| divider | both taps at 1.5 V, at code 0 and at each code with one bit set | R_NORMAL, R_TEST, TRIM_WEIGHT0 to TRIM_WEIGHT4 |
| comparator | comparator on its own bias and reference at 1.5 V, the divider's top walked through both trips at 0.03 and 0.3 V/ms, the reset driver as its load | V_FALL_IN, V_RISE_IN, Q_FALL, Q_RISE |
| timer | reset driver on its bias, cmp_out driven through 10 kohm | T_READY at 1.8 and 1.55 V, T_DRIVER, TAU_MEM, V_DROP |

The two walk rates give both the static switching point and the regeneration charge, because a walk of rate s trips sqrt(2·Q·s) past the static point. The comparator's supply is held at 1.5 V, so the model leaves out the comparator's supply sensitivity, and the agreement with the whole detector shows that this is small. The bench then finds the model's static trips on a profile that walks at 0.3 V/s through 15 mV either side of the supplies where its static switching points lie, where the model's own lag is under 1 mV, and it runs the model on the step bench's fall. It also runs the ramp deck's falling search on the transistors and compares the two static falling trips. The `modelfit` bench runs the same command with `--fit`, which stops after the model's own figures; rows model_fall and model_hyst read it, so the planted divider fault reruns only the block decks and the model. In `signoff run` on commit 96e8e46 (extracted core) they agree within 1.40 mV at tt, 1.02 mV at ss_cold and 0.53 mV at ff_hot. The model's hysteresis reads 37.5, 37.9 and 31.4 mV, 6 to 8 mV below the transistors' static figures, because the two-rate extrapolation puts the rising point too low (see Static trips). The model takes the trim code as the transistors do: a latch that trim_load loads and that is cleared while the bias has not started, and a tap ratio whose inverse moves by TRIM_WEIGHTi for each set bit i. The weights come from the divider deck at the bench's corner, so they carry the segments' and the switches' corner, and the inverse is linear in the set bits because the segments sit in series. The bench runs the model and the ramp deck at code −11 as well, and row model_trim_agree holds the two static falling trips within 10 mV (1.14, 1.32 and 2.24 mV at tt, ss_cold and ff_hot, same run). The model has no coupling of the supply onto vref, and with the well held the transistors have little of it either: on the step bench's fall the model asserts after 9.7, 11.2 and 7.7 µs at tt, ss_cold and ff_hot, where the transistors take 14.3, 19.6 and 10.8 µs (29.6 µs at tt before the sixth release), and no row compares the two.

## Self-test sequencer

The sequencer (`rtl/selftest.sv`) runs the trip test for the production tester. The tester clocks it at 100 kHz to 1 MHz and raises test_start. The sequencer waits for the flag to be high, raises trip_test until the flag asserts, drops it, waits for the release and reports pass. test_done and test_pass then hold until test_start falls.

| Port | Direction | Function |
| --- | --- | --- |
| clk | in | tester clock, 100 kHz to 1 MHz |
| test_rst_n | in | asynchronous reset, active low, pulled down on the part |
| test_start | in | request, a level |
| trip_test_pin | in | direct trip by the tester |
| reset_n | in | the detector's flag, sampled through two flip-flops |
| trip_test | out | to the divider, trip_test_pin OR (request AND test_rst_n) |
| test_done | out | the run has ended |
| test_pass | out | the run passed, valid while test_done is high |

| State | trip_test request | Next state | On timeout |
| --- | --- | --- | --- |
| IDLE | low | WAIT_READY once test_start is high | |
| WAIT_READY | low | WAIT_TRIP once the synchronised flag is high | DONE, fail |
| WAIT_TRIP | high | WAIT_RELEASE once the flag is low | DONE, fail, request dropped |
| WAIT_RELEASE | low | DONE with pass once the flag is high | DONE, fail |
| DONE | low | IDLE once test_start is low | |

Each wait gets its own count of WAIT_CYCLES = 4000 clocks. At the fastest permitted clock of 1 MHz that is 4.0 ms, which covers the specification's 2 ms release after power-up plus our 1.5 ms bound on t_ready. At 100 kHz the same count lasts 40 ms, so a failing part costs the tester more time at the slow clock, but a good part never times out.

The review rules hold as follows:

- DR7. test_rst_n is the only reset, and reset_n reaches the logic only through the two-flop synchroniser, so the flag falling during its own test cannot reset the sequencer. The request is ANDed with test_rst_n after the flip-flop, so a request flip-flop that powers up at 1 cannot hold the part in reset while the pin is open. With the clock stopped mid-test, pulling test_rst_n low frees the part at once.
- DR11. The count is sized at the fastest clock, where it lasts shortest, and the testbench runs a good part at 1 MHz and one with t_ready at its 1.5 ms bound.
- DR12. The request is raised only after the synchronised flag has been seen high, so a request made during the power-up reset waits for the power-up release instead of taking it for the trip. The planted fault `tests/faults/selftest_ready_slip.patch` removes this wait, and the testbench then passes a part with a dead test tap.

### Testbench

`tb/seqsim.sh` runs the same testbench in Icarus Verilog and in Verilator and adds up the misses. Each case is a separate part on the detector model at its typical figures, powered by a 100 us ramp to 1.8 V. A defect is made by the testbench's wiring around the part, never inside the sequencer or the model. In Verilator every register starts at a random value from a fixed seed.

| Case | Part | Clock | Expected |
| --- | --- | --- | --- |
| good_slow | good, request after power-up | 100 kHz | pass, with the flag seen low under the request |
| good_fast | good, request after power-up | 1 MHz | pass, with the flag seen low under the request |
| dead_tap | model's trip_test tied low | 1 MHz | fail, after one full wait |
| stuck_flag | flag held low once the trip asserts | 1 MHz | fail, after one full wait |
| early_dead_tap | dead tap, request during the power-up reset | 1 MHz | fail |
| early_good | good, request during the power-up reset | 1 MHz | pass |
| slow_release | t_ready of 1.5 ms, request during the power-up reset | 1 MHz | pass |
| reset_test | test_rst_n low from time 0, request flip-flop forced to 1, then released with test_start low | 1 MHz | every output 0 or 1 and low within five clocks, trip_test low while forced but high with trip_test_pin, nothing moves after the release |
| stopped_clock | clock stopped with the request high | 1 MHz | trip_test falls with test_rst_n and the flag releases |

In every pass and fail case done and pass must hold for ten clocks and clear after test_start falls. The reset test catches unknown outputs only in Icarus, because Verilator has no X. With the planted fault, early_dead_tap and stopped_clock miss in both simulators (failures = 4).

### Flow

`flow/run.sh` puts the sequencer through the stock OpenROAD flow on sky130hd under `build/flow`, on an 80 × 80 um die with a 60 × 60 um core. The clock is 1 MHz, and every port has input or output delays of 20% of the period, with a minimum of 0. The flow repairs the slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V) Liberty corners together, with a hold margin of 0.1 ns, and repairs timing again after the clock tree with the SDC read anew. The script then times the routed design with the extracted parasitics in one OpenROAD session per corner, with a 5% derate early and late, and adds the router's DRC count to the antenna violations. The synthesised design has 90 cells and 104 after repair. It places no conb_1 cell, so the npc.2 trap of that cell does not arise. Note that the script does not run the kit's KLayout DRC on the GDS.

| Figure | Slow corner | Fast corner |
| --- | --- | --- |
| Worst setup slack | 597.56 ns | 599.18 ns |
| Worst hold slack | 0.707 ns | 0.219 ns |
| Routing DRC and antenna violations | 0 | 0 |

These come from `signoff sim` of the flow bench, which took under 2 minutes on two threads. The setup slack is large because the tester clock is slow. Hold is the check that binds. Its worst path at the fast corner runs between the two synchroniser flip-flops, with the port paths (minimum delay 0) about 0.1 ns behind.

## Self-test in ngspice

The selftest bench runs the sequencer's RTL on the whole detector in one transient. Icarus runs the RTL inside ngspice through a d_cosim instance. `tb/selftest_cosim.sv` packs the sequencer's pins into one input vector and one output vector, because d_cosim connects ports by position, and the first node of each vector is its most significant bit. `make cosim` compiles the wrapper and `rtl/selftest.sv` into `build/cosim/selftest.vvp`, and the bench fails when that file has not been built.

The supply rises from 0 to 1.8 V in 100 µs through 1 ohm. The tester's clock runs at 1 MHz, the fastest that the pin allows, where every wait count is shortest. It has 5 ns edges and reaches the sequencer through 1 kohm into 300 fF of pin capacitance. test_rst_n, test_start and trip_test_pin also come through 1 kohm, and trip_test_pin stays low. test_rst_n rises 20 µs after the supply settles and test_start 50 µs later, well inside the power-up reset, so the sequencer must first wait for the power-up release. Its trip_test output drives the detector's trip_test pin through 1 kohm, and reset_n with its 50 fF load goes back to the sequencer. Each bridge between ngspice and Icarus switches at half the supply with no band between its thresholds. A level inside the band would reach Icarus as x, and a clock that passes through x gives two rising edges. The run lasts 2 ms.

`pass` is 1 when the run ends with test_done and test_pass high and the waveforms show the test itself. trip_test must rise once, after the power-up release, and reset_n must fall while it is high, stay low until it falls, and release before test_done rises. The bench also prints when the request rises (request_us, from the start), the assertion after it (assert_us), the release after the request drops (release_us) and when done rises (done_us). From `signoff run` on commit 96e8e46, extracted core:

| Corner | request_us | assert_us | release_us | done_us | pass |
| --- | --- | --- | --- | --- | --- |
| tt, 27 C | 453.5 | 4.6 | 490.4 | 953.5 | 1 |
| ss, 0 C | 548.5 | 6.4 | 621.1 | 1181.5 | 1 |
| ff, 70 C | 370.5 | 3.2 | 362.2 | 741.5 | 1 |

The assertion takes 3 to 6 µs. In the fourth and fifth releases it took 10 to 23 µs, because the test tap had to charge the tap's 57 × 57 µm capacitor to vss when trip_test switched it in; that capacitor went with the held well.

The request rises 2 to 3 µs after the power-up release, two clocks in the synchroniser and one in the wait. The release after the request drops comes 30 to 60 µs later than t_ready on the ramp bench's power-up (the reset driver's table). On a copy with the test tap switch wired to the normal tap, so that trip_test no longer moves the trip, the request rose after the power-up release as before, the flag never fell and pass read 0 (`signoff sim` at tt and ss_cold, outside CI). We did not make that a planted fault of the configuration, because each selftest run costs 3 to 4 minutes a corner, and seqsim's early_dead_tap case holds the same sequence on the model.

A run takes 3 to 4 minutes a corner. The deck sets `xtrtol` to 7, because XSPICE devices otherwise make ngspice cut trtol to 1 (see the design failures).

## Second draw

Every sample row was run once more on a second fixed draw of 30 samples (`signoff sim signoff/dipvane.toml ramp --corner tt,ss_cold,ff_hot --samples 30 --seed 7`, and `step fallrate --corner ss_cold --samples 30 --seed 7`, on commit eef8b0e, whose circuit is this release's). The first draw is CI's: the ramp rows from `signoff sim` of the same bench without `--seed` on the same commit, and the step and fallrate rows from `signoff run` on commit 96e8e46.

| Row | Window | CI's draw | Second draw |
| --- | --- | --- | --- |
| hyst_samples_tt | 20 to 60 mV | 36.1 to 55.6 mV | 29.1 to 55.6 mV |
| hyst_samples_ss | 20 to 60 mV | 35.7 to 55.6 mV | 27.9 to 55.2 mV |
| hyst_samples_ff | 20 to 60 mV | 27.1 to 47.4 mV | 24.0 to 47.4 mV |
| trip_samples_ss | 1.40 to 1.60 V | 1.4338 to 1.4912 V | 1.4115 to 1.4822 V |
| trip_samples_ff | 1.40 to 1.60 V | 1.5311 to 1.5877 V | 1.5061 to 1.5779 V |
| fall_assert_samples_ss | at most 50 µs | 17.0 to 21.6 µs | 16.9 to 25.0 µs |
| fall_rate_samples_ss | 1.40 to 1.60 V | 1.3973 to 1.4559 V, 2 samples below 1.40 V | 1.374 to 1.446 V, 3 samples below 1.40 V |

Over both draws the lowest ff_hot hysteresis sample sits 4.0 mV inside 20 mV and the highest ss_cold one 4.4 mV inside 60 mV, which is the centring asked of the cross-coupled ratio. Every sample of both draws is inside its window except the trip at 1 V/ms, with two samples below 1.40 V on CI's draw and three on the second, which stays on the pending list (see Trip on a 1 V/ms fall). The step assertion stays within the 35 µs design aim on every sample of both draws. The falling trip's sigma is 12.9 to 13.5 mV on CI's draw and 15.0 to 15.1 mV on the second, against the specification's 25 mV; the 12 mV stretch goal is missed on both.

## Results

The results of every row, with the run that made each figure, are in the README. The block figures in this note come from scratch decks that are not part of the project, except where a bench is named.
