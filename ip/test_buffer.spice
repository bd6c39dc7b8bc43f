* Test buffer: PMOS-input OTA in unity gain with its own soft-started bias

.subckt test_buffer vdd vss nwell_cmp test_en in out

* test_en pull-down and inverse
xmpd test_en vdd vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmip en_b test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin en_b test_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42

* soft start and soft exit
* The switch gate follows test_en through a 30 Mohm, 6 pF filter both ways, and the bias
* only moves while the switch and xmoff cross their thresholds. Tau is near 180 us for a tail
* rise of about 50 us. The pair's inversion charge comes from vref, so a faster edge kicks
* vref by several millivolts on entry and by 30 mV on a hard exit.
xrst test_en soft vss sky130_fd_pr__res_xhigh_po w=0.35 l=5250
xcst soft vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* bias leg, about 5 uA from the diode drop across rb
xmbd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrb pb rbot vss sky130_fd_pr__res_xhigh_po w=0.35 l=29
xmsw rbot soft vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff pb soft vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26

* tail, three copies of the bias diode
* The low-threshold device leaves rb most of the supply, which keeps the tail within 11 to
* 18 uA over the corners. Its l=4 holds the leakage with test_en low to about 2 nA at ff 70 C.
xmt1 tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2 tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3 tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, n-well on nwell_cmp
* The standard-threshold pair with its body effect puts the tail near 1.3 V, so both pair
* devices stay saturated although their drains sit 0.3 V apart. A low-threshold pair leaves
* the diode side near triode and reads 8 to 13 mV high from that drain difference.
* The mux keeps the input on vref while the buffer is off, so its well shares the comparator
* pair's held node. With the well at vdd its 0.1 pF to the well pulled vref down on every fall.
xmp1 d1 in tail nwell_cmp sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2 out out tail nwell_cmp sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS mirror in weak inversion, so the output device saturates at Vds = 0.13 V
xmn1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
xmn2 out d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58

* weak output clamp while off, a few microseconds into 50 pF
xmcl out en_b vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* wire loads
cw1 tail vss 5f
cw2 d1 vss 5f
cw3 out vss 10f
cw4 pb vss 5f

.ends test_buffer
