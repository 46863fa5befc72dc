saver_biquad stab: loop gain of the follower regulation, broken at the cfta ports, at nominal tuning and both tuning ends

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
set wr_singlescale
set wr_vecnames
ac dec 40 10k 1g
let t = -v(rego)/v(regi)
wrdata loop.txt t

* tuning ends: the scales that put f0 at 1 MHz and 4 MHz at tt, from the tune bench
alterparam scale = 0.409
reset
ac dec 40 10k 1g
let t = -v(rego)/v(regi)
wrdata loop_1mhz.txt t
alterparam scale = 3.13
reset
ac dec 40 10k 1g
let t = -v(rego)/v(regi)
wrdata loop_4mhz.txt t
.endc
.end
