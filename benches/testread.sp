* Dipvane testread: test entry reading vref, a test_sel toggle and test exit at 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/dipvane.spice

.param t_entry=3m t_sel=3.6m t_back=3.7m t_exit=3.8m t_end=4.4m

vsupply supply 0 pwl(0 0 100u {vdd} {t_end} {vdd})
rsupply supply vdd 1

* tester drives through 1 kohm with 100 ns edges
ven en_drive 0 pwl(0 0 {t_entry} 0 {t_entry+100n} {vdd} {t_exit} {vdd} {t_exit+100n} 0)
vsel sel_drive 0 pwl(0 0 {t_sel} 0 {t_sel+100n} {vdd} {t_back} {vdd} {t_back+100n} 0)
vlow low 0 0
rtest_en en_drive test_en 1k
rtest_sel sel_drive test_sel 1k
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
save v(vdd) v(test_en) v(xdut.vref) v(atest) v(reset_n)
run
let vdd = v(vdd)
let test_en = v(test_en)
let vref = v(xdut.vref)
let atest = v(atest)
let reset_n = v(reset_n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata testread.txt vdd test_en vref atest reset_n
.endc
.end
