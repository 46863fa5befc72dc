saver_macro pd: supply current of the drawn macro in power-down, clock running

* The extracted macro (signoff/saver_macro.toml): the routed sequencer with its clock tree,
* buffers and hold cells beside the drawn filter. pd is high from the start, so the operating
* point is the power-down state and the sequencer needs no start state (the whole-circuit
* fixture's .ic names nodes of the synthesised netlist).

.include ../spice/saver_macro.spice
.include source.spice
.param vdd=1.8

xdut vdd 0 iin ilp ihp ical ibias1 ibias2 clk pd ready saver_biquad
vdd vdd 0 {vdd}
isig 0 src dc 0

* clock and power-down through 100 Ohm, 1 ns edges, as in benches/fixture.spice
vclk clks 0 pulse(0 {vdd} 20n 1n 1n 30.25n 62.5n)
rclk clks clk 100
vpd pds 0 {vdd}
rpd pds pd 100

.control
tran 5n 3u
meas tran ivdd avg i(vdd) from=1u to=3u
let i_pd_ua = -1e6*ivdd
print i_pd_ua
.endc
.end
