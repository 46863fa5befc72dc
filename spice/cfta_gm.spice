* cfta_gm1, cfta_gm2: NMOS pair transconductors, outputs straight from the pair drains

* xp sources gm (v(z) - v(vref)) and xn the negative; gm is half the pair device's gm.
* Each pair drain is an output and carries one PMOS source of half the tail, with no fold
* cascode and no output sink, so the only standing currents at an output are the pair
* device's and its source's. Every standing current is a copy of vbn: the PMOS sources copy
* a local diode that the line feed supplies. A vbn ratio error then scales the whole cell, and
* the noise of the vbn line cancels at both outputs.
* gm1 runs at 9/8 and gm2 at 3/4 of the old common cell, at the same densities, and C1 is
* three times C2. gm1 carries the whole signal at its outputs, and its pair's curve puts a
* third harmonic on z1 that C1's current returns through gm2 into f: at 5 uA peak on a 20 uA
* tail THD read -39.5 dB at ss, 85 C. gm2 carries under a fifth of it below f0.
* NMOS finger on vbn: w=6 l=8, 2.5 uA, as in the vbn diode of cfta_bias; the cells differ by
* finger count, so gm1/gm2 = 3/2 rests on counts. PMOS and pair fingers scale in width with
* the cell, since their ratios stay inside it.
* vbp, vbpc and vbnc stay on the port but are not used.

.subckt cfta_gm1 vdd vss z xp xn vref vbp vbn vbpc vbnc

* pair, 11.25 uA each, l=3 against flicker
* 10% denser than the equal cells were: the pair's gm then falls less from -20 to 85 C, and
* at the old density the spread of f0 over the ranges grew to a ratio of 1.517 from 1.515.
xm1 xn z t vss sky130_fd_pr__nfet_01v8 w=19.74 l=3 nf=2 ad=5.725 as=5.725 pd=40.06 ps=40.06
xm2 xp vref t vss sky130_fd_pr__nfet_01v8 w=19.74 l=3 nf=2 ad=5.725 as=5.725 pd=40.06 ps=40.06

* tail, 9 fingers, 22.5 uA
* Dense against thermal noise, as far as 4 MHz tuning allows: there t sits at 0.30 V, the
* tail keeps 40 mV and the pair drain at ilp (0.57 V, set by the next stage) 80 mV.
xmt t vbn vss vss sky130_fd_pr__nfet_01v8 w=54 l=8 nf=9 ad=15.66 as=15.66 pd=108.58 ps=108.58

* Tail node phase lead: MIM through 25 kOhm, area with the cell's gm
* The phase lead at xn cancels most of the follower's excess phase at f0. The resistor lets
* it fade above 2 MHz, which raises Q and gm at 4 MHz tuning: at the same Q a plain
* capacitor needed more current for 4 MHz, where cfta_bias's vbpc sink left saturation.
xmct t vdd ct vss sky130_fd_pr__nfet_01v8 w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xct ct vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* local line, 18 fingers, 45 uA
* Run it 1:4 with each PMOS source: its noise reaches both outputs alike and so reaches
* ilp twice, and for a given source current it falls as the line current rises.
xmff tf vbn vss vss sky130_fd_pr__nfet_01v8 w=108 l=8 nf=18 ad=31.32 as=31.32 pd=216.58 ps=216.58
* Feed cascode at the pair's density and gate, so the feed's drain sits at the tail's and
* both copy vbn alike; at a wider cascode the feed sat 85 mV above the tail and each cell's
* sources gave 0.3 uA more than its tail, which ilp carried.
xmfm vbpf vref tf vss sky130_fd_pr__nfet_01v8 w=78.96 l=3 nf=8 ad=22.9 as=22.9 pd=158.5 ps=158.5
* diode, 32 fingers
xmfd vbpf vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=233.92 l=4 nf=32 ad=67.84 as=67.84 pd=468.42 ps=468.42

* PMOS sources, 8 fingers, 11.25 uA
* l=4 against flicker and as dense as vbpf allows: at 4 MHz tuning xmfm keeps 15 mV.
xmp1 xn vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=58.48 l=4 nf=8 ad=16.96 as=16.96 pd=117.54 ps=117.54
xmp2 xp vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=58.48 l=4 nf=8 ad=16.96 as=16.96 pd=117.54 ps=117.54
.ends cfta_gm1

.subckt cfta_gm2 vdd vss z xp xn vref vbp vbn vbpc vbnc

* pair, 7.5 uA each, the density of gm1's
xm1 xn z t vss sky130_fd_pr__nfet_01v8 w=13.16 l=3 nf=2 ad=3.816 as=3.816 pd=26.9 ps=26.9
xm2 xp vref t vss sky130_fd_pr__nfet_01v8 w=13.16 l=3 nf=2 ad=3.816 as=3.816 pd=26.9 ps=26.9

* tail, 6 fingers, 15 uA
xmt t vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=8 nf=6 ad=10.44 as=10.44 pd=72.58 ps=72.58

* tail node phase lead
xmct t vdd ct vss sky130_fd_pr__nfet_01v8 w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xct ct vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2

* local line, 12 fingers, 30 uA
xmff tf vbn vss vss sky130_fd_pr__nfet_01v8 w=72 l=8 nf=12 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmfm vbpf vref tf vss sky130_fd_pr__nfet_01v8 w=52.64 l=3 nf=8 ad=15.27 as=15.27 pd=105.86 ps=105.86
* diode, 32 fingers
xmfd vbpf vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=156.16 l=4 nf=32 ad=45.29 as=45.29 pd=312.9 ps=312.9

* PMOS sources, 8 fingers, 7.5 uA
xmp1 xn vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=39.04 l=4 nf=8 ad=11.32 as=11.32 pd=78.66 ps=78.66
xmp2 xp vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=39.04 l=4 nf=8 ad=11.32 as=11.32 pd=78.66 ps=78.66
.ends cfta_gm2
