saver_biquad pd: supply current in power-down with the clock running

.include fixture.spice
.param vdd=1.8
.param tpd=1u tpdlen=10u
isig 0 src dc 0

.control
tran 5n 11.5u
.include readycheck.inc
meas tran ivdd avg i(vdd) from=7u to=11u
let i_pd_ua = -1e6*ivdd
print i_pd_ua
let voffset = v(iin) - v(blk)
meas tran voffset_at find voffset at=11u
let vf_offset_uv = 1e6*abs(voffset_at)
print vf_offset_uv
.endc
.end
