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

* vref hold capacitor, 2 x 7.2 pF MIM to vss
* The comparator's input gates couple to their n-well at vdd, so a fall from 1.8 to 1.3 V in
* 10 us dragged vref 190 mV down and slowed the assertion past 50 us at ss. With 15 pF and
* 46 nA the dip stays small and vref still settles well within t_ready at power-up.
xchold1 vref vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xchold2 vref vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* vtap compensation, 57 x 57 um MIM to vss
* The input pair's gates couple vtap to vdd through their n-well (0.51 to 0.60 pF). We put
* 1/r - 1 = 11.4 times that from vtap to vss, so the tap follows r*vdd on a fast edge instead
* of diving below vref. It is sized at ff_hot, where the MIM reads 11% low, so tt and ss_cold
* are 12% and 21% over, which slows the step assertion at ss_cold.
xctap vtap vss sky130_fd_pr__cap_mim_m3_1 w=57 l=57

* trim code
* The start-up leg's kick clears the latch to code 0, so the code survives every sag that the
* bias rides through and returns to 0 after a power cycle. reset_n never clears it. The
* divider shorts a segment whose bit is 0 in bits 0 to 3 and the 16-step segment when bit 4 is
* 1, which makes the two's complement code 0 the untrimmed string.
xtrim vdd vss kick trim_load trim4 trim3 trim2 trim1 trim0 code4 code3 code2 code1 code0
+ code4_b code3_b code2_b code1_b code0_b trim_latch

* supply sensing
xdivider vdd vss trip_test vtap code4 code3_b code2_b code1_b code0_b divider
xcomparator vdd vss pbias vtap vref cmp_out comparator
xdriver vdd vss pbias cmp_out reset_n reset_driver

* test_rst_n pad pull-down
* The self-test sequencer's only reset. An open pin holds the sequencer in reset, which also
* gates its trip request off.
xmleak_rst test_rst_n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* test path
xmux vdd vss test_sel vref vtap mux_out test_mux
xbuffer vdd vss test_en mux_out atest test_buffer

* top-level wiring, about 0.1 fF/um
cw_pbias pbias vss 10f
cw_vref vref vss 8f
cw_vtap vtap vss 8f
cw_cmp cmp_out vss 5f
cw_mux mux_out vss 5f
cw_reset reset_n vss 5f
cw_kick kick vss 10f

.ends
