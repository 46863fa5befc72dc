# saver-biquad datasheet

saver-biquad is a 2 MHz second-order current-mode Butterworth low-pass hard macro on SKY130 for the baseband of a low-power receiver. It takes the down-converted current of a passive mixer at a low-impedance input, low-passes it and hands a current to the next stage's follower input. It is one CFTA core with two grounded MIM capacitors, a power-down that cuts every branch, and a wake-up sequencer that raises READY once the output has settled. It uses nfet_01v8, pfet_01v8 and cap_mim_m3_1 only.

```
                 ibias1 ibias2          clk  pd
                    |      |             |   |
              +-----v------v-----+   +---v---v----+
              |    cfta_bias     |<--| saver_seq  |--> ready
              +--+-----+------+--+   +------------+
                 |     |      |        bias_en, clamp
   iin    +------v---+ |  +---v----+
 -------->| follower |-|->|  gm2   |--+--> z1 --[C1 = 3 units]-- vss
     f    | zc1 zc2  | |  +--^-----+  |
          | zc3      | |     |z2      |
          +-+--+--+--+ |     +--[C2 = 1 unit]-- vss
            |  |  |    |  +--------+  |
      ihp <-+  |  +->ical |  gm1   |<-+ z1
               +--> z2    +---+----+
   feedback into f:  -gm1 (z1), +gm2 (z2)   +--> ilp
```

The follower holds f near 0.55 V and copies the current into f to three cascoded outputs. gm1 and gm2 are NMOS-pair cells of one design at equal tuning currents, gm1 at 1.5 times gm2 by the finger count of its tail, and C1 is three units of C2's size, so Q = sqrt(gm1 C2 / (gm2 C1)) = 0.707 rests on finger and unit counts. The macro is 367.66 x 360.46 um: the sequencer, placed and routed on standard cells ([saver_seq_routed.png](saver_seq_routed.png)), at its left edge, and the drawn filter on the right, with the MIM units of C1 and C2 above the core ([cfta_layout.png](cfta_layout.png)). build/layout/saver_biquad.lef is its LEF abstract.

![saver_biquad macro layout](saver_biquad_layout.png)

## Pins

Every pin is on the macro's left edge (x = 0); y is the pin's centre in um from the bottom edge. vdd and vss are metal5 straps 4 um wide across the whole macro, so they also reach the right edge.

| pin | direction | layer, y | description |
|---|---|---|---|
| vdd | supply | met5, 189.92 | 1.8 V nominal, 1.62 to 1.98 V |
| vss | supply | met5, 176.32 | ground |
| iin | current in | met3, 149.14 | mixer current into f, low impedance (at most 50 Ohm to 4 MHz); the source must be DC-blocked |
| ilp | current out | met3, 230.84 | low-pass output, into the next stage's follower input |
| ihp, ical | current out | met3, 101.39 and 104.59 | follower copies (inverted high-pass); load them like ilp |
| ibias1 | current in | met3, 67.17 | tuning current of gm1, 10 uA nominal, sunk into a diode |
| ibias2 | current in | met3, 71.97 | tuning current of gm2, the follower, the cascode gates and vref, 10 uA nominal, sunk into a diode |
| clk | in | met3, 158.50 | 16 MHz; may run in power-down |
| pd | in | met3, 169.86 | 1 = power-down, asynchronous; the sequencer's only reset |
| ready | out | met3, 199.87 | 1 once the wake count has run out; the output has settled by then except after a long power-down at 1 MHz tuning (Wake sequence) |

The tuning-current diodes stay connected in power-down, so the two currents flow whatever pd is; the power-down current below excludes them.

## Operating conditions

