saver_biquad wake_long: the wake after a long power-down, 2 uA DC input

* The run starts from the operating point in power-down, the state that a power-down of any
* length tends to: z1 and z2 sit where each clamp's subthreshold current meets the node's
* leakage, well above their active level, and the gm cells' local lines float up.
* The active output comes from a reference filter held active by bench levels with the same
* source, tuning and loads, solved at the same operating point. The reference is then switched
* off for the run, which would otherwise take five times as long.
* The DUT's DC block is a source at the reference's f level: a 1 uF block holds that level
* through a power-down when the source is quiet, where a bench block fed by the input current
* alone would follow the DUT's f into power-down.

.include ../spice/saver_biquad.spice
.include tuning_loads.spice
.param vdd=1.8
.param tpd=1u
* as in the whole-circuit fixture: the counter mis-latched at 1e-3
.option reltol=1e-4
* Gear integration: under the trapezoidal rule ilp rang from point to point (+-0.18%) after
* the clock edge one period before ready, and a single point of that ringing set the wake time.
.option method=gear

xdut vdd 0 iin ilp ihp ical ibias1 ibias2 clk pd ready saver_biquad
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 20n 1n 1n 30.25n 62.5n)
rclk clks clk 100
* pd high from the start, released at tpd
vpd pds 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
rpd pds pd 100

* mixer source, 2 kOhm and 2 pF, returned to the held DC block
isig 0 src dc 2u
vprobe src iin 0
rs src blk 2k
cs src 0 2p
vblk blk 0 dc 0

* reference filter, active, on its own supply, with the source, tuning and loads of
* source.spice; its DC block is the usual 2 kOhm into 1 uF
vddr vddr 0 {vdd}
xref vddr 0 iinr ilpr ihpr icalr ibias1r ibias2r regr regr vddr 0 0 saver_filter
isigr 0 srcr dc 2u
vprober srcr iinr 0
rsr srcr blkr 2k
cblkr blkr 0 1u
csr srcr 0 2p
vtuner vtuner 0 {vdd}
ib1r vtuner ibias1r {is1}
rb1r vtuner ibias1r 10meg
ib2r vtuner ibias2r {is2}
rb2r vtuner ibias2r 10meg
vslpr ilpr lplr 0
xllpr lplr vddl bench_load
vshpr ihpr hplr 0
xlhpr hplr vddl bench_load
vscalr icalr calr 0
xlcalr calr vddl bench_load

.control
op
let ilp_active = i(vslpr)
let vf_active = v(iinr)
let z1_active = v(xref.z1)
let z2_active = v(xref.z2)
alter vblk dc = vf_active
alter vddr dc = 0
alter vtuner dc = 0
alter isigr dc = 0
tran 5n 9u
if v(ready)[0] > 0.8 | v(xdut.bias_en)[0] > 0.8 | v(xdut.clamp)[0] < 0.8
  echo Error: the sequencer did not start in power-down
  quit 1
end
let z1_pd = v(xdut.xfilter.z1)[0]
let z2_pd = v(xdut.xfilter.z2)[0]
print op1.z1_active z1_pd op1.z2_active z2_pd
let ilp = i(vslp)
let ilpr = 0*ilp + op1.ilp_active
set wr_singlescale
set wr_vecnames
wrdata wake.txt ilp ilpr v(ready)
.endc
.end
