saver_biquad znode: conductance and parasitic capacitance that the core puts on z1 and z2

* The drawn core alone, as make all extracts it: the filter's netlist joins z1 and z2 to C1
* and C2, and the configuration lists only the filter. The blocks serve the bench loads.
.include ../build/extracted/cfta.spice
.include ../spice/cfta_bias.spice
.include ../spice/cfta_follower.spice
.include source.spice
.param vdd=1.8

* Core with its filter wiring, z1 and z2 broken out to bench sources. gm2's input stays on
* a quiet DC source, so that the intended damping path (gm2 to f to zc2) is left out of z2.
xcore vdd 0 iin ihp z2s ical z1s z2q ilp iin iin z1s reg reg ibias1 ibias2 bias_en bias_en_b clamp cfta
vz2q z2q z2b 0
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vbias_en_b bias_en_b 0 0
vclamp clamp 0 0
isig 0 src dc 0

* z nodes held at vref for DC; each is driven for AC in turn
rzf xcore.vref vf 100meg
czf vf 0 1
ez1 z1b 0 vf 0 1
ez2 z2b 0 vf 0 1
vz1 z1d z1b dc 0 ac 1
vz2 z2d z2b dc 0 ac 0
vs1 z1s z1d 0
vs2 z2s z2d 0

* one capacitor unit, for the loss angle at this corner
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 w=39.64 l=39.64
vcu cu 0 dc 0 ac 1

.control
* loss angles against the filter's capacitors: C2 one unit, C1 three
ac dec 40 100k 10meg
let cunit = -imag(i(vcu))/(2*pi*frequency)
let y1 = -i(vs1)
let g1 = 1e6*real(y1)
let c1par = 1e15*imag(y1)/(2*pi*frequency)
meas ac g_z1_us find g1 at=2e6
meas ac c_z1_ff find c1par at=2e6
let loss1 = 180/pi*real(y1)/(2*pi*frequency*(3*cunit))
meas ac loss_z1_2mhz_deg find loss1 at=2e6
alter vz1 ac = 0
alter vz2 ac = 1
ac dec 40 100k 10meg
let y2 = -i(vs2)
let g2 = 1e6*real(y2)
let c2par = 1e15*imag(y2)/(2*pi*frequency)
meas ac g_z2_us find g2 at=2e6
meas ac c_z2_ff find c2par at=2e6
let cunit = -imag(i(vcu))/(2*pi*frequency)
let loss2 = 180/pi*real(y2)/(2*pi*frequency*cunit)
meas ac loss_z2_2mhz_deg find loss2 at=2e6
.endc
.end
