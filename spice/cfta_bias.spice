* cfta_bias: bias distribution of the CFTA core

* ibias1 sets gm1; ibias2 sets gm2, the follower, the cascode gates and vref.
* Units: NMOS finger w=7 l=4 and PMOS finger w=7.5 l=2, each 5 uA.
.subckt cfta_bias vdd vss ibias1 ibias2 bias_en bias_en_b vbp1 vbn1 vbp2 vbn2 vbpc vbnc vbpf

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

* vbn1: cascoded NMOS diode, 5 uA from a vbp1 copy
xmp1n p1n vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=2 ad=2.18 as=2.18 pd=15.6 ps=15.6
xmp1nc vbn1 vbpc p1n vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.18 as=2.18 pd=15.6 ps=15.6
xmn1dc vbn1 vbnc n1d vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmn1d n1d vbn1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.6 ps=14.6
xmn1u vbn1 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbp2: cascoded PMOS diode, 20 uA from an ibias2 copy
* Run at 20 uA because vbp2 carries the follower's wide sources: at 5 uA it slewed for 2.5 us on wake.
xmp2d p2d vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=62.3 ps=62.3
xmp2dc vbp2 vbpc p2d vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=4 ad=8.7 as=8.7 pd=62.3 ps=62.3
xmn2c vbp2 ibias2 sc2 vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=8.12 as=8.12 pd=58.3 ps=58.3
xmn2x sc2 bias_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2u vbp2 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbn2: cascoded NMOS diode, 5 uA from a vbp2 copy; sets the gm2 tail
xmp2n p2n vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=2 ad=2.18 as=2.18 pd=15.6 ps=15.6
xmp2nc vbn2 vbpc p2n vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.18 as=2.18 pd=15.6 ps=15.6
xmn2dc vbn2 vbnc n2d vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmn2d n2d vbn2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.6 ps=14.6
xmn2u vbn2 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbpc: long PMOS diode, leaves about 0.35 V across the PMOS sources
* Set low on purpose: at 0.22 V the follower's d source lost 19% of the signal to its own output conductance.
xmpcd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Its sink runs in weak inversion from its own 8-unit diode at 5 uA, since vbpc falls to 0.1 V
* at ss_cold; a sink at unit density needs 0.14 V there.
xmncc vbpc vbnw scc vss sky130_fd_pr__nfet_01v8 w=56 l=4 nf=8 ad=10.15 as=10.15 pd=72.9 ps=72.9
xmncx scc bias_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpcu vbpc bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpnw vbnw vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=2 ad=2.18 as=2.18 pd=15.6 ps=15.6
xmnwd vbnw vbnw snw vss sky130_fd_pr__nfet_01v8 w=56 l=4 nf=8 ad=10.15 as=10.15 pd=72.9 ps=72.9
* always-on twin of the sink's cut switch
xmnws snw vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnwu vbnw bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbnc: narrow NMOS diode, leaves about 0.3 V across the NMOS sinks
xmpnc vbnc vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=2 ad=2.18 as=2.18 pd=15.6 ps=15.6
xmncd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmncu vbnc bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbpf: 10 uA into the follower's standing-current reference, from an ibias2 copy
* Its noise reaches the d source and the f sink alike and cancels in the fold.
xmnfc vbpf ibias2 sf vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2
xmnfx sf bias_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpfu vbpf bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
cw1 vbp1 vss 20f
cw2 vbp2 vss 40f
.ends cfta_bias
