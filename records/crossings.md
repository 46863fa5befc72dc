# Crossings of the specified ranges

Written by scripts/record_table.py from the values of `make crossings (signoff sim records/crossings.toml ac zin stab noise pd --corner ss_cold_caplow,ff_hot_lowvdd,ff_cold_caphigh,tt_cold,tt_hot)` (netlist: schematic).

| row | unit | ss_cold_caplow | ff_hot_lowvdd | ff_cold_caphigh | tt_cold | tt_hot |
|---|---|---|---|---|---|---|
| f0 | MHz | 2.514 | 1.838 | 2.044 | 2.26 | 1.84 |
| f0_corners | MHz | 2.514 | 1.838 | 2.044 | 2.26 | 1.84 |
| q |  | 0.7341 | 0.7244 | 0.7208 | 0.7256 | 0.7215 |
| dr | dB | 43.35 | 43.16 | 43.49 | 43.41 | 43.15 |
| dr_stretch | dB | 43.35 | 43.16 | 43.49 | 43.41 | 43.15 |
| zin | Ohm | 32.71 | 38.74 | 24.18 | 23.63 | 34.83 |
| stability | deg | 59.86 | 66.42 | 61.32 | 60.31 | 63.39 |
| pd_current | uA | 0.04941 | 0.09473 | 0.1441 | 0.1021 | 0.1293 |
| pd_start | uV | 21.31 | 20.95 | 13.63 | 17.88 | 17.54 |
| sat_margin | mV | 59.06 | 25.99 | 38.3 | 53.3 | 44.15 |
| stability_1mhz | deg | 69.04 | 80 | 72.79 | 71.37 | 78.75 |
| stability_4mhz | deg | 87.43 | 62.17 | 55.3 | 55.32 | 56.04 |
| ilp_offset | uA | -0.5832 | -0.0129 | -0.5787 | -0.5739 | -0.0007742 |
