# Yermod

Yermod is the audio ADC front end of a hearing-aid and voice chip. It is a second-order, single-bit,
continuous-time delta-sigma modulator on SKY130, clocked at 2.56 MHz for a 20 kHz band (OSR 64), and
it is meant to reach 72 dB SNDR within 160 uW from a 1.62 to 1.98 V supply.

Two active-RC integrators drive a StrongARM comparator. A kit flip-flop retimes the decision and
drives a resistive NRZ DAC that switches each side between VREFP (1.35 V) and VREFN (0.45 V). The first
integrator uses opamp assistance: an assistant transconductor and an assistant current DAC deliver
the integrating capacitor's current straight into the opamp's first stage and output, so the Miller
opamp only corrects the residual and its virtual ground stays quiet. The assistant DAC is driven
through a short RC delay, so that its current arrives with the R1d current, whose body capacitance
is spread along the resistor. A resistor Rg from each output of the second integrator back to the
first virtual ground puts the NTF zero at 12.9 kHz. An overload detector compares each output of
the first integrator with VREFP at every clock edge and, after a trip, shorts C1 and C2 for the low
half of that clock, so the loop comes back by itself from any overload or late clock.

```
 VINP,VINN ─R1─┬─vg─┤ first opamp (Miller, CMFB) ├─v1─R2─┤ OTA2 (folded cascode) ├─v2─┤ StrongARM ├─SR─┤ DFF ├─┬─ DOUT
               │      ↑ stage 1   ↑ output          Rz + C2 feedback, CMFB         CLK ┘   CLK + 2 delay cells ┘ │
               │      assistant gm and assistant DAC ◄───────────────────────────────── D, DB ◄──────────────────┤
 DACP,DACN ─R1d┘  C1 from vg to v1             Rg from v2 back to vg                                               │
      ▲ transmission gates to VREFP / VREFN, driven by sky130_fd_sc_hd cells ◄──────────────────────────────────────┘
 overload detector: two StrongARMs on v1 against VREFP, NAND latches, kit gates ──► reset switches across C1 and C2
```

The first integrator is drawn (`layout/first_integrator.py`) and passes DRC and LVS; every bench
that holds it simulates its extracted netlist.

## Results

Every figure below comes from a transistor-level schematic simulation in ngspice. The figures are
those of the whole sign-off, `signoff run signoff/yermod.toml` (as CI runs it), except the
virtual-ground swing at ss_cold and ff_hot, which comes from
`signoff sim signoff/yermod.toml vg_swing --corner ss_cold,ff_hot --samples 5` (CI runs it too). Noise is an estimate
from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.
No block is drawn yet, so no figure is extracted.

| row | limit | tt | ss_cold | ff_hot | bench | source |
|---|---|---|---|---|---|---|
| supply current (uA) | at most 89 | 68.7 | | | supply | schematic |
| tone SNDR, -6 dBFS, 4096 clocks (dB) | at least 68 | 72.2 | | | tone | schematic |
| DC transfer error at +half scale (% FS) | at most 2 | 0 | 0.78 | 0.78 | dc_transfer | schematic |
| DC transfer error at -half scale (% FS) | at most 2 | 0 | 0 | 0 | dc_transfer | schematic |
| virtual-ground swing (mV), 5 mismatch samples at each corner | at most 25 | 3.7 to 6.5 | 6.8 to 12.3 | 8.2 to 11.8 | vg_swing | schematic until drawn |
| first opamp phase margin (deg) | at least 55 | 67.7 | 75.7 | 58.9 | loop_int1 | schematic |
| first opamp CMFB phase margin (deg) | at least 45 | 59.1 | 65.3 | 51.8 | loop_int1 | schematic |
| second OTA phase margin (deg) | at least 45 | 73.0 | 72.2 | 74.5 | loop_int2 | schematic |
| second OTA CMFB phase margin (deg) | at least 45 | 71.4 | 74.7 | 68.1 | loop_int2 | schematic |
| start-up, first integrator CM (us) | at most 20 | 10.5 | 11.3 | 10.7 | startup | schematic |
| start-up, second integrator CM (us) | at most 20 | 13.6 | 12.8 | 14.3 | startup | schematic |
| input-referred noise, 20 Hz to 20 kHz (uVrms) | at most 40 | 24.5 | 24.2 | 25.2 | noise | schematic, .noise estimate |
| input offset, 3 sigma of 30 samples (mV), stretch | at most 6 | 6.13 | | | offset | schematic |
| model SNDR, model agreement, model HD3 | | not built | | | model | model |
| decimator bench and flow | | not built | | | sinc3, flow | logic |

The tone row is judged on a 4096-clock record. The ideal loop with the chosen element values and the
measured 1.4 ns retiming delay gives 73.2, 72.9 and 67.2 dB at RC factors 1.27, 1 and 0.754 (mean of
ten tones near 1 kHz, `make loop`, recorded in `model/loop_result.md`), against 73.1, 73.2 and 66.3 dB
in the plan. The specification's 72 dB is judged on the model once it exists. What is
not met or not built yet is listed in `signoff/pending`, which CI prints.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner and mismatch sample, holds
  each figure to the specification's limits and plants the listed faults. Its last line is the
  verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that
  failed is on the pending list.
- ngspice 45, Magic and netgen (through `signoff`), and the sky130A PDK under `$PDK_ROOT`.
- Python 3.11 with numpy, scipy, pytest, matplotlib and klayout.

## Use

Set-up, from the repository root:

```
apt-get update && apt-get install -y make
python3 -m pip install -r requirements.txt
```

Main job, the whole modulator at typical with its spectrum (about 30 minutes on one core), which
writes `doc/tone_spectrum_tt.png`:

```
make tone
```

Tests of the measurement code, the ideal-loop script and the finger merge:

```
make test
```

`make extracted` draws the first integrator into `build/first_integrator.gds` and writes its
extracted netlist with the parallel fingers merged (`build/first_integrator_merged.spice`), which
the long transients of `signoff/yermod.toml` simulate. `make bench BENCH=vg_swing CORNER=ss_cold`
runs one bench at one corner, `make loop` and `make overload` reprint the ideal-loop tables,
`make crossings` runs the crossings outside CI, `make layout-plot` redraws the layout picture, and
`make signoff` runs the whole sign-off of both configurations (CI does this too).

## Layout

| path | contents |
|---|---|
| `circuits/` | one subcircuit file a block (`first_integrator`, `second_integrator`, `quantizer`, `feedback_dac`, `bias`, `overload_detector`) and the top cell `yermod`; `first_integrator_core` holds the first integrator with its loops open for the loop-gain bench |
| `layout/` | the klayout.db script that draws the first integrator, and its picture |
| `benches/` | ngspice testbenches, one a figure group; `whole_modulator.inc` holds the sources shared by the transient benches |
| `scripts/` | measurement code (spectrum, bitstream, swing, settling and assistant linearity figures read from the benches' waveforms) and the finger merge of the extracted netlist |
| `model/` | the ideal continuous-time loop, with clipping, windup and the overload detector, and its recorded results |
| `signoff/` | the sign-off configurations (`yermod`, kind models, and `first_integrator`, kind analog), the locked limits (copies, never edited), the pending list, and in `crossings/` the corners used outside CI |
| `tests/` | pytest tests, and in `tests/faults/` the planted faults |
| `doc/` | datasheet, design review, design notes and plots |
