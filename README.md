# saver-biquad

saver-biquad is a hard macro for the baseband of a low-power receiver on SKY130. It takes the down-converted current of a passive mixer, low-passes it with a second-order current-mode Butterworth response at 2 MHz, and hands a current to the next stage. It is one modified current follower transconductance amplifier (CFTA) with two grounded MIM capacitors, a power-down that cuts every branch, and a wake-up sequencer that brings it back in a bounded time. It runs from one supply of 1.62 to 1.98 V over -20 to 85 C and uses nfet_01v8, pfet_01v8 and cap_mim_m3_1 only. The macro is 367.7 x 360.5 um, with every pin on its left edge and a LEF abstract for placement (Macro, below).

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

The follower holds f near 0.55 V and copies the current into f to its three cascoded outputs; its standing current at f is 40 uA, and its low input impedance comes from the regulation loop. gm1 and gm2 are NMOS-pair cells of one design at equal tuning currents, gm1 with 9 and gm2 with 6 fingers of one NMOS finger in its tail, so gm1 = 1.5 gm2: gm1 carries the whole output signal, and its larger tail keeps the pair's curve off z1 (doc/design_notes.md, Distortion at the hot end). Each output of a gm cell is a pair device's drain with one PMOS source of half the tail on it, so the signal passes through no mirror and no fold inside the cell; the follower's three outputs are still mirror copies of its fold current. C1 is three units of C2's size, so Q = sqrt(gm1 C2 / (gm2 C1)) = sqrt(1.5 / 3) = 0.707 rests on finger and unit counts, and f0 = gm2 / (2 pi sqrt(2) C2) tunes with the two currents scaled together.

## Results

Every figure below comes from the whole `signoff run signoff/saver_biquad.toml` that CI made on a clean clone of the circuits, benches and layout of this revision, with nominal tuning currents of 10 uA. The filter (the cfta core, C1, C2 and their wiring) is simulated from its extracted layout (capacitance only); the sequencer is its synthesised gate netlist at transistor level, which lacks the clock tree, buffers and hold cells of its routed layout. Every row not met stands in signoff/pending with its figure.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| LP cut-off f0 | 1.90 to 2.10 MHz (tt), 1.6 to 2.4 | 1.984 MHz | 1.927 | 2.029 | ac |
| Q | 0.64 to 0.78 | 0.748 | 0.751 | 0.756 | ac |
| Q over 20 mismatch samples | 0.64 to 0.78 | 0.735 to 0.763 | | | ac |
| Q, f0 tuned to 1 MHz | 0.64 to 0.78 | 0.749 | | | tune |
| Q, f0 tuned to 4 MHz | 0.64 to 0.78 | 0.764, gain -0.46 dB | | | tune |
| THD, 5 uA peak at 200 kHz | at most -40 dB (own row -41) | -43.4 dB | -43.3 | -42.9 | thd |
| same, ss at 85 C, 1.62 and 1.98 V, small-signal fixture | at most -40 dB | | -41.5, -41.8 dB | | thd_ss |
| THD, 5 mismatch samples, small-signal fixture | no limit | -43.7 to -43.2 dB | | | thd_ss |
| dynamic range, 10 kHz to 2 MHz | at least 48 dB | 47.5 dB (missed) | 47.8 (missed) | 47.0 (missed) | noise |
| input impedance, 10 kHz to 4 MHz | at most 50 Ohm | 33 Ohm | 45 | 38 | zin |
| same, at 85 C and 1.62 V | at most 50 Ohm | 44 Ohm | 46 | 44 | zin |
| follower loop phase margin | at least 45 deg | 49 deg | 53 | 47 | stab |
| same, f0 tuned to 1 and 4 MHz | at least 45 deg | 61, 47 deg (thin) | | | stab |
| wake, 2 uA DC input | at most 5 us | 2.05 us | 2.22 | 1.80 | wake |
| wake after a long power-down | no limit | 2.30 us | 2.35 | 2.27 | wake_long |
| pd falling to ready | at most 5 us | 4.27 us | 4.27 | 4.27 | wake |
| ready after the output settles, nominal and 1 MHz | at least 0 | 2.22, 0.74 us | 2.05 | 2.47 | wake, wake_1mhz |
| same, after a long power-down | at least 0 | 1.97 us | 1.92 | 2.00 | wake_long |
| power-down supply current | at most 1 uA | 0.12 uA | 0.03 | 0.15 | pd |
| active power, tuning currents included | at most 0.8 mW | 0.770 mW | | | power |
| smallest saturation margin in the core | at least 0 | 35 mV | 39 | 26 | ac |
| same, f0 tuned to 1 and 4 MHz | at least 0 | 40, 14 mV | | | tune |
| output offset on ilp, no input | no limit | 0.18 uA | 0.08 | 0.31 | ac |
| same, 20 mismatch samples | no limit | -0.32 to 0.87 uA | | | ac |
| sequencer benches (Icarus) | 0 failures | 0 | | | seq |
| sequencer setup and hold slack, 5% derate | at least 0 | 46.5, 0.19 ns | | | flow |
| sequencer routing violations | 0 | 0 | | | flow |
| model cut-off against transistors | at most 3% | 0.15% | 0.02 | 0.16 | model |

