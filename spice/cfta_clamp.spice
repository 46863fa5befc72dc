* cfta_clamp: holds z1 and z2 up near their operating point while clamp is high

* Each device follows from vdd, so it pulls its node to vdd less a threshold and then only
* tops it up; it works against a rail, so it still turns on at ss_cold.
* Keep it weak: in a long power-down each node creeps up until the device's subthreshold
* current meets the node's leakage, 1.26 V at ss_cold to 1.41 V at ff_hot at w=0.42 l=4.
.subckt cfta_clamp vdd vss z1 z2 clamp
* narrow, long: the loop overrides it as the bias rises
xm1 vdd clamp z1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2 vdd clamp z2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cfta_clamp
