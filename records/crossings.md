# Crossings of the specified ranges

Written by scripts/record_table.py from the values of `make crossings (signoff sim records/crossings.toml ac zin stab noise pd thd_ss --corner ss_cold_caplow,ss_hot_caphigh,ff_hot_caphigh,ff_hot_lowvdd,ff_cold_caphigh,tt_cold,tt_hot)` (netlist: configured, schematic).

| row | unit | ss_cold_caplow | ss_hot_caphigh | ff_hot_caphigh | ff_hot_lowvdd | ff_cold_caphigh | tt_cold | tt_hot | ss_cold_caplow temp=85 vdd=1.62 | ss_cold_caplow temp=85 vdd=1.98 | ss_hot_caphigh temp=85 vdd=1.62 | ss_hot_caphigh temp=85 vdd=1.98 | ff_hot_caphigh temp=85 vdd=1.62 | ff_hot_caphigh temp=85 vdd=1.98 | ff_hot_lowvdd temp=85 vdd=1.62 | ff_hot_lowvdd temp=85 vdd=1.98 | ff_cold_caphigh temp=85 vdd=1.62 | ff_cold_caphigh temp=85 vdd=1.98 | tt_cold temp=85 vdd=1.62 | tt_cold temp=85 vdd=1.98 | tt_hot temp=85 vdd=1.62 | tt_hot temp=85 vdd=1.98 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| f0 | MHz | 2.421 | 1.602 | 1.608 | 1.797 | 1.958 | 2.167 | 1.794 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| f0_corners | MHz | 2.421 | 1.602 | 1.608 | 1.797 | 1.958 | 2.167 | 1.794 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| q |  | 0.7616 | 0.7573 | 0.7542 | 0.7587 | 0.7358 | 0.7447 | 0.7542 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| dr | dB | 47.57 | 47.52 | 47.45 | 47.23 | 47.73 | 47.63 | 47.26 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| dr_stretch | dB | 47.57 | 47.52 | 47.45 | 47.23 | 47.73 | 47.63 | 47.26 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| zin | Ohm | 44.6 | 45.57 | 46.09 | 44.86 | 27.84 | 28.2 | 40.97 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| stability | deg | 49.52 | 53.16 | 54.01 | 52.13 | 47.86 | 47.29 | 50.45 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| pd_current | uA | 0.03227 | 0.05861 | 0.1029 | 0.0971 | 0.1452 | 0.1023 | 0.1329 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| thd_ss_hot | dB |  |  |  |  |  |  |  | -42.69 | -42.97 | -41.51 | -41.81 | -41.44 | -41.73 | -42.01 | -42.3 | -41.44 | -41.73 | -42.06 | -42.35 | -42.06 | -42.35 |
| pd_start | uV | 4.607 | 1.195 | 1.36 | 4.396 | 0.2986 | 6.149 | 15.89 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| sat_margin | mV | 39.45 | 28 | 25.17 | 25.17 | 38.91 | 40.51 | 28.33 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| stability_1mhz | deg | 57.32 | 68.13 | 67.54 | 65.46 | 58.85 | 58.22 | 64.74 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| stability_4mhz | deg | 84.68 | 67.97 | 53.8 | 52.15 | 46.24 | 46.67 | 47.28 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| zin_hot_lowvdd | Ohm |  |  |  |  |  |  |  | 43.62 |  | 45.57 |  | 46.09 |  | 44.86 |  | 46.09 |  | 43.96 |  | 43.96 |  |
| ilp_offset | uA | 0.0756 | 0.1723 | 0.2094 | 0.2094 | 0.211 | 0.1502 | 0.2472 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| thd_crossing | dB | -44.78 | -41.51 | -41.44 | -42.01 | -43.89 | -44.34 | -42.22 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
