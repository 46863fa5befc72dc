* small-signal fixture: the filter held active by bench levels in place of the sequencer

.include ../spice/saver_filter.spice
.include source.spice

xdut vdd 0 iin ilp ihp ical ibias1 ibias2 reg reg bias_en bias_en_b clamp saver_filter
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vbias_en_b bias_en_b 0 0
vclamp clamp 0 0
