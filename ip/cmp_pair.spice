* Comparator input pair

.subckt cmp_pair nwell_cmp vss tail inp inn outp outn

* Each side is four 20/5 fingers, 400 um2 in all, for 0.77 mV offset sigma.
* The n-well sits on nwell_cmp, which is at vdd at DC, so the body effect still leaves the load
* its headroom at a vref common mode. It does not follow vdd down on a fall, because most of each
* gate's capacitance in deep weak inversion goes to the well.
xmp1 outp inp tail nwell_cmp sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2 outp inp tail nwell_cmp sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp3 outp inp tail nwell_cmp sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp4 outp inp tail nwell_cmp sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

xmn1 outn inn tail nwell_cmp sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2 outn inn tail nwell_cmp sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn3 outn inn tail nwell_cmp sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn4 outn inn tail nwell_cmp sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends cmp_pair
