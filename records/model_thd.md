# Model THD against input amplitude

Made by `make model-thd`, with the model's parameters from the model bench at tt. Generated file.

THD of ilp against the input amplitude at 200 kHz, over the last two periods of a 20 us sine, noise off. The model's only distortion is the cubic term at the input, set by -43.4 dB at 5 uA; it folds over at 1/sqrt(3 a3) = 17.6 uA, so the rows above 10 uA show the model's limit, not the circuit's.

| input peak (uA) | ilp fundamental (uA) | THD (dB) |
|---|---|---|
| 1 | 0.946 | -71.4 |
| 2 | 1.888 | -59.3 |
| 5 | 4.640 | -43.3 |
| 10 | 8.704 | -30.7 |
| 15 | 11.614 | -22.6 |
| 20 | 12.796 | -15.9 |
