* Dipvane reference pair: diode sweeps of M1 and M2 for their specific currents, and the bias point
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/ptat_source.spice
.include ../ip/ref_core.spice

* M2 and M1 as drawn in ref_core, each a diode with its source at 0 V, read through vm2 and vm1
vgate gate 0 0
vm2 gate d2 0
xm2a d2 d2 m2_mid 0 sky130_fd_pr__nfet_01v8_lvt w=19.2 l=16 ad=5.568 as=5.568 pd=38.98 ps=38.98
xm2b m2_mid d2 0 0 sky130_fd_pr__nfet_01v8_lvt w=19.2 l=16 ad=5.568 as=5.568 pd=38.98 ps=38.98
vm1 gate d1 0
xm1a d1 d1 m1_mid 0 sky130_fd_pr__nfet_01v8 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm1b m1_mid d1 0 0 sky130_fd_pr__nfet_01v8 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58

* the reference on its bias source
vsupply vdd 0 1.8
xsource vdd 0 pbias kick ptat_source
xref vdd 0 pbias vref ref_core

.control
set num_threads=1
op
let i2 = @m.xref.xm2a.msky130_fd_pr__nfet_01v8_lvt[id]
let i1 = @m.xref.xm1a.msky130_fd_pr__nfet_01v8[id]
let leg = @m.xref.xptop1.msky130_fd_pr__pfet_01v8[id]
echo "vref = $&v(vref)"
echo "i2 = $&i2"
echo "i1 = $&i1"
echo "leg = $&leg"
dc vgate 0 1.2 2m
let vgs = v(gate)
let id2 = i(vm2)
let id1 = i(vm1)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata acm.txt vgs id2 id1
.endc
.end
