saver_biquad gm_phase: transconductance and phase of one gm cell, z driven about vref

.include ../spice/cfta.spice
.param vdd=1.8

* gm2 on its own lines, with its own bias and vref
xbias vdd 0 ibias1 ibias2 bias_en bias_en_b vbp1 vbn1 vbp2 vbn2 vbpc vbnc vbpf vbncf cfta_bias
xvref vdd 0 vbp2 vref bias_en_b cfta_vref
xgm vdd 0 z xp xn vref vbp2 vbn2 vbpc vbnc cfta_gm2
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vbias_en_b bias_en_b 0 0

* tuning currents, from their own supply
vtune vtune 0 {vdd}
ib1 vtune ibias1 10u
ib2 vtune ibias2 10u

* z sits at vref for DC only: vref's own AC would hide the cell's drag on it
rzf vref vf 100meg
czf vf 0 1
ezb zb 0 vf 0 1
vz z zb dc 0 ac 1

* outputs held at the z level, sensed by 0 V sources
eob ob 0 vf 0 1
vxp xp ob 0
vxn xn ob 0

.control
* gm_ figures are xp; gmn_ figures are xn with its sign taken off. An ideal cell reads 0 deg.
ac dec 100 100k 20meg
let gp = i(vxp)/v(z)
let gn = -i(vxn)/v(z)
let gpm = 1e6*abs(gp)
let gnm = 1e6*abs(gn)
let gpph = 180/pi*cph(gp)
let gnph = 180/pi*cph(gn)
meas ac gm_us_1mhz find gpm at=1e6
meas ac gm_us_2mhz find gpm at=2e6
meas ac gm_us_4mhz find gpm at=4e6
meas ac gmn_us_1mhz find gnm at=1e6
meas ac gmn_us_2mhz find gnm at=2e6
meas ac gmn_us_4mhz find gnm at=4e6
meas ac gm_phase_1mhz_deg find gpph at=1e6
meas ac gm_phase_2mhz_deg find gpph at=2e6
meas ac gm_phase_4mhz_deg find gpph at=4e6
meas ac gmn_phase_1mhz_deg find gnph at=1e6
meas ac gmn_phase_2mhz_deg find gnph at=2e6
meas ac gmn_phase_4mhz_deg find gnph at=4e6
.endc
.end
