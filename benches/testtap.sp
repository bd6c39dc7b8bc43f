* Dipvane testtap: trip_test raised and lowered at a 1.95 V supply
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/dipvane.spice

.param top=1.95 t_on=3m t_off=3.5m t_end=5.3m

vsupply supply 0 pwl(0 0 100u {top} {t_end} {top})
rsupply supply vdd 1

* tester drives through 1 kohm with 100 ns edges
vtrip trip_drive 0 pwl(0 0 {t_on} 0 {t_on+100n} {top} {t_off} {top} {t_off+100n} 0)
vlow low 0 0
rtest_en low test_en 1k
rtest_sel low test_sel 1k
rtrip_test trip_drive trip_test 1k
rtest_rst_n low test_rst_n 1k

* trim code, where the lowest code gives the lowest test trip
.include $ROOT/benches/trim_code.inc

xdut vdd 0 reset_n test_en test_sel trip_test test_rst_n atest
+ trim_load trim4 trim3 trim2 trim1 trim0 dipvane
creset reset_n 0 50f
catest atest 0 50p
ratest atest 0 1meg

.option method=gear
.tran 1u {t_end} uic
.control
set num_threads=1
save v(vdd) v(trip_test) v(reset_n)
run
let vdd = v(vdd)
let trip_test = v(trip_test)
let reset_n = v(reset_n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata testtap.txt vdd trip_test reset_n
.endc
.end
