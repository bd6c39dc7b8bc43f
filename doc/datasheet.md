# Dipvane brown-out detector

Dipvane watches the 1.8 V always-on rail of a wearable patch on SKY130 and holds its active-low flag `reset_n` low while the rail is below 1.50 V. It runs from the rail it watches, draws about 270 nA at 1.8 V and 27 C, needs no external reference and no clock, and releases the flag a timer delay (t_ready) after the rail comes back. Untrimmed (code 0, blank fuses) its falling trip lies within 1.40 to 1.60 V over process, temperature and mismatch; a five-bit trim code, found by the production tester and loaded from the SoC's fuses into a latch of the IP's own, brings it within 1.485 to 1.515 V (see Trimming). A test mode lets the production tester read the reference on a pin and force a trip, and a small synthesised sequencer runs that trip test from the tester's clock and reports pass on a pin.

The rail is divided down by a res_xhigh_po string and compared with a reference made by a self-cascode pair of nfet_01v8 and nfet_01v8_lvt, biased from a resistor-less PTAT current source. A two-stage comparator with a degenerated positive-feedback load gives the hysteresis. A reset driver holds the flag low until the bias has started and the timer has run out, and a supply-loss clear empties the timer on a dip that is too fast for the comparator. The clear acts on a drop below the supply's recent peak, so on a slow fall only the comparator clears the timer. A capacitor on the divider's tap keeps the tap at its share of the supply on fast edges, so a fast fall that stays above the trip does not reset the part. The trim code shorts binary segments of the divider above both taps, and the latch that holds it is cleared only by the start-up leg's kick, that is by a supply loss deep enough to stop the bias, never by reset_n.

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

The table is written by `doc/results.py` from the values of the CI run of `make test` on commit dfae987, in ngspice 45, where every sign-off configuration ended in SIGNOFF PASS. Min and max are taken over the three sign-off corners (tt at 27 C, ss at 0 C with high resistors and capacitors, ff at 70 C with low ones, all at 1.8 V), the temperatures that each row names (0, 27 and 70 C for the ramp and the fall rate), and the 30 fixed-seed mismatch samples where a row has them. Typ is the tt run at 27 C. "Extracted core" means that ptat_core, ref_core and cmp_pair were simulated from their extracted layouts (capacitance only) and every other cell from its schematic. The model figures come from the real-number model with parameters from block runs at each corner.

<!-- results: generated by doc/results.py, do not edit by hand -->
| Parameter | Conditions | Min | Typ | Max | Unit | Run |
| --- | --- | --- | --- | --- | --- | --- |
| Falling trip | static, settled search | 1.458 | 1.504 | 1.555 | V | ramp, 9 runs (ff_hot, ss_cold, tt), extracted core |
| Falling trip, fast fall | linear fall at 1 V/ms | 1.408 | 1.461 | 1.521 | V | fallrate, 9 runs (ff_hot, ss_cold, tt), extracted core |
| Falling trip, mismatch | static, 30 samples each at ss_cold and ff_hot | 1.443 |  | 1.573 | V | ramp, 60 runs (ff_hot, ss_cold), extracted core |
| Falling trip sigma | static, 30 samples at tt |  | 0.01017 |  | V | ramp, tt, sigma of 30 samples, extracted core |
| Hysteresis | static, settled search | 32.97 | 39.61 | 40.39 | mV | ramp, 9 runs (ff_hot, ss_cold, tt), extracted core |
| Hysteresis, mismatch | static, 30 samples each at tt, ss_cold and ff_hot | 25.16 |  | 49.77 | mV | ramp, 90 runs (ff_hot, ss_cold, tt), extracted core |
| Supply current | 1.8 V, 27 C, test mode off |  | 269.1 |  | nA | idle, tt, extracted core |
| Release after power-up | 100 us ramp to 1.8 V, from the settled supply | 0.3311 | 0.4428 | 0.5524 | ms | ramp, 9 runs (ff_hot, ss_cold, tt), extracted core |
| Release supply above the rising trip | 100 us ramp to 1.8 V | 211.4 | 255.9 | 303.6 | mV | ramp, 9 runs (ff_hot, ss_cold, tt), extracted core |
| Assertion delay | 1.8 to 1.3 V in 10 us | 18.29 | 29.57 | 44.47 | us | step, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Reset length after a dip | to 0.8 V for 20 us, and to 0 V for 50 us | 326.9 | 427.9 | 512.4 | us | dip, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Release after a dip | from the supply's return | 332 | 443.6 | 553.3 | us | dip, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Reset length after a sag | 2 ms at 0.5 to 0.9 V, 10 us edges | 299.5 | 399 | 502 | us | sag, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Release after a sag | from the supply's return | 386.9 | 537.4 | 635.1 | us | sag, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Flag edges, fast fall above the window | 1.95 V to 1.61 V and to 1.65 V in 1 us | 0 | 0 | 0 |  | fastedge, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Shortest reset, contact bounce | contacts of 10 to 300 us, drops of 2 and 10 us | 338.7 | 445.2 | 515.6 | us | bounce, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Test-pin reading error | 500 us after test entry, 1.8 V | 3.096 | 3.103 | 3.219 | mV | testread, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Test buffer phase margin | into 50 pF and 1 Mohm | 90.53 | 90.8 | 91.44 | deg | bufstab, 3 runs (ff_hot, ss_cold, tt), schematic |
| PTAT unit current after start-up | ramps of 1 us and 1 ms | 8.253 | 10.04 | 12.46 | nA | ptatstart, 6 runs (ff_hot, ss_cold, tt), extracted core |
| Reference drift | 0 to 70 C, box method | 5.262 | 5.262 | 30.04 | ppm/C | refdrift, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Model falling trip | static, 0.3 V/s walk | 1.462 | 1.505 | 1.556 | V | model, 3 runs (ff_hot, ss_cold, tt), model from block runs on the extracted core |
| Model hysteresis | static, 0.3 V/s walk | 28.53 | 35.69 | 35.69 | mV | model, 3 runs (ff_hot, ss_cold, tt), model from block runs on the extracted core |
| Model against transistors | static falling trip | 0.7208 | 0.7208 | 1.588 | mV | model, 3 runs (ff_hot, ss_cold, tt), model from block runs on the extracted core |
| Self-test in ngspice | 1 MHz clock, 1 = pass | 1 | 1 | 1 |  | selftest, 3 runs (ff_hot, ss_cold, tt), extracted core |
| Sequencer setup slack | slow and fast Liberty, 5% derate |  | 597.6 |  | ns | flow, slow and fast Liberty corners, logic, routed |
| Sequencer hold slack | slow and fast Liberty, 5% derate |  | 0.2191 |  | ns | flow, slow and fast Liberty corners, logic, routed |
<!-- end of results -->

