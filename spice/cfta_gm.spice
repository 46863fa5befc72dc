* cfta_gm: NMOS pair transconductor, outputs straight from the pair drains

* xp sources gm (v(z) - v(vref)) and xn the negative; gm is half the pair device's gm.
* Each pair drain is an output and carries one PMOS source of half the tail, with no fold
* cascode and no output sink, so the only standing currents at an output are the pair
* device's and its source's. Every standing current is a copy of vbn: the PMOS sources copy
* a local diode that 8 vbn units feed. A vbn ratio error then scales the whole cell, and the
* noise of the vbn line cancels at both outputs.
* NMOS unit on vbn: two fingers w=6 l=8, 5 uA, as the vbn diode in cfta_bias.
* PMOS finger on vbpf: w=6.5 l=4, 1.25 uA.
* vbp, vbpc and vbnc stay on the port but are not used.
.subckt cfta_gm vdd vss z xp xn vref vbp vbn vbpc vbnc

* pair, 10 uA each, gm/Id near 16; l=3 against flicker
xm1 xn z t vss sky130_fd_pr__nfet_01v8 w=19.5 l=3 nf=2 ad=5.655 as=5.655 pd=39.58 ps=39.58
xm2 xp vref t vss sky130_fd_pr__nfet_01v8 w=19.5 l=3 nf=2 ad=5.655 as=5.655 pd=39.58 ps=39.58

* tail, 4 units, 20 uA
* Dense against thermal noise, as far as 4 MHz tuning allows: there its vdsat is 0.25 V
* with t at 0.30 V, and the pair drain at ilp (0.56 V, set by the next stage) is 87 mV
* above the pair's vdsat.
xmt t vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=8 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58

* Tail node phase lead: 1.2 pF through 25 kOhm
* The phase lead at xn cancels most of the follower's excess phase at f0. The resistor lets
* it fade above 2 MHz, which raises Q and gm at 4 MHz tuning: 4 MHz took 2.9 times the
* nominal currents on the core with the schematic's capacitors (3.13 on the drawn filter);
* at the same Q a plain 0.6 pF needed 3.1 times, where cfta_bias's vbpc sink left saturation.
xmct t vdd ct vss sky130_fd_pr__nfet_01v8 w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xct ct vss sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

* local line, 8 units, 40 uA
* Run it 1:4 with each PMOS source: its noise reaches both outputs alike and so reaches
* ilp twice, and for a given source current it falls as the line current rises.
xmff tf vbn vss vss sky130_fd_pr__nfet_01v8 w=96 l=8 nf=16 ad=27.84 as=27.84 pd=192.6 ps=192.6
* Feed cascode at the pair's density and gate, so the feed's drain sits at the tail's and
* both copy vbn alike; at a wider cascode the feed sat 85 mV above the tail and each cell's
* sources gave 0.3 uA more than its tail, which ilp carried.
xmfm vbpf vref tf vss sky130_fd_pr__nfet_01v8 w=78 l=3 nf=8 ad=22.62 as=22.62 pd=156.6 ps=156.6
* diode, 32 fingers
xmfd vbpf vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=208 l=4 nf=32 ad=60.32 as=60.32 pd=416.6 ps=416.6

* PMOS sources, 8 fingers, 10 uA
* l=4 against flicker and as dense as vbpf allows: at 4 MHz tuning xmfm keeps 47 mV.
xmp1 xn vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=4 nf=8 ad=15.08 as=15.08 pd=104.6 ps=104.6
xmp2 xp vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=4 nf=8 ad=15.08 as=15.08 pd=104.6 ps=104.6
.ends cfta_gm
