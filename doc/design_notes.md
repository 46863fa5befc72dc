# saver-biquad design notes

Each entry is a failure met while bringing up the filter, with its cause and fix. The first sections cover the first cut at typical, then comes the plan for the second cut and what the second cut met.
Figures are from `signoff sim` runs of the schematic at tt unless stated.

## Bias and mirrors

**Half-unit copies carried 10% less current.** A copy drawn at half the width of its diode (w=3.5 against w=7) gave 4.48 uA for 5 uA. Cause: narrow-width effect in the kit model. Fix: every ratio is set by the finger count of one unit finger (NMOS w=7 l=4, PMOS w=7.5 l=2, 5 uA each).

**PMOS sources gave 18% less than their diode.** The diode sat at 1.2 V source-drain while its copies sat at 0.2 V. Fix: the vbp1 and vbp2 diodes are cascoded by a device on vbpc, so that the diode sees the same drain voltage as the sources.

**gm output copies lost 8%.** The signal diodes sat at 0.73 V while the cascoded copies sat at 0.25 V. Fix: each signal diode is cascoded like its copies.

**2.9 uA offset at f.** The f sink sat at 0.64 V against 0.25 V for the d source it must match. Fix: the f sink is cascoded on vbnc.

**Follower copies delivered 0.81 of the input current, Q 0.83.** The d source of the follower sat at 0.22 V source-drain, near triode, and its output conductance took 19% of the signal. Fix: vbpc lowered by a longer diode (l=2), which leaves 0.35 V across every PMOS source. Copy gain 0.97.

**vref dragged by the pair tails.** The tail node moves with the input and couples into the high-impedance replica node through the vref-side gate, which cost 2.4 degrees of phase in each gm at 2 MHz. Fix: 3.2 pF MIM on vref.

**Regulation amplifier load in triode.** With vbpc lowered, the cascoded load of the amplifier had 0.06 V across it at reg = 1.39 V. Fix: plain PMOS load, l=2.

**4 MHz tuning out of headroom (open).** At 3.87 times the nominal tuning currents the tune bench shows the smallest saturation margin at -433 mV (a gm2 output cascode) and -5.9 dB of pass-band gain. The z nodes follow vref, which rises with current because the replica's triode device scales linearly. Gating the triode device from vbnc instead (so that its drop scales as the square root of the current) moved the gain only to -5.5 dB. Listed in signoff/pending.

## Input stage

**Zin 85 Ohm at 4 MHz.** gm of the common-gate device was 1.65 mS at 80 uA, and the 160 um^2 amplifier gate added 0.8 pF at f. Fix: 120 uA in the common-gate device, a 40 um^2 amplifier gate and 0.2 pF of compensation. Zin 48 Ohm, phase margin 55 degrees. This undoes the large amplifier gate that the plan asked for against flicker noise (R6 in doc/design_review.rst).

## Noise (open)

In the first cut DR was 38.8 dB against the 48 dB row, with 41 nA rms of output noise. The spectrum is flicker-dominated up to 1 MHz (160 pA/rtHz at 10 kHz, 33 pA/rtHz at 1 MHz before the last attempt). Three attempts are recorded:

| attempt | change | noise | DR |
|---|---|---|---|
| 1 | first cut, all sources from half-unit bias diodes | 76 nA | 33.4 dB |
| 2 | the f sink takes its gate from its own 40 uA diode, so the bias chain reaches f at 3x rather than 24x | 55 nA | 36.2 dB |
| 3 | NMOS sources and bias diodes at l=4, signal mirrors at w=1 l=1 | 41 nA | 38.8 dB |
| 4 | second cut: 50 uA at f with Zin from loop gain, gm outputs straight from the fold | 32.0 nA | 40.6 dB |
| 5 | every gm current from its own vbn line, filtered amplifier load, follower lines that cancel in the fold | 23.2 nA | 43.4 dB |

The largest contributors at 1 MHz are now the f sink's own diode and copy (13.5 and 7.2 pA/rtHz), the f sink (7.8), the regulation amplifier (7.2) and the ibias2 and vbn diodes (6 to 6.5). The 120 uA that zin needs at f flows through two current sources whose noise reaches the output one to one, so the row needs a quieter way to carry that current, not only larger devices.

## Benches

**.nodeset lost its registers.** The whole-circuit operating point failed direct Newton iteration, and ngspice's gmin stepping drops .nodeset values, so the sequencer came up in its reset state. Fix: the whole-circuit benches are transient and hold the five sequencer registers by .ic (written by scripts/seq_ready.py from the synthesised netlist), which survives gmin stepping; each then checks the ready state at t = 0. The small-signal benches drive the filter without its sequencer (saver_filter with bias_en, bias_en_b and clamp from bench levels).

**The transistor-level counter ran past its clamp count.** At reltol 1e-3 and a 2 ns or 5 ns step, clamp never fell (or fell 16 clocks late) because a flip-flop mis-latched. Fix: reltol 1e-4 in the whole-circuit fixture. At 0.1 ns or at reltol 1e-4 the sequence lands on its clock edges.

**V(f) against the DC block at release.** With 2 uA of DC input, f floats in power-down and the input flows through the 2 kOhm, so V(f) sits 4 mV above the DC block at the moment of release. That step vanishes as soon as the follower takes the current back. The benches now print V(f) minus the DC block's voltage once the filter is awake (wake, thd) or at release with no input (pd); what remains is the charge the DC block took during power-down.

**Tuning search lost its state.** Vectors made in one ngspice plot are gone after the next analysis opens a new one. Fix: the tune bench keeps its search state in control variables.

## Wake

**Wake 5.3 us after the sources grew.** vbp2 carries the follower's wide sources and slewed for 2.5 us from its 5 uA diode. Fix: the vbp2 diode runs at 20 uA and vbp1 at 10 uA. Wake 4.5 us.

**READY before the output settled at 1 MHz tuning.** With the tuning currents at 0.372 of nominal the output settles about 8 us after release, while ready rose 4.9 us after release. Fix: N_SETTLE = 112 (from 44), taken from the wake_1mhz bench; the row ready_after_settle_1mhz now guards it.

**A power-down leaves the source's DC block off, and the output carries it until the block recovers.** The bench source keeps its 2 uA flowing through a 5 us power-down, and f moves while the follower is off and again as it wakes, so the 1 uF block takes 14 to 44 uV (schematic, third cut: 14 uV at ss_cold and 28 uV at ff_hot at nominal tuning; 25 uV at tt and 44 uV at ff_hot at 1 MHz tuning). Through the 2 kOhm that is 0.3% to 1.03% of a 2 uA output, held for the block's 2 ms. The wake benches judge settling against the output before power-down, so this counts against them; at ff_hot and 1 MHz tuning, a case the specification does not tune at, the output stays 1.03% off. The datasheet gives the figure.

**Power-down entry puts a step of current on ilp.** As pd rises, each gm cell's tail stops at once while its PMOS sources run on: their local line floats up only as fast as its own diode charges 10 pF of gate. ilp peaks at 8.5 uA against 2.1 uA active about 13 ns after pd, is back near 2.7 uA after 50 ns and under 0.1 uA after 0.5 us (wake bench at tt, schematic, third cut). A PMOS pull-up on each cell's line, gated by bias_en, cut the peak to 5.5 uA and its tail to 50 ns, but vbpf then starts each wake from vdd, and wake_1mhz's margin fell from 0.97 to 0.65 us. Not used; the datasheet gives the step.

## Plan after the first cut

This section is the plan for the second cut. It changes the follower, the gm cells, the bias structure and the clamp scheme, so it was written before any of those blocks changed.

### Noise budget of the first cut

From the noise bench's deck at tt (schematic), with `noise v(hout) isig dec 20 10k 2meg 1` and `print all` for the integrated figures and one-point runs at 10 kHz, 100 kHz and 1 MHz for the densities. Each block's share is the root sum of squares of its devices. The 2 kOhm source gives 3.9 nA of the total.

| block | 10 kHz (pA/rtHz) | 100 kHz | 1 MHz | 10 kHz to 2 MHz (nA rms) |
|---|---|---|---|---|
| cfta_follower | 63.1 | 29.2 | 20.1 | 29.6 |
| cfta_bias | 35.4 | 17.8 | 12.9 | 18.6 |
| cfta_gm, gm1 | 46.2 | 18.1 | 8.3 | 14.9 |
| cfta_gm, gm2 | 46.2 | 18.1 | 8.6 | 14.9 |
| total with the source | 97.5 | 42.9 | 26.8 | 41.0 |

The kit's nfet_01v8 gives about 23 pA/rtHz of flicker current at 10 kHz for 10 uA at l = 1, and this scales as sqrt(I)/L at any width and overdrive (xmdf at 10 uA and l=1 gives 23, xmfd at 40 uA and l=4 gives 12 before its 1:3 copy). pfet_01v8 gives about 4.4 times less at the same current and length. A flicker density X at 10 kHz, flat to the output, integrates to about 230 X over 10 kHz to 2 MHz.

### Budget of the second cut

The row needs at most 14 nA rms (5 uA peak against 48 dB). The source takes 3.9 nA, so the circuit may take 13.4 nA. We plan 8.5 nA at tt, which leaves about 2 dB for the corners:

