* cfta: modified CFTA core of saver_biquad

.include cfta_bias.spice
.include cfta_follower.spice
.include cfta_gm.spice
.include cfta_vref.spice
.include cfta_clamp.spice

* rego and regi carry the follower's regulation loop; the level above ties them.
.subckt cfta vdd vss f zc1 zc2 zc3 z1 z2 x1p x1n x2p x2n rego regi ibias1 ibias2 bias_en bias_en_b clamp
xbias vdd vss ibias1 ibias2 bias_en bias_en_b vbp1 vbn1 vbp2 vbn2 vbpc vbnc vbpf vbncf cfta_bias
xvref vdd vss vbp2 vref bias_en_b cfta_vref
xfol vdd vss f zc1 zc2 zc3 rego regi vbp2 vbpf vbpc vbncf bias_en bias_en_b cfta_follower
xgm1 vdd vss z1 x1p x1n vref vbp1 vbn1 vbpc vbnc cfta_gm1
xgm2 vdd vss z2 x2p x2n vref vbp2 vbn2 vbpc vbnc cfta_gm2
xclamp vdd vss z1 z2 clamp cfta_clamp
.ends cfta
