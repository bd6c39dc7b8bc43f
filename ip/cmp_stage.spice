* Comparator tail, latching load and output stage

.subckt cmp_stage vdd vss pbias tail outp outn cmp_out

* tail, ten unit copies for 100 nA
* The load gates are large, so the tail current sets how fast the latch settles on a 1 V/ms
* supply fall. With 40 nA that fall tripped 52 mV below the slow trip at tt, 57 mV at ss_cold.
xmt1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt5 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt6 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt7 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt8 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt9 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt10 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current sinks, half of each side's current
* The sinks take 25 nA of the 50 nA on each side, so the latch sees half of the pair's
* current difference and needs twice the width ratio for the same input hysteresis. Their own
* mismatch moves both switching points together, so it adds offset but no hysteresis spread.
* Their gates hang on nbias rather than on the latch nodes, so they can be long without
* slowing the latch.
xmsb1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp outp nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsn outn nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* load diodes
* Each latch device has its own source resistor of about 2.1 Mohm, which drops about 55 mV and
* divides its threshold mismatch by roughly 2.5 at the switching points. The devices are lvt,
* because nfet_01v8 with that drop left the input pair too little drain voltage at ff 70 C.
* Resistors 25% longer left the pair only 47 mV there at a 1.1 V supply.
* At 30 um2 a device the gates still dominate the latch node capacitance. Larger devices
* matched better but delayed the trip on a 1 V/ms fall.
xmdp outp outp sdp vss sky130_fd_pr__nfet_01v8_lvt w=10.5 l=2.9 ad=3.045 as=3.045 pd=21.58 ps=21.58
xmdn outn outn sdn vss sky130_fd_pr__nfet_01v8_lvt w=10.5 l=2.9 ad=3.045 as=3.045 pd=21.58 ps=21.58
xrdp sdp vss vss sky130_fd_pr__res_xhigh_po w=0.5 l=448
xrdn sdn vss vss sky130_fd_pr__res_xhigh_po w=0.5 l=448

* cross-coupled pair
* Width ratio 1.1725, with resistors shorter by the same ratio. The hysteresis moves by about
* 4 mV at vdd for each 0.01 of ratio.
xmcp outp outn scp vss sky130_fd_pr__nfet_01v8_lvt w=12.31 l=2.9 ad=3.570 as=3.570 pd=25.2 ps=25.2
xmcn outn outp scn vss sky130_fd_pr__nfet_01v8_lvt w=12.31 l=2.9 ad=3.570 as=3.570 pd=25.2 ps=25.2
xrcp scp vss vss sky130_fd_pr__res_xhigh_po w=0.5 l=382.1
xrcn scn vss vss sky130_fd_pr__res_xhigh_po w=0.5 l=382.1

* second stage, one unit copy as load
* The lvt driver switches while the rising latch node is still low in its swing, which
* saves part of the latch's settling on a fast fall.
xml2 stage2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2 stage2 outp vss vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.8 ad=3.77 as=3.77 pd=26.58 ps=26.58
xmdummy vss outn vss vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.8 ad=3.77 as=3.77 pd=26.58 ps=26.58

* no-bias pull-down
* Without bias every pbias copy is off and stage2 is set by leakage alone. The wide driver
* and this device then hold it low, so cmp_out stays low. A pull-down on cmp_out itself,
* against a pull-up starved by a pbias copy, lost that leakage race at tt.
xmhold stage2 vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
xmb1p stage2_b stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmb1n stage2_b stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmb2p cmp_out stage2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2n cmp_out stage2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
cw1 outp vss 3f
cw2 outn vss 3f
cw3 stage2 vss 2f
cw4 stage2_b vss 1f
cw5 cmp_out vss 2f
cw6 nbias vss 2f
cw7 sdp vss 1f
cw8 sdn vss 1f
cw9 scp vss 1f
cw10 scn vss 1f

.ends cmp_stage
