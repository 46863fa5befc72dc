* saver_filter: the biquad without its sequencer

.include cfta.spice

* C1 is two instances of the C2 unit, so Q = sqrt(C2/C1) rests on a unit count.
.subckt saver_filter vdd vss iin ilp ihp ical ibias1 ibias2 rego regi bias_en bias_en_b clamp
xcore vdd vss iin ihp z2 ical z1 z2 ilp iin iin z1 rego regi ibias1 ibias2 bias_en bias_en_b clamp cfta
xc2 z2 vss sky130_fd_pr__cap_mim_m3_1 w=46.2 l=46.2
xc1a z1 vss sky130_fd_pr__cap_mim_m3_1 w=46.2 l=46.2
xc1b z1 vss sky130_fd_pr__cap_mim_m3_1 w=46.2 l=46.2

.ends saver_filter
