* Dipvane fastedge: fast falls from 1.95 V that stay above the falling-trip window
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/dipvane.spice

* Falls in 1 us to 1.61 V and to 1.65 V, each held 1 ms and followed by a return in 1 us
.param top=1.95 low_first=1.61 low_second=1.65 edge=1u hold=1m settle=300u
.param t_first=1m
.param t_second={t_first+2*edge+hold+settle}
.param t_end={t_second+2*edge+hold+settle}

vsupply supply 0 pwl(0 0 100u {top} {t_first} {top} {t_first+edge} {low_first}
+ {t_first+edge+hold} {low_first} {t_first+2*edge+hold} {top}
+ {t_second} {top} {t_second+edge} {low_second}
+ {t_second+edge+hold} {low_second} {t_second+2*edge+hold} {top} {t_end} {top})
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
wrdata fastedge.txt vdd reset_n
.endc
.end