The core alone (`signoff run signoff/cfta.toml`) and the drawn filter (`signoff run signoff/saver_filter.toml`) pass DRC and LVS, with core_q 0.745 to 0.752 and filter_q 0.748 to 0.756 at the three corners; the macro (`signoff run signoff/saver_macro.toml`) passes DRC, LVS and the LEF check. doc/design_notes.md keeps each failure met with its cause and fix, among them the drawn filter's plate capacitance, a clamp-line glitch (Drawn filter) and THD at the hot end, which set gm1 at 1.5 times gm2 (Distortion at the hot end), and the noise and phase budgets by block and the third cut's plan, headroom and attempts. records/mismatch.md (200 samples at tt on the extracted filter: dr 47.32 to 47.58 dB, Q 0.724 to 0.768) is run by `make mismatch` outside CI. `make crossings` (records/crossings.md) runs the ac, zin, stab, noise, pd and thd_ss benches at seven crossings of the specified ranges, on the extracted filter, with the pd bench on the sequencer's synthesised netlist. Every row that those benches carry holds there except dr and f0, which reads 2.421 MHz at ss, -20 C, 1.62 V with cap low against 1.6 to 2.4 at nominal tuning currents; it stands in signoff/pending, and doc/design_notes.md (Crossings) shows why fixed tuning currents cannot hold f0 over the ranges. The whole-circuit thd, wake and power benches and the macro's pd_current bench on the routed sequencer do not run at the crossings; the thd_ss_hot rows and the macro's three extra corners cover THD and the power-down current where slow transistors meet 85 C or 1.98 V. dr misses by 0.2 to 1.0 dB after eight attempts; doc/design_notes.md (Third cut: attempts) gives what bounds each remaining source.

## Core layout

layout/cfta.tcl draws the core in Magic from the kit's device generators (`make layout` writes build/layout/cfta.gds). The shared nets run on vertical metal4 trunks at the left edge; the devices stand in twelve rows of NMOS or PMOS units, each with a channel of metal3 tracks above it, one per net of the row, which every terminal reaches on its own metal2 stub. The bias rows are at the bottom and the gm rows at the top, under the band of the six MIM capacitors. The follower's filtered load gate, its wake timer, the f sink's gate and the sequencer's control lines run between shield tracks and trunks on the supplies (doc/design_notes.md, Drawn core). Each gm pair and the follower's f sink with its reference are common-centroid (ABBA); each gm cell's tail and line feed, its PMOS line diode and sources, the follower's signal mirrors, and its d source with the reference feed are interdigitated unit by unit; every such array has dummies at its ends. The blocks' wire loads are gone from the schematic: the core is judged on its extracted netlist.

`signoff run signoff/cfta.toml` (kind analog) checks DRC, LVS and extraction and runs core_ac, the core with its capacitors as bench parts, at three corners:

