saver_biquad zin: input impedance with the source attached

.include filter.spice
.param vdd=1.8
isig 0 src dc 0 ac 1

.control
op
ac dec 40 1k 20meg
let zin = v(iin)/i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata zin.txt zin
.endc
.end
