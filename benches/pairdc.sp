Dipvane input pair offset and hysteresis, comparator on a slow input walk
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/ptat_source.spice
.include ../ip/comparator.spice

.param vin=0.123 span=20m tsettle=2m twalk=8m

* supply, with the bias source started on a short ramp
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
xsource vdd 0 pbias kick ptat_source

* inn held at a vref-like level, inp walked up and back through it
vinn inn_source 0 {vin}
rinn inn_source inn 10k
vinp inp_source 0 pwl(0 {vin-span} {tsettle} {vin-span} {tsettle+twalk} {vin+span} {tsettle+2*twalk} {vin-span})
rinp inp_source inp 10k

* The pair's well on the supply, where the detector's well hold keeps it at DC
xcomp vdd 0 vdd pbias inp inn cmp_out comparator

.csparam tstart={tsettle}
.csparam tturn={tsettle+twalk}
.save v(vdd) v(inp) v(inn) v(cmp_out)
.tran 2u {tsettle+2*twalk}

.control
run
let offset_mv = 1000
let hyst_mv = 1000
let tup = -1
let tdown = -1
let vhalf = v(vdd)[length(time)-1] / 2

* One output edge on the way up and one on the way back, each in its own half of the walk.
* The comparator's delay adds to the hysteresis at this walk rate, while the offset, the
* mean of the two edges, hardly moves with the rate.
meas tran tup when v(cmp_out)=$&vhalf cross=1 from=$&tstart
meas tran tdown when v(cmp_out)=$&vhalf cross=2 from=$&tstart
meas tran vinn find v(inn) at=$&tturn
if tup > tstart & tup < tturn & tdown > tturn
  meas tran vup find v(inp) at=$&tup
  meas tran vdown find v(inp) at=$&tdown
  let offset_mv = ((vup + vdown) / 2 - vinn) * 1e3
  let hyst_mv = (vup - vdown) * 1e3
end
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
.endc
.end