| item | result |
|---|---|
| size | 301.9 x 314.1 um (cfta.area_um2 94822) |
| instances | 198: 192 MOS units, 18 of them dummies, and 6 MIM capacitors |
| drc | no violation (the kit's KLayout deck and Magic's full rules) |
| lvs | 119 devices and 19 ports match |
| pex | 5501 fF of wiring (capacitance only) |
| core_q, 0.64 to 0.78 | 0.7448 at tt, 0.7485 at ss_cold, 0.7524 at ff_hot |
| fault layout_pair_strap | caught by lvs |

The ports are labelled on metal4 at the top ends of their trunks, in the order of the .subckt line:

| port | net |
|---|---|
| vdd, vss | supplies; n-wells on vdd, substrate taps on vss |
| f | follower input |
| zc1, zc2, zc3 | follower copies |
| z1, z2 | gm1 and gm2 inputs, the capacitor nodes |
| x1p, x1n, x2p, x2n | gm1 and gm2 outputs |
| rego, regi | follower regulation loop, tied at the level above |
| ibias1, ibias2 | tuning currents |
| bias_en, bias_en_b, clamp | power-down controls |

`make layout-png` draws doc/cfta_layout.png from the GDS.

The ports are carried to the filter's edge by layout/saver_filter.tcl, which reads the trunk places that layout/cfta.tcl writes beside the GDS (build/layout/cfta_trunks.txt).

## Filter layout

layout/saver_filter.tcl draws saver_filter, the cfta core with C1, C2 and the wiring between them (`make layout` writes build/layout/saver_filter.gds). The core reads in as drawn by its own script. C1 and C2 are one row of MIM units above it, all 39.64 um high, in the order dummy, half C1, C1, C2, C1, half C1, dummy: C1 is two whole units and two of half the width, so its three units share C2's centroid, every active unit has a neighbour on each side, and the dummies have both plates on vss. The bottom plates lie on vss. Each port leaves the core on one of its own metal3 lanes, carried left past the trunk column to the cell's left edge; three metal4 jumpers there join the core ports that are one net in the filter (f, x1n and x2p as iin; z1 and x2n; z2 and zc2), and every vdd and vss lane runs on to a metal4 rail at the left edge. bias_en, bias_en_b and clamp leave between lanes of one supply, as in the core.

`signoff run signoff/saver_filter.toml` (kind analog) checks DRC, LVS and extraction and runs filter_ac on the extracted filter, with the source and the next stage's inputs as bench parts, at three corners:

| item | result |
|---|---|
| size | 315.7 x 360.5 um (saver_filter.area_um2 113781) |
| drc | no violation (the kit's KLayout deck and Magic's full rules) |
| lvs | 124 devices and 13 ports match; the two dummy units are dropped as shorted |
| pex | 6262 fF of wiring (capacitance only) |
| filter_q, 0.64 to 0.78 | 0.7484 at tt, 0.7513 at ss_cold, 0.7562 at ff_hot |
| f0 of the same run | 1.984 MHz at tt, 1.927 at ss_cold, 2.029 at ff_hot |
| fault filter_c1_strap (one whole C1 unit on z2) | caught by lvs |