| item | range |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| tuning currents ibias1 = ibias2 | 10 uA each for f0 = 2 MHz; about 4.0 to 32 uA for 1 to 4 MHz |
| input signal | 5 uA peak full scale at nominal tuning (the THD and dynamic-range rows); less at lower tuning currents (below) |
| clk | 16 MHz (the sequencer's timing assumes a 62.5 ns period) |

The stages that carry the signal peak, gm1's tail and the follower's fold, run on currents scaled from the tuning inputs, so full scale falls with the tuning. At 1 MHz tuning (0.40 times nominal) a 5 uA-peak 200 kHz input gives THD -16.4 dB against the -40 dB limit (thd_ss fixture, extracted filter, tt, `signoff sim signoff/saver_biquad.toml thd_ss --corner tt --at scale=0.402 --at temp=27 --at vdd=1.8`). Near f0 gm2 carries the band-pass current, the whole input at f0, on a 15 uA tail: a 5 uA-peak input at 2 MHz gives THD -30.1 dB (the same fixture at 2 MHz, a one-off deck, tt), where the THD row is specified at 200 kHz only.

Sign-off runs three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The zin_hot_lowvdd row repeats each corner at 85 C and 1.62 V, where the input impedance is highest, and the thd_ss_hot row takes ss to 85 C at 1.62 and 1.98 V, where the distortion is highest. records/crossings.md runs the short benches (ac, zin, stab, noise, pd on the synthesised sequencer, thd_ss) at seven more crossings of the ranges, outside CI; the whole-circuit thd, wake and power benches run at the three corners only.

## Power-up

Hold pd high while vdd rises and until vdd is within 1.62 to 1.98 V. pd is the only reset of the sequencer; without it the registers start in any state, ready included. The clock may run during power-up and power-down: the gate on clk & ~pd keeps every register still while pd is high. In power-down the clamps hold z1 and z2 near their operating point, each through an NMOS follower from vdd, so that the wake does not start from vss.

## Tuning f0

f0 = gm2 / (2 pi sqrt(2) C2), with gm1 set by ibias1 and gm2 by ibias2. Drive the two currents together: Q follows gm1/gm2 and holds at 0.707 only while the two currents are equal. Nominal is 10 uA each. The pairs run in weak inversion, so f0 rises somewhat less than in proportion to the current. The tune bench of the run in the table found f0 = 1 MHz at 0.402 times nominal (4.0 uA) and 4 MHz at 3.23 times (32.3 uA), extracted filter, tt; the rows q_1mhz, q_4mhz, sat_margin_4mhz and tune_gain_4mhz hold the filter there. At 4 MHz the smallest saturation margin in the core was 13.5 mV and the follower's loop margin 46.8 degrees in that run, so 4 MHz is the end of the range, not a point with headroom.

f0 is untrimmed. At fixed tuning currents the pairs' gm rises as the temperature falls, and the MIM capacitors move by 11.5% each way over their corner. The signed-off corners pair cold with capacitors high and hot with low, where the two cancel. Where they add, f0 at nominal currents spans 1.602 MHz (ss, 85 C, 1.62 V, capacitors high) to 2.421 MHz (ss, -20 C, 1.62 V, capacitors low), on the extracted filter (records/crossings.md). The high end is outside 1.6 to 2.4 MHz, and the spread, a ratio of 1.511, is wider than that window's 1.5, so no nominal setting holds both ends. To hold f0 over temperature, supply the tuning currents from a reference that rises with absolute temperature, or calibrate f0 with them.

Changing the tuning currents moves f's DC level. An AC-coupled source's DC block then has to follow, and the output takes the block's own recovery (2 ms for 2 kOhm and 1 uF) to come within 1%; a retune made in power-down leaves the block at the old level too.

ibias2 also sets the follower's standing current, so the active power (0.770 mW at tt, nominal tuning) and the noise change with the tuning; the power row is specified at nominal tuning only.

## Wake sequence

When pd falls, the sequencer synchronises the release in two flip-flops and then counts rising clk edges (rtl/saver_seq.sv, N_BIAS = 16, N_SETTLE = 50):

| event | rising clk edge after pd falls | time at 16 MHz |
|---|---|---|
| bias_en rises: every branch biased, clamps still on | 3 | 0.125 to 0.188 us |
| clamp falls: z1 and z2 released | 3 + N_BIAS = 19 | 1.125 to 1.188 us |
| ready rises | 3 + N_BIAS + N_SETTLE = 69 | 4.250 to 4.313 us |

The first edge comes up to one period after pd falls, hence each span. If pd falls while clk is high, the gated clock rises with it and the sequence may start one edge early, so ready rises 4.19 to 4.31 us after pd falls. At nominal tuning the output is within 1% of its settled value by then, after a 5 us power-down (rows wake and ready_after_settle) and after a long one (ready_after_settle_long). At 1 MHz tuning the same holds after a 5 us power-down (ready_after_settle_1mhz, tt). After a long power-down at 1 MHz tuning z1 and z2 start from the clamps' level, the wake is slower, and the output can still be outside 1% when ready rises; no row covers that case, so a system that tunes f0 near 1 MHz should not take ready as settled after a long power-down. Do not use ilp before ready.

Every wake and settling figure here holds with the source's DC block at f's active level, as in the benches. Two ordinary cases leave it elsewhere: a long power-down, during which the iin pin still leaks (most when hot) and moves a 1 uF block, and a change of the tuning currents, which moves f's level. The output then needs the block's own recovery time (2 ms for 2 kOhm and 1 uF) to come within 1%, far beyond the 5 us of the wake row.

pd may rise at any time: it resets the sequencer at once, bias_en falls and the clamps close. As it does, ilp steps up for a moment: each gm cell's tail stops at once while its PMOS sources run on until their local line charges. With 2 uA in and 2.1 uA out, ilp peaks at 9.7 uA 17 ns after pd rises, is at 1.3 uA after 100 ns and under 0.1 uA after 0.71 us (wake bench of the run in the table, tt, extracted filter). A next stage that stays on while this macro powers down takes this charge: the integral of ilp over the first microsecond after pd rises is 0.62 pC in the same run.

After a long power-down z1 and z2 sit well above their operating point (1.07 to 1.52 V over the corners against about 0.9 V), and at nominal tuning the output is within 1% of its active value 2.27 to 2.35 us after pd falls, before ready (wake_long, rows ready_after_settle_long and wake_long).

If the input current keeps flowing through a power-down, f moves while the follower is off and as it wakes, and an AC-coupled source's DC block takes the difference. With the benches' 2 kOhm and 1 uF block and 2 uA in, a 5 us power-down leaves 15 to 29 uV on the block at nominal tuning (wake_start row), which the output carries as 0.4% to 0.7% of 2 uA until the block recovers (2 ms). At 1 MHz tuning the wake_1mhz bench of the same run leaves 26 uV at tt, 0.64% of the output. Stop the input current during power-down, or wait for the block, where this matters.

## Results

`make datasheet` writes this table from the values of a signoff run (scripts/datasheet_table.py). "made by" names the run and the netlist each figure comes from: "extracted filter" is the drawn saver_filter, the cfta core with C1, C2 and their wiring, from its layout (capacitance-only extraction); "schematic sequencer" is the sequencer's transistor netlist from synthesis, which has no transistor layout to extract and lacks the clock tree, buffers and hold cells of the routed layout. n/s: the row is not specified at that corner. not measured: the run gave no figure for that row. The last column is signoff's own verdict on the row.

The run below is the whole `signoff run signoff/saver_biquad.toml` of CI on a clean clone of this revision's circuits, benches and layout.

<!-- datasheet-table begin -->
<!-- written by scripts/datasheet_table.py; do not edit by hand -->

| row | limit | tt | ss_cold | ff_hot | unit | made by | signoff |
|---|---|---|---|---|---|---|---|
| f0 | 1.9 to 2.1 | 1.984 | n/s | n/s | MHz | signoff run, extracted filter | met |
| f0_corners | 1.6 to 2.4 | 1.984 | 1.927 | 2.029 | MHz | signoff run, extracted filter | met |
| q | 0.64 to 0.78 | 0.7484 | 0.7513 | 0.7562 |  | signoff run, extracted filter | met |
| q_mismatch | 0.64 to 0.78 | 0.7347 to 0.7626 (20 samples) |  |  |  | signoff run, extracted filter | met |
| q_1mhz | 0.64 to 0.78 | 0.7491 | n/s | n/s |  | signoff run, extracted filter | met |
| q_4mhz | 0.64 to 0.78 | 0.7645 | n/s | n/s |  | signoff run, extracted filter | met |
| thd | at most -40 | -43.37 | -43.34 | -42.85 | dB | signoff run, extracted filter, schematic sequencer | met |
| thd_stretch | at most -46 (stretch) | -43.37 | -43.34 | -42.85 | dB | signoff run, extracted filter, schematic sequencer | stretch, not judged |
| dr | at least 48 | 47.46 | 47.85 | 47.03 | dB | signoff run, extracted filter | missed, pending |
| dr_stretch | at least 54 (stretch) | 47.46 | 47.85 | 47.03 | dB | signoff run, extracted filter | stretch, not judged |
| zin | at most 50 | 33.2 | 45.1 | 37.9 | Ohm | signoff run, extracted filter | met |
| stability | at least 45 | 48.66 | 52.92 | 47.27 | deg | signoff run, extracted filter | met |
| wake | at most 5 | 2.048 | 2.222 | 1.8 | us | signoff run, extracted filter, schematic sequencer | met |
| pd_current | at most 1 | 0.1155 | 0.0332 | 0.1524 | uA | signoff run, extracted filter, schematic sequencer | met |
| power | at most 0.8 | 0.7704 | n/s | n/s | mW | signoff run, extracted filter, schematic sequencer | met |
| model_f0 | at most 3 | 0.1514 | 0.02029 | 0.1606 | % | signoff run, model | met |
| seq_bench | at most 0 | 0 | n/s | n/s |  | signoff run, sequencer RTL and gates (Icarus) | met |
| seq_setup_slack | at least 0 | 46.53 | n/s | n/s | ns | signoff run, sequencer layout (ORFS) | met |
| seq_hold_slack | at least 0 | 0.19 | n/s | n/s | ns | signoff run, sequencer layout (ORFS) | met |
| seq_route | at most 0 | 0 | n/s | n/s |  | signoff run, sequencer layout (ORFS) | met |
| thd_start | at most 40 | 10.36 | 8.014 | 21.02 | uV | signoff run, extracted filter, schematic sequencer | met |
| thd_margin | at most -41 | -43.37 | -43.34 | -42.85 | dB | signoff run, extracted filter, schematic sequencer | met |
| thd_ss_hot at temp 85, vdd 1.62/1.98 | at most -40 | n/s | -41.81 to -41.51 | n/s | dB | signoff run, extracted filter | met |
| thd_mismatch | no limit | -43.66 to -43.22 (5 samples) |  |  | dB | signoff run, extracted filter | stretch, not judged |
| wake_start | at most 40 | 18.06 | 14.79 | 28.88 | uV | signoff run, extracted filter, schematic sequencer | met |
| pd_start | at most 40 | 8.167 | 2.791 | 20.59 | uV | signoff run, extracted filter, schematic sequencer | met |
| ready_after_settle | at least 0 | 2.223 | 2.049 | 2.471 | us | signoff run, extracted filter, schematic sequencer | met |
| ready_after_settle_1mhz | at least 0 | 0.738 | n/s | n/s | us | signoff run, extracted filter, schematic sequencer | met |
| ready_after_settle_long | at least 0 | 1.973 | 1.922 | 1.997 | us | signoff run, extracted filter, schematic sequencer | met |
| wake_long | no limit | 2.298 | 2.349 | 2.274 | us | signoff run, extracted filter, schematic sequencer | stretch, not judged |
| sat_margin | at least 0 | 34.96 | 39.45 | 25.91 | mV | signoff run, extracted filter | met |
| sat_margin_1mhz | at least 0 | 40.33 | n/s | n/s | mV | signoff run, extracted filter | met |
| sat_margin_4mhz | at least 0 | 13.51 | n/s | n/s | mV | signoff run, extracted filter | met |
| stability_1mhz | at least 45 | 61.02 | n/s | n/s | deg | signoff run, extracted filter | met |
| stability_4mhz | at least 45 | 46.81 | n/s | n/s | deg | signoff run, extracted filter | met |
| zin_hot_lowvdd at temp 85, vdd 1.62 | at most 50 | 43.96 | 45.57 | 43.67 | Ohm | signoff run, extracted filter | met |
| ilp_offset | no limit | 0.185 | 0.0756 | 0.3143 | uA | signoff run, extracted filter | stretch, not judged |
| ilp_offset_mismatch | no limit | -0.3184 to 0.8728 (20 samples) |  |  | uA | signoff run, extracted filter | stretch, not judged |
| ready_time | at most 5 | 4.271 | 4.271 | 4.271 | us | signoff run, extracted filter, schematic sequencer | met |
| tune_gain_4mhz | -1 to 1 | -0.4645 | n/s | n/s | dB | signoff run, extracted filter | met |
| model_q | no limit | 1.39 | 1.394 | 1.397 | % | signoff run, model | stretch, not judged |
| model_dc_gain | no limit | 0.004061 | 0.004649 | 0.003885 | dB | signoff run, model | stretch, not judged |

<!-- datasheet-table end -->

## Plots

Written by scripts/datasheet_plots.py (`make datasheet`); each title names the run and the netlist.

![Low-pass response at tt, ss_cold and ff_hot](datasheet/response.png)

![Output noise density at tt and its integral from 10 kHz](datasheet/noise.png)

The dr row integrates the same spectrum from 10 kHz to 2 MHz against a 5 uA-peak sine.

![Wake from power-down with ready at tt](datasheet/wake.png)

The wake plot comes from the same run as the table.

![f0 and Q against the tuning current, model](datasheet/tuning.png)

![THD against input amplitude at 200 kHz, model](datasheet/thd.png)

The last two plots are the real-number model's (records/model_tuning.md and records/model_thd.md, on the parameters that the model bench draws at tt from the extracted core and the extracted filter's wiring). The model holds Q flat over tuning, where the transistors read 0.749 at 1 MHz and 0.764 at 4 MHz, and its only distortion is a cubic term set by the thd bench's -43.4 dB at 5 uA and tt, so it folds over near 17.6 uA: above 10 uA the THD plot shows the model's limit, not the circuit's. Nor does the model carry the larger distortion near f0 (Operating conditions).

