* cfta_gm: folded NMOS pair transconductor, outputs straight from the fold cascodes

* xp sources gm (v(z) - v(vref)) and xn the negative; gm is half the pair device's gm.
* Every standing current is a copy of vbn. The fold sources copy a local PMOS diode that
* 4 vbn units feed; each output carries a 4-unit fold source against half the 4-unit tail
* and a 2-unit sink. A vbn ratio error then scales the whole cell, and the noise of the vbn
* line cancels at both outputs.
* NMOS unit on vbn: two fingers w=7 l=4, 5 uA. PMOS finger on vbpf: w=5 l=2, 1.25 uA.
* vbp, vbpc and vbnc stay on the port but are not used. Fold sources on vbp did not track
* vbn; sink cascodes on vbnc or vref left the outputs in triode at 4 MHz tuning.
.subckt cfta_gm vdd vss z xp xn vref vbp vbn vbpc vbnc

* pair, 10 uA each, gm/Id near 15
xm1 d1 z t vss sky130_fd_pr__nfet_01v8 w=13 l=2 nf=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
xm2 d2 vref t vss sky130_fd_pr__nfet_01v8 w=13 l=2 nf=2 ad=3.77 as=3.77 pd=26.58 ps=26.58

* tail, 4 units, 20 uA
xmt t vbn vss vss sky130_fd_pr__nfet_01v8 w=56 l=4 nf=8 ad=16.24 as=16.24 pd=113.16 ps=113.16
* Tail node capacitance, 0.9 pF: it gives xn a phase lead that holds over the tuning range
* and takes back the excess phase of the loop, which otherwise raises Q.
xct t vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* Local fold line, 20 uA from 4 vbn units into a cascoded PMOS diode.
* Run it 1:1 with each fold source: its own noise reaches both outputs alike and does not cancel.
xmff tf vbn vss vss sky130_fd_pr__nfet_01v8 w=56 l=4 nf=8 ad=16.24 as=16.24 pd=113.16 ps=113.16
* Feed drain held near the tail's drain voltage, so that fold and tail copy vbn alike.
* Without it the feed sat 0.35 V above the tail, the cell's outputs carried 0.4 uA of
* offset, gm1's pair split 11/8.5 uA and THD rose to -37.5 dB. Wide: its source sits a little
* above the tail, which balances the sinks' higher drain voltage.
xmfm vbpf vref tf vss sky130_fd_pr__nfet_01v8 w=208 l=2 nf=32 ad=60.32 as=60.32 pd=416.58 ps=416.58
* diode, wide like the fold sources, so that vbpf leaves xmfm room at 4 MHz tuning
xmfd pf vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmfc vbpf vbpl pf vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=4 ad=17.4 as=17.4 pd=120.58 ps=120.58

* fold sources, 20 uA, wide for headroom at 4 MHz tuning
xmp1 d1 vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmp2 d2 vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58

* fold cascodes, 10 uA, wide for a low vdsat; same density as the diode's cascode
xmc1 xn vbpl d1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmc2 xp vbpl d2 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Fold cascode gate, 1 unit into a narrow PMOS diode; it leaves the fold sources just above
* vdsat, which raises the z-node ceiling at 4 MHz tuning.
xmbd vbpl vbpl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbn vbpl vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58

* Output sinks, 2 units, 10 uA; no cascode, so the outputs keep their headroom at 4 MHz.
* Keep them at 10 uA: each output must sink the 5 uA signal peak, and at 2.5 uA THD was +4 dB.
xmn1 xn vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=8.12 as=8.12 pd=56.58 ps=56.58
xmn2 xp vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=8.12 as=8.12 pd=56.58 ps=56.58
.ends cfta_gm
