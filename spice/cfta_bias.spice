* cfta_bias: bias distribution of the CFTA core

* ibias1 sets gm1; ibias2 sets gm2, the follower, the cascode gates and vref.
* Units: NMOS finger w=7 l=4 and PMOS finger w=7.5 l=2, each 5 uA.
.subckt cfta_bias vdd vss ibias1 ibias2 bias_en bias_en_b vbp1 vbn1 vbp2 vbn2 vbpc vbnc vbpf vbncf

* tuning current inputs, never cut
xmi1 ibias1 ibias1 si1 vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2
* always-on twin of the cut switch, so that the input sees the same source drop as its copies
xmi1s si1 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi2 ibias2 ibias2 si2 vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2
xmi2s si2 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbp1: cascoded PMOS diode, 10 uA from an ibias1 copy
* The diode is cascoded so that it sees the same drain voltage as the sources it sets; plain, it gave them 18% less.
xmp1d p1d vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=31.2 ps=31.2
xmp1dc vbp1 vbpc p1d vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=2 ad=4.35 as=4.35 pd=31.2 ps=31.2
xmn1c vbp1 ibias1 sc1 vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2
xmn1x sc1 bias_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1u vbp1 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbn1: NMOS diode, 10 uA from a vbp1 copy; sets every current of gm1
* Two units of the gm cell's NMOS unit (two fingers w=6 l=8, 5 uA), not of the unit above.
* Run at 10 uA: the gm cell's l=8 tail and line put 1.7 times the old gate area on vbn,
* and 10 uA charges it on wake as fast as 5 uA charged the old line.
xmp1n p1n vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=31.2 ps=31.2
xmp1nc vbn1 vbpc p1n vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=2 ad=4.35 as=4.35 pd=31.2 ps=31.2
xmn1d vbn1 vbn1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmn1u vbn1 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbp2: cascoded PMOS diode, 20 uA from an ibias2 copy
* Run at 20 uA because vbp2 carries the follower's wide sources and charges the amplifier
* load's 5 pF filter on wake. At 40 uA it woke faster but took the power row to 0.813 mW.
xmp2d p2d vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=62.3 ps=62.3
xmp2dc vbp2 vbpc p2d vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=4 ad=8.7 as=8.7 pd=62.3 ps=62.3
xmn2c vbp2 ibias2 sc2 vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=8.12 as=8.12 pd=58.3 ps=58.3
xmn2x sc2 bias_en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmp2u vbp2 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbn2: NMOS diode, 10 uA from a vbp2 copy; sets every current of gm2
* Same units and current as vbn1.
xmp2n p2n vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=31.2 ps=31.2
xmp2nc vbn2 vbpc p2n vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=2 ad=4.35 as=4.35 pd=31.2 ps=31.2
xmn2d vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmn2u vbn2 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbpc: self-cascode PMOS diode, leaves about 0.35 V across the PMOS sources
* Set low on purpose: at 0.22 V the follower's d source lost 19% of the signal to its own output conductance.
* The upper device runs in triode under a wide diode, so the drop across the sources grows
* less than their gate drive as the tuning currents scale: 0.35 V at 1x, 0.44 V at 4x, where
* the plain diode gave 0.6 V and left the cascodes in triode.
* w=1.2: at w=1 vbpc fell to 59 mV at the 3.13 times nominal current that 4 MHz needs on the
* drawn filter, and its sink left saturation; w=1.2 keeps it 20 mV in at Q +0.005.
xmpct pca vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=1.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmpcb vbpc vbpc pca vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* Its sink runs deep in weak inversion from its own diode of the same size at 5 uA, since vbpc
* falls to 0.1 V at ss_cold and 0.05 V at 4x tuning; a sink at unit density needs 0.14 V.
xmncc vbpc vbnw scc vss sky130_fd_pr__nfet_01v8 w=112 l=2 nf=16 ad=17.4 as=17.4 pd=126.3 ps=126.3
xmncx scc bias_en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpcu vbpc bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpnw vbnw vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=2 ad=2.18 as=2.18 pd=15.6 ps=15.6
xmnwd vbnw vbnw snw vss sky130_fd_pr__nfet_01v8 w=112 l=2 nf=16 ad=17.4 as=17.4 pd=126.3 ps=126.3
* always-on twin of the sink's cut switch
xmnws snw vdd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnwu vbnw bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbnc: self-cascode NMOS diode for the bias lines' cascodes, 1.0 V at 1x and 1.44 V at 4x
* Lower device in triode under a wide diode; the narrow diode before it rose from 1.10 to
* 1.57 V at 4x and left its own feed in triode.
xmpnc vbnc vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=2 ad=2.18 as=2.18 pd=15.6 ps=15.6
xmnct nca vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmncb vbnc vbnc nca vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmncu vbnc bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbncf: the follower's NMOS cascode gate, 0.23 V across its copies at 1x, 0.44 V at 4x
* Lower than vbnc, since zc1 and zc3 sit at the next stage's f, 0.56 V.
xmpnf vbncf vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=2 ad=2.18 as=2.18 pd=15.6 ps=15.6
xmnft ncf vbncf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnfb vbncf vbncf ncf vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmnfu vbncf bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbpf: 10 uA into the follower's standing-current reference, from an ibias2 copy
* Its noise reaches the d source and the f sink alike and cancels in the fold.
xmnfc vbpf ibias2 sf vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2
xmnfx sf bias_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpfu vbpf bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends cfta_bias
