* cfta_vref: common-mode reference of the gm pairs

* Pair replica at the pair's density over a triode device that stands in for the tail, 10 uA.
.subckt cfta_vref vdd vss vbp vref bias_en_b
xmpr vref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=31.2 ps=31.2
xmnr vref vref tr vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmnt tr vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* decoupling, keeps the pair tails from dragging vref: 2.4 deg of phase at 2 MHz without it
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xmnru vref bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
cw1 vref vss 30f
.ends cfta_vref
