# Dipvane brown-out detector

Dipvane watches the 1.8 V always-on rail of a wearable patch on SKY130 and holds its active-low flag `reset_n` low while the rail is below 1.50 V. It runs from the rail it watches, draws about 290 nA at 1.8 V and 27 C, needs no external reference and no clock, and releases the flag a timer delay (t_ready) after the rail comes back. Untrimmed (code 0, blank fuses) its falling trip lies within 1.40 to 1.60 V over process, temperature and mismatch; a five-bit trim code, found by the production tester and loaded from the SoC's fuses into a latch of the IP's own, brings it within 1.485 to 1.515 V (see Trimming). A test mode lets the production tester read the reference on a pin and force a trip, and a small synthesised sequencer runs that trip test from the tester's clock and reports pass on a pin.

The rail is divided down by a res_xhigh_po string and compared with a reference made by a self-cascode pair of nfet_01v8 and nfet_01v8_lvt, biased from a resistor-less PTAT current source. A two-stage comparator with a degenerated positive-feedback load gives the hysteresis. A reset driver holds the flag low until the bias has started and the timer has run out, and a supply-loss clear empties the timer on a dip that is too fast for the comparator. The clear acts on a drop below the supply's recent peak, so on a slow fall only the comparator clears the timer. The comparator's input pair sits in an n-well of its own (`nwell_cmp`), charged from the rail by a diode and held by a capacitor when the rail falls, so a fast fall does not drag the comparator's inputs along, and a small capacitor from the divider's tap to the rail keeps the tap at its share of the supply on fast edges. The flag therefore asserts within about 20 µs of a fast fall below the trip, and a fast fall that stays above the trip does not reset the part. The trim code shorts binary segments of the divider above both taps, and the latch that holds it is cleared only by the start-up leg's kick, that is by a supply loss deep enough to stop the bias, never by reset_n.

```
 vdd ──┬──────────────┬──────────────────────────────┬───────────────┐
 ┌─────┴──────┐ pbias │ ┌──────────┐ vref ┌─────────┴──┐ cmp_out ┌──┴───────────┐
 │ptat_source ├───────┼─┤ ref_core ├──┬───┤ comparator ├────────►│ reset_driver ├──┬──► reset_n
 └────────────┘       │ └──────────┘  │ ┌─┤            │         └──────────────┘  │
                      │ ┌──────────┐  │ │ └────────────┘                           │
              ┌───────┴►│ divider  ├──┼─┘ vtap                                     │
              │         └──────────┘  │        ┌──────────┐ mux_out ┌─────────────┐│
              │ trip_test             └───────►│ test_mux ├────────►│ test_buffer ├┼──► atest
              │                  test_sel ────►└──────────┘         └──────▲──────┘│
 ┌────────────┴──┐                test_en ─────────────────────────────────┘       │
 │   selftest    │◄────────────────────────────────────────────────────────────────┘
 │  (sequencer)  │◄── test_clk, test_rst_n, test_start, trip_test pin
 └───────┬───────┘
         └──► test_done, test_pass

 trim[4:0], trim_load ──► trim_latch ──► code, to the divider's trim switches above both taps
 kick, from ptat_source ──► trim_latch: cleared to code 0 on a supply loss, never by reset_n
 vdd ──► diode ──► nwell_cmp, with 5 pF to vss: the n-well of the comparator's and the test buffer's input pairs
```

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| vdd | supply | 1.8 V always-on rail, monitored and supplying |
| vss | ground | |
| reset_n | output | Low while vdd is below the trip, push-pull to vdd, rated for 50 fF |
| test_en | input | Powers the test buffer and releases atest, active high, weak pull-down |
| test_sel | input | Mux select, 0 reads vref and 1 reads vtap, weak pull-down |
| trip_test | input | Selects the test tap directly, which moves the falling trip to about 2.4 V at code 0 (2.2 to 2.6 V over the codes), weak pull-down |
| atest | output | Buffered test reading into 50 pF in parallel with 1 Mohm, pulled to vss while test_en is low |
| test_clk | input | Sequencer clock from the tester, 100 kHz to 1 MHz |
| test_rst_n | input | Asynchronous reset of the sequencer, active low, weak pull-down, so an open pin holds the sequencer in reset and its request off |
| test_start | input | Starts a self-test while high, a level |
| test_done | output | The self-test has ended, held until test_start falls |
| test_pass | output | The self-test passed, valid while test_done is high |
| trim[4:0] | input | Trip trim code, two's complement, 0 is untrimmed; each step moves the falling trip by about 0.5% (7.5 mV at 1.50 V). Read only while trim_load is high |
| trim_load | input | Loads trim[4:0] into the IP's own latch while high, weak pull-down. The latch is cleared to code 0 by the IP's own supply loss, never by reset_n |

