# Model against transistors: run time

Made by `make model-speed`, with the model's parameters from the model bench at tt. Generated file.

The same 100 us record, a 5 uA sine at 200 kHz into the filter, each on one core: the model in Icarus (vvp, 2.5 ns step) and the transistor filter in ngspice (extracted filter, tran 2.5n, num_threads 1). The model's time also holds its 6 us wake through the sequencer and the writing of every step; the transistor filter is held awake by bench levels.

| run | wall time (s) |
|---|---|
| model, vvp | 1.87 |
| transistors, ngspice | 249.8 |

Speed ratio: 133.
