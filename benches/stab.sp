saver_biquad stab: loop gain of the follower regulation, broken at the cfta ports

.include ../spice/saver_filter.spice
.include source.spice
.param vdd=1.8

xdut vdd 0 iin ilp ihp ical ibias1 ibias2 rego regi bias_en bias_en_b clamp saver_filter
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vbias_en_b bias_en_b 0 0
vclamp clamp 0 0
isig 0 src dc 0

* loop break: closed for DC through the inductor, driven for AC through the capacitor
lbreak rego regi 1g
cinject regi inject 1
vinject inject 0 dc 0 ac 1

.control
ac dec 40 10k 1g
let t = -v(rego)/v(regi)
set wr_singlescale
set wr_vecnames
wrdata loop.txt t
.endc
.end
