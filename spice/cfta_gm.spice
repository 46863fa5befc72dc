* cfta_gm: folded NMOS pair transconductor with mirrored +X and -X outputs

* xp sources gm (v(z) - v(vref)) and xn the negative; gm is half the pair device's gm.
.subckt cfta_gm vdd vss z xp xn vref vbp vbn vbpc vbnc

* pair, moderate inversion (gm/Id near 14) for headroom at 4 MHz tuning
xm1 d1 z t vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 d2 vref t vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail, 20 uA: four times the 5 uA peak signal current
xmt t vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=8.12 as=8.12 pd=28.58 ps=28.58

* fold sources, 20 uA: half the tail plus 10 uA of fold current
xmp1 d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmp2 d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58

* fold cascodes
xmc1 n1 vbpc d1 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmc2 n2 vbpc d2 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* signal diodes, w=1 l=1 in strong inversion: low flicker, mirror pole above 300 MHz
* Each diode is cascoded like its copies, so both see the same drain voltage; plain, the copies lost 8%.
xmd1 sd1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd1c n1 vbnc sd1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmd2 sd2 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2c n2 vbnc sd2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* +X output from the z side
xmxpn sxp n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxpc xp vbnc sxp vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmxpp pxp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmxpq xp vbpc pxp vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* -X output from the vref side
xmxnn sxn n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxnc xn vbnc sxn vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmxnp pxn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmxnq xn vbpc pxn vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* wire loads
cw1 d1 vss 5f
cw2 d2 vss 5f
cw3 n1 vss 5f
cw4 n2 vss 5f
.ends cfta_gm
