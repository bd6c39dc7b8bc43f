* Resistor-less PTAT current source core, 10 nA a branch at tt 27 C
.subckt ptat_core vdd vss pbias nstart

* PMOS mirror, every device is the w=2 l=8 unit of pbias
* xpb is the diode that defines pbias for every copy in the detector
xpa nstart pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc gate_scm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Weak-inversion pair, 1 to 8 units, i_f3 = 0.044 and i_f4 = 0.006
* Their sources differ by roughly phi_t*ln(8), 68 mV in simulation, and this
* PTAT voltage sits across the self-cascode pair below.
xm3 nstart nstart vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4a pbias nstart x vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b pbias nstart x vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4c pbias nstart x vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4d pbias nstart x vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4e pbias nstart x vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4f pbias nstart x vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4g pbias nstart x vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4h pbias nstart x vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Self-cascode pair in moderate inversion, in place of a resistor
* M2 carries I at i_f2 = 3.3 and M1 carries 2I at i_f1 = 10, so I0 follows
* I_SQ, which is proportional to mobility times T^2. Each is two w=0.535 l=20
* devices in series because the models stop at L = 20 um. The width trims the
* unit copy to 10.0 nA.
xm2a gate_scm gate_scm m2_mid vss sky130_fd_pr__nfet_01v8 w=0.535 l=20 ad=0.155 as=0.155 pd=1.65 ps=1.65
xm2b m2_mid gate_scm x vss sky130_fd_pr__nfet_01v8 w=0.535 l=20 ad=0.155 as=0.155 pd=1.65 ps=1.65
xm1a x gate_scm m1_mid vss sky130_fd_pr__nfet_01v8 w=0.535 l=20 ad=0.155 as=0.155 pd=1.65 ps=1.65
xm1b m1_mid gate_scm vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=20 ad=0.155 as=0.155 pd=1.65 ps=1.65

.ends ptat_core
