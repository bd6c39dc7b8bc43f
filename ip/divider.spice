* Rail divider with normal and test taps, and the trim segments above them

.subckt divider vdd vss trip_test vtap short4 short3 short2 short1 short0

* top leg, 41.8 Mohm
* About 5600 um of 0.35 um poly (0.11 % sigma). It is split so that ngspice stays quick, but no
* finer: the poly model is slow, and twice the segments made every whole-detector run 60% longer.
* Every device is twice the length that the 70 nA string of the fourth release had, so the
* string takes half the current.
xrt1 vdd t1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=566.06
xrt2 t1 t2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=566.06
xrt3 t2 t3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=566.06
xrt4 t3 t4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=566.06
xrt5 t4 t5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=566.06
xrt6 t5 t6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=566.06
xrt7 t6 t7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=566.06
xrt8 t7 t8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=566.06
xrt9 t8 t9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=566.06
xrt10 t9 trim_top vss sky130_fd_pr__res_xhigh_po w=0.35 l=566.06

* trim segments, 248 kohm a step (0.5 % of the string)
* They are twice as wide as the top leg, which halves their mismatch. The 16-step segment alone
* would otherwise move the step across the major carry by 0.08 steps sigma.
* Binary weights, the smallest next to the tap. A high short input shorts its segment. At code 0
* the top level shorts the four small segments and keeps the 16-step one, so the string is the
* untrimmed 49.6 Mohm, and each code step adds or removes one unit.
* Each segment is one device. Split in halves, the midpoint of a shorted segment carries no
* current, and at power-up one settled at -4e9 V in the poly model's false state, with 0.7 mA
* flowing back into the supply.
xrs4 trim_top s4 vss sky130_fd_pr__res_xhigh_po w=0.7 l=1280.1
xrs3 s4 s3 vss sky130_fd_pr__res_xhigh_po w=0.7 l=640.06
xrs2 s3 s2 vss sky130_fd_pr__res_xhigh_po w=0.7 l=320.06
xrs1 s2 s1 vss sky130_fd_pr__res_xhigh_po w=0.7 l=160.02
xrs0 s1 tap_normal vss sky130_fd_pr__res_xhigh_po w=0.7 l=79.98

* trim switches
* The segments sit 0.12 to 0.36 V above vss at the trip, so an NMOS with its gate at vdd shorts
* its segment with 0.8 V of overdrive or more. W/L = 13 keeps each on-resistance under 1 %
* of a step, and the lowest on-switches sit at the tap, where the overdrive is largest.
xsw4 trim_top short4 s4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw3 s4 short3 s3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw2 s3 short2 s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1 s2 short1 s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw0 s1 short0 tap_normal vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom leg, 4.02 Mohm
* The bottom leg is drawn 1.41 um wide (0.07 % sigma against the top leg's 0.11 %), which
* keeps the tap ratio sigma near 0.11 %. Its lengths set the tap ratios.
xrm1 tap_normal m1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=513.12
xrm2 m1 tap_test vss sky130_fd_pr__res_xhigh_po w=1.41 l=513.12
xrb1 tap_test b1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=418.56
xrb2 b1 b2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=418.56
xrb3 b2 b3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=418.56
xrb4 b3 vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=418.56

* trip_test pull-down
* w=0.42 l=20 stops ngspice at ss (Pclm is not positive), so the leaker is 0.55 wide.
* Keeps an open pin in normal operation and only draws current while the pin is driven high.
xmleak trip_test vdd vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* select inverter
xip test_b trip_test vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin test_b trip_test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* normal tap switch
xsnn tap_normal test_b vtap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnp tap_normal trip_test vtap vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* test tap switch
xstn tap_test trip_test vtap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstp tap_test test_b vtap vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw1 tap_normal vss 2f
cw2 tap_test vss 2f
cw_trim_top trim_top vss 1f
cw_s4 s4 vss 1f
cw_s3 s3 vss 1f
cw_s2 s2 vss 1f
cw_s1 s1 vss 1f
cw3 test_b vss 1f
cw4 vtap vss 3f

.ends divider
