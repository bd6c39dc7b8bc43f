Dipvane input pair offset and hysteresis, comparator on a slow input walk
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/ptat_source.spice
.include ../ip/comparator.spice

.param vin=0.123 span=20m tsettle=2m twalk=2m

* supply, with the bias source started on a short ramp
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
xsource vdd 0 pbias ptat_source

* inn held at a vref-like level, inp walked up and back through it
vinn inn_source 0 {vin}
rinn inn_source inn 10k
vinp inp_source 0 pwl(0 {vin-span} {tsettle} {vin-span} {tsettle+twalk} {vin+span} {tsettle+2*twalk} {vin-span})
rinp inp_source inp 10k

xcomp vdd 0 pbias inp inn cmp_out comparator

.save v(vdd) v(inp) v(inn) v(cmp_out)
.tran 2u {tsettle+2*twalk}

.control
run
let offset_mv = 1000
let hyst_mv = 1000
let vup = -1
let vdown = -1
let vhalf = v(vdd)[length(time)-1] / 2

* The output toggles once on the way up and once on the way down.
meas tran vup find v(inp) when v(cmp_out)=$&vhalf cross=1 from=2m
meas tran vdown find v(inp) when v(cmp_out)=$&vhalf cross=2 from=2m
meas tran vinn find v(inn) at=4m
if vup > 0 & vdown > 0
  let offset_mv = ((vup + vdown) / 2 - vinn) * 1e3
  let hyst_mv = (vup - vdown) * 1e3
end
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
.endc
.end
