saver_filter filter_ac: low-pass transfer of the drawn filter alone

* The source and the next stage's inputs are bench parts (filter.spice, source.spice).
.include filter.spice
.param vdd=1.8
isig 0 src dc 0 ac 1

.control
op
ac dec 40 1k 100meg
let h = i(vslp)
set wr_singlescale
set wr_vecnames
wrdata filter_ac.txt h
.endc
.end
