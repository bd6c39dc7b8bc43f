* Comparator input pair

.subckt cmp_pair vdd vss tail inp inn outp outn

* Each side is four 20/5 fingers, 400 um2 in all, for 0.77 mV offset sigma. The n-well goes to
* vdd because the common mode is only vref, and the body effect then leaves the load its headroom.
xmp1 outp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2 outp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp3 outp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp4 outp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

xmn1 outn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2 outn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn3 outn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn4 outn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends cmp_pair
