# Model output noise spectrum

Made by `make model-spectrum`, with the model's parameters from the model bench at tt. Generated file.

Output noise of ilp with no input, 2 ms at the model's 2.5 ns step, seed 1; Welch average of 23 Hann segments of 65536 points (6.1 kHz bins), each density the mean over 0.8 to 1.25 times its frequency. The fit is noise_w 9.5 pA/rtHz with a corner of 195 kHz, through the model's own |H|.

| f (kHz) | model (pA/rtHz) | fit x |H| (pA/rtHz) |
|---|---|---|
| 10 | 41.3 | 40.8 |
| 30 | 26.1 | 24.7 |
| 100 | 15.6 | 15.5 |
| 300 | 10.7 | 11.6 |
| 1000 | 9.3 | 9.5 |
| 2000 | 6.5 | 6.6 |
| 4000 | 2.2 | 2.2 |

Integrated from 10 kHz to 2 MHz: 14.9 nA rms (record run in 77.5 s).