Every trip and hysteresis figure above is static, read on settled levels with a regeneration lag under 1 mV. The falling trip sits 1.458 to 1.555 V over the corners and temperatures. On a fall at 1 V/ms the comparator's regeneration delay lowers it by 33 to 53 mV (see the typical curves). The rising trip is the falling trip plus the hysteresis. The falling trip sigma is a 30-sample estimate, and the same design read 14.2 mV with another draw of samples.

## Typical curves

The curves come from `make curves` on commit 4ccac46 (`benches/curves.toml`, the sign-off corners with the drawn core extracted, ngspice 45), plotted by `doc/curves.py`. The buffer's loop gain is from its schematic, since the test buffer is not drawn.

![Trips against temperature](curve_trip_temp.png)

The static trips move little over temperature. At tt the falling trip is 1.5045 to 1.5065 V and the rising trip 1.543 to 1.545 V from 0 to 70 C. At ss_cold the falling trip is 1.458 to 1.460 V, and at ff_hot 1.548 to 1.555 V, where the hysteresis shrinks from 40 mV at 0 C to 33 mV at 70 C.

![Falling trip against fall rate](curve_trip_rate.png)

A faster fall trips lower, because the comparator needs time to regenerate near its threshold (the dashed lines are the static trips). At 1 V/ms the falling trip is 1.461 V at tt, 1.408 V at ss_cold and 1.522 V at ff_hot. At 3 V/ms it leaves the 1.40 to 1.60 V window at ss_cold (1.342 V), and at 10 V/ms at every corner, where the flag asserts only once the fall has ended at 1.30 V (tt and ss_cold) or at 1.365 V (ff_hot). The specification's trip window holds for falls up to 1 V/ms, and after a fall to any level below the trip the flag asserts within 50 us (step bench).

![Shortest resetting dip against its depth](curve_immunity.png)

Transient immunity at tt and 27 C, for dips from 1.8 V with 1 us edges. A dip to 1.2 to 1.45 V resets the detector once it stays at the bottom for 12 to 45 us (found by bisection), and a dip to 1.1 V or lower resets it on its edges alone. The compensated tap follows the supply on the edges, so the comparator needs the dip's full depth for its regeneration time, and a dip shorter than that passes without a reset. A dip that is wide enough gives a full reset of at least t_ready.

![Power-up and brown-out waveforms](curve_waveforms.png)

