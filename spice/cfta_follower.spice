* cfta_follower: regulated common-gate current follower with three cascoded copies

* Each copy sources -If, where If is the current into f. vbnc is cfta_bias's vbncf.
* The d source and the f sink both follow vbpf, the d source directly and the f sink through
* a 1:1 PMOS feed and NMOS reference, so the noise of vbpf and of everything ahead of it
* reaches the fold twice with opposite signs and cancels. What is left of the 40 uA path is
* the d source, the feed, the f sink and its reference.
.subckt cfta_follower vdd vss f zc1 zc2 zc3 rego regi vbp vbpf vbpc vbnc bias_en bias_en_b

* common gate, 40 uA in weak inversion: gm 0.9 mS
* l=0.15 for the lowest gate voltage and the least gate capacitance on reg; at l=1 the gate
* took the loop gain at 4 MHz and zin rose to 80 Ohm.
xmcg d regi f vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9

* f sink, 40 uA, long for flicker; no cascode, f sits at tens of ohms
* w=26: as dense as the feed cascode allows, which keeps 56 mV at 4x tuning; at w=18 vbnf
* rose and left it 74 mV in triode. At w=20 and 50 uA the sink itself left saturation.
xmb f vbnf vss vss sky130_fd_pr__nfet_01v8 w=26 l=8 nf=4 ad=7.54 as=7.54 pd=53.16 ps=53.16
* its 1:1 reference
xmbr vbnf vbnf vss vss sky130_fd_pr__nfet_01v8 w=26 l=8 nf=4 ad=7.54 as=7.54 pd=53.16 ps=53.16
* reference feed, 1:1 of the d source
xmpn pn vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=10 ad=7.66 as=7.66 pd=55.4 ps=55.4
* feed cascode: four fold cascodes at four times the current, so pn sits at d
xmpnc vbnf vbpc pn vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=5 ad=10.44 as=10.44 pd=72.7 ps=72.7
xmbu vbnf bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vbpf diode, 10 uA from cfta_bias; cascoded like the d source
* The 1:4 ratio costs no noise: the diode's noise cancels in the fold like the line's.
xmpr pr vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87
xmprc vbpf vbpc pr vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* d source, 40 uA, l=2: half the drain area on d of l=4, 0.6 degrees less at 4 MHz
xmpf d vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=10 ad=7.66 as=7.66 pd=55.4 ps=55.4
* fold current, 10 uA
* Same device and line as the copy sources, so the noise of vbp cancels at each zc.
xmpq d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16

* fold cascode, narrow for the least capacitance on d
xmpc nd vbpc d vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* fold diode, cascoded like its copies
* l=2.5 against flicker: the diode and zc2's copy gave 5.6 nA each at l=1.25, 3.3 at l=2.5.
* The four gates put the follower's phase at 2 MHz at -3.3 degrees against -1.5, which lifts
* f0 by 3%; the C1 and C2 units are sized with it. w=5 for 4x tuning: at W/L=0.4 nd rose
* to 1.26 V and left the fold cascode in triode.
xmdf sdf nd vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascode, wide for a low vdsat at 4x tuning
xmdfc nd vbnc sdf vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* regulation amplifier, 120 um^2 input in weak inversion at 50 uA
* Its thermal noise reaches the output through the source's 0.5 mS: 7.9 nA at 20 uA, 6 nA at 40 uA.
* Its gate loads f, so its area is bounded by the loop: at 1.56 times the area the margin at
* 4 MHz tuning fell to 45.0 degrees, and at 4 times to 24 degrees.
* 50 uA for Zin at 85 C and 1.62 V: with the source path at 40 uA and the amplifier at 40 uA
* the drawn core read 52.5 to 54.2 Ohm there.
xma rego f vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=20.3 as=20.3 pd=144.06 ps=144.06
* load, 10 units, on vbpa: vbp filtered
* Any ibias2-derived line carries the 10 uA diode's relative noise, and a load noise current
* moves f by In/gm(xma) into the source's 0.5 mS; the filter keeps that out of the band.
xmap rego vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=2 nf=10 ad=13.59 as=13.59 pd=97.4 ps=97.4
* vbpa filter: eight NMOS in triode, 2.8 MOhm in all, into 5 pF to vdd; corner near 11 kHz
* Above its corner the filter's own noise falls as 1/(R C^2): 4.3 nA at 1.4 MOhm.
* Not more: a held error in vbpa after the bypass decays through R C, and at 4.2 MOhm the
* DC block took 37 uV from it at 1 MHz tuning, which held the output 0.9% off and put ready
* 0.6 us before the output settled, with the bypass at 2 or 4 us alike.
* Keep w=0.5: at w=0.42 l=20 the kit's ss model bin has a negative pclm and ngspice stops.
* The resistors' own noise falls as the capacitor grows, 2.9 nA at 10 pF and 1.6 nA at 20 pF,
* but vbp must charge it on wake: with vbp2 at 20 uA the output settled 4.6 us after pd fell at
* 1 MHz tuning with 10 pF, and 3.9 us with 5 pF.
* NMOS with the gate on bias_en: a PMOS there sits below threshold at vbp's level and
* leaves vbpa on junction leakage. The MIM goes to vdd so the load's vgs holds on supply steps.
xmra vbp bias_en vra vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrb vra bias_en vrb vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrc vrb bias_en vrc vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrd vrc bias_en vrd vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmre vrd bias_en vre vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrf vre bias_en vrf vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrg vrf bias_en vrg vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrh vrg bias_en vbpa vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xca vbpa vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* Bypass the filter for about 2 us after bias_en rises, so that vbpa settles with vbp.
* A held error in vbpa moves f, and the DC block returns that step through the source's
* 2 kOhm for milliseconds: with the bypass on clamp (1 us) vbp could not charge the 20 pF in
* time and the output settled 7.8 uA off. The timer is byp, precharged in power-down and
* pulled down by a 0.65 uA copy of the f sink, so it stretches with the tuning currents.
* Minimum width: every fF from byp to vbpa steps the load gate as the timer ramps on after
* the switch is off. At w=2 with the drawn core's wiring the output sat 2.7% low 7 us after wake.
xmas vbp byp vbpa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbp byp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbd byp vbnf bs vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Timer floor, a threshold above vss: byp stops near vbpa's level, so the swing that couples
* into vbpa after the switch is off is about half of a ramp to vss.
xmbs bs bs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcb byp vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* pd pull-up, long for low off current
xmapu vbpa bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* compensation: 0.3 pF in series with a 10 uA diode
* The diode's 1/gm puts a zero near the f-node pole; it tracks the tuning currents, so the
* loop holds its phase margin from 0.37 to 3.9 times the nominal currents.
* Smaller than the schematic alone wanted: the drawn core adds 0.18 pF on rego, and at 0.39 pF
* Zin reached 56 Ohm at 85 C and 1.62 V with cap high. The diode is wide for a low 1/gm, which
* gives back 1.5 degrees of the margin at 4 MHz tuning.
xcc rego cz sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xmz cz cz vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xmzp cz vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16
xmau rego bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* copy 1
xm1n s1 nd vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1c zc1 vbnc s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xm1p p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16
xm1q zc1 vbpc p1 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* copy 2
xm2n s2 nd vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2c zc2 vbnc s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xm2p p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16
* wide: zc2 sits at z2, near vref, 1.3 V at 4x tuning
xm2q zc2 vbpc p2 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=61.16 ps=61.16

* copy 3
xm3n s3 nd vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3c zc3 vbnc s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xm3p p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16
xm3q zc3 vbpc p3 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
.ends cfta_follower