Magic's extraction puts about 0.1 fF/um^2 between the metal4 on each unit's top plate and its bottom plate (0.16 pF for a whole unit, on top of the MIM model's 3.17 pF at tt in ngspice), so z1 and z2 carry 0.596 and 0.298 pF of wiring in all in the extracted netlist that `make all` writes (build/extracted/saver_filter.spice) (doc/design_notes.md, Drawn filter); the unit size is set with this wiring in place.

| port | net |
|---|---|
| vdd, vss | metal4 rails at the left edge |
| iin | input, the follower's f |
| ilp, ihp, ical | low-pass output and the follower copies |
| ibias1, ibias2 | tuning currents |
| rego, regi | follower regulation loop, tied at the level above |
| bias_en, bias_en_b, clamp | power-down controls |

## Macro

layout/saver_biquad.tcl places the sequencer's routed layout (Sequencer layout, below) at the left edge and the drawn filter beside it, routes bias_en, bias_en_b and clamp between them with a vss line on either side of each, ties rego to regi, and labels the macro's pins; `make all` writes build/layout/saver_biquad.gds and its LEF abstract build/layout/saver_biquad.lef (Magic `lef write -hide`). clamp_b is left open. Its LVS schematic, spice/saver_macro.spice, takes the sequencer from the flow's final netlist (build/saver_seq_final.spice, from 6_final.v and 6_final.def by scripts/seq_spice.py), which holds the clock tree, buffers and hold cells that synthesis does not.

`signoff run signoff/saver_macro.toml` checks DRC, LVS, extraction and the LEF, and runs one bench on the extracted macro, its supply current in power-down with the clock running:

| item | result |
|---|---|
| size | 367.66 x 360.46 um (saver_biquad.area_um2 132527) |
| drc | no violation (the kit's KLayout deck and Magic's full rules) |
| lvs | 844 devices and 11 ports match |
| pex | 6899 fF of wiring (capacitance only) |
| lef | size, 11 pins on their own metal, no metal outside a PIN or OBS |
| pd_current, at most 1 uA | 0.0017 at tt, 0.0012 at ss_cold, 0.0104 at ff_hot |
| same, ss at 85 C and 1.62 V, at 85 C and 1.98 V, at -20 C and 1.98 V | 0.0018, 0.0028, 0.0021 |
| fault macro_reg_open (rego left apart from regi) | caught by lvs |

The macro's configuration adds three corners for this row, slow transistors at 85 C or at 1.98 V, where a cell with a long hvt PMOS leaks most in the kit's ss model. The routed sequencer holds no such cell (Sequencer layout, below); the benches of saver_biquad simulate the synthesised netlist, which has no hold buffers, so this row is the only one that sees the routed cells in power-down (doc/design_notes.md, Macro).

Every pin is on the macro's left edge (x = 0); vdd and vss are metal5 straps 4 um wide across the whole macro, so they also reach the right edge. y is the pin's centre, from build/layout/saver_biquad.lef of this revision:

| pin | layer | y (um) |
|---|---|---|
| ibias1 | met3 | 67.17 |
| ibias2 | met3 | 71.97 |
| ihp | met3 | 101.39 |
| ical | met3 | 104.59 |
| iin | met3 | 149.14 |
| clk | met3 | 158.50 |
| pd | met3 | 169.86 |
| vss | met5 | 176.32 |
| vdd | met5 | 189.92 |
| ready | met3 | 199.87 |
| ilp | met3 | 230.84 |

`make macro-png` draws doc/saver_biquad_layout.png from the GDS:

![saver_biquad macro layout](doc/saver_biquad_layout.png)

## Sequencer layout

scripts/flow_seq.sh places and routes the sequencer on the kit's stock OpenROAD flow (ORFS, sky130hd) from the netlist of scripts/synth_seq.tcl, so the layout keeps the and2b_1 clock gate and the drive-1 cells of synthesis; the resizer and the tree builder are held to drive strength 1 as well. The flow's inputs are flow/saver_seq/config.mk and constraint.sdc: 62.5 ns clock, pd untimed (asynchronous, taken by the synchroniser), outputs at 20% of the period, 0.25 ns clock uncertainty and a 5% derate. It times the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners in one session, both outside the macro's ss_cold and ff_hot. Its work folder is the argument or $SIGNOFF_DIR; `make flow` uses build/flow.

The bench flow reads the flow's own reports and prints three figures; the results below are from the whole `signoff run` of this revision (the flow's own routed layout of the sequencer), and the die and cells from the same flow:

| figure | report | result | limit |
|---|---|---|---|
| setup_slack_ns | 6_finish.rpt, report_checks -path_delay max (slow) | 46.53 ns | at least 0 |
| hold_slack_ns | 6_finish.rpt, report_checks -path_delay min (fast) | 0.19 ns | at least 0 |
| route_violations | 5_2_route.log, last count of detailed routing, matched against 5_route_drc.rpt | 0 | 0 |

