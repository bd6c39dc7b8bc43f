* PTAT bias source with start-up and pbias decoupling
.include ptat_core.spice
.include ptat_startup.spice

.subckt ptat_source vdd vss pbias kick
xcore vdd vss pbias nstart ptat_core
xstartup vdd vss pbias nstart kick ptat_startup

* Decoupling to vdd only, so a supply step carries pbias with the rail
xdecouple pbias vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends ptat_source
