# Model THD against input amplitude

Made by `make model-thd`, with the model's parameters from the model bench at tt. Generated file.

THD of ilp against the input amplitude at 200 kHz, over the last two periods of a 20 us sine, noise off. The model's only distortion is the cubic term at the input, set by -41.3 dB at 5 uA; it folds over at 1/sqrt(3 a3) = 15.6 uA, so the rows above 10 uA show the model's limit, not the circuit's, whose output sinks carry 10 uA.

| input peak (uA) | ilp fundamental (uA) | THD (dB) |
|---|---|---|
| 1 | 0.957 | -69.3 |
| 2 | 1.908 | -57.2 |
| 5 | 4.667 | -41.1 |
| 10 | 8.592 | -28.4 |
| 15 | 11.032 | -20.0 |
| 20 | 11.244 | -12.6 |