| item | result |
|---|---|
| die | 38.4 x 38.4 um |
| cells | 98, 692 um^2: 11 flip-flops, 33 logic cells with the tie cell, 4 clock-tree cells, 7 buffers (6 dlymetal6s4s_1 at the ports, 1 from placement), 29 hold buffers (buf_1), 14 taps |
| run time | about 1 minute on 2 cores |

The flow may use no cell with a channel longer than 0.15 um. The kit's delay cells (dlygate4sd2 and 4sd3, clkdlybuf4s*) carry hvt PMOS of l=0.18 to 0.5, which the ss model lets leak up to 1.7 uA a device at 85 C and 1.98 V, so hold is repaired with buf_1. The layout holds cells that the transistor-level benches do not simulate: the clock tree, the buffers (one of them on pd, ahead of the clock gate and the resets) and the hold buffers. `make flow-selfcheck` (part of `make test`) runs the report reader on tests/cases/flow_good, which must give known figures, and on a missing and a garbled report in tests/cases/flow_bad, which must stop it. `make flow-png` draws doc/saver_seq_routed.png from the routed GDS.

## Real-number model

model/saver_biquad.sv is a real-number SystemVerilog model of the macro for system simulation in Icarus (`iverilog -g2012 model/saver_biquad.sv rtl/saver_seq.sv`). It carries the core's equations: two bilinear integrators on C1 and C2, the follower's copies and the four gm outputs, each path with its low-frequency gain and one first-order section for its excess phase at f0, gm scaled by ibias1 and ibias2 over 10 uA, a cubic term at the input from the THD figure and a seeded input noise, white with a 1/f corner, fitted to the .noise density. Power-down and wake run through rtl/saver_seq.sv itself: the outputs are 0 while bias_en is low, the bias ramps once it rises, and v1 and v2 stay at rest while clamp is high. The step is 2.5 ns. Its parameters come from a file named by `+saver_par=FILE`.

| pin | type | description |
|---|---|---|
| iin | real in | input current, A, into the pin |
| ilp, ihp, ical | real out | output currents, A, out of the pin into the load |
| ibias1, ibias2 | real in | tuning currents, A, 10 uA nominal |
| clk, pd | logic in | as the macro's |
| ready | logic out | the sequencer's |

The bench `model` (scripts/model_bench.py, a command bench on saver_filter) simulates gm1, gm2, the follower, the z-port capacitance, one MIM unit and the supply current on the extracted core alone (build/extracted/cfta.spice, checked against the core inside the extracted filter) with the filter's own wiring outside the core added, at each corner; writes the parameter file; runs the model's impulse response in Icarus and the extracted filter's AC; and compares the two -3 dB cut-offs with scripts/measure.py ac. Both transfers are taken against the current into the iin pin. The model's wiring per unit is the extracted filter's wiring on z1 and z2 outside the core (486 and 198 fF) shared over its own four units, 171 fF.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model_f0, f0 model against transistors | at most 3 % | 0.15 % | 0.02 | 0.16 |
| model_q, Q model against transistors | no limit | 1.4 % | 1.4 | 1.4 |
| model_dc_gain, 10 kHz gain | no limit | 0.004 dB | 0.005 | 0.004 |
| cut-off, model / transistors | | 1.975 / 1.972 MHz | 1.916 / 1.916 | 2.019 / 2.016 |
| fault c1_c2_exchanged, model_f0 | caught | 27.5 to 28.3 % over the corners | | |

The figures above are from the whole `signoff run` of this revision (model against the extracted filter). The fault exchanges C1 and C2 in the schematic and in the layout's plate nets alike, so LVS still matches.

Each corner takes about 25 s. The records outside CI run the model on the parameters of the bench at tt: `make model-thd`, `make model-spectrum`, `make model-tuning` and `make model-speed` write records/model_*.md.

## Build, sign-off and tests

On a fresh machine of the project's kind (ngspice, Yosys, Icarus Verilog, Magic, OpenROAD with its flow scripts in `$FLOW_HOME`, signoff and the sky130A kit in `$PDK_ROOT`):

