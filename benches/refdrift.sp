Dipvane reference drift, ref_core on ptat_source from 0 to 70 C
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/ptat_source.spice
.include ../ip/ref_core.spice

* supply
vsupply supply 0 dc {vdd}
rsupply supply vdd 1

xsource vdd 0 pbias kick ptat_source
xref vdd 0 pbias vref ref_core

* comparator input gate on vref
cload vref 0 50f

.dc temp 0 70 1
.save v(vref) v(pbias)

.control
run
let vref_v = -1
let ppm_per_c = -1
let vmax = vecmax(v(vref))
let vmin = vecmin(v(vref))
let vmean = mean(v(vref))

* The sweep starts from an operating point. A source left in its zero-current
* state gives vref near 0, so the figures are taken only when vref is plausible.
if vmin > 0.05
  let vref_v = v(vref)[27]
  let ppm_per_c = (vmax - vmin) / (vmean * 70) * 1e6
end
echo "vref_v = $&vref_v"
echo "ppm_per_c = $&ppm_per_c"
.endc
.end
