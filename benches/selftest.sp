* Dipvane selftest: the sequencer in d_cosim runs the trip test from inside the power-up reset
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/dipvane.spice

.param t_rst=120u t_start=170u t_end=2m

vsupply supply 0 pwl(0 0 100u {vdd} {t_end} {vdd})
rsupply supply vdd 1

* tester, 1 MHz clock into the pin capacitance, static pins with 100 ns edges
vclk clk_drive 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_drive clk 1k
cclk clk 0 300f
vrst rst_drive 0 pwl(0 0 {t_rst} 0 {t_rst+100n} {vdd})
vstart start_drive 0 pwl(0 0 {t_start} 0 {t_start+100n} {vdd})
vlow low 0 0
rtest_rst_n rst_drive test_rst_n 1k
rtest_start start_drive test_start 1k
rtrip_test_pin low trip_test_pin 1k
rtest_en low test_en 1k
rtest_sel low test_sel 1k

* sequencer
* Every bridge switches at half the supply with no band between its thresholds, because an
* input inside the band reaches Icarus as x, and 0 to x and x to 1 both count as clock edges.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_pin dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/selftest.vvp"]
ain [clk test_rst_n test_start trip_test_pin reset_n]
+ [clk_d test_rst_n_d test_start_d trip_test_pin_d reset_n_d] to_logic
aseq [clk_d test_rst_n_d test_start_d trip_test_pin_d reset_n_d]
+ [trip_test_d test_done_d test_pass_d] sequencer
aout [trip_test_d test_done_d test_pass_d] [trip_drive test_done test_pass] to_pin
rtrip_test trip_drive trip_test 1k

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
cdone test_done 0 1p
cpass test_pass 0 1p

.option method=gear
.tran 1u {t_end} uic
.control
set num_threads=1
* XSPICE devices cut trtol to 1, which makes this run about 70% slower. We keep the
* time-step control of the other benches.
set xtrtol=7
save v(vdd) v(reset_n) v(trip_test) v(test_done) v(test_pass)
run
let vdd = v(vdd)
let reset_n = v(reset_n)
let trip_test = v(trip_test)
let test_done = v(test_done)
let test_pass = v(test_pass)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata selftest.txt vdd reset_n trip_test test_done test_pass
.endc
.end
