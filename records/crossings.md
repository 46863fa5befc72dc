# Crossings of the specified ranges

Written by scripts/record_table.py from the values of `make crossings (signoff sim records/crossings.toml ac zin stab noise pd --corner ss_cold_caplow,ss_hot_caphigh,ff_hot_caphigh,ff_hot_lowvdd,ff_cold_caphigh,tt_cold,tt_hot)` (netlist: configured, schematic).

| row | unit | ss_cold_caplow | ss_hot_caphigh | ff_hot_caphigh | ff_hot_lowvdd | ff_cold_caphigh | tt_cold | tt_hot | ss_cold_caplow temp=85 vdd=1.62 | ss_hot_caphigh temp=85 vdd=1.62 | ff_hot_caphigh temp=85 vdd=1.62 | ff_hot_lowvdd temp=85 vdd=1.62 | ff_cold_caphigh temp=85 vdd=1.62 | tt_cold temp=85 vdd=1.62 | tt_hot temp=85 vdd=1.62 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| f0 | MHz | 2.423 | 1.6 | 1.61 | 1.795 | 1.967 | 2.173 | 1.791 |  |  |  |  |  |  |  |
| f0_corners | MHz | 2.423 | 1.6 | 1.61 | 1.795 | 1.967 | 2.173 | 1.791 |  |  |  |  |  |  |  |
| q |  | 0.753 | 0.7491 | 0.7469 | 0.7511 | 0.7285 | 0.7369 | 0.7452 |  |  |  |  |  |  |  |
| dr | dB | 47.57 | 47.53 | 47.46 | 47.24 | 47.73 | 47.63 | 47.27 |  |  |  |  |  |  |  |
| dr_stretch | dB | 47.57 | 47.53 | 47.46 | 47.24 | 47.73 | 47.63 | 47.27 |  |  |  |  |  |  |  |
| zin | Ohm | 44.18 | 45.23 | 45.78 | 44.52 | 27.73 | 28.02 | 40.64 |  |  |  |  |  |  |  |
| stability | deg | 49.49 | 53.1 | 53.96 | 52.08 | 47.81 | 47.24 | 50.4 |  |  |  |  |  |  |  |
| pd_current | uA | 0.03549 | 0.06486 | 0.1126 | 0.1064 | 0.1514 | 0.1085 | 0.1422 |  |  |  |  |  |  |  |
| pd_start | uV | 6.741 | 2.011 | 5.403 | 8.286 | 5.398 | 2.723 | 18.81 |  |  |  |  |  |  |  |
| sat_margin | mV | 49.33 | 38.39 | 25.17 | 25.17 | 38.91 | 49.64 | 37.88 |  |  |  |  |  |  |  |
| stability_1mhz | deg | 57.29 | 68.08 | 67.49 | 65.41 | 58.8 | 58.17 | 64.69 |  |  |  |  |  |  |  |
| stability_4mhz | deg | 84.71 | 67.96 | 53.75 | 52.11 | 46.18 | 46.62 | 47.24 |  |  |  |  |  |  |  |
| zin_hot_lowvdd | Ohm |  |  |  |  |  |  |  | 43.16 | 45.23 | 45.78 | 44.52 | 45.78 | 43.59 | 43.59 |
| ilp_offset | uA | 0.06793 | 0.166 | 0.2044 | 0.2044 | 0.209 | 0.1454 | 0.2441 |  |  |  |  |  |  |  |
