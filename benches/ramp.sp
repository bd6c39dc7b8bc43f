* Dipvane ramp: power-up in 100 us, then a slow walk down to 1.1 V and up to 1.95 V
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/dipvane.spice

* The walk is 0.3 V/ms, slowed to 0.03 V/ms through the trip windows, because the comparator's
* hysteretic load flips slowly close to its threshold and a fast walk reads its delay as trip error.
* The holds at 1.2 and 1.1 V outlast the longest t_ready.
.param fast=0.3e3 slow=0.03e3 hold=1.7m
.param fall_hi=1.62 fall_lo=1.38 rise_lo=1.42 rise_hi=1.68
.param t_walk=2.6m
.param t_1={t_walk+(vdd-fall_hi)/fast}
.param t_2={t_1+(fall_hi-fall_lo)/slow}
.param t_3={t_2+(fall_lo-1.2)/fast}
.param t_4={t_3+hold+0.1/fast}
.param t_5={t_4+hold+(rise_lo-1.1)/fast}
.param t_6={t_5+(rise_hi-rise_lo)/slow}
.param t_top={t_6+(1.95-rise_hi)/fast}
.param t_end={t_top+2.5m}

vsupply supply 0 pwl(0 0 100u {vdd} {t_walk} {vdd} {t_1} {fall_hi} {t_2} {fall_lo}
+ {t_3} 1.2 {t_3+hold} 1.2 {t_4} 1.1 {t_4+hold} 1.1 {t_5} {rise_lo} {t_6} {rise_hi}
+ {t_top} 1.95 {t_end} 1.95)
rsupply supply vdd 1

* test inputs held low through 1 kohm
vlow low 0 0
rtest_en low test_en 1k
rtest_sel low test_sel 1k
rtrip_test low trip_test 1k
rtest_rst_n low test_rst_n 1k

xdut vdd 0 reset_n test_en test_sel trip_test test_rst_n atest dipvane
creset reset_n 0 50f
catest atest 0 50p
ratest atest 0 1meg

.option method=gear
.tran 1u {t_end} uic
.control
set num_threads=1
save v(vdd) v(reset_n) v(xdut.cmp_out)
run
let vdd = v(vdd)
let reset_n = v(reset_n)
let cmp_out = v(xdut.cmp_out)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ramp.txt vdd reset_n cmp_out
.endc
.end
