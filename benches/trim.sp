* Dipvane trim: the production tester's search for the trim code in d_cosim, on settled levels
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/dipvane.spice

* The tester holds each level for 1.3 ms, so the supply has been within 0.5 mV of the read level
* for over 1 ms when reset_n is read. The run stops once the tester is done, at 16.8 ms at most.
.param read_level=1.50375 tau=30u t_end=17m

* supply: power-up, then the tester's drop to the read level through a filter
* The level adds through a linear controlled source, as on the ramp bench.
vpower power 0 pwl(0 0 100u {vdd})
rlevel drop drop_f {tau/1n}
clevel drop_f 0 1n
elevel supply power drop_f 0 {read_level - vdd}
rsupply supply vdd 1

* test inputs held low through 1 kohm
vlow low 0 0
rtest_en low test_en 1k
rtest_sel low test_sel 1k
rtrip_test low trip_test 1k
rtest_rst_n low test_rst_n 1k

* tester
* The flag's bridge switches at half the supply with no band between its thresholds, because
* an input inside the band reaches Icarus as x.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_pin dac_bridge out_low=0 out_high={vdd} t_rise=100n t_fall=100n
.model to_level dac_bridge out_low=0 out_high=1 t_rise=100n t_fall=100n
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_tester.vvp"]
aflag [reset_n] [flag_d] to_logic
atester [flag_d] [done_d drop_d load_d trim4_d trim3_d trim2_d trim1_d trim0_d] tester
apins [load_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [load_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive] to_pin
adrop [drop_d done_d] [drop done] to_level
rdone done 0 1meg
rtrim_load load_drive trim_load 1k
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

xdut vdd 0 reset_n test_en test_sel trip_test test_rst_n atest
+ trim_load trim4 trim3 trim2 trim1 trim0 dipvane
creset reset_n 0 50f
catest atest 0 50p
ratest atest 0 1meg

.option method=gear
.tran 1u {t_end} 0 1u uic
.control
set num_threads=1
* XSPICE devices cut trtol to 1, and this deck keeps that. With trtol at 7, one mismatch sample
* at tt cleared a latch bit in the 0.4 us step in which the comparator flipped, with nothing in
* the circuit to clear it; at 1 it holds, and the search runs as fast.
stop when v(done) > 0.5
save v(done) v(vdd) v(reset_n) v(trim_load) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
run
let vdd = v(vdd)
let reset_n = v(reset_n)
let trim_load = v(trim_load)
let pin4 = v(trim4)
let pin3 = v(trim3)
let pin2 = v(trim2)
let pin1 = v(trim1)
let pin0 = v(trim0)
let latch4 = v(xdut.code4)
let latch3 = v(xdut.code3)
let latch2 = v(xdut.code2)
let latch1 = v(xdut.code1)
let latch0 = v(xdut.code0)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata trim.txt vdd reset_n trim_load pin4 pin3 pin2 pin1 pin0 latch4 latch3 latch2 latch1 latch0
.endc
.end
