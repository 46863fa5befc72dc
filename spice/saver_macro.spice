* saver_biquad as drawn, for the macro's LVS (signoff/saver_macro.toml): the drawn filter and the
* sequencer as the flow placed and routed it (build/saver_seq_final.spice, made from 6_final.v
* and 6_final.def by make). spice/saver_biquad.spice stays the benches' top level, on the
* synthesised sequencer.

.include saver_filter.spice
.include ../build/saver_seq_final.spice

* rego and regi are tied at this level (net reg); clamp_b is left open.
.subckt saver_biquad vdd vss iin ilp ihp ical ibias1 ibias2 clk pd ready
xfilter vdd vss iin ilp ihp ical ibias1 ibias2 reg reg bias_en bias_en_b clamp saver_filter
xseq vdd vss clk pd bias_en bias_en_b clamp clamp_b ready saver_seq
.ends saver_biquad
