cfta core_ac: the core alone, with its capacitors, source and loads as bench parts

* cfta, C1 and C2 wired as in saver_filter. The capacitors and their plate loads are bench
* parts here: this bench judges the core, drawn or not.
.include ../spice/cfta.spice
.include source.spice
.param vdd=1.8

xdut vdd 0 iin ihp z2 ical z1 z2 ilp iin iin z1 reg reg ibias1 ibias2 bias_en bias_en_b clamp cfta
xc2 z2 0 sky130_fd_pr__cap_mim_m3_1 w=39.64 l=39.64
xc1a z1 0 sky130_fd_pr__cap_mim_m3_1 w=39.64 l=39.64
xc1b z1 0 sky130_fd_pr__cap_mim_m3_1 w=39.64 l=39.64
xc1c z1 0 sky130_fd_pr__cap_mim_m3_1 w=19.82 l=39.64
xc1d z1 0 sky130_fd_pr__cap_mim_m3_1 w=19.82 l=39.64
* plate and wire loads of the filter level
cw1 z1 0 60f
cw2 z2 0 30f
cw3 iin 0 150f
cw4 reg 0 20f

* held active by bench levels
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vbias_en_b bias_en_b 0 0
vclamp clamp 0 0
isig 0 src dc 0 ac 1

.control
op
ac dec 40 1k 100meg
let h = i(vslp)
set wr_singlescale
set wr_vecnames
wrdata core_ac.txt h
.endc
.end
