# Model SNDR against level

Made by `make model-sweep` (model/sweep.py) from the parameters in model/params,
a 65536-clock record for each level of a tone on bin 27, and the
mean of 4 records of 262144 clocks near 1 kHz for the -6 dBFS columns, as the model bench takes it.

| level (dBFS) | tt | ss_cold | ff_hot |
|---|---|---|---|
| -80 | -28.2 | -28.2 | -28.2 |
| -75 | -28.2 | -10.3 | -28.2 |
| -70 | 7.4 | 11.3 | -28.2 |
| -65 | 15.9 | 16.4 | 6.7 |
| -60 | 16.5 | 16.2 | 13.4 |
| -55 | 21.6 | 23.2 | 18.7 |
| -50 | 26.8 | 28.9 | 26.4 |
| -45 | 33.7 | 33.2 | 31.9 |
| -40 | 38.8 | 37.7 | 38.6 |
| -35 | 44.7 | 43.2 | 44.4 |
| -30 | 50.1 | 49.1 | 48.8 |
| -25 | 55.4 | 54.6 | 54.0 |
| -20 | 61.3 | 59.5 | 59.5 |
| -15 | 65.6 | 64.7 | 63.2 |
| -10 | 70.2 | 69.1 | 67.0 |
| -9 | 71.3 | 70.1 | 68.6 |
| -8 | 70.6 | 70.1 | 67.7 |
| -7 | 71.7 | 71.2 | 68.6 |
| -6 | 72.1 | 72.4 | 68.7 |
| -5 | 73.5 | 73.5 | 68.2 |
| -4 | 72.8 | 74.3 | 67.3 |
| -3 | 73.4 | 74.4 | 65.0 |
| -2 | 69.8 | 72.0 | 64.1 |
| -1 | 64.1 | 66.9 | 59.0 |
| 0 | 44.7 | 43.3 | 44.0 |

A star marks a level at which the overload detector tripped.

| corner | peak SNDR (dB) | at (dBFS) | dynamic range (dB) | overloads from (dBFS) | detector trips from (dBFS) | SNDR at -6 dBFS (dB) | HD3 at -6 dBFS (dBc) |
|---|---|---|---|---|---|---|---|
| tt | 73.5 | -5 | 79.4 | -1.0 | None | 72.15 | -94.4 |
| ss_cold | 74.4 | -3 | 78.7 | -1.0 | None | 72.23 | -102.2 |
| ff_hot | 68.7 | -6 | 78.4 | -1.0 | None | 68.99 | -80.6 |
