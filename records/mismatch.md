# Mismatch at tt

Written by scripts/record_table.py from the values of `make mismatch (signoff sim records/mismatch.toml ac noise --corner tt --samples 200)` (netlist: configured).

| row | unit | tt |
|---|---|---|
| f0 | MHz | 1.984 |
| f0_corners | MHz | 1.984 |
| q |  | 0.7484 |
| dr | dB | 47.46 |
| dr_stretch | dB | 47.46 |
| sat_margin | mV | 34.96 |
| ilp_offset | uA | 0.185 |

| row | unit | samples | least | greatest | mean | sigma |
|---|---|---|---|---|---|---|
| q_mismatch |  | 200 | 0.724 | 0.7682 | 0.748 | 0.00798 |
| ilp_offset_mismatch | uA | 200 | -0.8886 | 1.081 | 0.1829 | 0.382 |
| dr_mismatch | dB | 200 | 47.32 | 47.58 | 47.46 | 0.0438 |
