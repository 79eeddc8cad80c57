# Trim code stepped during a tone

Made by `make model-trim-step` (model/trim_step.py) from the parameters in model/params. Each corner
starts at its own trim code and steps by one, up and down, in the middle of a -6 dBFS tone on bin 27
of 65536 clocks (1.055 kHz). At the step an added C2 unit joins with no charge, a removed unit takes
its charge with it, and Rg changes at once.

The record across the step has the step in its middle and is compared with the same record of the
run without the step. The record after the step starts 256 clocks later and is compared with the
same record of runs that stayed at the new code and at the old code. All runs share one noise
sequence, so they are identical up to the step. The tone level is that of the record after the step
against the run at the new code.

| corner | step | detector trips | SNDR across the step (dB) | without the step (dB) | SNDR after the step (dB) | at the new code (dB) | at the old code (dB) | tone level change (dB) | result |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5 to 6 | 0 | 72.94 | 71.99 | 72.43 | 71.95 | 72.65 | 0.000 | pass |
| tt | 5 to 4 | 0 | 72.38 | 71.99 | 72.01 | 72.32 | 72.65 | 0.000 | pass |
| ss_cold | 1 to 2 | 0 | 71.36 | 71.27 | 71.33 | 72.08 | 72.54 | 0.000 | pass |
| ss_cold | 1 to 0 | 0 | 71.39 | 71.27 | 72.03 | 71.86 | 72.54 | 0.000 | pass |
| ff_hot | 11 to 12 | 0 | 72.92 | 73.02 | 72.60 | 72.56 | 71.84 | 0.000 | pass |
| ff_hot | 11 to 10 | 0 | 72.72 | 73.02 | 71.69 | 71.83 | 71.84 | 0.000 | pass |

A step passes with no detector trip, each stepped record's SNDR at most 1 dB below the worse of the
runs that it is compared with, and a tone level within 0.05 dB. One record's SNDR moves by up to
about 0.7 dB from one run of the loop to the next.
