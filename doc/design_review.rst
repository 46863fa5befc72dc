saver-biquad design review
==========================

The plan was reviewed before design work by working concrete cases through it. Each finding
below has its failing case in short, its severity, the fix, the run that covers it and its
status. A second review of the plan added S1 and S2. V1 to V7 come from a review of the first
cut (its CI run and a per-device .noise at tt), and P1 to P5 from a review of the plan for the
second cut (doc/design_notes.md), which worked cases at the corners on single devices and small
circuits. W1 to W9 come from a review of the second cut's CI run and its per-device noise
(the numbering has no W7), and T1 to T5 from a review of the third cut's plan that read only
the requirements and the plan. U1 to U9 are the failures that the drawn filter and the macro met in
their own runs (doc/design_notes.md, Drawn filter, Macro and Distortion at the hot end). The
statuses of U1 to U4 and U7 to U9 give the figures of the last ``signoff run`` on the extracted
filter; the other statuses were written when their findings closed and carry the figures of that
time.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - PMOS diodes in signal stacks take 1.45 V at ss_cold; pairs go into triode
     - serious
     - PMOS only as cascoded sources; NMOS signal diodes; folded pairs and follower
     - ac ``sat_margin_mv``; q and f0_corners at ss_cold
     - built; 77 mV margin at tt
   * - R2
     - pair common mode at vref 0.9 V leaves the tail 20 mV
     - serious
     - vref from a replica of the pair, near 1.15 V; tail near 0.39 V
     - ac ``sat_margin_mv``; q at ss_cold
     - built
   * - R3
     - no switch passes mid-rail at ss_cold, so a clamp to vref leaks
     - serious
     - every power-down switch against a rail; the clamps are NMOS followers from vdd (second cut, V4)
     - wake and pd_current at ss_cold
     - built; wake 1.33 us and 6 nA in power-down at ss_cold
   * - R4
     - f at 0.8 V needs a common-gate gate of 1.59 V at ss_cold
     - serious
     - f near 0.55 V; gate near 1.3 V
     - zin, stability, q at ss_cold
     - built; f 0.65 V, gate 1.41 V at tt; zin 48 Ohm at tt
   * - R5
     - pairs at gm/Id 7.5 run out of headroom at 4 MHz tuning
     - serious
     - pairs in moderate inversion; headroom checked at 4 MHz
     - tune ``sat_margin_4mhz_mv``; q_4mhz; tune_gain_4mhz
     - open: -433 mV margin and -5.9 dB gain at 4 MHz; pending
   * - R6
     - regulation amplifier flicker through the source limits DR
     - serious
     - large amplifier gate
     - dr with the noise contributors in the bench log
     - open: the gate went back to 40 um^2 for zin; DR 38.8 dB; pending
   * - R7
     - long mirrors in the loop add phase and raise Q
     - serious
     - signal mirrors short, poles above 100 MHz; long devices only outside the loop
     - q, q_1mhz, q_4mhz
     - built; Q 0.768 at tt, q_1mhz 0.781 just over; pending
   * - R8
     - whole-circuit benches start with the sequencer anywhere
     - serious
     - benches start in the ready state and check it; V(f) against the DC block at most 40 uV
     - readycheck in wake, thd, pd, power; rows wake_start, thd_start, pd_start
     - built; the registers are held by .ic, since .nodeset is lost under gmin stepping
   * - R9
     - clock activity in power-down through a gating latch
     - serious
     - static gate at the clk pin, held off by pd, ahead of every cell
     - pd_current with the clock running; synthesis check in scripts/synth_seq.tcl
     - built; flow netlist not yet
   * - R10
     - no DRC or LVS in kind models; extracted core cannot be broken for stab
     - serious
     - cfta gets its own analog configuration; loop ports rego and regi
     - stab on the loop ports; layout fault
     - built; signoff/cfta.toml passes on the drawn core, its layout fault caught by lvs
   * - R11
     - a model of DC parameters cannot hold 3%
     - serious
     - one pole per path from the complex gain at f0; bilinear integration
     - model_f0
     - built; model_f0 0.37 % at tt, 0.43 at ss_cold, 0.39 at ff_hot (signoff sim, extracted core); fault c1_c2_exchanged 28 %
   * - R12
     - a 15 uA vref branch slews 10 pF for over 1 us
     - minor
     - clamps near the operating point; counts from the wake benches
     - wake, wake_1mhz
     - built; the clamps open 1 us after bias_en rises
   * - R13
     - f0 at the crossings reaches 1.5 and 2.65 MHz
     - minor
     - none in the circuit; the tuning currents set f0
     - ``make crossings`` (records/crossings.md, extracted core)
     - run; f0 2.51 MHz at ss, -20 C, 1.62 V, cap low, and 1.62 MHz at ss, 85 C, 1.62 V, cap high; four attempts in doc/design_notes.md (Crossings); listed in signoff/pending
   * - R14
     - CI time understated
     - minor
     - budget about 75 CPU-minutes
     - CI run time
     - recorded per run
   * - S1
     - with f0 tuned to 1 MHz, ready rises 3 us before the output settles
     - serious
     - N_SETTLE from the slowest allowed case (1 MHz at tt): 112 clocks
     - wake_1mhz, row ready_after_settle_1mhz
     - fixed
   * - S2
     - with pd low while vdd rises, the registers start anywhere
     - serious
     - pd must be high while vdd rises (README, Pins); a sequencer test starts from unknown registers under pd
     - seq bench, power-up case
     - fixed
   * - V1
     - DR 38.8 dB against 48; 41 nA rms at tt, flicker of the 120 uA f sink, its 1:3 diode, the regulation amplifier and the w=1 l=1 signal mirrors
     - serious
     - noise budget by block in the noise bench; second cut: 50 uA at f with Zin from loop gain, line noise cancelled in the fold, gm outputs straight from the fold
     - dr at every corner; noise budget lines in the noise bench log
     - open: 23 nA, DR 42.9 to 43.6 dB at the corners (extracted core); pending with five attempts
   * - V2
     - Q 0.768 at tt and 0.782 at ss_cold from excess phase
     - serious
     - phase benches (follower_phase, gm_phase, znode); gm mirror poles removed
     - q, q_mismatch, q_1mhz, q_4mhz, core_q
     - fixed: q 0.734 to 0.739 at the corners and 0.720 to 0.749 over mismatch, q_1mhz 0.751, q_4mhz 0.727, core_q 0.734 to 0.739 (extracted core)
   * - V3
     - regulation amplifier load out of saturation at ss_cold (-32 mV); Zin 69 Ohm there
     - serious
     - common-gate device at l=0.15, amplifier at 40 uA on eight load units; margin rows of the project's own
     - zin and zin_hot_lowvdd; sat_margin at every corner; sat_margin_1mhz and sat_margin_4mhz at tt
     - fixed: Zin 34 to 40 Ohm at the corners and 47 Ohm at 85 C and 1.62 V (zin_hot_lowvdd); margins 22 to 57 mV, 2 mV at 4 MHz tuning (thin; extracted core)
   * - V4
     - READY at 9.15 us while the output settles by 4.9 us
     - serious
     - clamps hold z1 and z2 near their operating point; N_BIAS 16, N_SETTLE 42
     - ready_time (wake.t_ready_us), ready_after_settle, ready_after_settle_1mhz
     - fixed: ready 4.27 us after pd falls, 2.2 us after the output settles at every corner (extracted core)
   * - V5
     - 0.44 uA on ilp with no input
     - minor
     - output balance by unit counts; offset printed as a figure with no limit
     - ilp_offset at every corner, ilp_offset_mismatch over 20 samples
     - -0.29 uA at tt, -0.63 at ss_cold, +0.05 at ff_hot; cause in doc/design_notes.md (Output offset), not yet removed
   * - V6
     - 0.74 mW, nearly twice the 220 uA budget
     - minor
     - follower current from 120 to 50 uA at f
     - power
     - 0.789 mW at tt (thin)
   * - V7
     - thin margins: wake 4.86 us at ss_cold, THD -41.5 dB at ff_hot
     - minor
     - none beyond V4
     - wake, thd
     - wake 2.02 to 2.09 us; THD -40.0 dB at ss_cold (thin), -41.5 at tt
   * - P1
     - the plan's noise budget counts flicker only and integrates it low (the kit's exponent gives 289 X, not 230 X); with the white floors the planned sizes give 46.7 dB at tt
     - serious
     - budget from the kit's .noise per device (the noise bench's budget lines), not from hand estimates
     - dr; noise budget lines
     - budget measured per block; DR still short, pending
   * - P2
     - the follower's fold diode at 0.4 V overdrive leaves no room for the d-node stack at ss_cold, and at 4 MHz tuning the stack is 0.55 V short
     - serious
     - fold diode and copies at w=1 l=1.25; d source twice as wide; the stack checked at 3.9 times the currents
     - sat_margin at every corner; sat_margin_4mhz
     - fixed: margins met at nominal tuning and at 4 MHz (2 mV, thin)
   * - P3
     - an RC on the tail gates cannot filter in band and still settle within the wake
     - serious
     - no RC on the tails; the tail line's noise is to cancel at the outputs by deriving every current of a gm cell from its own line
     - wake; dr
     - fixed: RC dropped; line noise cancels, cfta_bias gives 3.3 nA
   * - P4
     - a clamp that follows vdd settles wherever leakage lets it, 0.5 to 0.9 V above vref with a 1/0.15 device
     - serious
     - clamp at w=0.42 l=4: 1.26 V at ss_cold to 1.41 V at ff_hot after a long power-down, at most 0.28 V above the operating point; N_SETTLE keeps 0.5 us after the 1 MHz wake from that level
     - wake, wake_1mhz, ready_after_settle_1mhz
     - fixed for the bench's 5 us power-down; the long power-down case was checked once outside the benches and has no row
   * - P5
     - the Zin rule sized at tt gives 72 Ohm at ff_hot, where gm_cg falls to 0.70 of its tt value
     - minor
     - amplifier at 40 uA
     - zin and stab at every corner and both tuning ends
     - fixed: Zin 38 Ohm at ff_hot and 44 Ohm at ff, 85 C, 1.62 V (extracted core)
   * - W1
     - dr 43.3 dB at tt on the second cut (23.4 nA); each gm cell's fold line, tail and fold diode reach ilp twice, and the follower's standing sources run near weak inversion
     - serious
     - gm outputs at the pair drains with one PMOS source each, line 1:4 at 40 uA on l=8 units; follower fold mirror at l=2.5, source path at 40 uA, vbpa filter 2.8 MOhm (doc/design_notes.md, Third cut)
     - noise at every corner; budget lines by block and device
     - open: dr 47.5 dB at tt, 47.9 at ss_cold, 47.0 at ff_hot (14.3 nA at tt against 23.4); pending with eight attempts
   * - W2
     - THD -40.006 dB at ss_cold with no margin; ilp offset up to 46% of the peak under mismatch; THD never run under mismatch
     - serious
     - thd_margin row at -41 dB at every corner; thd_ss on the small-signal fixture at 5 mismatch samples; the feed cascode at the pair's density removes the offset's systematic part
     - thd, thd_ss, ac ilp_offset and ilp_offset_mismatch
     - met: thd_margin -41.7, -41.4, -41.5 dB; thd_ss over 5 mismatch samples -42.3 to -39.5 dB (one sample beyond -40, no row); ilp offset 0.07 to 0.32 uA at the corners, -0.27 to 1.11 uA over 20 samples
   * - W3
     - power 0.789 mW at tt, 1.4% under the row, about twice the specification's 220 uA
     - minor
     - no output sinks or fold cascodes in the gm cells; follower source path at 40 uA
     - power
     - met: 0.775 mW at tt (3% margin), about 430 uA with the tuning currents; the specification's 220 uA budget is not met
   * - W4
     - no row for the wake after a long power-down, where z1 and z2 creep to 1.26 to 1.41 V
     - serious
     - wake_long starts from the operating point in power-down and judges settling against a reference filter held active at the same input; rows ready_after_settle_long (every corner) and wake_long
     - wake_long
     - met: z1 and z2 start at 1.07 to 1.52 V; ready 2.02 to 2.22 us after the output settles; wake 2.05 to 2.25 us
   * - W5
     - records/mismatch.md made on the schematic before the core was drawn
     - minor
     - make mismatch (200 samples) and make crossings rerun on the drawn third cut
     - records/mismatch.md, records/crossings.md
     - done: 200 samples, dr 47.36 to 47.57 dB, Q 0.710 to 0.757; crossings every row but dr and f0 at ss_cold with cap low (2.55 MHz, pending)
   * - W6
     - ilp steps to +15 uA as pd rises (wake record, tt)
     - minor
     - cause: each gm cell's tail stops at once while its PMOS sources run on until their floating line charges; a pull-up on the line cut the step but took 0.3 us of wake_1mhz's margin, so the step is given in the datasheet
     - wake record at tt
     - open in the datasheet: peak 8.5 uA 17 ns after pd rises against 2.1 uA active, 1.1 uA after 100 ns, under 0.1 uA after 0.65 us (wake, tt)
   * - W8
     - 4 MHz tuning: saturation margin 2.1 mV, loop margin 47.2 degrees
     - minor
     - tail capacitor through 25 kOhm and the feed cascode at the pair's density: 4 MHz at 2.91 times the currents
     - tune, stab at 4 MHz tuning
     - met, thin: 9.3 mV in xmncc and 46.1 degrees at 4 MHz tuning (2.87 times the currents)
   * - W9
     - measure.py settle took the settled value from the end of the record, so a decay slower than the record read as settled
     - serious
     - settle judged against the active operating point: the output before power-down (--active-until) or a reference filter (--active); the end of the record must lie within the band around it
     - tests/test_measure.py; wake, wake_1mhz, wake_long
     - done: tests pass; it caught the 4.2 MOhm vbpa filter (doc/design_notes.md, Third cut: failures met)
   * - T1
     - dr at ff_hot about 47.1 dB on attempt 7; the plan's allocation added to 11.8 nA, not 12.4, and left out the pass-band gain; headroom is bounded by the project's own 0.56 V f level, not by a row
     - serious
     - allocation and dr arithmetic corrected in the notes; dr run at the three corners; raising the f level is named as the next lever, not tried
     - noise at every corner
     - open: 47.0 dB at ff_hot; analysis in doc/design_notes.md (Third cut: attempts)
   * - T2
     - xmncc keeps 6 to 7 mV at 4 MHz tuning; 2 to 3% of f0 lost to extraction would put it in triode
     - serious
     - checked on the extracted core; not resized
     - tune, sat_margin_4mhz
     - met, thin: 9.3 mV at tt on the extracted core
   * - T3
     - power margin 3% and 431 uA against the specification's 220 uA; whether the row counts the tuning currents
     - minor
     - the power row counts them (i(vdd) plus the tuning sources); the f path at 40 uA
     - power
     - met: 0.775 mW (3% margin) with the amplifier at 50 uA for Zin at 85 C; 220 uA not met
   * - T4
     - the wake budget leaves out the vbpa filter: a slower filter settles in series with the wake
     - serious
     - wake_1mhz found it at 4.2 MOhm (ready 0.6 us early); filter at 2.8 MOhm; wake benches at every corner
     - wake, wake_1mhz, wake_long
     - met: ready after settle 2.16 to 2.52 us, 0.89 us at 1 MHz tuning, 2.02 to 2.22 us after a long power-down
   * - T5
     - loop stability of the adopted follower not shown at the corners or tuning ends
     - minor
     - stab at the three corners and at 1 and 4 MHz tuning on the extracted core
     - stab
     - met: 47.0 to 52.8 degrees at the corners, 62.0 and 46.1 at 1 and 4 MHz tuning (thin at 4 MHz)
   * - U1
     - the metal4 over each MIM unit's top plate extracts 0.185 pF to its bottom plate, on top of the model's 4.27 pF; z1 and z2 carry 0.435 and 0.245 pF more than the schematic's loads, and f0 falls 4.2%
     - minor
     - units kept at 46.2 um, so that f0 stays inside 1.9 to 2.1 MHz whether the plate capacitance is on silicon or not
     - ac, filter_ac, model
     - met: f0 1.984 MHz at tt, 1.927 to 2.029 over the corners (units now 39.64 um, U9)
   * - U2
     - 4 MHz tuning needs 3.13 times the nominal currents on the drawn filter; vbpc falls to 59 mV and its sink xmncc leaves saturation by 4.1 mV
     - serious
     - the vbpc self-cascode's upper device xmpct from w=1 to w=1.2
     - tune, sat_margin_4mhz; ac at the corners
     - met: 13.5 mV at 4 MHz tuning (3.23 times the currents since U9), Q 0.748 at tt
   * - U3
     - under the trapezoidal rule ilp rings from point to point after a clock edge, and one point sets the wake time (4.21 us at tt)
     - minor
     - the wake benches integrate with Gear
     - wake, wake_1mhz, wake_long
     - met: wake 2.05 us at tt, ready 2.22 us after the output settles
   * - U4
     - the sequencer's clamp output glitches by 4 mV for 0.3 ns at clock edges and, through 1 fF to each gm tail and z node, puts 0.7% spikes on ilp; ready_after_settle -0.06 ns at ff_hot
     - serious
     - a 1 pF PMOS capacitor from clamp to vdd in cfta_clamp
     - wake, ready_after_settle at every corner
     - met: ready 2.05 to 2.47 us after the output settles, wake 1.80 us at ff_hot
   * - U5
     - Magic's rewrite of the sequencer's GDS regenerates implants that fail the kit's deck between abutting cells (hvtp.1, hvtp.2, npc.2)
     - minor
     - both blocks read with ``gds readonly true`` in the macro script
     - saver_macro drc
     - met: no violation
   * - U6
     - the fixture's .ic lines name flip-flop nodes that an extracted sequencer renames, so a deck on the extracted macro stops
     - minor
     - the macro's power-down bench starts with pd high and needs no start state
     - saver_macro pd_current
     - met
   * - U7
     - the routed sequencer's 17 hold delay cells (hvt PMOS, l=0.5) draw 27.8 uA in power-down at ss, 85 C, 1.98 V; pd ran only at tt, ss_cold and ff_hot
     - serious
     - no cell longer than 0.15 um in the flow; hold repaired with buf_1
     - saver_macro pd_current, three more ss corners
     - met: 0.0012 to 0.0104 uA at six corners
   * - U8
     - with f0 4.2% lower the crossings' low end misses too: 1.5998 MHz at ss, 85 C, 1.62 V, cap high
     - serious
     - U9's unequal gm cells narrowed the spread between the ends from a ratio of 1.515 to 1.511
     - make crossings
     - low end met, 1.602 MHz; high end open, 2.421 MHz against 2.4 (records/crossings.md)
   * - U9
     - THD -39.5 dB at ss, 85 C: gm1's 20 uA tail carries the 5 uA peak, and z1's third harmonic returns through C1 and gm2
     - serious
     - gm1 at 9/8 and gm2 at 3/4 of the old cell, C1 = 3 C2, denser pairs, vref 10 pF
     - thd_ss_hot
     - met: -41.5 dB
