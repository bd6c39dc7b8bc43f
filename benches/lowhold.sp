* Dipvane lowhold: powered up to {vdd} in 100 us and held for t_end; below the trip the flag must stay low
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/dipvane.spice

.param t_end=4m t_max=1u
.csparam t_end_c={t_end}

vsupply supply 0 pwl(0 0 100u {vdd} {t_end} {vdd})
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
.tran 1u {t_end} 0 {t_max} uic
.control
set num_threads=1
save v(vdd) v(reset_n) v(xdut.cmp_out) v(xdut.vref) v(xdut.xcomparator.tail) v(xdut.xcomparator.outp) v(xdut.xcomparator.outn) v(xdut.nwell_cmp)
run

* flag and comparator over the hold, and the input pair and its well at its end
meas tran flag_max max v(reset_n) from=200u to=$&t_end_c
meas tran cmp_max max v(xdut.cmp_out) from=1m to=$&t_end_c
meas tran vref_end find v(xdut.vref) at=$&t_end_c
meas tran tail_end find v(xdut.xcomparator.tail) at=$&t_end_c
meas tran outp_end find v(xdut.xcomparator.outp) at=$&t_end_c
meas tran outn_end find v(xdut.xcomparator.outn) at=$&t_end_c
meas tran supply_end find v(vdd) at=$&t_end_c
meas tran well_end find v(xdut.nwell_cmp) at=$&t_end_c
let errors = (flag_max gt 0.5 * supply_end) + (cmp_max gt 0.5 * supply_end)
let vsd_p_mv = (tail_end - outp_end) * 1e3
let vsd_n_mv = (tail_end - outn_end) * 1e3
let vref_mv = vref_end * 1e3
echo "errors = $&errors"
echo "vsd_p_mv = $&vsd_p_mv"
echo "vsd_n_mv = $&vsd_n_mv"
echo "vref_mv = $&vref_mv"
let well_drop_mv = (supply_end - well_end) * 1e3
echo "well_drop_mv = $&well_drop_mv"
.endc
.end
