* cfta_gm: folded NMOS pair transconductor, outputs straight from the fold cascodes

* xp sources gm (v(z) - v(vref)) and xn the negative; gm is half the pair device's gm.
* Each output carries one fold source and one sink. The sink takes the fold current less half
* the tail in units of the bias lines (4 PMOS units against 2 + 2 NMOS units), so neither
* output carries a standing current.
* vbnc stays on the port but is not used: sink cascodes on vbnc left the sinks in triode at
* 4 MHz tuning, so they take vref instead.
.subckt cfta_gm vdd vss z xp xn vref vbp vbn vbpc vbnc

* pair, gm/Id near 14.5
xm1 d1 z t vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 d2 vref t vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail, 4 NMOS units, 20 uA
xmt t vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=8.12 as=8.12 pd=56.58 ps=56.58

* fold sources, 4 PMOS units, 20 uA
xmp1 d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmp2 d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58

* fold cascodes, wide for a low vdsat
xmc1 xn vbpl d1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmc2 xp vbpl d2 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Fold cascode gate, 1 NMOS unit into a PMOS diode. It leaves the fold sources just above
* vdsat, 0.1 V less than vbpc does, which raises the z-node ceiling at 4 MHz tuning; the
* small loss it gives the fold sources offsets the tail's loss at its low drain voltage.
xmbd vbpl vbpl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn vbpl vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58

* sinks, 2 NMOS units, 10 uA
xmn1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmn2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58

* sink cascodes on vref, wider than the pair: sinks sit 40 mV above the tail's drain
xmn1c xn vref s1 vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmn2c xp vref s2 vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58

* wire loads
cw1 d1 vss 5f
cw2 d2 vss 5f
cw3 t vss 5f
.ends cfta_gm
