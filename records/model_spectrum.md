# Model output noise spectrum

Made by `make model-spectrum`, with the model's parameters from the model bench at tt. Generated file.

Output noise of ilp with no input, 2 ms at the model's 2.5 ns step, seed 1; Welch average of 23 Hann segments of 65536 points (6.1 kHz bins), each density the mean over 0.8 to 1.25 times its frequency. The fit is noise_w 15.9 pA/rtHz with a corner of 109 kHz, through the model's own |H|.

| f (kHz) | model (pA/rtHz) | fit x |H| (pA/rtHz) |
|---|---|---|
| 10 | 55.1 | 53.8 |
| 30 | 35.0 | 33.6 |
| 100 | 23.1 | 22.5 |
| 300 | 16.9 | 18.2 |
| 1000 | 15.4 | 15.8 |
| 2000 | 11.3 | 11.5 |
| 4000 | 4.2 | 4.1 |

Integrated from 10 kHz to 2 MHz: 23.6 nA rms (record run in 88.1 s).
