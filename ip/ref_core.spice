* Self-cascode voltage reference, nfet_01v8 below nfet_01v8_lvt
.subckt ref_core vdd vss pbias vref

* bias mirror, N = 1, four legs of 5.7 nA each side (make acm)
* A w=5 l=20 leg gives 0.57 of the w=2 l=8 unit, because the longer channel has a higher
* threshold. 100 um2 a leg keeps the leg ratio error near 1.7 %. The current is four times
* what the pair needs for its inversion levels, so that vref recovers quickly from the charge
* that the comparator's input gates couple onto it in a fast supply fall.
xptop1 gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xptop2 gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xptop3 gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xptop4 gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpx1 vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpx2 vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpx3 vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpx4 vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* M2, lvt, carries N*I = 23.0 nA, i_f2 = 0.49 (make acm)
* Two devices in series because the models stop at L = 20 um.
xm2a gate gate m2_mid vss sky130_fd_pr__nfet_01v8_lvt w=19.2 l=16 ad=5.568 as=5.568 pd=38.98 ps=38.98
xm2b m2_mid gate vref vss sky130_fd_pr__nfet_01v8_lvt w=19.2 l=16 ad=5.568 as=5.568 pd=38.98 ps=38.98

* M1 carries (N+1)*I = 46.0 nA, i_f1 = 0.45
* alpha = 1.07 and k = -0.076 (make acm) put vref at zero drift. Four times the single-leg
* width (13.4 um) drifted 99 ppm/C, because the wider device has a lower specific current per
* square. refdrift puts zero drift at 15.0 um, with vref = 122.7 mV.
xm1a vref gate m1_mid vss sky130_fd_pr__nfet_01v8 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm1b m1_mid gate vss vss sky130_fd_pr__nfet_01v8 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58

.ends ref_core