## Output offset

ilp carries a small current with no input: the ilp_offset rows above, at each corner and over 20 mismatch samples. Over 200 mismatch samples at tt (records/mismatch.md, extracted filter) it spans -0.89 to +1.08 uA, mean 0.18 uA, sigma 0.38 uA, against a 5 uA-peak full scale. The cause of the mean is in doc/design_notes.md (Output offset). The offset moves the distortion: on the small-signal fixture THD at five mismatch samples at tt spans -43.7 to -43.2 dB (thd_mismatch), against the -40 dB that the thd row holds at the corners without mismatch.

## Power-down current

The pd_current row is the supply current in power-down with the 16 MHz clock running, tuning currents excluded (at most 1 uA). The two tuning currents still flow into their diodes in power-down and are not counted in the row; the wake benches keep them on throughout. The row's benches simulate the sequencer's synthesised netlist. On the extracted macro, with the routed sequencer's clock tree, buffers and hold buffers, the same current reads 0.0017 uA at tt, 0.0012 uA at ss_cold and 0.0104 uA at ff_hot, and 0.0018, 0.0028 and 0.0021 uA with slow transistors at 85 C and 1.62 V, at 85 C and 1.98 V and at -20 C and 1.98 V (pd_current of `signoff run signoff/saver_macro.toml`). The routed sequencer uses no cell with a channel longer than 0.15 um, since the kit's delay cells carry long hvt PMOS that leak microamperes at ss when hot or at the high supply.

