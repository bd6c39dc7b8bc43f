* Dipvane trimsweep: every trim code loaded into the latch and read at the divider's tap at 1.5 V
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/divider.spice
.include ../ip/trim_latch.spice

.param supply=1.5 t_load=10u t_hold=40u
.csparam supply_c={supply}
.csparam t_load_c={t_load}
.csparam t_hold_c={t_hold}

vsupply vdd 0 {supply}

* tester pins through 1 kohm, set by the control block
vload load_drive 0 0
vd4 d4_drive 0 0
vd3 d3_drive 0 0
vd2 d2_drive 0 0
vd1 d1_drive 0 0
vd0 d0_drive 0 0
rload load_drive trim_load 1k
rd4 d4_drive d4 1k
rd3 d3_drive d3 1k
rd2 d2_drive d2 1k
rd1 d1_drive d1 1k
rd0 d0_drive d0 1k

* The start-up leg's kick is low once the bias runs
vlow low 0 0
rclear low clear 1k
rtrip_test low trip_test 1k

* latch and divider wired as at the top level
xlatch vdd 0 clear trim_load d4 d3 d2 d1 d0 code4 code3 code2 code1 code0
+ code4_b code3_b code2_b code1_b code0_b trim_latch
xdivider vdd 0 trip_test vtap code4 code3_b code2_b code1_b code0_b divider

.option method=gear
.tran 100n 3m 0 1u
.control
set num_threads=1
save v(vdd) v(vtap)
set numdgt=10
echo codes > codes.txt

* Each code is loaded while trim_load is high for t_load, then held for t_hold with trim_load
* low, and the tap is read at the end of the hold.
stop when time > 1u
run
let code = -16
while code < 16
  let offset = code + 32 * (code lt 0)
  let b4 = floor(offset / 16)
  let b3 = floor(offset / 8) - 2 * floor(offset / 16)
  let b2 = floor(offset / 4) - 2 * floor(offset / 8)
  let b1 = floor(offset / 2) - 2 * floor(offset / 4)
  let b0 = offset - 2 * floor(offset / 2)
  alter vd4 dc = $&b4 * $&supply_c
  alter vd3 dc = $&b3 * $&supply_c
  alter vd2 dc = $&b2 * $&supply_c
  alter vd1 dc = $&b1 * $&supply_c
  alter vd0 dc = $&b0 * $&supply_c
  alter vload dc = $&supply_c
  let t_stop = time[length(time) - 1] + t_load_c
  delete all
  stop when time > $&t_stop
  resume
  alter vload dc = 0
  let t_stop = t_stop + t_hold_c
  delete all
  stop when time > $&t_stop
  resume
  let ratio = v(vtap)[length(time) - 1] / v(vdd)[length(time) - 1]
  print code ratio >> codes.txt
  let code = code + 1
end
.endc
.end
