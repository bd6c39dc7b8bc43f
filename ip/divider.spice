* Rail divider with normal and test taps

.subckt divider vdd vss trip_test vtap

* top leg, 22.9 Mohm
* About 3100 um of 0.35 um poly (0.14 % sigma). It is split so that ngspice stays quick.
xrt1 vdd t1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=310
xrt2 t1 t2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=310
xrt3 t2 t3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=310
xrt4 t3 t4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=310
xrt5 t4 t5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=310
xrt6 t5 t6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=310
xrt7 t6 t7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=310
xrt8 t7 t8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=310
xrt9 t8 t9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=310
xrt10 t9 tap_normal vss sky130_fd_pr__res_xhigh_po w=0.35 l=310

* bottom leg, 2.01 Mohm
* The bottom leg is drawn 1.41 um wide (0.10 % sigma against the top leg's 0.14 %), which
* keeps the tap ratio sigma near 0.16 %. Its lengths set the tap ratios.
xrm1 tap_normal m1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=216.1
xrm2 m1 tap_test vss sky130_fd_pr__res_xhigh_po w=1.41 l=216.1
xrb1 tap_test b1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=229.5
xrb2 b1 b2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=229.5
xrb3 b2 b3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=229.5
xrb4 b3 vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=229.5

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
cw3 test_b vss 1f
cw4 vtap vss 3f

.ends divider
