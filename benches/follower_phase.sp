saver_biquad follower_phase: current gain and phase of the follower, f to zc2

.include ../spice/cfta_bias.spice
.include ../spice/cfta_follower.spice
.include load.spice
.param vdd=1.8

xbias vdd 0 ibias1 ibias2 bias_en bias_en_b vbp1 vbn1 vbp2 vbn2 vbpc vbnc vbpf vbncf cfta_bias
xfol vdd 0 f zc1 zc2 zc3 reg reg vbp2 vbpf vbpc vbncf bias_en bias_en_b cfta_follower
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vbias_en_b bias_en_b 0 0

* tuning currents
vtune vtune 0 {vdd}
ib1 vtune ibias1 10u
rb1 vtune ibias1 10meg
ib2 vtune ibias2 10u
rb2 vtune ibias2 10meg

* mixer source, as in the filter benches
isig 0 src dc 0 ac 1
vprobe src f 0
rs src blk 2k
cblk blk 0 1u
cs src 0 2p

* zc2 into the next stage's follower; zc1 and zc3 into mid-rail bench sources
vs2 zc2 l2 0
xl2 l2 vddl bench_load
vddl vddl 0 {vdd}
vz1 zc1 0 0.9
vz3 zc3 0 0.9

.control
op
ac dec 40 100k 100meg
* Each copy sources -If, so the gain is taken as -i(zc2)/If: 1 at 0 degrees when ideal.
let g = -i(vs2)/i(vprobe)
let gmag = mag(g)
let gph = 180/pi*cph(g)
meas ac fol_gain_1mhz find gmag at=1meg
meas ac fol_phase_1mhz_deg find gph at=1meg
meas ac fol_gain_2mhz find gmag at=2meg
meas ac fol_phase_2mhz_deg find gph at=2meg
meas ac fol_gain_4mhz find gmag at=4meg
meas ac fol_phase_4mhz_deg find gph at=4meg
.endc
.end
