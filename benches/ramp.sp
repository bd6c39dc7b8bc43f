* Dipvane ramp: power-up in 100 us, settled searches for the static trips, rests at 1.2 and 1.1 V
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/dipvane.spice

* The comparator flips only once its overdrive, integrated over time, reaches its regeneration
* charge, so a trip read on a moving supply lies past the static one. Each trial of the
* searches sets a level through a 30 us filter and holds it. A level that has not flipped the
* comparator within its hold lies at most about 0.5 mV (fall) and 0.7 mV (rise) short of the
* static trip at vdd, and ten halvings of a 400 mV window leave 0.4 mV.
* pace stretches the filter and every hold, so pace=10 approaches each level ten times slower.
.param pace=1
.param tau={30u*pace} hold_fall={1m*pace} hold_rise={1.5m*pace}
.param t_release=2.6m rest=1.7m release_hold=2.5m top_hold=0.5m rearm_wait=3m
.param fall_lo=1.30 fall_hi=1.70 rise_lo=1.34 rise_hi=1.74 halvings=10

* rising=0 ends the run after the falling search, for a bench that needs only the falling trip.
* A mismatch sample (the kit's MC_MM_SWITCH set) skips the rests and the final release, which
* only the nominal runs' rows read, and drops to fall_lo before the rising search instead.
.param rising=1
.csparam rising_c={rising}
.csparam mismatch_c={MC_MM_SWITCH}

.csparam hold_fall_c={hold_fall}
.csparam hold_rise_c={hold_rise}
.csparam t_release_c={t_release}
.csparam rest_c={rest}
.csparam release_hold_c={release_hold}
.csparam top_hold_c={top_hold}
.csparam rearm_wait_c={rearm_wait}
.csparam fall_lo_c={fall_lo}
.csparam fall_hi_c={fall_hi}
.csparam rise_lo_c={rise_lo}
.csparam rise_hi_c={rise_hi}
.csparam halvings_c={halvings}
.csparam base_c={vdd}

* supply: power-up, then the level that the control block sets through the filter
* The filtered level adds through a linear controlled source. A behavioural sum at ss, 0 C left
* one mismatch sample in a false state from 29 us on, with 7 mA flowing back into the supply.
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

* trim code
.include $ROOT/benches/trim_code.inc

xdut vdd 0 reset_n test_en test_sel trip_test test_rst_n atest
+ trim_load trim4 trim3 trim2 trim1 trim0 dipvane
creset reset_n 0 50f
catest atest 0 50p
ratest atest 0 1meg

* The step is held to 1 us. With 5 us a comparator flip at ff, 70 C, and with 2 us the power-up
* of one ss, 0 C sample, each left the divider in a false state with nodes at kilovolts, where the
* kit's poly resistor model turns negative. The search then refuses the run.
.option method=gear
.tran 1u {0.08*pace} 0 1u uic
.control
set num_threads=1
save v(vdd) v(reset_n) v(xdut.cmp_out) v(xdut.nwell_cmp) v(xdut.xcomparator.tail) v(xdut.xcomparator.outp) v(xdut.xcomparator.outn)
set numdgt=10
echo trials > trials.txt

* power-up and release
* Every stop is 'time >' because ngspice meets 'time =' only within 3 ulp, and a search that
* missed one ran on to the end of the transient.
stop when time > $&t_release_c
run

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

if rising_c > 0.5

* rests below the trip, each longer than the longest t_ready
if mismatch_c < 0.5
alter vlevel dc = 1.2 - $&base_c
let t_stop = time[length(time) - 1] + rest_c
delete all
stop when time > $&t_stop
resume
alter vlevel dc = 1.1 - $&base_c
let t_stop = t_stop + rest_c
delete all
stop when time > $&t_stop
resume
else
alter vlevel dc = $&fall_lo_c - $&base_c
let t_stop = time[length(time) - 1] + rearm_wait_c
delete all
stop when time > $&t_stop
stop when v(xdut.cmp_out) < 0.4
resume
let t_stop = time[length(time) - 1] + 50u
delete all
stop when time > $&t_stop
resume
end

* rising trip: each trial approaches from below with the comparator low
let lo = rise_lo_c
let hi = rise_hi_c
let count = 0
while count < halvings_c
  let target = (lo + hi) / 2
  let t_start = time[length(time) - 1]
  let t_stop = t_start + hold_rise_c
  alter vlevel dc = $&target - $&base_c
  delete all
  stop when time > $&t_stop
  stop when v(xdut.cmp_out) > 1.0
  resume
  let t_end = time[length(time) - 1]
  echo trial rise >> trials.txt
  print t_start t_end target >> trials.txt
  if v(xdut.cmp_out)[length(time) - 1] > 1.0
    let hi = target
    alter vlevel dc = $&fall_lo_c - $&base_c
    let t_stop = t_end + rearm_wait_c
    delete all
    stop when time > $&t_stop
    stop when v(xdut.cmp_out) < 0.4
    resume
    let t_stop = time[length(time) - 1] + 50u
    delete all
    stop when time > $&t_stop
    resume
  else
    let lo = target
  end
  let count = count + 1
end

* release at the nominal supply, then the top of the range
* The timer's trigger runs from vmem, so a release at 1.95 V takes about 5% longer than one at
* 1.8 V, the settled t_ready that the flag checks hold every release to.
if mismatch_c < 0.5
alter vlevel dc = 0
let t_stop = time[length(time) - 1] + release_hold_c
delete all
stop when time > $&t_stop
resume
alter vlevel dc = 1.95 - $&base_c
let t_stop = t_stop + top_hold_c
delete all
stop when time > $&t_stop
resume
end

end

let vdd = v(vdd)
let reset_n = v(reset_n)
let cmp_out = v(xdut.cmp_out)
let nwell_cmp = v(xdut.nwell_cmp)
let tail = v(xdut.xcomparator.tail)
let outp = v(xdut.xcomparator.outp)
let outn = v(xdut.xcomparator.outn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ramp.txt vdd reset_n cmp_out nwell_cmp tail outp outn
.endc
.end
