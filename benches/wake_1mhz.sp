saver_biquad wake_1mhz: the wake with f0 tuned to 1 MHz, where the bias and the slew are slowest

.include fixture.spice
* Gear integration: under the trapezoidal rule ilp rang from point to point (+-0.18%) after
* the clock edge one period before ready, and a single point of that ringing set the wake time.
.option method=gear
.param vdd=1.8
.param tpd=1u tpdlen=5u
* tuning scale that puts f0 at 1 MHz at tt, from the tune bench
.param scale=0.409
isig 0 src dc 2u

.control
tran 5n 25u
.include readycheck.inc
let voffset = v(iin) - v(blk)
meas tran voffset_at find voffset at=24.9u
let vf_offset_uv = 1e6*abs(voffset_at)
print vf_offset_uv
let ilp = i(vslp)
set wr_singlescale
set wr_vecnames
wrdata wake.txt ilp v(ready)
.endc
.end