The ramp bench (top) and the dip bench (bottom) at tt and 27 C. The flag releases t_ready after the comparator reports a good supply. The ramp bench then searches for the static falling trip with settled levels, each flip followed by a return to 1.8 V, rests at 1.2 V and 1.1 V, searches for the rising trip on the comparator, and releases the flag at 1.8 V. After each dip of the dip bench the flag stays low for at least 427 us.

![Hysteresis spread under mismatch](curve_hyst_spread.png)

Over the curves run's own 30 fixed-seed mismatch samples at tt the static hysteresis has a mean of 39.3 mV and a sigma of 5.3 mV, and every sample lies within 28.7 to 53.3 mV. The same seed gave a mean of 40.5 mV, a sigma of 4.6 mV and 31.4 to 49.0 mV before the trim latch added devices to the netlist, which shifts the order of the mismatch draws, so the two are different draws of the same comparator. The sign-off run draws its own samples, and its figures are in the table above.

![Supply current against supply voltage](curve_supply_current.png)

With test mode off the detector draws 220 nA at 1.1 V, 269 nA at 1.8 V and 281 nA at 1.95 V at tt (171 to 236 nA at ss_cold, 288 to 346 nA at ff_hot). The current steps down by 5 to 19 nA at the supply where the flag releases. Part of the step is the timer's charging current, which runs to ground through its discharge switch while the comparator reports a low supply.

![Test pin after test entry](curve_test_read.png)

After test entry the buffer's bias rises slowly, and atest settles about 3 mV above vref (3.10 mV 500 us after entry at tt). With test_sel high it reads vtap, and after test exit the clamp pulls atest to vss.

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

The selftest bench runs exactly this sequence on the transistor-level detector, with the sequencer's RTL in Icarus through ngspice's d_cosim, a 1 MHz clock with 5 ns edges through 1 kohm into 300 fF, and test_start raised inside the power-up reset. These figures come from `signoff sim signoff/dipvane.toml selftest` at each corner on commit e568370, extracted core:

| Corner | Request after start (us) | Assertion after request (us) | Release after request drop (us) | test_done (us) | pass |
| --- | --- | --- | --- | --- | --- |
| tt, 27 C | 545.5 | 15.7 | 504.8 | 1070.5 | 1 |
| ss, 0 C | 656.5 | 22.9 | 636.3 | 1320.5 | 1 |
| ff, 70 C | 434.5 | 10.2 | 374.5 | 824.5 | 1 |

A good part therefore reports within about 1.4 ms of power-up at 1 MHz. The sequencer is 90 standard cells of sky130_fd_sc_hd (104 after repair) and meets timing at 1 MHz at the slow and fast Liberty corners with a 5% derate (`make flow`).

## Reference design

The reference is the two-transistor self-cascode pair of "A 2-Transistor Sub-1V Low Power Temperature Compensated CMOS Voltage Reference: Design and Application" (section III). M1 (nfet_01v8, two W 15 / L 16 in series) sits below M2 (nfet_01v8_lvt, two W 19.2 / L 16 in series), their gates are joined at M2's drain, and a PMOS mirror feeds M2 with N·I and node X (vref) with another I, so M1 carries (N+1)·I. In the terms of the paper's ACM equations (1), (12) and (13), the final sizes give the figures below. `make acm` measured them at tt, 27 C and 1.8 V on the schematic, which has the same DC operating point as the extracted core because the extraction is capacitance only. The specific current of each composite device is read where its gm/ID, as a diode with its source at 0 V, has fallen to 2/3 of the weak-inversion plateau (i_f = 3).

| Quantity | M2 (nfet_01v8_lvt) | M1 (nfet_01v8) |
| --- | --- | --- |
| Aspect ratio S of the series pair | 19.2/32 = 0.60 | 15/32 = 0.47 |
| Specific current I_S | 47.4 nA | 95.8 nA |
| Sheet specific current I_SQ = I_S/S | 79 nA | 204 nA |
| Drain current | N·I = 25.5 nA | (N+1)·I = 51.1 nA |
| Forward inversion level | i_f2 = 0.54 | i_f1 = 0.53 |

| Quantity | Value |
| --- | --- |
| N (four mirror legs of 6.4 nA on each side) | 1.00 |
| alpha = i_f2/i_f1, equation (13) | 1.01 |
| k, equation (12) | −0.011 |
| vref at this operating point | 123.3 mV |

With alpha this close to 1 the two devices run at almost the same inversion level, so k from equation (12) is near zero and vref is set mostly by the threshold difference of the two device types. We therefore placed the zero-drift point with refdrift on the models rather than from equation (14). Vref is 122.7 mV at tt and 27 C, with a drift of 5.3 to 30.1 ppm/C over 0 to 70 C at the three corners (refdrift, extracted core).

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
