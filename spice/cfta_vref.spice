* cfta_vref: common-mode reference of the gm pairs

* vref is a pair device's gate over a stand-in for the tail. The stand-in is 4.67 NMOS units
* held in triode by 4 units of current, so its drop follows the tail's vdsat as the tuning
* currents scale, where the first cut's vref-gated stand-in grew with the current itself.
* NMOS unit: two fingers w=7 l=4, 5 uA.
* vref sits near 0.88 V at nominal tuning and 1.11 V at 4 MHz tuning: the gm tails keep
* 35 to 40 mV above vdsat at tt.
.subckt cfta_vref vdd vss vbp vref bias_en_b

* local vbn, 2 units, 10 uA: half the noise density of a 1-unit diode
xmpn vbnr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16
xmnd vbnr vbnr vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=8.12 as=8.12 pd=56.58 ps=56.58
xmndu vbnr bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica, 4 PMOS units, 20 uA
* It charges the decoupling after each wake: at 15 uA and 10 pF the output settled only 30 ns
* before ready at 1 MHz tuning, and at 20 uA 0.73 us before.
xmpr vref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
* pair device at 3.5 times the pairs' density; at 5 times vref rose 0.35 V to 4 MHz tuning
xmnr vref vref tr vss sky130_fd_pr__nfet_01v8 w=6.66 l=2 ad=1.93 as=1.93 pd=13.9 ps=13.9
* tail stand-in, 9 fingers of w=7.26 on local vbn, triode
xmnt tr vbnr vss vss sky130_fd_pr__nfet_01v8 w=65.34 l=4 nf=9 ad=18.95 as=18.95 pd=131.26 ps=131.26

* decoupling, keeps the pair tails from dragging vref
* 10 pF: vref's noise reaches ilp mostly near f0, where this capacitor shunts it. With gm1 at
* 1.5 times gm2 it no longer cancels at f, and at 6.7 pF it gave 3.8 nA of the output noise
* against 2.9 nA with equal cells. Not more: vref charges from 0 V on the replica's current
* after each wake, and at 13.4 pF the output settled 0.1 us before ready at 1 MHz tuning.
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=87 l=58
xmnru vref bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cfta_vref
