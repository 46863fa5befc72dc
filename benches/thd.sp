saver_biquad thd: distortion of the low-pass output, 5 uA peak at 200 kHz, after a power-down cycle

.include fixture.spice
.param vdd=1.8
.param tpd=1u tpdlen=5u
isig 0 src dc 0 sin(0 5u 200k)

.control
tran 10n 22u 0 5n
.include readycheck.inc
let voffset = v(iin) - v(blk)
meas tran voffset_at find voffset at=21.9u
let vf_offset_uv = 1e6*abs(voffset_at)
print vf_offset_uv
let ilp = i(vslp)
linearize ilp
set wr_singlescale
set wr_vecnames
wrdata thd.txt ilp
.endc
.end