| source | plan (nA rms, 10 kHz to 2 MHz) |
|---|---|
| regulation amplifier, through the source's 0.5 mS | 4 |
| follower standing current (f sink, its reference, d source) | 4 |
| follower fold diode and the zc2 copy | 3 |
| gm1 (ilp and f outputs, tail, fold sources) | 4 |
| gm2 (f and z1 outputs, tail, fold sources) | 3 |
| bias diodes (copied up into the sources) | 2 |
| total, circuit only | 8.4 |
| with the source | 9.3 (DR 51.6 dB) |

### Follower

The standing current at f falls from 120 uA to about 50 uA, and Zin comes from the regulation loop. |Zin| under 50 Ohm at 4 MHz needs gm_cg |A(4 MHz)| of at least 20 mS, and the crossover must stay below the f-node pole near (gm_cg + 0.5 mS) / (2 pi C_f). With C_f near 2.8 pF this needs gm_cg of at least 1.1 mS, which the common-gate device gives at 45 to 50 uA in weak inversion. Its width falls with the current, which cuts the regulation node's capacitance and lets the amplifier's unity-gain frequency rise at the same current.

- The f sink has no cascode, since f sits at tens of ohms. It runs at l = 8 with about 0.3 V of overdrive from a 1:1 reference diode of the same size (no ratio copies into f).
- The d source is PMOS at l = 4, 60 uA (the sink plus 10 uA of fold current), from a 1:1 reference as well.
- The regulation amplifier's input is an NMOS gate of at least 100 um^2 (about 35 nV/rtHz at 10 kHz, 4 nA through the source), run at 20 uA in weak inversion; its PMOS load is long so that its noise, referred to the input, stays below the input device's.
- The fold diode and its three copies run at l = 2.5 with about 0.4 V of overdrive. That keeps the mirror pole above 100 MHz (under 1.2 degrees at 2 MHz) with 9 pA/rtHz of flicker per device at 10 uA.

### gm cells

Each output is taken straight from its side of the folded pair through the fold cascode, in place of an NMOS diode and copy. Each output then carries one PMOS fold source and one cascoded NMOS sink at l = 4 (sinking the fold current less half the tail), which halves the devices in the signal path and removes the mirror poles that added about 1 degree each at 2 MHz. The pairs stay in moderate inversion, and their width is chosen so that the pair and vref keep the outputs in saturation at 3.9 times the nominal currents (4 MHz tuning). vref keeps its replica, sized so that it rises less than the z-node ceiling as the currents scale. The tails take their gates through a long triode device into a MIM capacitor, because a tail is a low-gm source.

### Bias

Every bias diode runs at l = 4 or more, at the current of the source it feeds where that source is on a signal node (1:1), and at most 1:4 elsewhere. The cascode gates vbpc and vbnc are unchanged in level.

### Q

With the mirror poles gone from the gm cells and the follower's d node lighter, the excess phase at f0 should fall below 2 degrees. A phase budget by block at 1, 2 and 4 MHz (follower current gain, each gm's transconductance and vref) is run before any correction. C1 stays two units of C2 unless that budget shows a correction that holds over the corners and the tuning range.

### Wake

The clamps hold z1 and z2 near their operating point, not at vss. Each clamp is an NMOS from vdd with its gate on clamp, so it pulls its z node up to vdd less a threshold with body effect (about 0.76 V at ss_cold, 1.1 V at tt, 1.3 V at ff_hot) and draws no supply current once the node has charged. This works against a rail, so it still turns on at ss_cold (R3). After release the loop slews z1 and z2 by 0.3 V or less instead of 1 V. N_BIAS and N_SETTLE are then set so that ready rises within 5 us of pd falling at nominal tuning at every corner, and after the output is within 1% at 1 MHz tuning at tt.

### Current

| block | current |
|---|---|
| bias and vref | 30 uA |
| follower: f path 50 uA, fold 10 uA, amplifier 20 uA, copies 3 x 10 uA | 110 uA |
| gm1 and gm2: fold sources 2 x 20 uA and tail 20 uA each | 2 x 40 uA |
| total with the 20 uA of tuning currents | about 240 uA, 0.43 mW |

## Second cut: failures met

### Follower

**Phase margin 20.6 degrees with the large amplifier gate.** The 200 um^2 input gate pulled the f-node pole below the 90 MHz crossover. Fix: the amplifier input at w=120 l=1, and a zero in series with the compensation capacitor.

**Zin 78 Ohm and a loop gain of 13 at ss_cold.** The regulation node sat at f plus the common-gate Vgs with body effect, 1.45 V, which left the amplifier's PMOS load 0.16 V. Fix: the common-gate device at l=0.15 (50 mV less Vgs) and the amplifier at 40 uA on eight load units. The node now sits at 1.40 V and Zin is 35.5 Ohm there.

**Common-gate device at l=1: Zin 79 to 156 Ohm.** Its gate capacitance on the regulation node cut the loop gain at 4 MHz. Fix: l=0.15.

**Compensation resistor as a PMOS in triode: phase margin 29 degrees at ff_hot, 67 at ss_cold.** Its resistance followed the regulation node and the threshold. Fix: an NMOS in triode on bias_en at the capacitor's ground side (54 to 60 degrees), then the zero made from a 10 uA diode's 1/gm, so that it tracks the tuning currents: 53.6 degrees at 3.9 times nominal, 77.6 at 0.37.

**Fold mirror at l=2.5: q_1mhz 0.790.** The mirror pole fell to about 55 MHz, not above 100 MHz as planned, because of four gates and about 40 fF of wiring on nd. Fix: w=1 l=1.25, -1.68 degrees at 2 MHz and q_1mhz 0.770.

**vbpc's sink 27 mV out of saturation at ss_cold (first cut too).** vbpc falls to 0.097 V there, while a sink at unit density needs 0.124 V. Fix: the sink takes its gate from its own weak-inversion diode (vdsat 56 mV).

**4 MHz tuning collapsed (f0 peaked at 3.79 MHz, -15.8 dB).** The d source went into triode above 3.9 times the nominal currents and the fold stopped carrying signal. Fix: the d source, its feed and reference twice as wide.

### gm cells and vref

**Tail in triode with the first replica.** A replica at the pair's density over a 2/3 triode stand-in left the tail 0.14 V against a vdsat of 0.143 V. Fix: the replica device at five times the pair's density and a 3/4 current ratio.

**3.2 uA output offset at ilp.** The tail and sinks sat barely in saturation, 3.7% below their diode. Fix: a local PMOS cascode gate (vbpl) puts the fold sources into a matching soft saturation, and the sink cascodes are wider. The offset is 0.34, 0.10 and 0.61 uA at tt, ss_cold and ff_hot.

**Sink cascodes in triode at 4 MHz tuning.** vbnc rises from 1.10 to 1.59 V with the currents. Fix: the sink cascodes take vref as their gate.

**Output ceiling of 1.155 V at 4 MHz tuning.** The PMOS output cascodes on vbpc cap the output at vbpc plus a threshold. Fix: the local vbpl gate lifts it to about 1.30 V.

**Tail filtered through a triode device: gm share up from 7 to 19.6 nA.** The 320 kOhm device's own thermal noise (about 73 nV/rtHz) is larger than the diode noise it filters, and the wake leaves room for no more than about 0.3 us of time constant. Not used.

### Wake

**Output settled exactly when the clamps opened.** With N_BIAS = 32, the wake was 2.14 us at tt, set by the clamp release, because a clamp's subthreshold current into z2 shows at the output one to one while it is on. Fix: N_BIAS = 16, so the clamps open while the loop is still settling from bias-up.

**Clamp level after a long power-down.** Each z node creeps up until the clamp's subthreshold current meets the node's leakage: 1.26 V at ss_cold to 1.41 V at ff_hot with w=0.42 l=4, at most 0.28 V above the operating point. Without a clamp the nodes drift to 0.06 V at ff_hot. A scratch run starting from these levels woke at 1 MHz tuning in 3.25 us, and N_SETTLE = 42 keeps ready 0.5 us after that. No row covers this long power-down case yet.

### gm cells, second round

