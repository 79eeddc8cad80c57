# Model SNDR against level

Made by `make model-sweep` (model/sweep.py) from the parameters in model/params, with each corner at
its own trim code from scripts/trim.py. Each level is one 65536-clock record of a tone on bin 27
(1.055 kHz). The -6 dBFS figures are the mean of 4 records of 262144 clocks near 1 kHz, as the model
bench takes them.

| level (dBFS) | tt, code 5 | ss_cold, code 1 | ff_hot, code 11 |
|---|---|---|---|
| -80 | -28.2 | -28.2 | -28.2 |
| -75 | -28.2 | -28.2 | -28.2 |
| -70 | 10.4 | 2.9 | 11.0 |
| -65 | 16.3 | 15.3 | 15.9 |
| -60 | 17.3 | 16.6 | 16.9 |
| -55 | 21.5 | 20.7 | 22.2 |
| -50 | 27.3 | 26.7 | 27.7 |
| -45 | 33.7 | 33.1 | 33.0 |
| -40 | 38.6 | 38.1 | 37.9 |
| -35 | 44.6 | 45.0 | 44.9 |
| -30 | 49.8 | 50.2 | 50.1 |
| -25 | 55.0 | 55.1 | 54.3 |
| -20 | 60.5 | 60.8 | 60.6 |
| -15 | 66.1 | 65.2 | 66.1 |
| -10 | 70.9 | 70.1 | 70.7 |
| -9 | 70.8 | 70.6 | 71.1 |
| -8 | 70.7 | 71.4 | 70.3 |
| -7 | 72.1 | 71.4 | 71.9 |
| -6 | 72.0 | 71.3 | 73.0 |
| -5 | 73.1 | 73.4 | 73.1 |
| -4 | 72.9 | 74.0 | 74.0 |
| -3 | 74.0 | 73.3 | 72.7 |
| -2 | 71.2 | 70.7 | 70.8 |
| -1 | 64.9 | 64.8 | 65.1 |
| 0 | 44.8 | 44.1 | 45.9 |

A star marks a level at which the overload detector tripped.

| corner | peak SNDR (dB) | at (dBFS) | dynamic range (dB) | overloads from (dBFS) | detector trips from (dBFS) |
|---|---|---|---|---|---|
| tt | 74.0 | -3 | 79.2 | -1.0 | never |
| ss_cold | 74.0 | -4 | 79.1 | -1.0 | never |
| ff_hot | 74.0 | -4 | 79.1 | -1.0 | never |

## Before and after the trim

Before is code 4 (c = 1.00), which stands for the untrimmed C2 and Rg, and after is the corner's own
code. Both run on the same parameters, measured at the corner's code, with t2 and Rg C1 scaled by
the code's factor. The RC factor r of each corner is the one in model/loop.py.

| corner | r | code | c | r c | SNDR before (dB) | HD3 before (dBc) | SNDR after (dB) | HD3 after (dBc) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.000 | 5 | 1.05 | 1.050 | 72.11 | -95.3 | 72.48 | -103.1 |
| ss_cold | 1.270 | 1 | 0.85 | 1.079 | 72.36 | -103.4 | 72.28 | -99.9 |
| ff_hot | 0.754 | 11 | 1.35 | 1.018 | 68.67 | -80.1 | 72.70 | -100.7 |
