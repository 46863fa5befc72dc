* bench tuning currents and loads, shared by every filter bench

.include load.spice

.param scale=1
.param is1={10u*scale} is2={10u*scale}

* tuning currents, from their own supply so that they stay out of i(vdd)
vtune vtune 0 {vdd}
ib1 vtune ibias1 {is1}
rb1 vtune ibias1 10meg
ib2 vtune ibias2 {is2}
rb2 vtune ibias2 10meg

* loads: each output into the next stage's follower, sensed by a 0 V source
vddl vddl 0 {vdd}
vslp ilp lpl 0
xllp lpl vddl bench_load
vshp ihp hpl 0
xlhp hpl vddl bench_load
vscal ical call 0
xlcal call vddl bench_load