The test inputs take 1.8 V CMOS levels. Their pull-downs are long nfet_01v8 leakers that draw a few microamps only while an input is driven high. The code pins have no pull-down: they meet only the latch's input switches, so while trim_load is low they draw no current, driven high, low or left open, and may sit at any level between vss and vdd. Drive them only while vdd is up, because a pin above vdd feeds the part through the switches' diffusions. The sequencer drives the divider's select as the trip_test pin OR its own request, and the request is gated by test_rst_n.

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
| --- | --- | --- | --- | --- |
| Supply, detector operating | 1.1 | 1.8 | 1.95 | V |
| Supply, benches | 0 | | 1.95 | V |
| Temperature | 0 | 27 | 70 | C |
| Load on reset_n | | | 50 | fF |
| Load on atest | | 50 pF in parallel with 1 Mohm | | |
| test_clk frequency | 0.1 | | 1 | MHz |

Below 1.1 V the flag is held low but is not characterised. Below about 0.6 V the output stage has no supply to drive with.

## Electrical characteristics

The table is written by `doc/results.py` from the values of `signoff run signoff/dipvane.toml` on commit 96e8e46, in ngspice 45. Two rows miss their limits and are open on the pending list: the input well below vdd at DC (at ss and 0 C) and the falling trip at 1 V/ms over mismatch at ss_cold (two of 30 samples below 1.40 V). Min and max are taken over the three sign-off corners (tt at 27 C, ss at 0 C with high resistors and capacitors, ff at 70 C with low ones, all at 1.8 V), the temperatures that each row names (0, 27 and 70 C for the ramp, the fall rate, the trim search's verification and the trim sweep), and the 30 fixed-seed mismatch samples where a row has them. Typ is the tt run at 27 C. "Extracted core" means that ptat_core, ref_core and cmp_pair were simulated from their extracted layouts (capacitance only) and every other cell from its schematic; the trim sweep simulates the divider and the trim latch alone. The trim steps are in units of the nominal 7.5 mV step. The model figures come from the real-number model with parameters from block runs at each corner.

<!-- results: generated by doc/results.py, do not edit by hand -->
| Parameter | Conditions | Min | Typ | Max | Unit | Run |
| --- | --- | --- | --- | --- | --- | --- |
| Falling trip | static, settled search | 1.455 | 1.502 | 1.553 | V | ramp, 9 runs (ff_hot, ss_cold, tt), extracted core |
| Falling trip, fast fall | linear fall at 1 V/ms | 1.421 | 1.47 | 1.532 | V | fallrate, 9 runs (ff_hot, ss_cold, tt), extracted core |
| Falling trip, mismatch | static, 30 samples each at ss_cold and ff_hot | 1.434 |  | 1.588 | V | ramp, 60 runs (ff_hot, ss_cold), extracted core |
| Falling trip sigma | static, 30 samples at tt |  | 0.01293 |  | V | ramp, tt, sigma of 30 samples, extracted core |
| Hysteresis | static, settled search | 37.66 | 45.08 | 45.47 | mV | ramp, 9 runs (ff_hot, ss_cold, tt), extracted core |
| Hysteresis, mismatch | static, 30 samples each at tt, ss_cold and ff_hot | 27.11 |  | 55.62 | mV | ramp, 90 runs (ff_hot, ss_cold, tt), extracted core |
| Supply current | 1.8 V, 27 C, test mode off |  | 293.1 |  | nA | idle, tt, extracted core |
| Supply current, code pins high or open | 1.8 V, 27 C, test mode off | 293.1 |  | 293.1 | nA | idle, 2 runs (tt), extracted core |
| Trimmed falling trip | code from the search at 27 C, static at 0, 27 and 70 C | 1.499 | 1.502 | 1.506 | V | trim, 9 runs (ff_hot, ss_cold, tt), extracted core |
| Trimmed falling trip, mismatch | static, 30 samples at tt, each at its own code | 1.496 |  | 1.504 | V | trim, 30 runs (tt), extracted core |
| Trim step, smallest | adjacent codes, in nominal steps of 7.5 mV | 0.9967 | 0.9971 | 0.9973 |  | trimsweep, 9 runs (ff_hot, ss_cold, tt), schematic |
| Trim step, largest | adjacent codes, in nominal steps of 7.5 mV | 1.003 | 1.004 | 1.005 |  | trimsweep, 9 runs (ff_hot, ss_cold, tt), schematic |
| Trim span down | code 0 to -16, scaled to 1.50 V | 119.9 | 119.9 | 119.9 | mV | trimsweep, 9 runs (ff_hot, ss_cold, tt), schematic |
| Trim span up | code 0 to +15, scaled to 1.50 V | 112.4 | 112.4 | 112.4 | mV | trimsweep, 9 runs (ff_hot, ss_cold, tt), schematic |
| Release after power-up | 100 us ramp to 1.8 V, from the settled supply | 0.2686 | 0.3501 | 0.4447 | ms | ramp, 9 runs (ff_hot, ss_cold, tt), extracted core |
| Release supply above the rising trip | 100 us ramp to 1.8 V | 208.6 | 253.2 | 300.4 | mV | ramp, 9 runs (ff_hot, ss_cold, tt), extracted core |
| Assertion delay | 1.8 to 1.3 V in 10 us | 10.8 | 14.33 | 19.56 | us | step, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Assertion delay, mismatch | 1.8 to 1.3 V in 10 us, 30 samples at ss_cold | 16.96 |  | 21.58 | us | step, 30 runs (ss_cold), extracted core |
| vref departure on a fast fall | 1.8 to 1.3 V in 10 us, from its settled value at 1.3 V | 1.1 | 1.236 | 1.309 | mV | step, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Falling trip, fast fall, mismatch | linear fall at 1 V/ms, 30 samples at ss_cold | 1.397 |  | 1.456 | V | fallrate, 30 runs (ss_cold), extracted core |
| Input well below vdd | 2 s at 1.1, 1.8 and 1.95 V, 0, 27 and 70 C | 0.588 |  | 138.4 | mV | wellhold, 27 runs (ff_hot, ss_cold, tt), extracted core |
| Input pair source-drain voltage | flag released, ramp and 10 ms power-up | 185.7 |  | 301.3 | mV | ramp, 12 runs (ff_hot, ss_cold, tt), extracted core |
| Reset length after a dip | to 0.8 V for 20 us, and to 0 V for 50 us | 319.6 | 425.9 | 529.9 | us | dip, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Release after a dip | from the supply's return | 324.6 | 438.7 | 552.3 | us | dip, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Reset length after a sag | 2 ms at 0.5 to 0.9 V, 10 us edges | 275.9 | 421.3 | 499.4 | us | sag, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Release after a sag | from the supply's return | 373.2 | 486.7 | 545.1 | us | sag, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Flag edges, fast fall above the window | 1.95 V to 1.61 V and to 1.65 V in 1 us | 0 | 0 | 0 |  | fastedge, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Shortest reset, contact bounce | contacts of 10 to 300 us, drops of 2 and 10 us | 327.4 | 442 | 555.9 | us | bounce, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Test-pin reading error | 500 us after test entry, 1.8 V | 3.062 | 3.092 | 3.219 | mV | testread, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Test buffer phase margin | into 50 pF and 1 Mohm | 90.53 | 90.8 | 91.44 | deg | bufstab, 3 runs (ff_hot, ss_cold, tt), schematic |
| PTAT unit current after start-up | ramps of 1 us and 1 ms | 8.253 | 10.04 | 12.46 | nA | ptatstart, 6 runs (ff_hot, ss_cold, tt), extracted core |
| Reference drift | 0 to 70 C, box method | 5.262 | 5.262 | 30.04 | ppm/C | refdrift, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Model falling trip | static, 0.3 V/s walk | 1.459 | 1.503 | 1.553 | V | modelfit, 3 runs (ff_hot, ss_cold, tt), model from block runs on the extracted core |
| Model hysteresis | static, 0.3 V/s walk | 31.43 | 37.53 | 37.86 | mV | modelfit, 3 runs (ff_hot, ss_cold, tt), model from block runs on the extracted core |
| Model against transistors | static falling trip | 0.5293 | 1.399 | 1.399 | mV | model, 3 runs (ff_hot, ss_cold, tt), model from block runs on the extracted core |
| Model against transistors, trimmed | static falling trip at code -11 | 1.137 | 1.137 | 2.239 | mV | model, 3 runs (ff_hot, ss_cold, tt), model from block runs on the extracted core |
| Self-test in ngspice | 1 MHz clock, 1 = pass | 1 | 1 | 1 |  | selftest, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Sequencer setup slack | slow and fast Liberty, 5% derate |  | 597.6 |  | ns | flow, slow and fast Liberty corners, logic, routed |
| Sequencer hold slack | slow and fast Liberty, 5% derate |  | 0.2191 |  | ns | flow, slow and fast Liberty corners, logic, routed |
<!-- end of results -->

Every trip and hysteresis figure above is static, read on settled levels with a regeneration lag under 1 mV. The falling trip sits 1.455 to 1.553 V over the corners and temperatures. On a fall at 1 V/ms the comparator's regeneration delay lowers it by 21 to 37 mV, most at ss and 0 C. The rising trip is the falling trip plus the hysteresis. The falling trip sigma is a 30-sample estimate: 12.9 mV on this draw and 15.0 mV on a second fixed draw of the same design (seed 7, outside CI).

## Typical curves

The curves come from `make curves` on commit 3187478 (`benches/curves.toml`, the sign-off corners with the drawn core extracted, ngspice 45), plotted by `doc/curves.py`. The buffer's loop gain is from its schematic, since the test buffer is not drawn.

![Trips against temperature](curve_trip_temp.png)

The static trips move little over temperature. At tt the falling trip is 1.5018 to 1.5041 V and the rising trip 1.546 to 1.548 V from 0 to 70 C. At ss_cold the falling trip is 1.455 to 1.458 V, and at ff_hot 1.546 to 1.553 V, where the hysteresis shrinks from 45 mV at 0 C to 38 mV at 70 C.

![Falling trip against fall rate](curve_trip_rate.png)

A faster fall trips lower, because the comparator needs time to regenerate near its threshold (the dashed lines are the static trips). At 1 V/ms the falling trip is 1.470 V at tt, 1.421 V at ss_cold and 1.532 V at ff_hot. At 3 V/ms it leaves the 1.40 to 1.60 V window at ss_cold (1.382 V), and at 10 V/ms the flag asserts only once the fall has ended at 1.30 V at ss_cold, at 1.363 V at tt and 1.449 V at ff_hot. The specification's trip window holds for falls up to 1 V/ms on the nominal parts, and after a fall to any level below the trip the flag asserts within 50 us (step bench). Over mismatch at ss_cold a few parts in 30 trip up to 26 mV below 1.40 V at 1 V/ms (see the design notes, Trip on a 1 V/ms fall).

![Shortest resetting dip against its depth](curve_immunity.png)

Transient immunity at tt and 27 C, for dips from 1.8 V with 1 us edges. A dip to 1.2 to 1.45 V resets the detector once it stays at the bottom for 4.7 to 22.7 us (found by bisection), and a dip to 1.1 V or lower resets it on its edges alone. The tap follows the supply on the edges and the comparator's inputs no longer follow the well, so a dip needs only the comparator's regeneration time at its depth, and a dip shorter than that passes without a reset. A dip that is wide enough gives a full reset of at least t_ready.

![Power-up and brown-out waveforms](curve_waveforms.png)

The ramp bench (top) and the dip bench (bottom) at tt and 27 C. The flag releases t_ready after the comparator reports a good supply. The ramp bench then searches for the static falling trip with settled levels, each flip followed by a return to 1.8 V, rests at 1.2 V and 1.1 V, searches for the rising trip on the comparator, and releases the flag at 1.8 V. After each dip of the dip bench the flag stays low for at least 426 us.

![Hysteresis spread under mismatch](curve_hyst_spread.png)

Over the curves run's own 30 fixed-seed mismatch samples at tt the static hysteresis has a mean of 45.2 mV and a sigma of 5.2 mV, and every sample lies within 36.1 to 55.6 mV. These are the sign-off run's samples at tt too, because the netlist and the seed are the same.

![Supply current against supply voltage](curve_supply_current.png)

With test mode off the detector draws 248 nA at 1.1 V, 293 nA at 1.8 V and 304 nA at 1.95 V at tt (190 to 253 nA at ss_cold, 327 to 377 nA at ff_hot). The current steps down by 5 to 20 nA at the supply where the flag releases. Part of the step is the timer's charging current, which runs to ground through its discharge switch while the comparator reports a low supply.

![Test pin after test entry](curve_test_read.png)

After test entry the buffer's bias rises slowly, and atest settles about 3 mV above vref (3.09 mV 500 us after entry at tt). With test_sel high it reads vtap, and after test exit the clamp pulls atest to vss.

![Test buffer loop gain](curve_buffer_loop.png)

The buffer's loop gain into 50 pF and 1 Mohm is 26 to 29 dB at low frequency and crosses unity at 280 to 340 kHz, with a phase margin of 90.5 to 91.4 degrees over the three corners.

### Drawn core

The reference pair, the PTAT pairs with their mirrors and the comparator's input pair are drawn by `layout/core.py` (`make layout`), with dummies and their own tie rings. The comparator's input pair, the reference's mirror rows, the PTAT source's weak pair and its self-cascode quad are common-centroid. The reference pair's series stacks share a centroid only as whole stacks, and the PTAT mirror's three copies stand in line. Each cell is clean in Magic DRC and matches in netgen LVS in its own sign-off configuration.

![cmp_pair, 74.8 by 33.0 um](layout_cmp_pair.png)
![ref_core, 138.7 by 54.1 um](layout_ref_core.png)
![ptat_core, 98.0 by 63.9 um](layout_ptat_core.png)

## Self-test

The sequencer tests the trip path from the divider's test tap to the flag. The tester holds test_rst_n high, raises test_start and clocks test_clk until test_done rises, then reads test_pass and drops test_start. A test can be started at any time after the supply is applied, including during the power-up reset, because the sequencer first waits for the flag to be released.

| Step | Sequencer | Detector | Time at tt |
| --- | --- | --- | --- |
| 1 | waits for the synchronised flag to be high | power-up reset ends t_ready after the rising trip | up to t_ready after power-up |
| 2 | raises its request, trip_test goes high | the test tap puts the falling trip above 1.95 V, the flag asserts | about 16 us |
| 3 | drops the request once the flag is seen low | the flag releases t_ready later | t_ready, about 0.45 ms |
| 4 | raises test_done with test_pass | | two clocks |

Each wait is bounded by 4000 clocks, which is 4 ms at the fastest permitted clock of 1 MHz and covers the specification's 2 ms release plus our 1.5 ms bound on t_ready. A wait that runs out ends the test with test_done high and test_pass low, and drops the request, so a part whose test tap is dead or whose flag never releases fails after one wait. The clock may be slower, down to 100 kHz, where a failing part takes ten times longer to report. The flag is sampled through two flip-flops, and test_rst_n is the only reset, because the flag falls during its own test.

The selftest bench runs exactly this sequence on the transistor-level detector, with the sequencer's RTL in Icarus through ngspice's d_cosim, a 1 MHz clock with 5 ns edges through 1 kohm into 300 fF, and test_start raised inside the power-up reset. These figures come from `signoff run signoff/dipvane.toml` on commit 96e8e46 (selftest bench at each corner), extracted core:

| Corner | Request after start (us) | Assertion after request (us) | Release after request drop (us) | test_done (us) | pass |
| --- | --- | --- | --- | --- | --- |
| tt, 27 C | 453.5 | 4.6 | 490.4 | 953.5 | 1 |
| ss, 0 C | 548.5 | 6.4 | 621.1 | 1181.5 | 1 |
| ff, 70 C | 370.5 | 3.2 | 362.2 | 741.5 | 1 |

A good part therefore reports within about 1.2 ms of power-up at 1 MHz. The sequencer is 90 standard cells of sky130_fd_sc_hd (104 after repair) and meets timing at 1 MHz at the slow and fast Liberty corners with a 5% derate (`make flow`).

## Trimming

Dipvane's falling trip is trimmed at production test by a five-bit code. The SoC's fuse read-out can run only after reset_n releases, so the part keeps the code in a latch of its own: the SoC (or the tester) puts the code on trim[4:0] and raises trim_load, and the code acts from then on. The latch is cleared to code 0 only when the supply falls far enough to stop the detector's bias: a 2 ms sag to 0.85 V cleared it and one to 0.95 V kept it at every corner (trimhold deck, outside CI, commits 4ccac46 and c2ed65c). A sag that asserts reset_n but stays above that keeps the code, so a part trimmed upwards does not cycle through resets while the rail rests between its untrimmed and its trimmed trip, and after a power cycle the part starts untrimmed, as with blank fuses. Load the code whenever reset_n releases after a power-up; loading the same code again at any time is harmless.

Each code step moves the falling trip, the rising trip and the test trip by about 0.5% (7.5 mV at 1.50 V). Code −16 lowers the falling trip by about 120 mV and code +15 raises it by about 112 mV, which covers the untrimmed spread over process and mismatch. The step between adjacent codes stays within 0.5 to 1.5 nominal steps and the trip rises with the code at every corner and temperature and over mismatch (trimsweep bench).

![Falling trip against trim code](curve_trim_code.png)

The dots are the static falling trips at 27 C at codes −16, −8, 0, 8 and 15 (ramp bench), and the lines the trips that the trimsweep bench's tap ratios give for every code from code 0's static trip; the two agree within 2.1 mV. At tt the trip runs from 1.380 V at code −16 to 1.616 V at +15, at ss_cold from 1.338 to 1.567 V and at ff_hot from 1.422 to 1.665 V, so each corner reaches 1.50 V well inside the range (`make curves` on commit 3187478, extracted core).

### Procedure

The tester trims at 27 C, with a supply that it can set within 0.5 mV and a reading of reset_n. It runs a successive-approximation search on the offset code u = code + 16 (0 to 31), whose trip rises with u, most significant bit first:

1. Apply 1.8 V and wait for reset_n to release, then 50 µs more. The release comes t_ready, at most about 0.6 ms, after the rising trip; a part whose flag has not released 2.1 ms after power-up fails.
2. For each bit from 4 down to 0, set the trial u = (kept bits) + this bit, with the other lower bits 0. At 1.8 V put the trial code (u − 16, two's complement) on trim[4:0], raise trim_load for at least 10 µs, drop it, and drop the code pins again.
3. Bring the supply down to 1.50375 V (1.50 V plus half a step) and hold it. Read reset_n after the supply has been settled within 0.5 mV for at least 1 ms (the bench reads 1.3 ms after the start of the drop, through a 30 µs filter). If reset_n is high, the trip lies below the reading level, and the bit is kept.
4. Return to 1.8 V. After a reading with reset_n low, wait for reset_n to release, then 50 µs more, before the next trial; a part whose flag has not released after 1.6 ms (longer than the slowest t_ready) fails. After a high reading, 250 µs is enough.
5. After the last bit, load the chosen code, and write it to the fuses.

Reading at half a step above 1.50 V picks the code whose trip lies nearest 1.50 V, rather than the one just below it, and the settled hold keeps the comparator's regeneration lag under about 0.5 mV, so the reading is the static trip. The search takes 8.6 to 9.9 ms on the trim bench (every run of `signoff run` on commit 96e8e46), from power-up to the chosen code loaded, most of it in the five 1.3 ms holds; each reading with reset_n low adds the wait for the release, about 0.5 ms at tt. The fuse write is not included. The trip moves little with temperature, so a code found at 27 C holds at 0 and 70 C.

### Trimmed accuracy

The trim bench runs exactly this search on the transistor-level detector, with the tester in Icarus through ngspice's d_cosim driving the pins through 1 kohm, at 27 C on the corner's process and mismatch sample, then finds the static falling trip at the chosen code on the same sample, at 0, 27 and 70 C for the nominal corners and at 27 C for the tt samples.

| Corner | Code | Falling trip at 0 C | at 27 C | at 70 C | Error against 1.50 V |
| --- | --- | --- | --- | --- | --- |
| tt | 0 | 1.5022 V | 1.5018 V | 1.5041 V | +1.8 to +4.1 mV |
| ss | +6 | 1.5025 V | 1.5010 V | 1.4994 V | −0.6 to +2.5 mV |
| ff | −6 | 1.4986 V | 1.5006 V | 1.5061 V | −1.4 to +6.1 mV |
| tt, 30 samples | −4 to +3 | | 1.4963 to 1.5037 V | | −3.7 to +3.7 mV |
| ss, 30 samples | +1 to +9 | 1.4975 to 1.5053 V | | | −2.5 to +5.3 mV |
| ff, 30 samples | −10 to −3 | | | 1.5002 to 1.5123 V | +0.2 to +12.3 mV |

The corners and the tt samples are from `signoff run` on commit 96e8e46 (trim bench, extracted core), and the ss and ff samples from `make trimsamples` on commit 3187478, whose circuit is the same, outside CI. Every search read its levels 1.108 ms after they settled, and no run counted a flag error on its falling search. The ff errors lean high at 70 C because the search runs at 27 C and the trip at ff rises by about 5.5 mV from 27 to 70 C, on top of up to half a step of the code's own rounding.

## Reference design

The reference is the two-transistor self-cascode pair of "A 2-Transistor Sub-1V Low Power Temperature Compensated CMOS Voltage Reference: Design and Application" (section III). M1 (nfet_01v8, two W 15 / L 16 in series) sits below M2 (nfet_01v8_lvt, two W 19.2 / L 16 in series), their gates are joined at M2's drain, and a PMOS mirror feeds M2 with N·I and node X (vref) with another I, so M1 carries (N+1)·I. In the terms of the paper's ACM equations (1), (12) and (13), the final sizes give the figures below. `make acm` on commit 366242f measured them at tt, 27 C and 1.8 V through `signoff sim`, on the sign-off's models and simulator settings, on the schematic, which has the same DC operating point as the extracted core because the extraction is capacitance only. The specific current of each composite device is read where its gm/ID, as a diode with its source at 0 V, has fallen to 2/3 of the weak-inversion plateau (i_f = 3).

| Quantity | M2 (nfet_01v8_lvt) | M1 (nfet_01v8) |
| --- | --- | --- |
| Aspect ratio S of the series pair | 19.2/32 = 0.60 | 15/32 = 0.47 |
| Specific current I_S | 47.4 nA | 101.5 nA |
| Sheet specific current I_SQ = I_S/S | 79 nA | 217 nA |
| Drain current | N·I = 23.0 nA | (N+1)·I = 46.0 nA |
| Forward inversion level | i_f2 = 0.49 | i_f1 = 0.45 |

| Quantity | Value |
| --- | --- |
| N (four mirror legs of 5.7 nA on each side) | 1.00 |
| alpha = i_f2/i_f1, equation (13) | 1.07 |
| k, equation (12) | −0.076 |
| vref at this operating point | 122.7 mV |

With alpha = 1.07 the two devices run at inversion levels within 7% of each other, so k from equation (12) is small: its term k·phi_t in equation (8) is about −2.0 mV of the 122.7 mV, and vref is set mostly by the threshold difference of the two device types. We therefore placed the zero-drift point with refdrift on the models rather than from equation (14). Vref is 122.7 mV at tt and 27 C, with a drift of 5.3 to 30.1 ppm/C over 0 to 70 C at the three corners (refdrift, extracted core).

## Using the model

`model/dipvane_model.sv` is a real-number SystemVerilog model of the detector with the top cell's pins and vdd as a real input. It evaluates every TICK (250 ns by default). Its equations are:

- vref = VREF + VREF_LINE·(vdd − V_LINE) once vdd is above V_BIAS, and the comparator output is held low below V_BIAS;
- the trim latch takes trim[4:0] while trim_load is high and is cleared to code 0 while vdd is below V_BIAS, as the start-up leg's kick clears it;
- vtap = vdd/(1/R_NORMAL + Σ TRIM_WEIGHTi·code[i]) with the code's bits code[4:0] (two's complement, bit 4 with a negative weight, since it shorts the 16-step segment), and the test tap scales it by R_TEST/R_NORMAL with trip_test high;
- the comparator flips once the overdrive past its static switching point (vref + V_FALL_IN falling, vref + V_RISE_IN rising), integrated over time, reaches Q_FALL or Q_RISE, so a walk of rate s at the input trips sqrt(2·Q·s) past the static point and a step of overdrive V trips after Q/V;
- the timer charges for t_ready, interpolated between T_READY_LOW at V_READY_LOW and T_READY_HIGH at V_READY_HIGH, while the comparator reports a good supply, and is emptied at once otherwise;
- the supply-loss clear empties the timer and holds the flag low while vdd is more than V_DROP below vmem, a memory of the supply's peak that relaxes with TAU_MEM;
- reset_n = cmp_out AND ready AND no clear, T_DRIVER after its inputs, and atest follows the selected node with TAU_ATEST while test_en is high.

The defaults are the block figures at tt. For another corner, run the model bench (`signoff sim signoff/dipvane.toml model --corner ss_cold --out DIR`), which simulates the reference, the divider, the comparator and the reset driver through the sign-off header and netlists, writes the parameters to `params.svh` and `params.txt` in its run folder, finds the model's static trips in Icarus on slow walks through them, and compares its static falling trip with the transistors' from the ramp deck's search, at code 0 and at code −11. The divider deck reads the tap ratio at code 0 and at each one-hot code, and TRIM_WEIGHTi is the change of the inverse ratio that bit i makes. `tb/model_tb.sv` shows how to drive the model from a supply profile with the generated parameters. The model does not describe the test buffer's settling (TAU_ATEST is a plain estimate), the comparator's supply sensitivity, the supply's coupling onto vref (so it asserts on the step bench's fall after 11 µs at tt where the transistors take 30 µs), or any behaviour below about 1 V beyond the bias start and the clear. Its static hysteresis reads 4 to 5 mV below the transistors', because the model bench extrapolates the static points from two walk rates.

## Long records

`make records` runs the model over records too long for ngspice, with each corner's parameters from the model bench, and writes `doc/records.md`. On a 1 s power-up the flag releases once, at 1.50 to 1.59 V. On a 10 s battery discharge from 1.95 V to 1.1 V with 100 mV load steps every 100 ms, the flag first asserts when a load step reaches the falling trip (at 3.5 to 4.6 s), resets on each further step until the unloaded rail is below the rising trip, and stays low from then on. Over 1000 random dips (0 to 1.7 V deep, 10 us to 1 ms wide) no dip that went 20 mV below the falling trip for 100 us or longer was missed, none that stayed above the rising trip reset the part, and the shortest reset after a return was 352 us (ff_hot). These are model figures, from the run named in `doc/records.md`.
