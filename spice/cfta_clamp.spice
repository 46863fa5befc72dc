* cfta_clamp: holds z1 and z2 up near their operating point while clamp is high

* Each device follows from vdd, so it pulls its node to vdd less a threshold and then only
* tops it up; it works against a rail, so it still turns on at ss_cold.
* Keep it weak: in a long power-down each node creeps up until the device's subthreshold
* current meets the node's leakage, 1.26 V at ss_cold to 1.41 V at ff_hot at w=0.42 l=4.
.subckt cfta_clamp vdd vss z1 z2 clamp
* narrow, long: the loop overrides it as the bias rises
xm1 vdd clamp z1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2 vdd clamp z2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* clamp line held to vdd, about 1 pF while clamp is low
* The sequencer's clamp output glitched by 4 mV for 0.3 ns at clock edges, and through 1 fF
* each onto the gm tails and z nodes the glitch put 0.7% spikes on ilp after a wake; the
* capacitor divides the glitch down. Its 10 ns with the driver is nothing against the wake.
xmc vdd clamp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=10 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
.ends cfta_clamp
