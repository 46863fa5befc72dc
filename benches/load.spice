* bench_load: the next stage's follower input, on its own supply and bias current

.subckt bench_load in vddl
xbias vddl 0 ibias ibias bon boff vbp1 vbn1 vbp2 vbn2 vbpc vbnc vbpf vbncf cfta_bias
xfol vddl 0 in zc1 zc2 zc3 reg reg vbp2 vbpf vbpc vbncf bon boff cfta_follower
ib vddl ibias 10u
rb vddl ibias 10meg
von bon 0 {vdd}
voff boff 0 0
* copies return to a mid-rail bench source
vz1 zc1 0 0.9
vz2 zc2 0 0.9
vz3 zc3 0 0.9
.ends bench_load
