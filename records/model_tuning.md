# Model f0 and Q over the tuning range

Made by `make model-tuning`, with the model's parameters from the model bench at tt. Generated file.

f0 and Q of the model over the tuning range, both tuning currents scaled together, from the impulse response (scripts/measure.py ac).

| scale | ibias1 = ibias2 (uA) | f0 (MHz) | Q | gain (dB) |
|---|---|---|---|---|
| 0.42 | 4.2 | 0.987 | 0.754 | -0.47 |
| 0.6 | 6.0 | 1.312 | 0.754 | -0.47 |
| 1 | 10.0 | 1.975 | 0.754 | -0.47 |
| 1.6 | 16.0 | 2.875 | 0.754 | -0.47 |
| 2.38 | 23.8 | 3.951 | 0.754 | -0.47 |
