# Model idle tones

Made by `make model-idle` (model/idle_tones.py) from the parameters in model/params, with each
corner at its own trim code and with its own noise, offset and noise seed, as the model bench gives
them. Each input is one record of 262144 clocks after 1024 settling clocks, with a 4-term Blackman-
Harris window (9.77 Hz bins). The band runs from bin 5 (49 Hz) to 20 kHz, which leaves out DC and
the window's main lobe around it.

The local floor of a bin is the median of the 65 bins around it. A spur is a bin that is the largest
within the main lobe and stands 16 dB over its local floor, because the largest of the 2048 noise
bins already stands about 11 dB over the median. Where no spur stands out, the largest bin over its
local floor is given in parentheses, and "none" in the median column means that the band is empty.

| corner | input (% FS) | output mean (% FS) | median bin (dBFS) | spur (Hz) | over median bin (dB) | over local floor (dB) |
|---|---|---|---|---|---|---|
| tt | 0 | 0.000 | none | none | - | - |
| tt | 0.1 | 0.101 | -116.9 | 2568 | 34.7 | 29.1 |
| tt | 0.3 | 0.301 | -117.6 | 7695 | 30.5 | 31.9 |
| tt | 1 | 0.999 | -117.4 | none | - | (10.6) |
| ss_cold | 0 | 0.000 | none | none | - | - |
| ss_cold | 0.1 | 0.098 | -117.2 | 2520 | 35.0 | 29.0 |
| ss_cold | 0.3 | 0.299 | -117.3 | 7666 | 31.1 | 29.0 |
| ss_cold | 1 | 0.999 | -117.2 | none | - | (10.1) |
| ff_hot | 0 | 0.000 | none | none | - | - |
| ff_hot | 0.1 | 0.101 | -117.0 | 2578 | 33.9 | 28.4 |
| ff_hot | 0.3 | 0.301 | -116.8 | 7695 | 29.2 | 27.0 |
| ff_hot | 1 | 0.997 | -117.5 | none | - | (9.5) |

## Findings

With no input the bitstream is the alternating pattern for the whole record at every corner. This
limit cycle sits at fs/2, so the band holds no output at all, neither noise nor tone, and the
model's noise does not break it.

At 0.1% of full scale every corner shows a spur from 2520 to 2578 Hz, near the input times fs (2560
Hz), from 33.9 to 35.0 dB over the median in-band bin.

At 0.3% of full scale every corner shows a spur from 7666 to 7695 Hz, near the input times fs (7680
Hz), from 29.2 to 31.1 dB over the median in-band bin.

At 1% of full scale no spur stands out at any corner (the input times fs is 25.60 kHz).

The largest spur is 35.0 dB over the median in-band bin and 29.0 dB over its local floor (ss_cold,
0.1% of full scale, 2520 Hz). The review check of the ideal loop put a spur 30 dB over the median
bin at 0.1%, and the model with its noise and offset shows spurs of the same size, so its noise does
not dither the idle tones away.

## Dead zone

Small DC inputs, 65536 clocks each, show where the loop leaves the alternating pattern. Inside the
dead zone the output mean is 0 whatever the input.

| corner | 0.01% FS | 0.02% FS | 0.03% FS | 0.05% FS |
|---|---|---|---|---|
| tt | alternating | alternating | mean 0.027% | mean 0.049% |
| ss_cold | alternating | alternating | mean 0.024% | mean 0.049% |
| ff_hot | alternating | alternating | mean 0.027% | mean 0.052% |

## Without noise and offset

The same inputs at tt with noise_v_rthz and offset_v set to 0, for comparison with the ideal loop.
Without noise the floor between the tones falls far below the noisy one, so the spurs stand much
higher over the median bin.

| corner | input (% FS) | output mean (% FS) | median bin (dBFS) | spur (Hz) | over median bin (dB) | over local floor (dB) |
|---|---|---|---|---|---|---|
| tt quiet | 0 | 0.000 | none | none | - | - |
| tt quiet | 0.1 | 0.098 | -152.8 | 2510 | 71.1 | 64.2 |
| tt quiet | 0.3 | 0.299 | -172.4 | 7656 | 85.9 | 62.9 |
| tt quiet | 1 | 0.997 | -190.6 | 19805 | 94.9 | 95.5 |