```
python3 -m pip install -r requirements.txt && make signoff
make test
```

`make signoff` builds the sequencer's netlists and routed layout, the core's, the filter's and the macro's layouts, the LEF, the extracted netlists and the bench includes from source, then runs `signoff run` whole on signoff/cfta.toml (the drawn core), signoff/saver_filter.toml (the drawn filter), signoff/saver_biquad.toml (every row, on the extracted filter) and signoff/saver_macro.toml (the macro and its LEF). `make test` runs the tests of the bench measurements and of the flow's report reader (pytest), and the failure checks of the sequencer bench and the flow bench. `bash .ci/run` does all of this as CI does.

signoff is a tool this project needs: it runs the benches at every corner and holds each figure to the specification. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

`make datasheet` redraws the plots in doc/datasheet/ and rewrites the results table of doc/datasheet.md from the last `signoff run` in build/signoff (scripts/datasheet_plots.py and scripts/datasheet_table.py). It needs the real-number model's records as well (DS_TUNING and DS_THD, CSV files) and stops without them.

While designing, one bench at one corner:

```
make sim BENCH=ac CORNER=tt
```

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal, 1.62 to 1.98 V |
| iin | current in | mixer current into f, low impedance, DC-blocked source |
| ilp | current out | low-pass output, into the next stage's follower input |
| ihp, ical | current out | follower copies (inverted high-pass), loaded like ilp |
| ibias1, ibias2 | current in | tuning currents for gm1 and for gm2 and the rest, 10 uA each, sunk into diodes that stay connected in power-down |
| clk | in | 16 MHz, may run in power-down |
| pd | in | 1 = power-down, asynchronous |
| ready | out | 1 once the wake count has run out (below); the output has settled by then except after a long power-down at 1 MHz tuning |

pd must be high while vdd rises and until vdd is in range, because pd is the sequencer's only reset. In power-down the clamps hold z1 and z2 near their operating point (each an NMOS follower from vdd). After pd falls, bias_en rises on the third clock edge, the clamps open 16 clocks later and ready rises 50 clocks after that (N_BIAS and N_SETTLE in rtl/saver_seq.sv), 4.3 us after pd falls. By then the output is within 1% of its settled value at nominal tuning, after a short or a long power-down (wake, wake_long), and at 1 MHz tuning after a 5 us power-down (wake_1mhz). After a long power-down at 1 MHz tuning, when z1 and z2 start from the clamps' level, the output can still be outside 1% when ready rises. Every wake figure assumes the source's DC block at f's active level, as in the benches (doc/datasheet.md, Wake sequence).

## Files

| path | contents |
|---|---|
| spice/ | cfta_bias, cfta_follower, cfta_gm (gm1 and gm2), cfta_vref, cfta_clamp, cfta (the core), saver_filter (core and capacitors), saver_biquad (top), saver_macro (the drawn macro's LVS schematic) |
| rtl/saver_seq.sv | wake-up sequencer |
| model/ | real-number model of the macro and its Icarus bench |
| scripts/ | sequencer synthesis and its SPICE writer, bench include writers, the bench measurements |
| benches/ | ngspice decks (filter benches, block benches follower_phase, gm_phase and znode for the phase budget), their fixtures and the sequencer's Icarus bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| records/ | configurations for `make mismatch` (200 samples of ac and noise at tt) and `make crossings` (the short benches at the crossings of the specified ranges), run outside CI, and their results on the extracted filter (mismatch.md, crossings.md), and the model records (model_*.md) |
| tests/ | measurement tests, their cases and the planted faults |
| layout/cfta.tcl | Magic script of the core layout |
| flow/saver_seq/ | ORFS configuration and constraints of the sequencer |
| doc/ | design notes, the design review table, the datasheet (doc/datasheet.md, its plots in doc/datasheet/) and the layout pictures |

The reference for the circuit is S.V. Singh, R.S. Tomar and D.S. Chauhan, "Single CFTA Based Current-Mode Universal Biquad Filter" (2016), sections 2 and 3.
