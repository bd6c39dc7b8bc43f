Dipvane PTAT source start-up on a supply ramp
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../ip/ptat_source.spice
.include ../ip/ref_core.spice

.param tramp=1e-3

* supply ramp from 0 V
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 1

xsource vdd 0 pbias kick ptat_source

* Every pbias mirror of the detector: ref_core, five comparator units and the
* timer's stacked pair, each into an NMOS diode that stands in for its stage
xref vdd 0 pbias vref ref_core
xcomp1 comp1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomp2 comp1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomp3 comp1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomp4 comp1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomp5 comp2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcompload1 comp1 comp1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcompload2 comp2 comp2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer1 timer_mid pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtimer2 timer pbias timer_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtimerload timer timer 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Measured unit copy, read through vsense
xunit unit pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense unit unit_load 0
xunitload unit_load unit_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save i(vsense) v(vdd) v(pbias)
.tran 1u {tramp+1.5e-3}

.control
run
let i_na = -1

* Averaged over the last 0.2 ms, which starts 1.3 ms after the ramp ends
let tend = time[length(time)-1]
let tstart = tend - 0.2e-3
meas tran iavg avg i(vsense) from=$&tstart to=$&tend
if length(iavg) > 0
  let i_na = iavg * 1e9
end
echo "i_na = $&i_na"
.endc
.end
