# Mismatch at tt

Written by scripts/record_table.py from the values of `make mismatch (signoff sim records/mismatch.toml ac noise --corner tt --samples 200)` (netlist: configured).

| row | unit | tt |
|---|---|---|
| f0 | MHz | 2.073 |
| f0_corners | MHz | 2.073 |
| q |  | 0.7336 |
| dr | dB | 47.46 |
| dr_stretch | dB | 47.46 |
| sat_margin | mV | 44.05 |
| ilp_offset | uA | 0.1847 |

| row | unit | samples | least | greatest | mean | sigma |
|---|---|---|---|---|---|---|
| q_mismatch |  | 200 | 0.7103 | 0.7571 | 0.733 | 0.00716 |
| ilp_offset_mismatch | uA | 200 | -1.23 | 1.232 | 0.1722 | 0.396 |
| dr_mismatch | dB | 200 | 47.36 | 47.57 | 47.47 | 0.0421 |
