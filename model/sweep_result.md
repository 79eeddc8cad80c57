# Model SNDR against level

Made by `make model-sweep` (model/sweep.py) from the parameters in model/params,
a 65536-clock record for each level of a tone on bin 27, and the
mean of 4 records of 262144 clocks near 1 kHz for the -6 dBFS columns, as the model bench takes it.

| level (dBFS) | tt | ss_cold | ff_hot |
|---|---|---|---|
| -80 | -28.2 | -28.2 | -28.2 |
| -75 | -28.2 | -3.1 | -28.2 |
| -70 | 2.7 | 11.3 | -28.2 |
| -65 | 15.9 | 16.6 | 11.5 |
| -60 | 15.8 | 22.0 | 13.5 |
| -55 | 21.7 | 23.0 | 18.2 |
| -50 | 27.1 | 28.9 | 25.1 |
| -45 | 33.7 | 33.4 | 31.2 |
| -40 | 38.8 | 37.0 | 38.1 |
| -35 | 44.8 | 44.3 | 43.5 |
| -30 | 50.1 | 48.9 | 48.4 |
| -25 | 55.5 | 54.0 | 53.6 |
| -20 | 60.5 | 59.3 | 58.7 |
| -15 | 65.9 | 65.1 | 63.3 |
| -10 | 70.6 | 69.4 | 67.5 |
| -9 | 70.6 | 69.2 | 68.2 |
| -8 | 71.5 | 70.6 | 68.6 |
| -7 | 71.8 | 71.7 | 68.8 |
| -6 | 72.1 | 72.2 | 69.1 |
| -5 | 72.9 | 73.7 | 67.3 |
| -4 | 73.3 | 73.8 | 66.6 |
| -3 | 72.6 | 74.0 | 64.1 |
| -2 | 70.0 | 72.1 | 62.1 |
| -1 | 64.1 | 67.0 | 58.7 |
| 0 | 44.7 | 44.2 | 43.1 |

A star marks a level at which the overload detector tripped.

| corner | peak SNDR (dB) | at (dBFS) | dynamic range (dB) | overloads from (dBFS) | detector trips from (dBFS) | SNDR at -6 dBFS (dB) | HD3 at -6 dBFS (dBc) |
|---|---|---|---|---|---|---|---|
| tt | 73.3 | -4 | 79.4 | -1.0 | None | 72.14 | -97.3 |
| ss_cold | 74.0 | -3 | 78.7 | -1.0 | None | 72.30 | -99.6 |
| ff_hot | 69.1 | -6 | 77.7 | -2.0 | None | 68.36 | -79.5 |
