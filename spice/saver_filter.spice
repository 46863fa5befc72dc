* saver_filter: the biquad without its sequencer

.include cfta.spice

* C1 is three units of C2's size, two whole and two halves of half the width, so
* Q = sqrt(gm1 C2 / (gm2 C1)) rests on unit counts, with gm1/gm2 = 3/2 in the gm cells.
.subckt saver_filter vdd vss iin ilp ihp ical ibias1 ibias2 rego regi bias_en bias_en_b clamp
xcore vdd vss iin ihp z2 ical z1 z2 ilp iin iin z1 rego regi ibias1 ibias2 bias_en bias_en_b clamp cfta
xc2 z2 vss sky130_fd_pr__cap_mim_m3_1 w=39.64 l=39.64
xc1a z1 vss sky130_fd_pr__cap_mim_m3_1 w=39.64 l=39.64
xc1b z1 vss sky130_fd_pr__cap_mim_m3_1 w=39.64 l=39.64
xc1c z1 vss sky130_fd_pr__cap_mim_m3_1 w=19.82 l=39.64
xc1d z1 vss sky130_fd_pr__cap_mim_m3_1 w=19.82 l=39.64
.ends saver_filter
