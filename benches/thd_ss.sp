saver_biquad thd_ss: distortion of the low-pass output on the small-signal fixture, 5 uA peak at 200 kHz

* The filter held active by bench levels, started from its operating point: quick enough to
* run over mismatch samples, where the whole-circuit thd bench is not.
.include filter.spice
.param vdd=1.8
isig 0 src dc 0 sin(0 5u 200k)

.control
tran 10n 14u 0 5n
let ilp = i(vslp)
linearize ilp
set wr_singlescale
set wr_vecnames
wrdata thd.txt ilp
.endc
.end
