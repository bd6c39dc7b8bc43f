* Dipvane model block: comparator switching points, supply held at 1.5 V, tap walked at two rates
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../../ip/ptat_source.spice
.include ../../ip/ref_core.spice
.include ../../ip/divider.spice
.include ../../ip/comparator.spice
.include ../../ip/reset_driver.spice

* The sensed rail drives only the divider, walked about the supply where vtap meets vref, first
* at the ramp bench's slow rate and then ten times faster. vcentre is set from the reference
* and divider runs.
.param vcentre=1.5 span=80m slow=0.03e3 fast=0.3e3 settle=0.6m
.param t_1={settle+2*span/slow}
.param t_2={t_1+0.2m}
.param t_3={t_2+2*span/slow}
.param t_4={t_3+0.2m}
.param t_5={t_4+2*span/fast}
.param t_6={t_5+0.2m}
.param t_7={t_6+2*span/fast}
.param t_end={t_7+0.2m}

vsupply supply 0 pwl(0 0 100u 1.5)
rsupply supply vdd 1
vsense sense 0 pwl(0 0 100u {vcentre+span} {settle} {vcentre+span} {t_1} {vcentre-span}
+ {t_2} {vcentre-span} {t_3} {vcentre+span} {t_4} {vcentre+span} {t_5} {vcentre-span}
+ {t_6} {vcentre-span} {t_7} {vcentre+span} {t_end} {vcentre+span})

vlow low 0 0
rtrip_test low trip_test 1k

* trim code 0, as the latch holds it: the four small segments shorted
rcode_high vdd code_high 1k
rcode_low low code_low 1k

xsource vdd 0 pbias kick ptat_source
xref vdd 0 pbias vref ref_core
xchold1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xchold2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xchold3 vref 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xchold4 vref 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xccomp vtap sense sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xdivider sense 0 trip_test vtap code_low code_high code_high code_high code_high divider
xmwell nwell_cmp nwell_cmp vdd nwell_cmp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcwell nwell_cmp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcomparator vdd 0 nwell_cmp pbias vtap vref cmp_out comparator
xdriver vdd 0 pbias cmp_out reset_n reset_driver

.option method=gear
.tran 1u {t_end} uic
.control
set num_threads=1
save v(vdd) v(sense) v(vtap) v(vref) v(cmp_out)
run
let vdd = v(vdd)
let sense = v(sense)
let vtap = v(vtap)
let vref = v(vref)
let cmp_out = v(cmp_out)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata comparator.txt vdd sense vtap vref cmp_out
.endc
.end