**Fault on the tail mirror unbalanced gm2 instead of moving Q.** With the fold sources on vbp and the tail and sinks on vbn, a vbn2 diode drawn at twice its width halved the tail and sinks but not the fold sources, each gm2 output carried +10 uA and the filter stopped filtering. Cause: the cell's currents came from two lines. Fix: every standing current of a gm cell copies its own vbn line; the fold sources copy a local PMOS diode fed by four vbn units. The same fault now puts Q at 0.92, and the vbn line's noise cancels at the outputs (cfta_bias's share fell from 27 to under 3 nA).

**Local fold line at one unit was as noisy as the old vbn line.** Its noise is common to both outputs of a cell and reaches ilp twice. Fix: the line runs 1:1 with each fold source, 20 uA.

**THD of -37.5 dB with the local fold line.** The feed's drain sat 0.35 V above the tail's, so the feed and the tail copied vbn differently, the outputs carried 0.4 uA of offset and gm1's pair split 11/8.5 uA. Fix: xmfm, gated by vref, holds the feed's drain near the tail's; at w=208, THD is -41.8 dB at tt.

**xmfm left saturation at 4 MHz tuning.** Its margin is about vbpf - vref + Vth at any width. Fix: the fold sources and the local diode twice as wide, which raises vbpf.

**Q rose from 0.76 to 0.86 as vref came down.** The tail's output resistance raises xn's transconductance above xp's. Fix: a 0.9 pF MIM on each tail node gives xn a phase lead that holds over the tuning range, and a wider pair restores f0.

**Sinks at 2.5 uA gave THD of +4 dB.** An output must sink the 5 uA signal peak. Fix: the sinks stay at 10 uA.

**vbn diode cascodes on vbnc in triode at 4 MHz tuning (-70 mV).** Fix: plain vbn diodes, two fingers w=7 l=4 for 5 uA (lower overdrive, more tail headroom).

### Follower, second round

**A PMOS filter resistor on the amplifier's load line did nothing.** With its gate at 0 and its well at vdd it sat below threshold at vbp's level (0.585 V), vbpa was left on junction leakage 0.19 V off, and Zin rose to 608 Ohm. Fix: NMOS devices in triode with their gates on bias_en.

**A filter bypass timed by clamp (1 us) broke the wake.** vbp could not charge 20 pF in that time, vbpa stayed 110 mV high, f moved 42 mV and the output settled at 9.7 uA for a 2 uA input. The wake row still read 1.48 us, because it measures against the final value. Fix: a self-timed bypass of about 2 us after bias_en rises, 10 pF, and the vbp2 diode at 40 uA; wake_start is now 1 to 8 uV.

**ss_cold operating point failed on every bench.** The kit's ss bin for an nfet of w=0.42 l=20 has a negative pclm and ngspice stops. Fix: w=0.5.

**Lowering vbnc for the follower left the vbn diode cascodes 36 mV from triode.** Fix: the follower has its own cascode gate line, vbncf.

**Wider fold mirror moved the follower's phase at 4 MHz to -4.1 degrees.** Fix: the d source, its feed and the vbpf diode at l=2 (half the drain area on d), -3.4 degrees.

## Second cut: where the noise goes

From the noise bench's budget lines (`signoff sim signoff/saver_biquad.toml noise --corner tt,ss_cold,ff_hot`, schematic), integrated over 10 kHz to 2 MHz. The bench source gives 3.7 nA of each total.

| block | tt (nA) | ss_cold | ff_hot |
|---|---|---|---|
| cfta_follower | 13.3 | 13.0 | 13.6 |
| cfta_gm, gm1 | 12.6 | 12.0 | 13.2 |
| cfta_gm, gm2 | 12.7 | 12.0 | 13.1 |
| cfta_vref | 3.8 | 4.1 | 3.8 |
| cfta_bias | 3.1 | 2.7 | 3.1 |
| total | 23.2 | 22.2 | 23.9 |

Line noise now cancels almost everywhere (cfta_bias fell from 18.5 to 3 nA), and what is left is each device's own noise. In each gm cell the local fold line (its feed about 8.8 nA, its diode 4.7) reaches both outputs alike and so reaches ilp twice. In the follower the regulation amplifier gives 5.7 nA, the fold diode and zc2 copy 5.2 nA each (flicker), the f sink and its reference 4.9 nA each. The row needs 14 nA, so every one of these has to fall by about 40% at once, within the power row (0.789 mW at tt against 0.8) and the headroom of 4 MHz tuning.

## Second cut: phase budget

From the block benches follower_phase, gm_phase and znode at tt (schematic), nominal currents. An ideal cell reads 0 degrees.

| part | 1 MHz | 2 MHz | 4 MHz |
|---|---|---|---|
| follower, zc2 over iin | -0.82 | -1.66 | -3.40 |
| gm, xp | -1.77 | -3.30 | -6.59 |
| gm, xn (sign removed) | +0.38 | +1.23 | +3.03 |
| z1 loss against C1 | | -0.05 | |
| z2 loss against C2 | | +0.05 | |

xp's lag moves only f0. Q follows the loop through xn and the follower, where the tail capacitor's phase lead at xn cancels most of the follower's excess phase, so Q sits at 0.72 to 0.74 over the corners and the tuning range with C1 at two units of C2.

## Drawn core

The core is drawn by layout/cfta.tcl and every models row now runs on its extracted netlist (capacitance only, 4.6 pF of wiring). The blocks' estimated wire loads are gone from the schematic, since LVS refuses ideal elements.

**Q rose to 0.743 to 0.747 on the first layout.** The port trunks ran in parallel to the edge and put 35 fF between zc1, zc2 and zc3 and about 33 fF between the gm outputs. Fix: each port is labelled at the top end of its own trunk, the clamps sit beside the pairs and the bias rows at the bottom. core_q 0.732 at tt, 0.737 at ss_cold, 0.733 at ff_hot (`signoff run signoff/cfta.toml`, extracted).

**The saturation probes named devices that the extracted netlist does not have.** Magic numbers the drawn units X0, X1, ..., so the ac and tune benches stopped with 'no such device'. Fix: scripts/core_map.py matches each drawn unit to its schematic device by model, gate net and drain-source pair, and the probes and the noise budget follow that map. The probe file carries a digest of the extracted devices, and the ac and tune posts fail if the run simulated another netlist.

**The output had not settled at the end of the wake bench, and THD fell to -37 dB.** On the extracted core the wake timer's track ran beside the filtered amplifier load gate (vbpa) over the follower's row and coupled 11 fF into it; the rego and compensation tracks added 20 and 18 fF. As the timer ramped down after the bypass, vbpa stepped by a few millivolts and then crept back through the filter's 7 us time constant, so ilp sat 0.36 uA low 12 us after release and V(f) was 465 uV off the DC block at 17.9 us (`signoff run`, extracted, tt; the schematic gave 7 uV). The thd bench, which wakes the filter first, read -38.3 dB at tt and -37.0 dB at ff_hot. First fix: vbpa, byp and the f sink's gate vbnf ride between the row's supply track and a shield track on the same supply in every channel, and between vdd shield trunks; in the capacitor band vbpa lies between vdd and vss. The coupling into vbpa fell to 0.9 fF from the timer, 6 fF from rego and 0.8 fF from the compensation node, THD came back to -41.2 dB and thd_start to 32 uV at tt, but the output still settled only 8.9 us after release (`signoff sim ... wake thd --corner tt`, extracted), since the bypass switch's own gate overlap and its gate stub beside vbpa still gave about 1.4 fF against 0.5 fF on the schematic. Second fix: the switch is drawn with vbpa on its far stripe and at minimum width (w=0.42; its 5.3 pF settles through it in well under 0.1 us), which leaves 0.4 fF of wiring. Wake 4.21 us at tt, 0.06 us before ready (`signoff sim ... wake --corner tt`, extracted); the output still dipped about 1% as the timer ramped on, and at ff_hot it settled 7.1 us after release. Third fix: the timer's pull-down stands on a diode (xmbs), so byp stops a threshold above vss, near vbpa's level, and swings about half as far after the switch is off. The output then held within 0.2% from 9 us at ff_hot.

**Spikes of 2% on the output at the sequencer's clock edges.** With the wake drift gone, the output still broke the 1% band 62 ns before READY and at READY itself (+1.9% and -1.2% at tt and ff_hot; 0.3% on the schematic), so the wake figure equalled the ready time. Cause: bias_en and bias_en_b ran beside rego, the compensation node and the bias lines (17, 14 and 12 fF), and the sequencer's output flops pass a little of each clock edge. Fix: the three control lines run between shield tracks and trunks like the quiet nets; what is left is the switches' own gate overlap. wake_1mhz then settled 4.00 us after release, 0.27 us before ready (`signoff sim ... wake_1mhz --corner tt`, extracted).

**Loop phase margin fell from 61 to 51 degrees at tt.** The extracted rego node carries 179 fF, and the compensation node 148 fF. The stability rows still hold (50 to 55 degrees at the corners, 45.2 degrees at 4 MHz tuning at tt, thin).

**Third cut drawn.** The gm cells are redrawn for the drain-output cell, and the bias and vref rows for its lines. Each cell keeps three rows. The tail and the line feed stand in one row of twelve NMOS units (two fingers w=6 l=8), interdigitated FTFFTFFTFFTF; the pair is ABBA of w=9.75 l=3 fingers, with the clamp, the tail phase-lead device xmct and the feed cascode xmfm (eight fingers w=9.75 l=3) beside it; the PMOS diode and the two sources stand in one row of twelve units (four fingers w=6.5 l=4), 1FF2FFFF2FF1. Each of the three arrays has one-finger dummies at its ends. The output sinks, fold cascodes and vbpl are gone. The vbn1 and vbn2 diodes are two l=8 units each, their PMOS feeds and cascodes two fingers, and the band holds the two 24.5 um tail capacitors and the 58 um vref capacitor. The l=8 and l=4 rows, 234 um each, now set the width: the core grew from 236.9 x 312.3 um (73970 um^2) to 280.9 x 313.2 um (87971 um^2).

**The gm outputs took 20 fF from each other in the PMOS row.** In the first drawing the row began with a diode unit, so its channel ran the vbpf, xn and xp tracks in that order, and xn and xp lay side by side over 234 um (19.9 fF; in gm2 that is z1 against f). Fix: a source unit at each end of the row, so that vbpf runs between xn and xp; each output now has 26 to 32 fF to vbpf and under 4 fF to the other. The core_ac bench, from `signoff sim signoff/cfta.toml core_ac --corner tt,ss_cold,ff_hot` (with --schematic for the schematic) and, for the first drawing, from its `signoff run signoff/cfta.toml`:

| figure | schematic (--schematic) | first drawing, extracted | as drawn, extracted |
|---|---|---|---|
| core_q, tt / ss_cold / ff_hot | 0.7085 / 0.7135 / 0.7116 | 0.7175 / 0.7220 / 0.7213 | 0.7157 / 0.7203 / 0.7192 |
| f0 (MHz), tt / ss_cold / ff_hot | 2.071 / 2.021 / 2.109 | 2.080 / 2.028 / 2.121 | 2.073 / 2.022 / 2.113 |

The whole `signoff run signoff/cfta.toml` passes DRC, LVS (114 devices, 19 ports) and the fault layout_pair_strap, with 5105 fF of wiring. On the extracted core at tt, `signoff sim signoff/saver_biquad.toml ac noise --corner tt --samples 0` gives f0 2.073 MHz, Q 0.716, noise_na 16.22 (dr 46.4 dB; 16.33 on the schematic) and sat_margin 42.0 mV (xfol.xm1n). The whole-circuit benches, zin, stab, tune and the crossings have not run on this drawing yet.

**Follower rows redrawn for the 40 uA follower.** The fold diode and its copies keep their common-centroid row D123FF321D at w=2.5 l=2.5 a unit. The f sink and its reference are ABBA of two-finger w=6.5 l=8 units, and the d source and the reference feed stand in one row of five two-finger w=4.8 l=2 units each, DABBABAABBAD: five units a side cannot share a centroid in one row, so the pattern is mirrored but for its middle pair and the centroids lie 0.2 of a unit pitch apart. Both arrays have one-finger dummies at their ends and the drain on each unit's middle stripe, which leaves two drain stripes on f and five on d. The feed cascode is eight fingers of 7.5 um, so the PMOS row keeps its height. The vbpa filter is eight w=0.5 l=20 units; the bypass switch keeps vbpa on its far stripe, and byp, vbnf and vbpa keep their shield tracks. The core grew from 280.9 x 313.2 um to 280.9 x 316.4 um (88870 um^2).

**The first drawing of this pass lengthened the rego, compensation and nd tracks.** The filter row grew from 107 to 193 um with rego's and the compensation node's units still at its far end, and the new source array stood between the trunks and the fold cascode. rego rose from 178 to 197 fF (55.7 to 65.2 fF of it to the compensation node) and nd from 74 to 89 fF, and core_q stood 0.010 above the schematic's, where the previous drawing stood 0.007 above its own. Fix: the compensation diode and rego's switch stand first in the filter row, and the fold source and cascode ahead of the source array. core_q now stands 0.009 above the schematic's. Wiring capacitance in the extracted netlists of `make all` (fF; the previous drawing re-extracted from the script of 8c65a03):

| net or pair | previous drawing | first drawing | as drawn |
|---|---|---|---|
| f, in all | 90.4 | 92.1 | 91.6 |
| rego, in all | 178.0 | 197.4 | 168.5 |
| compensation node cz, in all | 127.7 | 143.5 | 118.2 |
| nd, in all | 73.7 | 88.9 | 75.6 |
| vbpa, in all (355.6 of it to the supplies) | 352.5 | 373.9 | 375.0 |
| z1 / z2, in all | 25.2 / 24.9 | 25.2 / 24.9 | 25.2 / 24.9 |
| rego to cz | 55.7 | 65.2 | 48.7 |
| rego to vbpa | 6.34 | 6.34 | 6.38 |
| byp to vbpa | 0.40 | 0.40 | 0.40 |
| vbnf to f | 5.93 | 3.45 | 3.45 |

core_ac from `signoff run signoff/cfta.toml` (extracted) and `signoff sim signoff/cfta.toml core_ac --corner tt,ss_cold,ff_hot --schematic`. These core_ac figures were taken with the bench's earlier 45.5 um capacitors, which put its f0 about 3% above the filter's. The bench now holds the filter's 46.2 um units, and the last `signoff run signoff/cfta.toml`, with the amplifier at 50 uA, gives core_q 0.7336 / 0.7361 / 0.7405 and 5329 fF of wiring.

| figure | schematic (--schematic) | first drawing, extracted | as drawn, extracted |
|---|---|---|---|
| core_q, tt / ss_cold / ff_hot | 0.7256 / 0.7277 / 0.7324 | 0.7358 / 0.7375 / 0.7432 | 0.7344 / 0.7362 / 0.7416 |
| f0 (MHz), tt / ss_cold / ff_hot | 2.134 / 2.073 / 2.185 | 2.147 / 2.084 / 2.202 | 2.141 / 2.079 / 2.195 |

The whole `signoff run signoff/cfta.toml` passes DRC, LVS (118 devices, 19 ports) and the fault layout_pair_strap, with 5314 fF of wiring. On the extracted core at tt, `signoff sim signoff/saver_biquad.toml ac noise tune --corner tt --samples 0` gives:

| figure | extracted | schematic |
|---|---|---|
| f0 (MHz) | 2.075 | 2.068 |
| Q | 0.734 | 0.726 |
| noise_na (dr) | 14.43 (47.4 dB) | 14.55 (47.3 dB) |
| sat_margin (mV) | 44.0, xgm2.xmt | 44.0, xgm2.xmt |
| sat_margin_1mhz (mV) | 45.8, xfol.xm1n | 46.0, xfol.xm1n |
| sat_margin_4mhz (mV) | 9.1, xbias.xmncc | 7.1, xbias.xmncc |
| q_1mhz / q_4mhz | 0.732 / 0.751 | |

The schematic's noise is `signoff sim ... noise --schematic`; its ac and tune figures come from the same decks run on the schematic with probes on its own devices, since build/saturation.inc names drawn units only. The thin margin at 4 MHz tuning is the vbpc line's sink in the bias block, thin on the schematic too. The other benches, the mismatch samples and the crossings ran later, with the amplifier at 50 uA (Third cut: drawn core results).

## Crossings

`make crossings` (records/crossings.md) runs ac, zin, stab, noise and pd on the drawn core at seven crossings of the specified ranges: ss at -20 C and 1.62 V with cap low, ss and ff at 85 C and 1.62 V with cap high, ff at 85 C and 1.62 V, ff at -20 C and 1.98 V with cap high, and tt at -20 C and at 85 C. Every block works at each of them. The first run on the drawn core found two rows missed there; Zin is mended and f0 is not. The 1.9 to 2.1 MHz f0 row is specified at typical only, so its misses at the crossings are not findings.

**Zin 53.5, 55.7 and 52.8 Ohm at 85 C and 1.62 V** (ss with cap high, ff with cap high, ff), where the schematic had given 38.7 Ohm before the core was drawn. The regulation loop's gain at 4 MHz, gm_cg gm_a / (w C_rego), falls as 1/T^2 with both devices in weak inversion, and the drawn core puts 0.18 pF more on rego: 61 fF beside the compensation capacitor, 46 fF to vss and 24 fF to zc3. Fix: the compensation capacitor from 14 to 12 um square, and its zero's diode from w=4 to w=12, which gives back 1.5 degrees of margin at 4 MHz tuning. A narrower diode (higher 1/gm) lost margin instead. All on the extracted core, `signoff sim records/crossings.toml zin stab`:

| capacitor | diode | worst Zin at 85 C, 1.62 V | margin at ff_hot | margin at 4 MHz, tt |
|---|---|---|---|---|
| 14 um | w=4 | 55.7 Ohm | 52.9 deg | 48.8 deg |
| 12 um | w=4 | 48.9 Ohm | 48.7 deg | 45.8 deg |
| 12 um | w=2.5 | 48.9 Ohm | 47.3 deg | 43.7 deg |
| 12 um | w=6 | 48.9 Ohm | 49.3 deg | 46.9 deg |
| 12 um | w=12 | 49.0 Ohm | 49.3 deg | 47.3 deg |

The whole `signoff run` with the last line gives Zin 33.7 to 39.8 Ohm at the corners, phase margin 49.2 degrees at ff_hot and 47.2 at 4 MHz tuning, and every other row as before. The case stays as the row zin_hot_lowvdd (each corner at 85 C and 1.62 V; 47.2 Ohm at ss with cap high). The worst crossing, ff at 85 C and 1.62 V with cap high, gives 48.9 Ohm; no signed-off corner pairs ff with cap high.

**f0 2.51 MHz at ss, -20 C, 1.62 V with cap low**, against 1.6 to 2.4 MHz at nominal tuning currents. The signed-off corners pair cold with cap high (1.99 MHz) and hot with cap low (2.10 MHz), where the two cancel; the crossings add them. Over the ranges f0 spans 1.62 to 2.51 MHz, a ratio of 1.55 against the row's 1.5, so no choice of nominal f0 holds both ends. Two facts set the spread. The MIM corner moves the area capacitance by 11.5% each way, a ratio of 1.25 in f0 from cap high to cap low. An nfet's gm at a fixed 10 uA changes by a ratio of 1.26 from 85 to -20 C at the pair's size (w=13 l=2 nf=2), 1.21 at a quarter of the width and 1.19 at best over fourteen sizes from w=0.42 l=0.15 to w=104 l=2 (one diode-connected device at tt, gm from a 0.2 uA step). Even the best product, 1.49, leaves nothing for process and supply. Attempts, on the extracted core with the 0.39 pF compensation unless marked:

| attempt | change | f0 at ss, -20 C, 1.62 V, cap low | lowest f0 (ss, 85 C, 1.62 V, cap high) | what it cost |
|---|---|---|---|---|
| 0 | as built | 2.512 MHz | 1.624 MHz | |
| 1 | C units 45.5 to 46.2 um square, f0 at tt 1.998 MHz | 2.436 MHz | 1.578 MHz | both ends miss; sat_margin_4mhz -5.9 mV at tt, since 4 MHz tuning needs 3% more current |
| 2 | nominal tuning currents 10 to 9.63 uA, f0 at tt 2.004 MHz | 2.445 MHz | 1.582 MHz | both ends miss; THD -38.9 dB at ss_cold and -40.4 at tt |
| 3 | gm pairs at half width, w=6.5, with attempt 1's C (schematic) | 1.982 MHz | 1.314 MHz | ratio still 1.51; f0 at tt 1.64 MHz, pass-band gain -0.8 dB, and 4 MHz tuning reaches only 3.49 MHz at -8 dB |
| 4 | gm pairs at a quarter width, w=3.25, with attempt 1's C (schematic) | 1.910 MHz | 1.254 MHz | Q 1.06 to 1.10, gain -3 dB, devices out of saturation |

The schematic with attempt 1's C alone gives 2.431 and 1.574 MHz, a ratio of 1.54. Attempts 3 and 4 did not rescale C to the pairs' lower gm, so their f0 is low everywhere; the ratio between the ends is the figure that counts there, and rescaling C would not change it. Every current in the core is a copy of the two tuning currents, with no self-biased block, so the core cannot make its own temperature-tracking bias. f0 holds over the ranges only when the tuning currents track absolute temperature, or when f0 is calibrated, which is planned with the fourth-order filter. The case stands in signoff/pending with its figure.

## Mismatch

`make mismatch` (records/mismatch.md, 200 samples at tt, schematic with wire loads) gives Q 0.700 to 0.740 (sigma 0.008), an ilp offset of -1.93 to +1.21 uA (mean -0.22, sigma 0.60) and dr 43.1 to 43.5 dB.

## Output offset

ilp carries -0.29 uA with no input at tt (ac bench; -0.63 at ss_cold, +0.05 at ff_hot), and -1.99 to +0.54 uA over the 20 mismatch samples of `signoff run`. An operating point of the ac bench at tt on the schematic gives gm1's branches: fold sources 19.64 uA each, fold feed 19.63, tail 19.38, sinks 10.04 and 10.02, pair 9.47 (z1 side) and 9.91 (vref side), z1 2.9 mV below vref. Cause: the tail's drain sits at 0.19 V against the fold feed's 0.28 V, so it copies vbn 1.3% low and the cell's outputs together sink 0.16 uA more than they source; the loop settles z1 where xn balances, which leaves the rest on xp, the ilp output. Holding the feed's drain at the tail's (xmfm, now 80 mV off) is the lever; it is not changed yet.

## Third cut: gm cells and vref

Figures from `signoff sim signoff/explore.toml ac tune noise zin stab thd_ss gm_phase --corner tt,ss_cold,ff_hot` on the schematic, with the second cut's follower.

Each gm output is now its pair device's drain, with one PMOS source of half the tail on it and no fold cascode or output sink. The sources copy a local PMOS diode that a 40 uA copy of vbn feeds, so each source runs 1:4 with the line. The tail and the line's feed use an NMOS unit of two fingers w=6 l=8 per 5 uA, twice the old density against thermal noise and twice the length against flicker; the vbn1 and vbn2 diodes use the same unit at 10 uA. The sources and their diode are l=4, the pair l=3 at its old W/L. The tail node's capacitor is 1.2 pF through a 25 kOhm triode device, and vref's decoupling is 6.7 pF.

| figure | second cut, tt | third cut, tt | ss_cold | ff_hot |
|---|---|---|---|---|
| noise_na | 23.5 | 16.3 | 15.9 | 16.9 |
| gm1 / gm2 share (nA) | 12.6 / 12.7 | 5.43 / 5.14 | 5.20 / 4.94 | 5.66 / 5.33 |
| vref share (nA) | 3.86 | 2.92 | 2.93 | 2.89 |
| f0 (MHz) / Q | 2.048 / 0.721 | 2.071 / 0.708 | 2.021 / 0.713 | 2.109 / 0.712 |
| q_1mhz / q_4mhz | 0.736 / 0.715 | 0.711 / 0.722 | | |
| 4 MHz tuning scale, sat_margin_4mhz | 3.00, 1.3 mV | 2.91, 6.4 mV | | |
| pass-band gain (dB) | -0.28 | -0.38 | -0.33 | -0.45 |
| ilp offset (uA) | -0.29 | 0.20 | 0.09 | 0.33 |
| thd_ss (dB) | -41.7 | -42.0 | -41.8 | -41.7 |
| i(vdd), small-signal fixture | 415.8 uA | 414.7 uA | | |

Output noise by device, 10 kHz to 2 MHz (nA), gm1; gm2's devices read within 0.3 nA of these:

| device | second cut | drain outputs, old sizes | third cut |
|---|---|---|---|
| line feed xmff | 8.77 | 4.41 | 2.37 |
| tail xmt | 4.23 | 4.29 | 3.38 |
| line diode xmfd | 4.71 | 2.48 | 1.61 |
| output sinks xmn1, xmn2 | 3.36, 3.68 | | |
| sources xmp1, xmp2 | 2.45, 2.70 | 1.82, 2.01 | 1.66, 1.86 |
| pair xm1, xm2 (gm2 under 1) | 1.38, 1.52 | 1.34, 1.53 | 1.21, 1.45 |
| vref: xmnd, xmnt, xmpr, xmpn | 2.48, 2.04, 1.54, 1.24 | | 1.87, 1.54, 1.16, 0.93 |

The tail is now the largest part of each cell. Its thermal noise falls only with its overdrive, and 4 MHz tuning leaves none to spare: t must stay below ilp (0.56 V, set by the next stage) less the pair's vdsat. Headroom, vds less vdsat (mV), from an operating point of the small-signal fixture:

| device | tt, 4 MHz tuning (2.91x) | ss_cold, nominal |
|---|---|---|
| tail xmt / line feed xmff | 52 / 49 | 51 / 49 |
| feed cascode xmfm | 47 | 102 |
| pair at ilp (gm1 xm2) | 87 | 333 |
| pair at f (gm1 xm1, gm2 xm2) | 170 | 360 |
| pair at z1 (gm2 xm1) | 624 | 633 |
| source at z1 (gm2 xmp1) / at f and ilp | 484 / 930 or more | 586 / 858 or more |

**Drain outputs: 4 MHz tuning needed 3.14 times the nominal currents.** The pair devices at f and ilp sit at 0.26 to 0.35 V drain to source, against 1.2 V under the old fold, and at three times the current their gm/Id is 3% lower, so gm grows more slowly with the tuning currents. At 3.14 times cfta_bias's vbpc sink (xmncc) was 4.7 mV out of saturation. A plain 0.6 pF tail capacitor at Q 0.72 still needed 3.10 times. Fix: the tail capacitor through 25 kOhm. Its phase lead fades above 2 MHz, which lifts Q at 4 MHz tuning (0.722 against 0.708 at nominal), and 4 MHz needs 2.91 times. A wider pair also lowers the scale (2.83, 2.69 and 2.57 times at w=19.5, 21 and 22.5, l=3) but raises f0 at nominal currents by 1.5% a step.

**Drain outputs: 0.76 uA at ilp.** The line feed's drain sat 85 mV above the tail's, so the feed copied vbn 1.3% higher and each cell's sources gave 0.3 uA more than its tail. The sources' own drain voltages (1.21 and 1.24 V against their diode's 1.12 V) cost 0.02 uA. Fix: the feed cascode xmfm at the pair's density, so the feed's drain sits within 3 mV of the tail's. Each cell's sources and tail now agree within 0.02 uA at nominal tuning, and what ilp carries is the follower's. At 0.372, 1 and 3.87 times the currents ilp carries 0.08, 0.20 and 0.64 uA (0.36, 0.76 and 2.17 before); at 4 MHz tuning gm2's source at z1 (0.70 V source to drain) gives about 0.17 uA of it.

**Tail and line at l=12: 5.50 and 5.16 nA, not used.** They put 4.2 times the old gate area on vbn, which a 5 uA diode charges on wake. At l=8 with the vbn diodes at 10 uA the line carries 1.7 times the old area from twice the current.

**Pair at w=18 to bring f0 down: THD -41.5 dB at ff_hot,** gain -0.43 dB and 4 MHz at 3.01 times. Not used.

**A larger tail capacitor raises vref's share.** With t held by the capacitor, vref's noise drives xm2 alone instead of the pair: a plain 0.88, 1.2 and 1.6 pF gave vref 3.01, 3.16 and 3.34 nA (pair w=22.5). Through the series resistor vref gives 2.92 nA.

The gm cell's phase at 2 MHz (gm_phase, tt) is -3.52 degrees on xp and +2.01 on xn, against -3.30 and +1.23 before; Q holds at 0.708 to 0.713 over the corners at nominal currents and at 0.711 to 0.722 over the tuning range at tt.

Not yet run on this cut: the whole-circuit benches (wake, wake_1mhz, thd, power, pd), the mismatch samples and the crossings; on the drawn core only ac, noise and core_ac have run (Drawn core). The wake may move: vref's decoupling rose from 3.2 to 6.7 pF (xmpr charges it at 15 uA, about 0.4 us), and the PMOS line carries 1250 um^2 of gate from 40 uA. f0 at tt rose by 1%, and so will the crossing at ss, -20 C, 1.62 V, cap low (2.51 MHz, pending).

## Third cut: plan

Written before the follower changed; the gm cells above are the plan's first step. Block figures are root sums of squares; dr figures include the pass-band gain (-0.38 dB at tt), so 12.4 nA reads 48.7 dB and not the 48.8 dB the noise alone gives. dr needs 48 dB at every corner, and ff_hot reads 0.4 dB under tt, so the plan aims at 48.5 dB at tt: 12.87 nA rms with 5 uA peak. The bench source gives 3.67 nA, which leaves the circuit 12.33 nA.

| block | second cut, tt (nA) | allocation | reached, schematic, tt |
|---|---|---|---|
| cfta_follower | 13.3 | 8.0 | 11.42 |
| gm1 / gm2 | 12.6 / 12.7 | 5.5 each | 5.43 / 5.13 |
| cfta_vref | 3.8 | 3.0 | 2.96 |
| cfta_bias | 3.1 | 2.5 | 1.82 |
| circuit | 22.9 | 11.8 | 14.1 |
| with the source (dr at 5 uA peak) | 23.2 (43.3 dB) | 12.4 (48.7 dB) | 14.55 (47.33 dB) |

Each device that gave more than 1.5 nA, the change planned for it, and what one-block runs gave (`signoff sim` on the schematic at tt, ac and noise, one change at a time on the cut before; output noise over 10 kHz to 2 MHz):

| device | second cut | change | one-block run | third cut |
|---|---|---|---|---|
| gm fold feed xmff | 9.1, 8.8 | outputs at the pair drains; line 1:4 at 40 uA on the l=8 unit | 4.4 (drain outputs alone) | 2.36, 2.41 |
| gm tail xmt | 4.4, 4.2 | twice the density, l=8, as far as 4 MHz tuning allows | 4.3 | 3.36, 3.45 |
| gm fold diode xmfd | 4.9, 4.7 | plain diode, l=4 | 2.5 | 1.61, 1.65 |
| gm output sinks | 3.4 to 3.7 | removed | 0 | 0 |
| gm fold sources | 2.5 to 2.7 | PMOS sources on the pair drains, l=4 | 1.8 to 2.0 | 1.68 to 1.92 |
| regulation amplifier xma | 5.7 | more current or more area | 4.19 at four times the area; 5.11 at 60 uA | 5.47 at 40 uA |
| fold diode xmdf, zc2 copy xm2n | 5.2 each | l=2.5 at the same W/L | 3.33 | 3.30 each |
| f sink xmb and reference xmbr | 4.9 each | 40 uA, denser | 4.36 at 40 uA | 4.12, 4.14 |
| d source xmpf, reference feed xmpn | 3.5, 3.4 | 40 uA | 3.10 | 3.08, 3.02 |
| vbpa filter, four devices | 2.2 each, 4.34 together | three times the resistance | 3.21 together | 3.64 together, at twice the resistance |
| vref diode xmnd | 2.5 | decoupling 6.7 pF | | 2.03 |

The follower's allocation of 8 nA needed its amplifier near 3.5 nA and the f sink, its reference, the d source and its feed near 2.5 nA each. The headroom and the loop set how far each could go.

Headroom, vds less vdsat in mV, from operating points of the ac bench at ss_cold and of the tune bench at 4 MHz tuning at tt (2.91 times the nominal currents), third cut, schematic:

| node, device | tt, 4 MHz tuning | ss_cold, nominal | what bounds it |
|---|---|---|---|
| cfta_bias vbpc sink xmncc | 7.4 | 98 | the scale 4 MHz needs; it falls with every lag that lifts f0 |
| gm tail xmt, line feed xmff | 50 to 52, 49 | 50, 49 | t below ilp (0.56 V, the next stage's f) less the pair's vdsat |
| gm feed cascode xmfm | 49 | 102 | the feed's drain held at the tail's |
| follower f-sink feed cascode xmpnc | 56 | 379 | vbnf rises with the sink's overdrive: at sink w=18 it was 74 mV in triode |
| zc2 copy cascode xm2q | 54 | 334 | zc2 at z2, 1.3 V at 4 MHz tuning |
| fold diode and copies xmdf, xm1n to xm3n | 86 to 91 | 70 to 72 | nd below the fold cascode's floor |
| regulation load xmap | 127 | 55 | rego |
| d source xmpf, feed xmpn | 155, 151 | 85, 84 | d and pn, one cascode under the vbpf diode |
| f sink xmb | 193 | 406 | its feed cascode, above |

The thermal noise of a standing source falls only with its overdrive, and the table leaves none at the gm tails and lines, nor at the f sink once its feed cascode is counted. The regulation amplifier's flicker falls with its area, but its gate is on f, and the loop sets that bound (below).

## Third cut: attempts

Attempts 6 to 8 of dr, after the five of the first and second cuts. Figures from `signoff sim` on the schematic with ac, noise, zin, stab, tune and power; wake and the extracted core where marked.

| attempt | change | noise, dr at tt | what it cost |
|---|---|---|---|
| 6 | gm cells: outputs at the pair drains, line 1:4 at 40 uA, l=8 units; vref decoupling 6.7 pF (section above) | 16.3 nA, 46.3 dB | 4 MHz tuning at 2.91 times the currents, f0 up 1% |
| 7 | follower: fold mirror l=2.5; d source, f sink and references at 40 uA, sink w=26; vbpa filter 2.8 MOhm; C1 and C2 units 46.2 um; on the drawn core the amplifier at 50 uA (below) | 14.55 nA, 47.33 dB (schematic); 14.34 nA, 47.46 dB (extracted) | Q 0.708 to 0.726, the follower's phase at 2 MHz -3.3 degrees against -1.5; 4 MHz tuning margin 7.1 mV (xmncc); power 0.756 mW, 0.775 mW with the amplifier at 50 uA |
| 8 | what-ifs on attempt 7 or its last step, not taken: amplifier at 1.56 times the area; at 50 and 60 uA; sink w=18; vbpa filter at 4.2 MOhm; ideal filters on the f sink's and the d source's gates together | 14.29, 14.32 and 14.26, 14.14, 14.41, and 13.41 nA (48.04 dB) | margin 45.0 degrees at 4 MHz tuning (four times the area on attempt 6 gave 24 degrees); 0.775 and 0.793 mW; the sink's feed cascode 74 mV in triode at 4 MHz tuning; ready 0.6 us before the output settled at 1 MHz tuning; about 20 pF and a wake bypass for each filter |

Even with the two references filtered ideally, at no cost in wake, resistor noise or area, tt reads 48.04 dB and ff_hot sits about 0.4 dB under it. What is left at tt, by device (attempt 7): the regulation amplifier 5.47 nA, the f sink and its reference 4.1 each, the gm tails 3.4 each, the fold diode and zc2 copy 3.3 each, the d source and its feed 3.1 and 3.0, the gm lines 2.4 each, the vbpa filter 3.6 and vref's diode 2.0. Each of these is bounded by a row: the tails, lines and the f path by the headroom of 4 MHz tuning at a 0.56 V f node, the amplifier by the loop's phase margin, every current by the power row (0.8 mW, 0.775 mW now, tuning currents included). Raising the f and ilp level, which would give the tails, lines and f sink more overdrive, changes the follower's regulation and every stage that follows; it is not tried in this cut.

## Third cut: failures met

**The longer fold mirror lifted f0 to 2.133 MHz at tt,** over the row's 2.1. Cause: at l=2.5 the mirror's four gates put the follower's phase at 2 MHz at -3.3 degrees against -1.5. Fix: C1 and C2 units from 45.5 to 46.2 um, f0 2.068 MHz; 4 MHz tuning still at 2.91 times the currents with 7.1 mV in xmncc (schematic, tt).

**At 4.2 MOhm the vbpa filter held the output 0.9% off after a wake at 1 MHz tuning,** and ready rose 0.6 us before the output settled within 1% of its active value (wake_1mhz, schematic, tt; the wake bench now judges against the output before power-down). Cause: a held vbpa error after the bypass decays through R C and moves f meanwhile, and the DC block took 37 uV from it, against 18 uV at 1.4 MOhm. A bypass twice as long gave the same. Fix: 2.8 MOhm, 25 uV and 0.97 us of margin.

**The f sink at w=18 left its feed cascode 74 mV in triode at 4 MHz tuning.** vbnf rises with the sink's overdrive, and xmpnc's drain with it. Fix: w=26, 56 mV.

**The regulation amplifier at four times the area left 24 degrees of loop margin at 4 MHz tuning;** at 1.56 times, 45.0 degrees. Its gate loads f. Kept at 120 um^2.

## Third cut: drawn core results

From `signoff run signoff/saver_biquad.toml` on the redrawn core (extracted, capacitance only), after one more change found there:

**Zin at 85 C and 1.62 V read 52.5 to 54.2 Ohm on the drawn core** with the amplifier at 40 uA (schematic 38 to 40 Ohm). The f path's 40 uA lowered the common gate's gm, and the drawn rego adds capacitance. Fix: the amplifier at 50 uA, 44.8 to 46.5 Ohm, at 18 uW and 2.4 degrees of loop margin.

**The model's cut-off read 3.44% above the transistors** (model_f0, at most 3%). Each model section took its gain from the path's magnitude at f0, but the follower's larger lag barely lowers its magnitude, so the model's low-frequency gains came out high (pass-band gain 0.23 dB off, Q 4.4%). Fix: scripts/model_fit.py keeps each path's gain at 100 kHz and fits the section to its phase at f0 alone: 0.13 to 0.28%, Q 1.7 to 2.0%, gain within 0.01 dB.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| noise (nA), dr (dB) | 14.34, 47.46 | 13.78, 47.86 | 14.96, 47.03 |
| follower / gm1 / gm2 / vref / bias (nA) | 11.18 / 5.43 / 5.11 / 2.88 / 1.81 | 10.78 / 5.19 / 4.91 / 2.90 / 1.71 | 11.66 / 5.66 / 5.31 / 2.84 / 1.89 |
| f0 (MHz), Q | 2.073, 0.734 | 2.014, 0.736 | 2.126, 0.741 |
| THD (dB) | -41.73 | -41.44 | -41.47 |
| Zin, and at 85 C and 1.62 V (Ohm) | 33.9, 45.0 | 45.8, 46.5 | 38.8, 44.8 |
| loop margin (degrees) | 48.4 | 52.8 | 47.0 |
| wake, wake after a long power-down (us) | 1.94, 2.15 | 2.11, 2.25 | 1.75, 2.05 |

At tt: 4 MHz tuning at 2.87 times the currents with 9.3 mV in xmncc and 46.1 degrees; 1 MHz at 0.388 times, ready 0.89 us after the output settles; power 0.775 mW; thd_ss over five mismatch samples -42.3 to -39.5 dB. dr over 200 mismatch samples 47.36 to 47.57 dB (records/mismatch.md).

## Drawn filter

layout/saver_filter.tcl reads the core's GDS and the trunk places that layout/cfta.tcl writes beside it (build/layout/cfta_trunks.txt). Each port of the filter leaves the core on one of its own metal3 lanes, carried left past the trunk column to the cell's left edge: a lane's height is held by one net only, so the extension crosses nothing but metal4 trunks. Three metal4 jumpers in the margin join the core ports that are one net in the filter (f, x1n and x2p as iin; z1 and x2n; z2 and zc2), and every vdd and vss lane runs on to a metal4 rail at the left edge. C1 and C2 are one row of five equal 46.2 um units above the core, dummy, C1, C2, C1, dummy: the two C1 units share C2's centroid, each active unit has a neighbour on both sides, and the dummies have both plates on vss. The plates drop on metal4 to a channel of three metal3 lanes, z2, vss and z1, with vss between the two signal lanes.

**The plates' metal4 put f0 4.2% low.** Magic's extraction gives each 46.2 um unit 0.185 pF between the metal4 over its top plate and its metal3 bottom plate (a unit drawn alone: 0.1846 pF), on top of the MIM model's 4.27 pF; the core's own capacitors carry the same 0.1 fF/um^2 (vref's 58 um unit, 0.36 pF). The top plate lies between the two metals, so on silicon most of this is likely not there; the rows are signed off on this netlist, and the design is held to it. z1 and z2 carry 0.435 and 0.245 pF more than on the extracted core with the schematic's wire loads (60 and 30 fF). f0 fell from 2.073 to 1.985 MHz at tt, Q moved from 0.734 to 0.736. The units stay at 46.2 um: should the plate capacitance be absent on silicon, f0 there is about 2.07 MHz, inside 1.9 to 2.1, where units shrunk to the extraction would give about 2.17 MHz.

**4 MHz tuning then needed 3.13 times the nominal currents, and vbpc's sink left saturation by 4.1 mV** (sat_margin_4mhz, tt; 2.98 times before). vbpc fell to 59 mV, below the sink's 62 mV vdsat; at 2.95 times it sat at 66 mV. Fix: the upper device of the vbpc self-cascode diode, xmpct, from w=1 to w=1.2, which holds vbpc up at high current: 20.0 mV of margin, Q 0.740 at tt (+0.005), the corners' saturation margins unchanged. Tried on the extracted filter at tt and the corners: w=1.3 gave 21.3 mV at Q 0.743; w=1.5 gave 20.4 mV, but Q 0.750 at tt and 0.759 at ss_cold and 38.6 mV of margin at ss_cold against 49; w=2 left 8.3 mV at ss_cold.

**Two clock edges, the last before ready and ready's own, set the wake time.** At tt under the trapezoidal rule ilp rang from point to point (+-0.18% for 30 ns) after a 0.94% point one period before ready; with the settled output 0.41% above its active value (the DC block's offset, wake_start 18 uV through the source's 2 kOhm), that one point left the 1% band: wake 4.21 us, ready 0.06 us after the output settled. Fix: the wake benches integrate with Gear; wake 1.95 us at tt. At ff_hot the kick stayed under Gear, and ready_after_settle read -0.06 ns: the sequencer's clamp output glitched by -4.4 and +3.5 mV for about 0.3 ns at those edges, and ilp swung by +-0.7% for 0.2 ns on an output settled 0.63% high. With every coupling capacitor of clamp taken out of the extracted filter the kick was gone; with only bias_en's and bias_en_b's, or only clamp's 0.35 fF to ilp, it stayed, so it comes through clamp's 1 fF to each gm tail and z node. Moving ilp's pin to a lane farther from clamp's took clamp to ilp from 0.35 to 0.25 fF and changed nothing; that lane is back. Fix: a PMOS capacitor from clamp to vdd in cfta_clamp, w=12 l=10, about 1 pF while clamp is low: the glitch falls to -0.47 and +0.31 mV, ilp stays within 0.58 to 0.66% of its active value, and the wake reads 1.82 us at ff_hot (one run of the wake deck on the extracted filter with the capacitor added to its netlist).

On the drawn filter `make crossings` (records/crossings.md) gives f0 from 1.5998 MHz (ss, 85 C, 1.62 V, cap high) to 2.423 MHz (ss, -20 C, 1.62 V, cap low), a ratio of 1.51: with f0 4.2% lower, the low end now missed too, by 0.2 kHz. Both stood in signoff/pending (Crossings above) until the unequal gm cells (Distortion at the hot end).

## Macro

layout/saver_biquad.tcl places the sequencer's routed layout (build/flow, scripts/flow_seq.sh) at the macro's left edge and the drawn filter on its right, and finds every pin of either block by its label. The analog pins run straight left on metal3 to the macro's edge; clk, pd and ready leave the sequencer's left side. bias_en, bias_en_b and clamp leave the sequencer's bottom and enter the filter between vss lines that join the filter's own shield lanes; where a line must cross another net, a vss plate on the metal between covers the crossing. The sequencer's metal5 straps run on over the whole macro and drop on the filter's rails: they are the macro's vdd and vss pins, reachable from either side. The LVS schematic (spice/saver_macro.spice) takes the sequencer from the flow's final netlist, turned into SPICE by scripts/seq_spice.py --def, which also checks that the DEF places no cell with devices that the netlist lacks.

**Magic's rewrite of the sequencer's GDS failed the kit's DRC deck** (hvtp.1, hvtp.2 and npc.2 between abutting cells), where the flow's own GDS is clean: Magic regenerates the implants from its own layers. Fix: the macro script reads both blocks with `gds readonly true`, so they go out as read.

**The whole-circuit fixture's start state does not reach an extracted sequencer.** build/seq_ready.spice names the flip-flops' internal nodes (a_1108_47# and the like), which the extracted macro renames, so ngspice stops on the .ic lines. The macro's own power-down bench (benches/macro_pd.sp) starts with pd high and needs no start state.

**The routed sequencer drew 27.8 uA in power-down at ss, 85 C, 1.98 V**, against the 1 uA of the power-down row (pd_current of signoff/saver_macro.toml on the extracted macro, `signoff sim signoff/saver_macro.toml pd`): 6.6 uA at ss, 85 C, 1.62 V, 10.6 uA at ss, -20 C, 1.98 V, 0.64 uA at ss_cold, 0.002 and 0.009 uA at tt and ff_hot. The filter alone draws under 1 nA there. Cause: the flow repaired hold with 17 delay cells (dlygate4sd3_1), each with three hvt PMOS of w=0.42 l=0.5, and the kit's ss model gives that device 1.7 uA with its gate at its source at 85 C and 1.98 V (38 nA at ss_cold; a few pA at l=0.15 or at tt and ff). The macro's bench ran only at tt, ss_cold and ff_hot, and the pd bench of saver_biquad simulates the synthesised netlist, which has no hold cells, so slow transistors at the high supply or the hot end never met the routed sequencer. Fix: flow/saver_seq/config.mk keeps every cell with a channel longer than 0.15 um out of the flow (dlygate4sd2 and 4sd3, clkdlybuf4s*, sdfr*, besides the clkinvlp cells already out), so hold is repaired with 29 buf_1; the resizer now buffers the ports with dlymetal6s4s_1. In the kit's SPICE netlist every cell that the routed sequencer now uses has channels of 0.15 um only. The macro's configuration runs pd at three more corners, ss at 85 C and 1.62 V, at 85 C and 1.98 V and at -20 C and 1.98 V, where the old macro fails: the repaired one draws 0.0012 to 0.0105 uA at all six (`signoff sim signoff/saver_macro.toml pd`, extracted macro), with hold slack 0.19 ns, setup slack 46.53 ns and no routing violation.

## Distortion at the hot end

**THD read -39.47 dB at ss, 85 C, 1.62 V and -39.77 dB at 1.98 V**, against the specification's -40 dB, on the thd_ss fixture (extracted filter, resistors and capacitors high with the slow transistors; `signoff sim signoff/saver_biquad.toml thd_ss --corner ss_cold --at temp=85 --at vdd=1.62`). tt, ss_cold and ff_hot read -41.4, -41.1 and -41.2 dB, and the signed-off corners pair slow transistors with cold only, so no bench had run there. The rows thd_ss_hot (signoff/saver_biquad.toml) now hold the slow corner at 85 C at both supply ends.

Distortion budget, from the same fixture on the schematic at ss, 85 C, 1.62 V: the first three harmonics of each branch over the last two periods.

| branch | H1 | H3 | H3 / H1 |
|---|---|---|---|
| ilp | 4.749 uA | 45.5 nA | -40.4 dB |
| gm1 pair device on x1n, into f | 4.99 uA | 44.7 nA | -40.9 dB |
| gm2 pair device on x2p, into f | 0.89 uA | 43.5 nA | -26.2 dB |
| follower common gate (the current into f) | 86 nA | 12.9 nA | -16.5 dB |
| gm1 tail | 0.24 uA | 2.6 nA | |
| v(z1) | 75.2 mV | 1.24 mV | -35.7 dB |

A DC sweep of the input from -5 to +5 uA gives v(z1) the same third harmonic, -35.3 dB at ss, 85 C and -35.6 dB at tt, 27 C: it is gm1's pair curve. gm1 carries the whole output on its 20 uA tail (2 di / I = 0.5); the loop holds x1n linear, so z1 takes the inverse of the pair's curve, C1's current at three times the frequency carries it into gm2's x2n, and gm2's other output x2p returns it into f, where x1n and so ilp must cancel it. HD3 of ilp is then about 3 (f / f0) (1 / Q) times HD3 of v(z1). It is worst where f0 is lowest, slow and hot with capacitors high (1.60 MHz against 1.985 MHz at tt). The tail's headroom is not the cause: a vref 50 to 100 mV higher left THD at -39.97 and -39.75 dB (schematic).

Attempts, each on the cut before:

| attempt | change | THD at ss, 85 C, 1.62 V | what it cost |
|---|---|---|---|
| 1 | vref raised 50 and 100 mV (replica w=4 and w=3; schematic) | -39.97, -39.75 dB | nothing gained |
| 2 | pairs narrower at the same current, W 13 and 9.75 against 19.5, vref raised with them (schematic) | -39.47 and -37.48 dB at f0 1.77 and 1.55 MHz, about 1 dB better at equal f0 for W 13 | 4 MHz tuning needed 18.5 times the currents and lost 5.4 dB of gain |
| 3 | gm1 at 9/8 and gm2 at 3/4 of the common cell at equal densities, C1 = 3 C2 as six and two half units of 28.3 um, vref decoupling 13.4 pF | -42.18 dB (schematic); -41.72 dB and -42.02 at 1.98 V with 10 pF (extracted) | at 13.4 pF the output settled 0.57 us after ready at 1 MHz tuning (schematic); the spread of f0 over the ranges rose from a ratio of 1.5146 to 1.5217, which would widen both crossing misses |
| 4 | attempt 3 with the pairs 10% denser, 39.64 um units with C1 as two whole and two half units, the vref replica at 20 uA and 10 pF | -41.51 dB, -41.82 at 1.98 V (extracted) | kept; below |

The third attempt follows from the budget: only gm1's tail against the signal matters, since gm2 carries under a fifth of the signal below f0. With gm1 = a g, gm2 = b g, C1 = 2 a c and C2 = b c, w0 and Q = sqrt(gm1 C2 / (gm2 C1)) keep their values, and a = 9/8, b = 3/4 gives gm1 / gm2 = 3/2 on finger counts (9 and 6 tail fingers of the vbn finger) and C1 / C2 = 3 on unit counts, at 7.5 uA less supply current than the equal cells. Its plan was reviewed against the requirements at the worst corners before it was drawn. The review found the 13.4 pF vref decoupling too slow for the 1 MHz wake (ready_after_settle_1mhz -0.57 us, schematic), the plan's tuning figures taken on the old decoupling, the resized devices' junction areas not rescaled, and gm2 clipping near f0 at a 7.5 uA input peak against 10 uA before (no row covers it); it found no fault in headroom at 4 MHz tuning, Q over corners, tuning and 30 mismatch seeds, the loop margin, noise or power. The fourth attempt mends the first three; the datasheet gives the last.

Two effects decided the fourth attempt. With gm1 no longer equal to gm2, noise on vref reaches f as (gm1 - gm2) times its voltage; the vref local diode is the largest part, and at 6.7 pF vref gave 3.8 nA against 2.9 nA with equal cells, which took dr 0.06 dB down (schematic). 10 pF restores it, and the replica at 20 uA charges it after a wake fast enough (wake_1mhz, extracted: ready 0.03 us after the output settles at 15 uA, 0.73 us at 20 uA; 0.10 us at 20 uA and 13.4 pF). A clamp holding vref up in power-down, tried in place of the faster charge, pulled z1 down to 0.77 V through gm2's pair into f and the 1 MHz wake took 7.8 us (schematic); not used. The MIM corner moves a 28.3 um unit by a ratio of 1.270 from high to low against 1.263 for the old 46.2 um unit, and a denser pair loses less gm from -20 to 85 C; with 39.64 um units and pairs 10% denser the spread of f0 fell to a ratio of 1.511.

**The first drawing of the split cells failed LVS in gm2's PMOS row.** Its fingers were drawn at w=4.875, whose half width lies off Magic's 0.005 um grid, so the contact stubs missed the device and 48 gates of vbpf came out on a net of their own. Fix: w=4.88, in the schematic too (the cell's ratios stay inside it).

Figures of the kept design against the equal cells, extracted filter, `signoff sim` at the corners:

| figure | equal cells | kept |
|---|---|---|
| THD, thd_ss at ss, 85 C, 1.62 / 1.98 V | -39.47 / -39.77 dB | -41.51 / -41.82 dB |
| THD, thd_ss at ff, 85 C, 1.62 / 1.98 V | | -42.58 / -42.86 dB |
| f0 at tt, ss_cold, ff_hot | 1.985, 1.935, 2.022 MHz | 1.984, 1.927, 2.029 MHz |
| f0 at ss, -20 C, 1.62 V, cap low / ss, 85 C, 1.62 V, cap high | 2.4230 / 1.5998 MHz | 2.4211 / 1.6020 MHz |
| Q at tt, ss_cold, ff_hot | 0.740, 0.745, 0.746 | 0.748, 0.751, 0.756 |
| Q at 1 / 4 MHz tuning, tuning scale | 0.739 / 0.756, 0.409 / 3.13 | 0.749 / 0.764, 0.402 / 3.23 |
| dr at tt, ss_cold, ff_hot | 47.468, 47.849, 47.045 dB | 47.463, 47.847, 47.032 dB |
| smallest saturation margin at tt, ss_cold, ff_hot | 44.3, 49.3, 25.9 mV | 35.0, 39.5, 25.9 mV |
| same at 1 / 4 MHz tuning | 45.8 / 20.0 mV | 40.3 / 13.5 mV |
| pass-band gain at tt | -0.37 dB | -0.47 dB |

gm2 carries the band-pass current, which at f0 is the whole input, and its tail is now 15 uA, so a 5 uA-peak input near f0 distorts more than before: THD at 2 MHz reads -30.1 dB against -33.8 dB with equal cells (the thd_ss fixture run at 2 MHz as a one-off deck, extracted filter, tt). No row covers it; the datasheet gives it.

`make crossings` on the kept design (records/crossings.md, which now runs thd_ss too) gives f0 from 1.602 MHz (ss, 85 C, 1.62 V, cap high) to 2.421 MHz (ss, -20 C, 1.62 V, cap low), so the low end holds and only the cold, cap-low end stands in signoff/pending; THD reads -41.44 to -44.78 dB at the seven crossings, and -41.44 to -42.97 dB with each of them moved to 85 C at either supply end.
