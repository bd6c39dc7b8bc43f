* Dipvane immunity: settled at 1.8 V, then one supply dip of given depth and width with 1 us edges
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../../ip/dipvane.spice

* width is the time spent at the bottom, between the 1 us edges
.param depth=0.8 width=20u
.param t_dip=3m
.param hold={max(width,1n)}
.param t_back={t_dip+1u+hold+1u}
.param t_end={t_back+100u}

vsupply supply 0 pwl(0 0 100u {vdd} {t_dip} {vdd} {t_dip+1u} {depth} {t_dip+1u+hold} {depth}
+ {t_back} {vdd} {t_end} {vdd})
rsupply supply vdd 1

* Judging window from the start of the dip, a bench-side marker that drives nothing. The
* control block cannot read .param values, so the window carries t_dip to it.
vwindow window 0 pwl(0 0 {t_dip-1u} 0 {t_dip-1u+1n} 1 {t_end} 1)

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
save v(vdd) v(reset_n) v(window)
run
let vdd = v(vdd)
let reset_n = v(reset_n)

* Flag state is judged only while the supply is in the operating range, from 1.1 V up,
* because below it the push-pull output cannot hold a defined level.
let judged = (v(window) gt 0.5) and (vdd ge 1.1)
let before = (v(window) lt 0.5) and (time gt 2m)
let low = reset_n lt 0.5 * vdd
let flag_before = vecmax(before * low)
let reset = vecmax(judged * low)
let depth_v = vecmin(vdd + 10 * (v(window) lt 0.5))
if flag_before > 0
  echo "error: reset_n is not released before the dip"
else
  echo "reset = $&reset"
  echo "depth_v = $&depth_v"
end

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata immunity.txt vdd reset_n
.endc
.end
