# Crossings of the specified ranges

Written by scripts/record_table.py from the values of `make crossings (signoff sim records/crossings.toml ac zin stab noise pd --corner ss_cold_caplow,ss_hot_caphigh,ff_hot_caphigh,ff_hot_lowvdd,ff_cold_caphigh,tt_cold,tt_hot)` (netlist: configured, schematic).

| row | unit | ss_cold_caplow | ss_hot_caphigh | ff_hot_caphigh | ff_hot_lowvdd | ff_cold_caphigh | tt_cold | tt_hot | ss_cold_caplow temp=85 vdd=1.62 | ss_hot_caphigh temp=85 vdd=1.62 | ff_hot_caphigh temp=85 vdd=1.62 | ff_hot_lowvdd temp=85 vdd=1.62 | ff_cold_caphigh temp=85 vdd=1.62 | tt_cold temp=85 vdd=1.62 | tt_hot temp=85 vdd=1.62 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| f0 | MHz | 2.548 | 1.666 | 1.676 | 1.878 | 2.042 | 2.269 | 1.872 |  |  |  |  |  |  |  |
| f0_corners | MHz | 2.548 | 1.666 | 1.676 | 1.878 | 2.042 | 2.269 | 1.872 |  |  |  |  |  |  |  |
| q |  | 0.7443 | 0.7434 | 0.7415 | 0.7452 | 0.7217 | 0.729 | 0.7398 |  |  |  |  |  |  |  |
| dr | dB | 47.6 | 47.49 | 47.43 | 47.22 | 47.73 | 47.64 | 47.24 |  |  |  |  |  |  |  |
| dr_stretch | dB | 47.6 | 47.49 | 47.43 | 47.22 | 47.73 | 47.64 | 47.24 |  |  |  |  |  |  |  |
| zin | Ohm | 44.75 | 46.54 | 47.41 | 46.14 | 28.37 | 28.62 | 41.92 |  |  |  |  |  |  |  |
| stability | deg | 49.38 | 52.9 | 53.8 | 51.92 | 47.56 | 47.04 | 50.21 |  |  |  |  |  |  |  |
| pd_current | uA | 0.03541 | 0.0646 | 0.1108 | 0.1044 | 0.1459 | 0.1053 | 0.1378 |  |  |  |  |  |  |  |
| pd_start | uV | 6.715 | 1.92 | 5.474 | 8.404 | 6.264 | 2.766 | 18.97 |  |  |  |  |  |  |  |
| sat_margin | mV | 49.01 | 38.07 | 24.93 | 24.93 | 38.69 | 49.35 | 37.59 |  |  |  |  |  |  |  |
| stability_1mhz | deg | 58.25 | 69.2 | 68.58 | 66.49 | 59.69 | 59.12 | 65.78 |  |  |  |  |  |  |  |
| stability_4mhz | deg | 83.26 | 65.97 | 52.45 | 50.8 | 45.76 | 45.74 | 46.71 |  |  |  |  |  |  |  |
| zin_hot_lowvdd | Ohm |  |  |  |  |  |  |  | 44.41 | 46.54 | 47.41 | 46.14 | 47.41 | 45.03 | 45.03 |
| ilp_offset | uA | 0.07296 | 0.1702 | 0.2079 | 0.2079 | 0.2127 | 0.1495 | 0.2478 |  |  |  |  |  |  |  |
