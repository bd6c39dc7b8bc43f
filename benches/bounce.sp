* Dipvane bounce: battery insertion with contact bounce, then short drops to 0 V
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/dipvane.spice

* Contacts of 10, 30, 100 and 300 us with gaps of 5, 20, 10 and 50 us at 0 V, then the final
* contact from 553 us. Drops to 0 V of 2 us at 3.5 ms and of 10 us at 6.5 ms. Every edge is 1 us.
.param t_end=9.5m
vsupply supply 0 pwl(0 0 20u 0 21u {vdd} 31u {vdd} 32u 0
+ 37u 0 38u {vdd} 68u {vdd} 69u 0
+ 89u 0 90u {vdd} 190u {vdd} 191u 0
+ 201u 0 202u {vdd} 502u {vdd} 503u 0
+ 553u 0 554u {vdd} 3.5m {vdd} 3.501m 0 3.503m 0 3.504m {vdd}
+ 6.5m {vdd} 6.501m 0 6.511m 0 6.512m {vdd} {t_end} {vdd})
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
.tran 1u {t_end} uic
.control
set num_threads=1
save v(vdd) v(reset_n)
run
let vdd = v(vdd)
let reset_n = v(reset_n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bounce.txt vdd reset_n
.endc
.end
