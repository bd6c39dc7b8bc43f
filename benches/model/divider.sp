* Dipvane model block: divider tap ratios at 1.5 V
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../../ip/divider.spice

vsupply vdd 0 1.5
vlow low 0 0

* trim code 0, as the latch holds it: the four small segments shorted
rcode_high vdd code_high 1k
rcode_low low code_low 1k

* normal tap, trip_test held low
rlow low trip_low 1k
xnormal vdd 0 trip_low tap_normal code_low code_high code_high code_high code_high divider

* test tap, trip_test held high
rhigh vdd trip_high 1k
xtest vdd 0 trip_high tap_test code_low code_high code_high code_high code_high divider

.control
set num_threads=1
op
let r_normal = v(tap_normal) / v(vdd)
let r_test = v(tap_test) / v(vdd)
echo "r_normal = $&r_normal"
echo "r_test = $&r_test"
.endc
.end
