* Two-stage comparator with hysteresis

.include cmp_pair.spice
.include cmp_stage.spice

.subckt comparator vdd vss nwell_cmp pbias inp inn cmp_out
xpair nwell_cmp vss tail inp inn outp outn cmp_pair
xstage vdd vss pbias tail outp outn cmp_out cmp_stage
.ends comparator
