* Dipvane step: settled at 1.8 V, then a fall to 1.3 V in 10 us
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/dipvane.spice

.param t_fall=3m

vsupply supply 0 pwl(0 0 100u {vdd} {t_fall} {vdd} {t_fall+10u} 1.3 {t_fall+500u} 1.3)
rsupply supply vdd 1

* test inputs held low through 1 kohm
vlow low 0 0
rtest_en low test_en 1k
rtest_sel low test_sel 1k
rtrip_test low trip_test 1k
rtest_rst_n low test_rst_n 1k

* trim code 0, trim_load held low
rtrim_load low trim_load 1k
rtrim4 low trim4 1k
rtrim3 low trim3 1k
rtrim2 low trim2 1k
rtrim1 low trim1 1k
rtrim0 low trim0 1k

xdut vdd 0 reset_n test_en test_sel trip_test test_rst_n atest
+ trim_load trim4 trim3 trim2 trim1 trim0 dipvane
creset reset_n 0 50f
catest atest 0 50p
ratest atest 0 1meg

.option method=gear
.tran 1u {t_fall+500u} uic
.control
set num_threads=1
save v(vdd) v(reset_n) v(xdut.vref) v(xdut.nwell_cmp)
run
let vdd = v(vdd)
let reset_n = v(reset_n)
let vref = v(xdut.vref)
let nwell_cmp = v(xdut.nwell_cmp)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata step.txt vdd reset_n vref nwell_cmp
.endc
.end
