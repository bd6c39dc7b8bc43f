* Dipvane trimhold: trim code loaded with the flag low between the trips, held through sags, cleared by a power cycle
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/dipvane.spice

* The untrimmed falling trip is found with the ramp deck's settled search, shortened: seven
* halvings of 1.40 to 1.64 V leave a bracket of 1.9 mV, and a 0.4 ms hold reads within about
* 1.3 mV of the static trip. The code is then loaded at trip + rest_above, which lies above
* the untrimmed rising trip (hysteresis at most 50 mV) and below the trip at code +15 (7.5 %
* up, 109 mV at 1.46 V).
.param tau=30u hold_fall=0.4m rearm_wait=3m
.param fall_lo=1.40 fall_hi=1.64 halvings=7
.param below=60m rest_above=70m t_pins=150u rest_hold=4m
.param sag_level=1.49 sag_hold=20m deep_level=1.1 deep_edge=10u deep_hold=2m
.param cycle_edge=10u cycle_low=50u cycle_rise=100u

.csparam hold_fall_c={hold_fall}
.csparam rearm_wait_c={rearm_wait}
.csparam fall_lo_c={fall_lo}
.csparam fall_hi_c={fall_hi}
.csparam halvings_c={halvings}
.csparam below_c={below}
.csparam rest_above_c={rest_above}
.csparam t_pins_c={t_pins}
.csparam rest_hold_c={rest_hold}
.csparam sag_level_c={sag_level}
.csparam sag_hold_c={sag_hold}
.csparam deep_level_c={deep_level}
.csparam deep_edge_c={deep_edge}
.csparam deep_hold_c={deep_hold}
.csparam cycle_edge_c={cycle_edge}
.csparam cycle_low_c={cycle_low}
.csparam cycle_rise_c={cycle_rise}
.csparam base_c={vdd}

* supply: power-up, then the level that the control block sets through the filter
* The sag to 1.1 V and the power cycle are written into vpower's PWL as they start.
vpower power 0 pwl(0 0 100u {vdd})
vlevel level 0 0
rlevel level level_f {tau/1n}
clevel level_f 0 1n
elevel supply power level_f 0 1
rsupply supply vdd 1

* test inputs held low through 1 kohm
vlow low 0 0
rtest_en low test_en 1k
rtest_sel low test_sel 1k
rtrip_test low trip_test 1k
rtest_rst_n low test_rst_n 1k

* trim code pins and trim_load through 1 kohm, low until the control block writes the load
* into their PWLs
.param code=15
.param offset={code < 0 ? code + 32 : code}
.csparam code_c={code}
.csparam level4_c={floor(offset/16)*vdd}
.csparam level3_c={(floor(offset/8) - 2*floor(offset/16))*vdd}
.csparam level2_c={(floor(offset/4) - 2*floor(offset/8))*vdd}
.csparam level1_c={(floor(offset/2) - 2*floor(offset/4))*vdd}
.csparam level0_c={(offset - 2*floor(offset/2))*vdd}
vtrim4 trim4_drive 0 pwl(0 0 1 0)
vtrim3 trim3_drive 0 pwl(0 0 1 0)
vtrim2 trim2_drive 0 pwl(0 0 1 0)
vtrim1 trim1_drive 0 pwl(0 0 1 0)
vtrim0 trim0_drive 0 pwl(0 0 1 0)
vload load_drive 0 pwl(0 0 1 0)
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k
rtrim_load load_drive trim_load 1k

xdut vdd 0 reset_n test_en test_sel trip_test test_rst_n atest
+ trim_load trim4 trim3 trim2 trim1 trim0 dipvane
creset reset_n 0 50f
catest atest 0 50p
ratest atest 0 1meg

.option method=gear
.tran 1u 0.1 0 1u uic
.control
set num_threads=1
save v(vdd) v(reset_n) v(xdut.cmp_out)
save v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
save v(xdut.code4_b) v(xdut.code3_b) v(xdut.code2_b) v(xdut.code1_b) v(xdut.code0_b)
set numdgt=10
echo trials > trials.txt
echo phases > phases.txt
let code = code_c
let sag = sag_level_c
let deep = deep_level_c
print code sag deep >> phases.txt

* power-up and release
stop when time > 2.5m
stop when v(reset_n) > 1.35
run
let t_stop = time[length(time) - 1] + 50u
delete all
stop when time > $&t_stop
resume

