* Trim latch: the trip code, loaded from its pins and cleared only by a supply loss

.subckt trim_latch vdd vss clear trim_load d4 d3 d2 d1 d0 q4 q3 q2 q1 q0 qb4 qb3 qb2 qb1 qb0

* trim_load pull-down
* w=0.42 l=20 has no valid nfet_01v8 bin at ss (negative pclm), so the leaker is 0.55 wide
xmleak trim_load vdd vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* load inverse
xlp load_b trim_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xln load_b trim_load vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Each bit is a pair of inverters that a transmission gate from its pin overwrites while
* trim_load is high. The pin meets only the gate's diffusions, so an open or driven pin
* draws nothing while trim_load is low. The feedback inverter is four times longer than the
* forward one, so the pin through 1 kohm and the clear NMOS both win against it.
* clear is the start-up leg's kick, high from the first 0.6 V of a power-up, and after any sag
* deep enough to restart the bias, until the bias runs. The logic PMOS are lvt, l=2, so the
* latch settles at the 0.9 V where the kick lets go at ff. The whole latch leaks 0.04 nA at tt
* and 0.3 nA at ff, 70 C.

* bit 4
xtn4 d4 trim_load q4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp4 d4 load_b q4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfp4 qb4 q4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfn4 qb4 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp4 q4 qb4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn4 q4 qb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl4 q4 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 3
xtn3 d3 trim_load q3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp3 d3 load_b q3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfp3 qb3 q3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfn3 qb3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp3 q3 qb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn3 q3 qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl3 q3 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 2
xtn2 d2 trim_load q2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp2 d2 load_b q2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfp2 qb2 q2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfn2 qb2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp2 q2 qb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn2 q2 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl2 q2 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 1
xtn1 d1 trim_load q1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp1 d1 load_b q1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfp1 qb1 q1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfn1 qb1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp1 q1 qb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn1 q1 qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl1 q1 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 0
xtn0 d0 trim_load q0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp0 d0 load_b q0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfp0 qb0 q0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfn0 qb0 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp0 q0 qb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn0 q0 qb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl0 q0 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
cw_load trim_load vss 2f
cw_load_b load_b vss 3f
cw_q4 q4 vss 1f
cw_q3 q3 vss 1f
cw_q2 q2 vss 1f
cw_q1 q1 vss 1f
cw_q0 q0 vss 1f
cw_qb4 qb4 vss 1f
cw_qb3 qb3 vss 1f
cw_qb2 qb2 vss 1f
cw_qb1 qb1 vss 1f
cw_qb0 qb0 vss 1f

.ends trim_latch
