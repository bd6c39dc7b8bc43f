* Dipvane model block: reference on its bias source, slow power-up, then 1.5 V
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../../ip/ptat_source.spice
.include ../../ip/ref_core.spice

* 0 to 1.8 V in 2 ms, settled at 1.8 V, then at 1.5 V
vsupply supply 0 pwl(0 0 2m 1.8 2.6m 1.8 2.61m 1.5 3.2m 1.5)
rsupply supply vdd 1

xsource vdd 0 pbias kick ptat_source
xref vdd 0 pbias vref ref_core

* top-level hold capacitor on vref
xchold1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xchold2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xchold3 vref 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xchold4 vref 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60

.option method=gear
.tran 1u 3.2m uic
.control
set num_threads=1
save v(vdd) v(vref)
run
let vdd = v(vdd)
let vref = v(vref)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bias.txt vdd vref
.endc
.end