* Two passes of the falling search, the first on the power-up code and the second after the
* power cycle. Between them come the load, the rest, both sags and the cycle.
let pass = 0
while pass < 2

  * falling trip: each trial approaches from above with the flag released
  let lo = fall_lo_c
  let hi = fall_hi_c
  let count = 0
  while count < halvings_c
    let target = (lo + hi) / 2
    let t_start = time[length(time) - 1]
    let t_stop = t_start + hold_fall_c
    alter vlevel dc = $&target - $&base_c
    delete all
    stop when time > $&t_stop
    stop when v(reset_n) < 0.4
    resume
    let t_end = time[length(time) - 1]
    echo trial fall >> trials.txt
    print t_start t_end target >> trials.txt
    if v(reset_n)[length(time) - 1] < 0.4
      let lo = target
      alter vlevel dc = 0
      let t_stop = t_end + rearm_wait_c
      delete all
      stop when time > $&t_stop
      stop when v(reset_n) > 1.35
      resume
      let t_stop = time[length(time) - 1] + 50u
      delete all
      stop when time > $&t_stop
      resume
    else
      let hi = target
    end
    let count = count + 1
  end

  if pass eq 0
    let trip = (lo + hi) / 2
    let rest = trip + rest_above_c

    * flag asserted below the trip
    alter vlevel dc = $&trip - $&below_c - $&base_c
    let t_stop = time[length(time) - 1] + 1m
    delete all
    stop when time > $&t_stop
    stop when v(reset_n) < 0.4
    resume
    let t_stop = time[length(time) - 1] + 20u
    delete all
    stop when time > $&t_stop
    resume

    * rest between the trips, with the code loaded once the comparator has risen there
    * The pins rise t_pins into the rest, trim_load 50 us later for 20 us, and the pins fall
    * 50 us after that, so that four of the five off switches then see a pin opposite to
    * their bit.
    let t_rest = time[length(time) - 1]
    alter vlevel dc = $&rest - $&base_c
    let t_in = t_rest + t_pins_c
    let t_in_edge = t_in + 100n
    let t_load = t_in + 50u
    let t_load_edge = t_load + 100n
    let t_unload = t_load + 20u
    let t_unload_edge = t_unload + 100n
    let t_out = t_unload + 50u
    let t_out_edge = t_out + 100n
    alter @vtrim4[pwl] = [ 0 0 $&t_in 0 $&t_in_edge $&level4_c $&t_out $&level4_c $&t_out_edge 0 ]
    alter @vtrim3[pwl] = [ 0 0 $&t_in 0 $&t_in_edge $&level3_c $&t_out $&level3_c $&t_out_edge 0 ]
    alter @vtrim2[pwl] = [ 0 0 $&t_in 0 $&t_in_edge $&level2_c $&t_out $&level2_c $&t_out_edge 0 ]
    alter @vtrim1[pwl] = [ 0 0 $&t_in 0 $&t_in_edge $&level1_c $&t_out $&level1_c $&t_out_edge 0 ]
    alter @vtrim0[pwl] = [ 0 0 $&t_in 0 $&t_in_edge $&level0_c $&t_out $&level0_c $&t_out_edge 0 ]
    alter @vload[pwl] = [ 0 0 $&t_load 0 $&t_load_edge $&base_c $&t_unload $&base_c $&t_unload_edge 0 ]
    let t_stop = t_rest + rest_hold_c
    delete all
    stop when time > $&t_stop
    resume
    let t_back = time[length(time) - 1]

    * back at the nominal supply, released
    alter vlevel dc = 0
    let t_stop = t_back + rearm_wait_c
    delete all
    stop when time > $&t_stop
    stop when v(reset_n) > 1.35
    resume
    let t_stop = time[length(time) - 1] + 100u
    delete all
    stop when time > $&t_stop
    resume

    * sag with the code held
    let t_sag = time[length(time) - 1]
    alter vlevel dc = $&sag_level_c - $&base_c
    let t_stop = t_sag + sag_hold_c
    delete all
    stop when time > $&t_stop
    resume
    let t_return = time[length(time) - 1]
    alter vlevel dc = 0
    let t_stop = t_return + rearm_wait_c
    delete all
    stop when time > $&t_stop
    stop when v(reset_n) > 1.35
    resume
    let t_stop = time[length(time) - 1] + 100u
    delete all
    stop when time > $&t_stop
    resume

    * sag to the bottom of the supply range with 10 us edges, which the bias rides through
    let t_deep = time[length(time) - 1]
    let t_deep_low = t_deep + deep_edge_c
    let t_deep_up = t_deep_low + deep_hold_c
    let t_deep_top = t_deep_up + deep_edge_c
    alter @vpower[pwl] = [ 0 0 100u $&base_c $&t_deep $&base_c $&t_deep_low $&deep_level_c $&t_deep_up $&deep_level_c $&t_deep_top $&base_c ]
    delete all
    stop when time > $&t_deep_top
    resume
    let t_stop = t_deep_top + rearm_wait_c
    delete all
    stop when time > $&t_stop
    stop when v(reset_n) > 1.35
    resume
    let t_stop = time[length(time) - 1] + 100u
    delete all
    stop when time > $&t_stop
    resume

    * power cycle to 0 V and the usual 100 us rise
    * The release is awaited only from the top of the rise, because the flag is still high
    * when the supply starts to fall.
    let t_cycle = time[length(time) - 1]
    let t_zero = t_cycle + cycle_edge_c
    let t_up = t_zero + cycle_low_c
    let t_top = t_up + cycle_rise_c
    alter @vpower[pwl] = [ 0 0 100u $&base_c $&t_cycle $&base_c $&t_zero 0 $&t_up 0 $&t_top $&base_c ]
    delete all
    stop when time > $&t_top
    resume
    let t_stop = t_top + rearm_wait_c
    delete all
    stop when time > $&t_stop
    stop when v(reset_n) > 1.35
    resume
    let t_stop = time[length(time) - 1] + 50u
    delete all
    stop when time > $&t_stop
    resume

    print trip rest t_rest t_load t_back t_sag t_return t_deep t_cycle >> phases.txt
  end
  let pass = pass + 1
end

let vdd = v(vdd)
let reset_n = v(reset_n)
let cmp_out = v(xdut.cmp_out)
let code4 = v(xdut.code4)
let code3 = v(xdut.code3)
let code2 = v(xdut.code2)
let code1 = v(xdut.code1)
let code0 = v(xdut.code0)
let code4_b = v(xdut.code4_b)
let code3_b = v(xdut.code3_b)
let code2_b = v(xdut.code2_b)
let code1_b = v(xdut.code1_b)
let code0_b = v(xdut.code0_b)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata trimhold.txt vdd reset_n cmp_out code4 code3 code2 code1 code0 code4_b code3_b code2_b code1_b code0_b
.endc
.end
