saver-biquad design review
==========================

The plan was reviewed before design work by working concrete cases through it. Each finding
below has its failing case in short, its severity, the fix, the run that covers it and its
status in the first cut. A second review of the plan added S1 and S2. Figures come from
``signoff sim`` on the schematic at tt unless stated; corner runs are those of
``signoff run`` in CI.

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
     - every power-down switch against a rail; clamps hold z1 and z2 at vss
     - wake and pd_current at ss_cold
     - built; wake 4.5 us, 2.4 nA in power-down at tt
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
     - loop ports built; layout not yet
   * - R11
     - a model of DC parameters cannot hold 3%
     - serious
     - one pole per path from the complex gain at f0; bilinear integration
     - model_f0
     - model not yet
   * - R12
     - a 15 uA vref branch slews 10 pF for over 1 us
     - minor
     - clamps to vss; counts from the wake benches
     - wake, wake_1mhz
     - built
   * - R13
     - f0 at the crossings reaches 1.5 and 2.65 MHz
     - minor
     - none in the circuit; later calibration
     - crossing runs
     - not run yet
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
