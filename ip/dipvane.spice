* Dipvane brown-out detector, top level

.include ptat_source.spice
.include ref_core.spice
.include divider.spice
.include comparator.spice
.include reset_driver.spice
.include test_mux.spice
.include test_buffer.spice
.include trim_latch.spice

.subckt dipvane vdd vss reset_n test_en test_sel trip_test test_rst_n atest
+ trim_load trim4 trim3 trim2 trim1 trim0

* bias and reference
xbias vdd vss pbias kick ptat_source
xref vdd vss pbias vref ref_core

* vref hold capacitor, 4 x 7.2 pF MIM to vss
* It filters the reference's own answer to a supply fall, a sag of the bias current while the
* PTAT core settles. With 14.4 pF vref left its settled value by 2.7 mV on a fall from 1.8 to
* 1.3 V in 10 us, with 28.8 pF by 1.1 to 1.3 mV. The mirror's 25 nA still charges it in
* about 150 us at power-up.
xchold1 vref vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xchold2 vref vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xchold3 vref vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xchold4 vref vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* input wells, held at the highest recent supply
* The comparator pair's gates couple mostly to their n-well, so the well must not follow vdd down.
* The diode charges it on every rise, and its body on nwell_cmp keeps it from discharging the
* node on a fall. A resistor from vdd would lag the power-up as long as it holds the fall. The
* MIM keeps the gates from pulling the node themselves. A 4/0.5 diode leaked the well back to
* vdd within 200 us of a fall at ff, 70 C.
xmwell nwell_cmp nwell_cmp vdd nwell_cmp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcwell nwell_cmp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* trim code
* The start-up leg's kick clears the latch to code 0, so the code survives every sag that the
* bias rides through and returns to 0 after a power cycle. reset_n never clears it. The
* divider shorts a segment whose bit is 0 in bits 0 to 3 and the 16-step segment when bit 4 is
* 1, which makes the two's complement code 0 the untrimmed string.
xtrim vdd vss kick trim_load trim4 trim3 trim2 trim1 trim0 code4 code3 code2 code1 code0
+ code4_b code3_b code2_b code1_b code0_b trim_latch

* tap compensation, 6 x 6 um MIM from vtap to vdd
* With the pair's well held, the tap's 1.4 pF all goes to quiet nodes, and behind the divider's
* 3.7 Mohm it lagged a 1 V/ms fall by 4 to 5 mV at vdd. About r/(1 - r) of that capacitance to
* vdd makes the tap follow r*vdd. 7 x 7 um balanced tt and ss_cold and made the tap lead at
* ff_hot, so it is three quarters of that, and no corner makes the tap lead a fast fall above
* the window.
xccomp vtap vdd sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* supply sensing
xdivider vdd vss trip_test vtap code4 code3_b code2_b code1_b code0_b divider
xcomparator vdd vss nwell_cmp pbias vtap vref cmp_out comparator
xdriver vdd vss pbias cmp_out reset_n reset_driver

* test_rst_n pad pull-down
* The self-test sequencer's only reset. An open pin holds the sequencer in reset, which also
* gates its trip request off.
xmleak_rst test_rst_n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* test path
xmux vdd vss test_sel vref vtap mux_out test_mux
xbuffer vdd vss nwell_cmp test_en mux_out atest test_buffer

* top-level wiring, about 0.1 fF/um
cw_pbias pbias vss 10f
cw_vref vref vss 8f
cw_vtap vtap vss 8f
cw_well nwell_cmp vss 10f
cw_cmp cmp_out vss 5f
cw_mux mux_out vss 5f
cw_reset reset_n vss 5f
cw_kick kick vss 10f

.ends
