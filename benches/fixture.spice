* whole-circuit fixture: the filter with its sequencer, clock and power-down

.include ../spice/saver_biquad.spice
.include source.spice
.include ../build/seq_ready.spice

.param tpd=1 tpdlen=5u

* Tighter than the default: at reltol 1e-3 and a 2 ns step the transistor-level counter
* missed its clamp count and ran on, so the wake sequence never finished.
.option reltol=1e-4

xdut vdd 0 iin ilp ihp ical ibias1 ibias2 clk pd ready saver_biquad
vdd vdd 0 {vdd}

* clock and power-down through 100 Ohm, 1 ns edges
vclk clks 0 pulse(0 {vdd} 20n 1n 1n 30.25n 62.5n)
rclk clks clk 100
vpd pds 0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd} {tpd+tpdlen} {vdd} {tpd+tpdlen+1n} 0)
rpd pds pd 100
