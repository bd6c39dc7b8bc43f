* Comparator tail, latching load and output stage

.subckt cmp_stage vdd vss pbias tail outp outn cmp_out

* tail, fifteen unit copies for 150 nA
* The load gates are large, so the tail current sets how fast the latch settles on a 1 V/ms
* supply fall. The lag below the static trip goes about as the inverse square root of the tail:
* 45 mV at 100 nA, 37 mV at 150 nA and 31 mV at 200 nA at ss, 0 C, and it hardly moves with
* the sinks or the second stage.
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
xmt11 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt12 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt13 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt14 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt15 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current sinks, half of each side's current
* The sinks take 37.5 nA of the 75 nA on each side, so the latch sees half of the pair's
* current difference and needs twice the width ratio for the same input hysteresis. Their own
* mismatch moves both switching points together, so it adds offset but no hysteresis spread.
* Their gates hang on nbias rather than on the latch nodes, so they can be long without
* slowing the latch.
xmsb1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp outp nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsn outn nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* load diodes
* Each latch device has its own source resistor of about 1.4 Mohm, which drops about 55 mV and
* divides its threshold mismatch by roughly 2.5 at the switching points. The resistors scale
* inversely with the latch's current, so the drop and the pair's headroom stay put: with the
* tail at 150 nA and the resistors of a 100 nA tail, the pair had 40 mV at 1.1 V, ff, 70 C.
* The devices are lvt, because nfet_01v8 with that drop left the input pair too little drain
* voltage at ff 70 C.
* Resistors 25% longer left the pair only 47 mV there at a 1.1 V supply.
* At 30 um2 a device the gates still dominate the latch node capacitance. Larger devices
* matched better but delayed the trip on a 1 V/ms fall.
xmdp outp outp sdp vss sky130_fd_pr__nfet_01v8_lvt w=10.5 l=2.9 ad=3.045 as=3.045 pd=21.58 ps=21.58
xmdn outn outn sdn vss sky130_fd_pr__nfet_01v8_lvt w=10.5 l=2.9 ad=3.045 as=3.045 pd=21.58 ps=21.58
xrdp sdp vss vss sky130_fd_pr__res_xhigh_po w=0.5 l=298.67
xrdn sdn vss vss sky130_fd_pr__res_xhigh_po w=0.5 l=298.67

* cross-coupled pair
* Width ratio 1.1785, with resistors shorter by the same ratio. The hysteresis moves by about
* 4 mV at vdd for each 0.01 of ratio. It is about 8 mV lower at ff, 70 C than at the other
* corners, so the ratio puts the lowest ff_hot sample and the highest ss_cold one equally far
* inside 20 to 60 mV.
xmcp outp outn scp vss sky130_fd_pr__nfet_01v8_lvt w=12.374 l=2.9 ad=3.588 as=3.588 pd=25.33 ps=25.33
xmcn outn outp scn vss sky130_fd_pr__nfet_01v8_lvt w=12.374 l=2.9 ad=3.588 as=3.588 pd=25.33 ps=25.33
xrcp scp vss vss sky130_fd_pr__res_xhigh_po w=0.5 l=253.43
xrcn scn vss vss sky130_fd_pr__res_xhigh_po w=0.5 l=253.43

* second stage, half a unit copy as load
* The lvt driver switches while the rising latch node is still low in its swing, which
* saves part of the latch's settling on a fast fall. Half the load current gave the same trip
* on a 1 V/ms fall, so the other 5 nA went to the tail.
xml2 stage2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