## Areas and rows not met

<!-- datasheet-figures begin -->
<!-- written by scripts/datasheet_table.py; do not edit by hand -->

- cfta area (cfta.area_um2 of its `signoff run`): 94822 um^2.
- saver_filter area (saver_filter.area_um2 of its `signoff run`): 113781 um^2.
- saver_biquad area (saver_biquad.area_um2 of its `signoff run`): 132527 um^2.

Not met, from signoff/pending:

| item | figure or reason |
|---|---|
| saver_biquad:spec:dr | 47.5 dB at tt, 47.8 at ss_cold, 47.0 at ff_hot against 48 (14.2 nA rms at tt, extracted filter; follower 11.1, gm1 5.7, gm2 4.3, vref 3.3, bias 1.9, source 3.6); eight attempts in doc/design_notes.md (Third cut: attempts): the regulation amplifier (5.3 nA at 50 uA on the schematic, bounded by the loop margin), the f sink and its reference (4.1 each), the gm tails (3.4 each) and lines (2.4 each), bounded by the headroom of 4 MHz tuning under a 0.56 V f level; ideal filters on the f path's references reach only 48.0 at tt on the schematic |
| crossing_f0_ss_cold_caplow | f0 2.421 MHz against 1.6 to 2.4 at ss, -20 C, 1.62 V, cap low (make crossings, extracted filter); over the ranges f0 spans 1.602 to 2.421 MHz at fixed tuning currents, a ratio of 1.511 against 1.5: the MIM corner alone gives 1.25 and gm at fixed current at least 1.19 from 85 to -20 C; four attempts in doc/design_notes.md (Crossings); the unequal gm cells of doc/design_notes.md (Distortion at the hot end) narrowed the spread from a ratio of 1.515 and brought the low end inside |

<!-- datasheet-figures end -->
