* saver_biquad: 2 MHz current-mode Butterworth low-pass, top level

.include saver_filter.spice
.include ../build/saver_seq.spice

.subckt saver_biquad vdd vss iin ilp ihp ical ibias1 ibias2 clk pd ready
xfilter vdd vss iin ilp ihp ical ibias1 ibias2 reg reg bias_en bias_en_b clamp saver_filter
xseq vdd vss clk pd bias_en bias_en_b clamp clamp_b ready saver_seq
.ends saver_biquad
