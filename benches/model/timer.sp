* Dipvane model block: reset driver timer, flag delay and supply-loss clear
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../../ip/ptat_source.spice
.include ../../ip/reset_driver.spice

* The comparator output is driven through 10 kohm at the supply's level. Steps: t_ready at
* 1.8 V, the flag's fall after cmp_out, t_ready at 1.55 V, a 0.2 V supply step that shows vmem
* relaxing, and a fall from 1.8 to 0.6 V in 10 us with cmp_out still high, which only the
* supply-loss clear can catch.
vsupply supply 0 pwl(0 0 100u 1.8 1.3m 1.8 1.31m 1.55 2.2m 1.55 2.21m 1.8 2.5m 1.8 2.501m 1.6
+ 3.0m 1.6 3.01m 1.8 3.8m 1.8 3.81m 0.6 3.9m 0.6)
rsupply supply vdd 1
vcmp drive 0 pwl(0 0 0.3m 0 0.30001m 1.8 1.2m 1.8 1.20001m 0 1.4m 0 1.40001m 1.55 2.2m 1.55
+ 2.21m 1.8 2.5m 1.8 2.501m 1.6 3.0m 1.6 3.01m 1.8 3.8m 1.8 3.81m 0.6 3.9m 0.6)
rcmp drive cmp_out 10k

xsource vdd 0 pbias kick ptat_source
xdriver vdd 0 pbias cmp_out reset_n reset_driver
creset reset_n 0 50f

.option method=gear
.tran 1u 3.9m uic
.control
set num_threads=1
save v(vdd) v(cmp_out) v(reset_n) v(xdriver.vmem)
run
let vdd = v(vdd)
let cmp_out = v(cmp_out)
let reset_n = v(reset_n)
let vmem = v(xdriver.vmem)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata timer.txt vdd cmp_out reset_n vmem
.endc
.end
