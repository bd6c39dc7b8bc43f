* Dipvane sag: settled at 1.8 V, then 2 ms sags to 0.5, 0.6, 0.7, 0.8 and 0.9 V
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/dipvane.spice

* Every edge is 10 us. After each return the supply stays at 1.8 V for the 2 ms that a release
* may take plus 0.2 ms, so that a late release is still read before the next sag.
.param t_first=1m t_edge=10u t_hold=2m t_after=2.2m
.param t_period={2*t_edge+t_hold+t_after}
.param t_end={t_first+5*t_period}

.param t_sag1={t_first} t_sag2={t_first+t_period} t_sag3={t_first+2*t_period}
.param t_sag4={t_first+3*t_period} t_sag5={t_first+4*t_period}
vsupply supply 0 pwl(0 0 100u {vdd}
+ {t_sag1} {vdd} {t_sag1+t_edge} 0.5 {t_sag1+t_edge+t_hold} 0.5 {t_sag1+2*t_edge+t_hold} {vdd}
+ {t_sag2} {vdd} {t_sag2+t_edge} 0.6 {t_sag2+t_edge+t_hold} 0.6 {t_sag2+2*t_edge+t_hold} {vdd}
+ {t_sag3} {vdd} {t_sag3+t_edge} 0.7 {t_sag3+t_edge+t_hold} 0.7 {t_sag3+2*t_edge+t_hold} {vdd}
+ {t_sag4} {vdd} {t_sag4+t_edge} 0.8 {t_sag4+t_edge+t_hold} 0.8 {t_sag4+2*t_edge+t_hold} {vdd}
+ {t_sag5} {vdd} {t_sag5+t_edge} 0.9 {t_sag5+t_edge+t_hold} 0.9 {t_sag5+2*t_edge+t_hold} {vdd}
+ {t_end} {vdd})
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
wrdata sag.txt vdd reset_n
.endc
.end
