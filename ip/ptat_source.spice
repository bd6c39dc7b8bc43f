* PTAT bias source with start-up and pbias decoupling
.include ptat_core.spice
.include ptat_startup.spice

.subckt ptat_source vdd vss pbias kick
xcore vdd vss pbias nstart ptat_core
xstartup vdd vss pbias nstart kick ptat_startup

* Decoupling to vdd only, so a supply step carries pbias with the rail
* 0.8 pF, because the core's own nodes held the mirror's gate drive 20 mV short during a fall
* from 1.8 to 1.3 V in 10 us, and the reference sagged with the bias current. More than this
* left pbias overdriven longer after a start-up kick and shortened the reset after a dip.
xdecouple pbias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends ptat_source
