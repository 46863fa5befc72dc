# saver-biquad

saver-biquad is a hard macro for the baseband of a low-power receiver on SKY130. It takes the down-converted current of a passive mixer, low-passes it with a second-order current-mode Butterworth response at 2 MHz, and hands a current to the next stage. It is one modified current follower transconductance amplifier (CFTA) with two grounded MIM capacitors, a power-down that cuts every branch, and a wake-up sequencer that brings it back in a bounded time. It runs from one supply of 1.62 to 1.98 V over -20 to 85 C and uses nfet_01v8, pfet_01v8 and cap_mim_m3_1 only.

```
                 ibias1 ibias2          clk  pd
                    |      |             |   |
              +-----v------v-----+   +---v---v----+
              |    cfta_bias     |<--| saver_seq  |--> ready
              +--+-----+------+--+   +------------+
                 |     |      |        bias_en, clamp
   iin    +------v---+ |  +---v----+
 -------->| follower |-|->|  gm2   |--+--> z1 --[C1 = 2 units]-- vss
     f    | zc1 zc2  | |  +--^-----+  |
          | zc3      | |     |z2      |
          +-+--+--+--+ |     +--[C2 = 1 unit]-- vss
            |  |  |    |  +--------+  |
      ihp <-+  |  +->ical |  gm1   |<-+ z1
               +--> z2    +---+----+
   feedback into f:  -gm1 (z1), +gm2 (z2)   +--> ilp
```

The follower holds f near 0.65 V and copies the current into f to its three cascoded outputs. gm1 and gm2 are the same folded NMOS-pair cell at equal tuning currents, and C1 is two instances of the C2 unit, so Q = sqrt(gm1 C2 / (gm2 C1)) = 0.707 rests on a unit count and two matched transconductors, and f0 = gm / (2 pi sqrt(2) C2) tunes with the two currents scaled together.

## Results

Schematic simulations at tt (1.8 V, 27 C) with nominal tuning currents of 10 uA, from `signoff sim signoff/saver_biquad.toml BENCH --corner tt` on this tree. Every figure is from the schematic (no layout exists yet). The other corners and mismatch are run by `signoff run` in CI, and every row not met stands in signoff/pending with its figure.

| row | limit | tt | bench |
|---|---|---|---|
| LP cut-off f0 | 1.90 to 2.10 MHz | 1.98 MHz | ac |
| Q | 0.64 to 0.78 | 0.768 | ac |
| Q, f0 tuned to 1 MHz | 0.64 to 0.78 | 0.781 (missed) | tune |
| Q, f0 tuned to 4 MHz | 0.64 to 0.78 | 0.652, with -5.9 dB gain (out of headroom) | tune |
| THD, 5 uA peak at 200 kHz | at most -40 dB | -42.0 dB | thd |
| dynamic range, 10 kHz to 2 MHz | at least 48 dB | 38.8 dB (missed) | noise |
| input impedance, 10 kHz to 4 MHz | at most 50 Ohm | 48 Ohm | zin |
| follower loop phase margin | at least 45 deg | 55 deg | stab |
| wake, 2 uA DC input | at most 5 us | 4.5 us | wake |
| power-down supply current | at most 1 uA | 0.002 uA | pd |
| active power, tuning currents included | at most 0.8 mW | 0.74 mW | power |
| sequencer benches (Icarus) | 0 failures | 0 | seq |

The model, the OpenROAD flow of the sequencer and the layout of the core are not built yet.

## Build, sign-off and tests

On a fresh machine of the project's kind (ngspice, Yosys, Icarus Verilog, signoff and the sky130A kit in `$PDK_ROOT`):

```
python3 -m pip install -r requirements.txt && make signoff
make test
```

`make signoff` builds the sequencer's netlists and the bench includes from source and runs `signoff run signoff/saver_biquad.toml` whole. `make test` runs the tests of the bench measurements (pytest) and the sequencer bench's own failure check. `bash .ci/run` does all of this as CI does.

signoff is a tool this project needs: it runs the benches at every corner and holds each figure to the specification. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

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
| ready | out | 1 once the filter has settled after a wake |

pd must be high while vdd rises and until vdd is in range, because pd is the sequencer's only reset. After pd falls, bias_en rises on the third clock edge, the clamps open 32 clocks later and ready rises 112 clocks after that (N_BIAS and N_SETTLE in rtl/saver_seq.sv), which covers the slowest wake met so far, f0 tuned to 1 MHz.

## Files

| path | contents |
|---|---|
| spice/ | cfta_bias, cfta_follower, cfta_gm, cfta_clamp, cfta (the core), saver_filter (core and capacitors), saver_biquad (top) |
| rtl/saver_seq.sv | wake-up sequencer |
| scripts/ | sequencer synthesis and its SPICE writer, bench include writers, the bench measurements |
| benches/ | ngspice decks, their fixtures and the sequencer's Icarus bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | measurement tests, their cases and the planted faults |
| doc/ | design notes and the design review table |

The reference for the circuit is S.V. Singh, R.S. Tomar and D.S. Chauhan, "Single CFTA Based Current-Mode Universal Biquad Filter" (2016), sections 2 and 3.
