* cfta_clamp: holds z1 and z2 at vss while clamp is high

.subckt cfta_clamp vss z1 z2 clamp
* narrow, for low leakage into the integrators when open
xm1 z1 clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 z2 clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cfta_clamp
