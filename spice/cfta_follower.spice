* cfta_follower: regulated common-gate current follower with three cascoded copies

* Each copy sources -If, where If is the current into f; the copies are w=1 l=1 like the gm diodes.
.subckt cfta_follower vdd vss f zc1 zc2 zc3 rego regi vbp vbpc vbnc bias_en_b

* input common-gate device, weak inversion for gm near 3 mS at 120 uA
xmcg d regi f vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=15 ad=21.8 as=21.8 pd=176 ps=176

* f sink, 120 uA, cascoded so that it matches the d source; plain, it left a 2.9 uA offset at f
xmbc f vbnc sb vss sky130_fd_pr__nfet_01v8 w=42 l=0.5 nf=6 ad=12.2 as=12.2 pd=100 ps=100
xmb sb vbnf vss vss sky130_fd_pr__nfet_01v8 w=168 l=4 nf=24 ad=24.4 as=24.4 pd=100 ps=100

* f sink gate: its own 40 uA diode, so that the bias chain's noise reaches f at 3x, not 24x
xmfp pfn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 nf=8 ad=17.4 as=17.4 pd=140 ps=140
xmfq vbnf vbpc pfn vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=4 ad=17.4 as=17.4 pd=140 ps=140
xmfc vbnf vbnc sfn vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=4 ad=8.12 as=8.12 pd=72 ps=72
xmfd sfn vbnf vss vss sky130_fd_pr__nfet_01v8 w=56 l=4 nf=8 ad=16.24 as=16.24 pd=72 ps=72
xcfn vbnf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmfu vbnf bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* d source, 130 uA: the sink plus 10 uA of fold current
xmpf d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=195 l=2 nf=26 ad=28.3 as=28.3 pd=230 ps=230

* fold cascode and signal diode
xmpc nd vbpc d vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmdf sdf nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdfc nd vbnc sdf vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* regulation amplifier, 40 um^2 input gate: a larger one loads f and costs zin
xma rego f vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=50 ps=50
* plain load: reg sits near 1.4 V, above what a cascode would leave
xmap rego vbp vdd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=2 nf=3 ad=6.53 as=6.53 pd=45.58 ps=45.58
* compensation, puts the loop crossover below the f-node pole
xcc rego vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmau rego bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* copy 1
xm1n s1 nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1c zc1 vbnc s1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1p p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm1q zc1 vbpc p1 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* copy 2
xm2n s2 nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2c zc2 vbnc s2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2p p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2q zc2 vbpc p2 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* copy 3
xm3n s3 nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3c zc3 vbnc s3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3p p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm3q zc3 vbpc p3 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* wire loads
cw1 f vss 100f
cw2 d vss 20f
cw3 nd vss 10f
.ends cfta_follower
