* Start-up leg of the PTAT source
.subckt ptat_startup vdd vss pbias nstart kick

* Sense node, held low by its capacitor at power-up
* Unit copies charge it once the source runs, which ends the kick. Four of them, so that
* they outrun the sink once the supply passes about 1 V.
xsense1 sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense2 sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense3 sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense4 sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The capacitor is 16 x 16 um so that the copies of a collapsed source, about 0.5 nA after a
* brown-out, cannot pull sense up with a supply that returns within 1 ms.
xhold sense vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xleak sense vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Supply check while kicking
* The sink holds sense low against the kicked copies until they can outrun it. At a low
* supply the copies are short of gate drive and the sink wins, so a slow ramp keeps the kick
* on up to 0.9 V (ff, 70 C) to 1.06 V (ss, 0 C), where the core can hold its own current.
* A leg that let go near 0.8 V left the core at 1% of its current, and it reached its
* operating point only near 1.3 V.
xsink1 sense kick sink1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xsink2 sink1 kick sink2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xsink3 sink2 kick sink3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xsink4 sink3 kick sink4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xsink5 sink4 kick sink5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xsink6 sink5 kick vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* Kick inverter
* The pull-up is a low-threshold device, because the clamp leakage held a standard one low
* on a 50 ms ramp, and the source never started.
xkickp kick sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The pull-down is six long devices in series, which puts the switching point 0.6 to 0.8 V
* below vdd. sense follows the supply down during a sag, so the kick also fires when the
* supply comes back from anywhere below about 1 V.
xkickn1 kick sense kickn1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkickn2 kickn1 sense kickn2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkickn3 kickn2 sense kickn3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkickn4 kickn3 sense kickn4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkickn5 kickn4 sense kickn5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkickn6 kickn5 sense vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* Kick clamp, two thresholds
* Caps the kick near 1.4 V, so the pull and the sink stop growing with the supply. Without
* it a kick on a 1 us rise to 1.8 V overdrove pbias for about 100 us, and a reset after a
* contact bounce lasted only a third of t_ready.
xclamp1 kick kick clamp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp2 clamp clamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Supply-loss clear of sense
* mem holds the highest recent supply through a diode whose n-well is mem itself. When vdd
* falls below about half of it, xlost lifts lost over the leakers, which are weak at that
* supply, and xclear empties sense. The sink stack then holds the leg on through the sag, so
* the source is pulled on when the supply returns, whatever the length of the sag and the
* level it returns to. The diode is wide so that mem recovers within a few ms at ss, and the
* 2 pF keeps mem up while xlost and the leakers both conduct as the supply passes 1 V.
xmem mem mem vdd mem sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmem mem vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xlost lost vdd mem mem sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlostleak1 lost vdd lostleak1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xlostleak2 lostleak1 vdd lostleak2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xlostleak3 lostleak2 vdd lostleak3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xlostleak4 lostleak3 vdd lostleak4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xlostleak5 lostleak4 vdd lostleak5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xlostleak6 lostleak5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xclear sense lost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Pull on pbias
* Current into nstart alone cannot start the core, because the self-cascode pair stays off
* with its gate at 0 V. Pulling pbias down turns on every branch.
xpull pbias kick vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* wire loads
cw_sense sense vss 3f
cw_kick kick vss 2f
cw_sink1 sink1 vss 1f
cw_sink2 sink2 vss 1f
cw_sink3 sink3 vss 1f
cw_sink4 sink4 vss 1f
cw_sink5 sink5 vss 1f
cw_clamp clamp vss 1f
cw_kickn1 kickn1 vss 1f
cw_kickn2 kickn2 vss 1f
cw_kickn3 kickn3 vss 1f
cw_kickn4 kickn4 vss 1f
cw_kickn5 kickn5 vss 1f
cw_mem mem vss 2f
cw_lost lost vss 1f
cw_lostleak1 lostleak1 vss 1f
cw_lostleak2 lostleak2 vss 1f
cw_lostleak3 lostleak3 vss 1f
cw_lostleak4 lostleak4 vss 1f
cw_lostleak5 lostleak5 vss 1f

.ends ptat_startup
