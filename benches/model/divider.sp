* Dipvane model block: divider tap ratios at 1.5 V, at code 0 and with each code bit set alone
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../../ip/divider.spice

.param supply=1.5
.csparam supply_c={supply}

vsupply vdd 0 {supply}
vlow low 0 0

* short inputs driven as the latch drives them: short4 is bit 4, short3 to short0 the inverse
* of bits 3 to 0, so code 0 shorts the four small segments
vshort4 short4_drive 0 0
vshort3 short3_drive 0 {supply}
vshort2 short2_drive 0 {supply}
vshort1 short1_drive 0 {supply}
vshort0 short0_drive 0 {supply}
rshort4 short4_drive short4 1k
rshort3 short3_drive short3 1k
rshort2 short2_drive short2 1k
rshort1 short1_drive short1 1k
rshort0 short0_drive short0 1k

* normal tap, trip_test held low
rlow low trip_low 1k
xnormal vdd 0 trip_low tap_normal short4 short3 short2 short1 short0 divider

* test tap at code 0, trip_test held high
rcode_high vdd code_high 1k
rcode_low low code_low 1k
rhigh vdd trip_high 1k
xtest vdd 0 trip_high tap_test code_low code_high code_high code_high code_high divider

* The same copy is read at every code, so a mismatch sample keeps one draw for all of them.
.control
set num_threads=1
op
let r_normal = v(tap_normal) / v(vdd)
let r_test = v(tap_test) / v(vdd)
echo "r_normal = $&r_normal"
echo "r_test = $&r_test"

* bit 4 alone, code -16: the 16-step segment shorted
alter vshort4 dc = $&supply_c
op
let r_bit4 = v(tap_normal) / v(vdd)
echo "r_bit4 = $&r_bit4"
alter vshort4 dc = 0

* bits 3 to 0 alone, codes 8, 4, 2 and 1: one small segment left in
alter vshort3 dc = 0
op
let r_bit3 = v(tap_normal) / v(vdd)
echo "r_bit3 = $&r_bit3"
alter vshort3 dc = $&supply_c

alter vshort2 dc = 0
op
let r_bit2 = v(tap_normal) / v(vdd)
echo "r_bit2 = $&r_bit2"
alter vshort2 dc = $&supply_c

alter vshort1 dc = 0
op
let r_bit1 = v(tap_normal) / v(vdd)
echo "r_bit1 = $&r_bit1"
alter vshort1 dc = $&supply_c

alter vshort0 dc = 0
op
let r_bit0 = v(tap_normal) / v(vdd)
echo "r_bit0 = $&r_bit0"
.endc
.end
