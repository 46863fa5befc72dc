saver_biquad ac: low-pass transfer, cut-off, Q, saturation margin and output offset

.include filter.spice
.param vdd=1.8
isig 0 src dc 0 ac 1

.control
op
.include ../build/saturation.inc
let sat_margin_mv = 1000*satmin
print sat_margin_mv
* output offset: low-pass current with no input
let ilp_offset_ua = 1e6*i(vslp)
print ilp_offset_ua
ac dec 40 1k 100meg
let h = i(vslp)
set wr_singlescale
set wr_vecnames
wrdata ac.txt h
.endc
.end
