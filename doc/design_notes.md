# saver-biquad design notes

Each entry is a failure met while bringing up the first cut at typical, with its cause and fix.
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

DR is 38.8 dB against the 48 dB row, with 41 nA rms of output noise. The spectrum is flicker-dominated up to 1 MHz (160 pA/rtHz at 10 kHz, 33 pA/rtHz at 1 MHz before the last attempt). Three attempts are recorded:

| attempt | change | noise | DR |
|---|---|---|---|
| 1 | first cut, all sources from half-unit bias diodes | 76 nA | 33.4 dB |
| 2 | the f sink takes its gate from its own 40 uA diode, so the bias chain reaches f at 3x rather than 24x | 55 nA | 36.2 dB |
| 3 | NMOS sources and bias diodes at l=4, signal mirrors at w=1 l=1 | 41 nA | 38.8 dB |

The largest contributors at 1 MHz are now the f sink's own diode and copy (13.5 and 7.2 pA/rtHz), the f sink (7.8), the regulation amplifier (7.2) and the ibias2 and vbn diodes (6 to 6.5). The 120 uA that zin needs at f flows through two current sources whose noise reaches the output one to one, so the row needs a quieter way to carry that current, not only larger devices.

## Benches

**.nodeset lost its registers.** The whole-circuit operating point failed direct Newton iteration, and ngspice's gmin stepping drops .nodeset values, so the sequencer came up in its reset state. Fix: the whole-circuit benches are transient and hold the five sequencer registers by .ic (written by scripts/seq_ready.py from the synthesised netlist), which survives gmin stepping; each then checks the ready state at t = 0. The small-signal benches drive the filter without its sequencer (saver_filter with bias_en, bias_en_b and clamp from bench levels).

**The transistor-level counter ran past its clamp count.** At reltol 1e-3 and a 2 ns or 5 ns step, clamp never fell (or fell 16 clocks late) because a flip-flop mis-latched. Fix: reltol 1e-4 in the whole-circuit fixture. At 0.1 ns or at reltol 1e-4 the sequence lands on its clock edges.

**V(f) against the DC block at release.** With 2 uA of DC input, f floats in power-down and the input flows through the 2 kOhm, so V(f) sits 4 mV above the DC block at the moment of release. That step vanishes as soon as the follower takes the current back. The benches now print V(f) minus the DC block's voltage once the filter is awake (wake, thd) or at release with no input (pd); what remains is the charge the DC block took during power-down.

**Tuning search lost its state.** Vectors made in one ngspice plot are gone after the next analysis opens a new one. Fix: the tune bench keeps its search state in control variables.

## Wake

**Wake 5.3 us after the sources grew.** vbp2 carries the follower's wide sources and slewed for 2.5 us from its 5 uA diode. Fix: the vbp2 diode runs at 20 uA and vbp1 at 10 uA. Wake 4.5 us.

**READY before the output settled at 1 MHz tuning.** With the tuning currents at 0.372 of nominal the output settles about 8 us after release, while ready rose 4.9 us after release. Fix: N_SETTLE = 112 (from 44), taken from the wake_1mhz bench; the row ready_after_settle_1mhz now guards it.
