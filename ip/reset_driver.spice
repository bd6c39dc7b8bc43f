* Reset driver: ready timer, supply-loss clear and output gate

.subckt reset_driver vdd vss pbias cmp_out reset_n

* timer current, two unit mirror copies in series for half of I0
xmc1 chg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2 timer pbias chg vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* timer capacitor, sized for t_ready near 450 us at tt
* The margin over 200 us covers the comparator rising early while vref settles after a power
* cycle, and the faster charge while pbias settles after a 1 us rise.
xct timer vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* Every logic PMOS is pfet_01v8_lvt with l=2. The standard device barely conducts at 0.8 V,
* which the clear must still drive, and the low-threshold device at l=0.5 leaks 16 nA at ff 70 C.

* discharge while cmp_out is low
xmci_p cmp_b cmp_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmci_n cmp_b cmp_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdis timer cmp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* supply-loss clear
* vmem keeps the highest recent supply through a diode that cannot discharge it, because the
* diode device sits in an n-well on vmem. When vdd falls a threshold below vmem, the sense PMOS
* runs from vmem alone and drives the clear NMOS, which empties the timer with no pbias or cmp_out.
* The diode is 1 um wide because vmem also supplies the Schmitt trigger and must follow a rise.
xmmem vmem vmem vdd vmem sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmem vmem vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xmsense clear vdd vmem vmem sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmclr timer clear vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* w=0.42 l=20 has no valid nfet_01v8 bin at ss (negative pclm), so the leaker is 0.55 wide
xmleak1 clear vdd leak1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmleak2 leak1 vdd leak2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmleak3 leak2 vdd leak3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmleak4 leak3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* Schmitt trigger on the timer, supplied from vmem
* A fast fall carried the thresholds of a vdd-supplied trigger down past a partly charged
* timer, and the flag rose for 0.24 us while cmp_out was still high. vmem holds the highest
* recent supply, so the thresholds stay put while vdd falls. The feedback NMOS draws from
* vdd, because its current during the timer ramp pulled vmem down by 0.4 V.
xsp1 sp timer vmem vmem sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp2 ready_b timer sp vmem sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp3 sp ready_b vss vmem sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn1 sn timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn2 ready_b timer sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn3 sn ready_b vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ready inverter, on vmem too, so that ready stays low while vmem trails vdd at a low supply
* The long pull-up and the capacitor delay the rise of ready by about 1 us. At the end of a fast
* fall, near 1.1 V, the feedback NMOS loses its drain and a partly charged timer can still flip
* the trigger for a few hundred nanoseconds before the clear empties it.
xrp1 rp ready_b vmem vmem sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrp2 ready ready_b rp vmem sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcready ready vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrn ready ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset_n = cmp_out and ready
xgp1 gate cmp_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp2 gate ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn1 gate cmp_out gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn2 gn ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverter
xop reset_n gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon reset_n gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw1 cmp_b vss 2f
cw2 clear vss 2f
cw3 ready_b vss 2f
cw4 ready vss 2f
cw7 rp vss 1f
cw8 sp vss 1f
cw9 sn vss 1f
cw5 gate vss 2f
cw6 reset_n vss 3f

.ends reset_driver
