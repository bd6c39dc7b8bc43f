* Dipvane idle: supply current at rest, test mode off, after a real power-up
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/dipvane.spice

* The averaging window, 3 to 4 ms, is written out in the measures below. released says
* whether the flag was released there, that is whether the current is the rest current.
.param t_end=4m

vsupply supply 0 pwl(0 0 100u {vdd} {t_end} {vdd})
rsupply supply vdd 1

* test inputs held low through 1 kohm
vlow low 0 0
rtest_en low test_en 1k
rtest_sel low test_sel 1k
rtrip_test low trip_test 1k
rtest_rst_n low test_rst_n 1k

* trim_load held low through 1 kohm, and the code pins set by pins
* 0: through 1 kohm to vss (code 0)
* 1: through 1 kohm to the bench's supply, so that any pin current counts in idd
* 2: open, a node with the pin and 1 pF of pad
* A path that the state does not use is 1e15 ohm, a thousand times weaker than the junction
* conductance (gmin) that ngspice puts on every diffusion, so it leaves the pin in effect open.
.param pins=0
.param r_low={pins == 0 ? 1k : 1e15} r_high={pins == 1 ? 1k : 1e15} c_pad={pins == 2 ? 1p : 0}
rtrim_load low trim_load 1k
rtrim4 low trim4 {r_low}
rtrim3 low trim3 {r_low}
rtrim2 low trim2 {r_low}
rtrim1 low trim1 {r_low}
rtrim0 low trim0 {r_low}
rhigh4 supply trim4 {r_high}
rhigh3 supply trim3 {r_high}
rhigh2 supply trim2 {r_high}
rhigh1 supply trim1 {r_high}
rhigh0 supply trim0 {r_high}
cpad4 trim4 0 {c_pad}
cpad3 trim3 0 {c_pad}
cpad2 trim2 0 {c_pad}
cpad1 trim1 0 {c_pad}
cpad0 trim0 0 {c_pad}

xdut vdd 0 reset_n test_en test_sel trip_test test_rst_n atest
+ trim_load trim4 trim3 trim2 trim1 trim0 dipvane
creset reset_n 0 50f
catest atest 0 50p
ratest atest 0 1meg

.option method=gear
.tran 1u {t_end} uic
.control
set num_threads=1
save v(vdd) v(reset_n) i(vsupply) v(trim4)
run
meas tran supply_avg avg i(vsupply) from=3m to=4m
meas tran flag_end find v(reset_n) at=4m
meas tran vdd_end find v(vdd) at=4m
meas tran pin_end find v(trim4) at=4m
let idd_na = -supply_avg * 1e9
let released = flag_end gt 0.5 * vdd_end
echo "idd_na = $&idd_na"
echo "released = $&released"
echo "pin_v = $&pin_end"
.endc
.end
