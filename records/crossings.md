# Crossings of the specified ranges

Written by scripts/record_table.py from the values of `make crossings (signoff sim records/crossings.toml ac zin stab noise pd --corner ss_cold_caplow,ss_hot_caphigh,ff_hot_caphigh,ff_hot_lowvdd,ff_cold_caphigh,tt_cold,tt_hot)` (netlist: configured, schematic).

| row | unit | ss_cold_caplow | ss_hot_caphigh | ff_hot_caphigh | ff_hot_lowvdd | ff_cold_caphigh | tt_cold | tt_hot | ss_cold_caplow temp=85 vdd=1.62 | ss_hot_caphigh temp=85 vdd=1.62 | ff_hot_caphigh temp=85 vdd=1.62 | ff_hot_lowvdd temp=85 vdd=1.62 | ff_cold_caphigh temp=85 vdd=1.62 | tt_cold temp=85 vdd=1.62 | tt_hot temp=85 vdd=1.62 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| f0 | MHz | 2.51 | 1.622 | 1.643 | 1.84 | 2.046 | 2.259 | 1.84 |  |  |  |  |  |  |  |
| f0_corners | MHz | 2.51 | 1.622 | 1.643 | 1.84 | 2.046 | 2.259 | 1.84 |  |  |  |  |  |  |  |
| q |  | 0.7462 | 0.7312 | 0.7315 | 0.7347 | 0.7292 | 0.7355 | 0.7324 |  |  |  |  |  |  |  |
| dr | dB | 43.39 | 43.44 | 43.39 | 43.19 | 43.51 | 43.44 | 43.17 |  |  |  |  |  |  |  |
| dr_stretch | dB | 43.39 | 43.44 | 43.39 | 43.19 | 43.51 | 43.44 | 43.17 |  |  |  |  |  |  |  |
| zin | Ohm | 37.07 | 47.24 | 48.94 | 46.73 | 28.09 | 28.11 | 42.28 |  |  |  |  |  |  |  |
| stability | deg | 50.79 | 55.37 | 56.36 | 54.34 | 49.56 | 49.17 | 52.63 |  |  |  |  |  |  |  |
| pd_current | uA | 0.05335 | 0.07458 | 0.1066 | 0.1003 | 0.1506 | 0.1066 | 0.1354 |  |  |  |  |  |  |  |
| pd_start | uV | 23.38 | 23.74 | 23.24 | 24.37 | 16 | 20.43 | 20.74 |  |  |  |  |  |  |  |
| sat_margin | mV | 57.22 | 52.3 | 21.65 | 21.65 | 31.84 | 45.26 | 37.77 |  |  |  |  |  |  |  |
| stability_1mhz | deg | 61.15 | 72.49 | 72.05 | 69.83 | 62.84 | 62.25 | 69.07 |  |  |  |  |  |  |  |
| stability_4mhz | deg | 79.47 | 64.63 | 53.19 | 51.45 | 46.96 | 46.47 | 48.3 |  |  |  |  |  |  |  |
| zin_hot_lowvdd | Ohm |  |  |  |  |  |  |  | 43.17 | 47.24 | 48.94 | 46.73 | 48.94 | 45.44 | 45.44 |
| ilp_offset | uA | -0.6311 | -0.05449 | 0.02694 | 0.02694 | -0.5295 | -0.5743 | -0.001565 |  |  |  |  |  |  |  |
