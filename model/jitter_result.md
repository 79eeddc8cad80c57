# Model SNDR against clock jitter

Made by `make model-jitter` (model/jitter.py) from model/params/tt.txt at its trim code 5. Every DAC
edge that follows a changed decision is moved by a Gaussian time error of the given rms (jitter_s),
and a decision that repeats the last one has no edge. Each jitter is 12 records of 262144 clocks, a
-6 dBFS tone on bins 101, 103, 107, 109 (0.99 to 1.06 kHz) with the noise and jitter seeds 1, 2, 3.
The SNDR is the mean of the records in dB, and the spread is their standard deviation.

| rms jitter (ps) | SNDR (dB) | spread (dB) | drop (dB) | eq. 6.6 (dB) | activity |
|---|---|---|---|---|---|
| 0 | 72.32 | 0.19 | 0.00 | 72.32 | 0.582 |
| 10 | 72.32 | 0.11 | -0.00 | 72.30 | 0.582 |
| 20 | 72.33 | 0.15 | -0.01 | 72.26 | 0.582 |
| 50 | 71.93 | 0.26 | 0.39 | 71.98 | 0.582 |
| 100 | 71.19 | 0.22 | 1.13 | 71.10 | 0.582 |
| 200 | 68.76 | 0.16 | 3.56 | 68.71 | 0.582 |
| 500 | 62.75 | 0.20 | 9.57 | 62.74 | 0.582 |

## Comparison with eq. 6.6

Eq. 6.6 in "Analysis and Mitigation of Opamp Nonlinearities in Continuous-Time Oversampled
Converters" (Section 6.5.1) gives the in-band power of the NRZ jitter error (v[n] - v[n-1]) dT/T as
white noise, with a transition of 2 Vref on a fraction of the clocks (the activity factor). For a
sinusoidal FM clock the thesis takes the mean square of dT/T as half the square of its peak. With
Gaussian edges it is (jitter fclk)^2, so the noise is (2 Vref)^2 activity (jitter fclk)^2 / OSR with
OSR = 64. We take Vref as full_scale_v dac_gain = 0.8997 V. The eq. 6.6 column adds this noise to
the model's own jitter-free noise.

The activity factor is the one the model's jitter-free bitstream shows, 0.582 at -6 dBFS (mean of
its 12 records), against the 0.75 that the thesis measured on its own modulator with no input.

The SNDR falls by 0.5 dB from its jitter-free 72.32 dB at 58 ps rms, interpolated linearly in jitter
between the 50 ps (0.39 dB) and 100 ps (1.13 dB) points, 12 records each. Eq. 6.6 puts the same drop
at 61 ps.

Without jitter the four seed-1 records are the model's own -6 dBFS row, and their mean is 72.48 dB.
