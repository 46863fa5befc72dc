* cfta_follower: regulated common-gate current follower with three cascoded copies

* Each copy sources -If, where If is the current into f.
* The d source and the f sink both follow vbpf, the d source directly and the f sink through
* a 1:1 PMOS feed and NMOS reference, so the noise of vbpf and of everything ahead of it
* reaches the fold twice with opposite signs and cancels. What is left of the 50 uA path is
* the d source, the feed, the f sink and its reference.
.subckt cfta_follower vdd vss f zc1 zc2 zc3 rego regi vbp vbpf vbpc vbnc bias_en bias_en_b

* common gate, 50 uA in weak inversion: gm 1.1 mS
* l=0.15 for the lowest gate voltage and the least gate capacitance on reg; at l=1 the gate
* took the loop gain at 4 MHz and zin rose to 80 Ohm.
xmcg d regi f vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9

* f sink, 50 uA, long for flicker; no cascode, f sits at tens of ohms
xmb f vbnf vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* its 1:1 reference
xmbr vbnf vbnf vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* reference feed, 1:1 of the d source
xmpn pn vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=4 nf=20 ad=19.14 as=19.14 pd=138.38 ps=138.38
* feed cascode: five fold cascodes at five times the current, so pn sits at d
xmpnc vbnf vbpc pn vdd sky130_fd_pr__pfet_01v8 w=75 l=0.5 nf=5 ad=13.05 as=13.05 pd=90.87 ps=90.87
xmbu vbnf bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vbpf diode, 10 uA from cfta_bias; cascoded like the d source
* The 1:5 ratio costs no noise: the diode's noise cancels in the fold like the line's.
xmpr pr vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 nf=4 ad=5.22 as=5.22 pd=37.74 ps=37.74
xmprc vbpf vbpc pr vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* d source, 50 uA, l=4; wide, so that it stays saturated at 3.9 times the tuning currents
xmpf d vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=4 nf=20 ad=19.14 as=19.14 pd=138.38 ps=138.38
* fold current, 10 uA
* Same device and line as the copy sources, so the noise of vbp cancels at each zc.
xmpq d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16

* fold cascode
xmpc nd vbpc d vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* fold diode, cascoded like its copies
* l=1.25 keeps the follower's phase at 2 MHz at the first cut's 1.6 degrees; at l=2.5 the
* four gates put the mirror pole near 55 MHz and the phase at 2.9 degrees.
xmdf sdf nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdfc nd vbnc sdf vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* regulation amplifier, 120 um^2 input in weak inversion at 40 uA
* Its thermal noise reaches the output through the source's 0.5 mS: 7.9 nA at 20 uA, 6 nA at 40 uA.
xma rego f vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=20.3 as=20.3 pd=144.06 ps=144.06
* plain load, 8 units
xmap rego vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 nf=8 ad=10.875 as=10.875 pd=77.9 ps=77.9
* compensation: 0.39 pF in series with a 10 uA diode
* The diode's 1/gm puts a zero near the f-node pole; it tracks the tuning currents, so the
* loop holds its phase margin from 0.37 to 3.9 times the nominal currents.
xcc rego cz sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xmz cz cz vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmzp cz vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16
xmau rego bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* copy 1
xm1n s1 nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1c zc1 vbnc s1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1p p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16
xm1q zc1 vbpc p1 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* copy 2
xm2n s2 nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2c zc2 vbnc s2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2p p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16
xm2q zc2 vbpc p2 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* copy 3
xm3n s3 nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3c zc3 vbnc s3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3p p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16
xm3q zc3 vbpc p3 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* wire loads
cw1 f vss 100f
cw2 d vss 20f
cw3 nd vss 10f
.ends cfta_follower
