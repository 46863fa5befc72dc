saver_biquad power: active power with the tuning currents counted as drawn from the supply

.include fixture.spice
.param vdd=1.8
isig 0 src dc 0

.control
tran 5n 2u
.include readycheck.inc
meas tran ivdd avg i(vdd) from=0.5u to=2u
meas tran ivtune avg i(vtune) from=0.5u to=2u
meas tran vsupply avg v(vdd) from=0.5u to=2u
let p_mw = -1e3*vsupply*(ivdd + ivtune)
print p_mw
.endc
.end
