* cfta_vref: common-mode reference of the gm pairs

* vref is a pair device's gate over a stand-in for the tail. The stand-in is 3.5 NMOS units
* held in triode by 3 units of current, so its drop follows the tail's vdsat as the tuning
* currents scale, where the first cut's vref-gated stand-in grew with the current itself.
* NMOS unit: two fingers w=7 l=4, 5 uA.
* vref sits near 0.89 V at nominal tuning and 1.09 V at 4 MHz tuning: the gm tails keep
* 38 to 55 mV above vdsat, and at 4 MHz tuning the pair drain at ilp keeps 87 mV.
.subckt cfta_vref vdd vss vbp vref bias_en_b

* local vbn, 2 units, 10 uA: half the noise density of a 1-unit diode
xmpn vbnr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16
xmnd vbnr vbnr vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=8.12 as=8.12 pd=56.58 ps=56.58
xmndu vbnr bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica, 3 PMOS units, 15 uA
xmpr vref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=2 nf=3 ad=6.53 as=6.53 pd=45.58 ps=45.58
* pair device at 3 times the pair's density; at 5 times vref rose 0.35 V to 4 MHz tuning
xmnr vref vref tr vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* tail stand-in, 7 fingers on local vbn, triode
xmnt tr vbnr vss vss sky130_fd_pr__nfet_01v8 w=49 l=4 nf=7 ad=14.21 as=14.21 pd=99.58 ps=99.58

* decoupling, keeps the pair tails from dragging vref
* 6.7 pF: vref's noise reaches ilp mostly near f0, where this capacitor shunts it; at
* 3.2 pF vref gave about 4 nA of the output noise.
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=58 l=58
xmnru vref bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cfta_vref
