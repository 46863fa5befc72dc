# Mismatch at tt

Written by scripts/record_table.py from the values of `make mismatch (signoff sim records/mismatch.toml ac noise --corner tt --samples 200)` (netlist: schematic).

| row | unit | tt |
|---|---|---|
| f0 | MHz | 2.055 |
| f0_corners | MHz | 2.055 |
| q |  | 0.7235 |
| dr | dB | 43.27 |
| dr_stretch | dB | 43.27 |
| sat_margin | mV | 49.54 |
| ilp_offset | uA | -0.2917 |

| row | unit | samples | least | greatest | mean | sigma |
|---|---|---|---|---|---|---|
| q_mismatch |  | 200 | 0.7001 | 0.7402 | 0.7212 | 0.00812 |
| ilp_offset_mismatch | uA | 200 | -1.932 | 1.214 | -0.2201 | 0.602 |
| dr_mismatch | dB | 200 | 43.1 | 43.47 | 43.28 | 0.0692 |
