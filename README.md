# Yermod

Yermod is the audio ADC front end of a hearing-aid and voice chip. It is a second-order, single-bit,
continuous-time delta-sigma modulator on SKY130, clocked at 2.56 MHz for a 20 kHz band (OSR 64), and
it is meant to reach 72 dB SNDR within 160 uW from a 1.62 to 1.98 V supply.

Two active-RC integrators drive a StrongARM comparator. A kit flip-flop retimes the decision and
drives a resistive NRZ DAC that switches each side between VREFP (1.35 V) and VREFN (0.45 V). The first
integrator uses opamp assistance: an assistant transconductor and an assistant current DAC deliver
the integrating capacitor's current straight into the opamp's first stage and output, so the Miller
opamp only corrects the residual and its virtual ground stays quiet. The assistant DAC's unit
current is the reference voltage over a replica of R1's resistor units, held by a servo in the
bias cell, so it follows the main DAC current over corners. The assistant DAC is driven
through a short RC delay, so that its current arrives with the R1d current, whose body capacitance
is spread along the resistor. A resistor Rg from each output of the second integrator back to the
first virtual ground puts the NTF zero at 12.9 kHz. An overload detector compares each output of
the first integrator with VREFP at every clock edge and, after a trip, shorts C1 and C2 for the low
half of that clock, so the loop comes back by itself from any overload or late clock.

The loop's RC products move from 0.754 of nominal at ff_hot to 1.27 at ss_cold, so the second
integrator's C2 and Rg are scaled together by c = 0.80 + 0.05 k with a 4-bit code k, C2 as switched
MIM units cut off from ZP when idle and Rg as switched segments at its v2 end. A replica cell,
`rc_tuner`, charges Rg's resistor units into C2's MIM units for seven clocks and compares the result
with a tap of the references. After RSTN rises, a state machine (`rtl/rc_search.sv`) waits 64
clocks, checks that code 0 passes a charge of twice the search's length, which absent references
fail, and runs a four-step successive approximation on the replica's decisions; it finds code 5 at
tt, 1 at ss_cold and 11 at ff_hot, and code 0 with slow passives on a hot die, and holds it until
RSTN is released again, so the search must be repeated after the die temperature moves. The
modulator runs at the middle code 8 until the search ends, and a manual input selects the TRIM pins
instead. The whole-modulator benches set the code on the TRIM pins, and the start-up bench runs the
search.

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

## Pins

The analog top cell is `yermod` (`circuits/yermod.spice`), beside `rc_tuner`
(`circuits/rc_tuner.spice`), and the logic is `yermod_digital` (`rtl/yermod_digital.sv`: the sinc3
decimator and the trim search behind one reset synchronizer). The datasheet gives each pin's
levels and currents.

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VINP, VINN | analog in | differential input, 0.9 V common mode, 0.9 V peak differential full scale |
| VREFP, VREFN | reference in | 1.35 V and 0.45 V |
| IBIAS | bias in | 1 uA sunk into a diode-connected NMOS |
| CLK | digital in | 2.56 MHz, the comparator decides on the rising edge |
| RSTN | digital in | active low; holds the decimator and the trim search in reset, and a release starts the search |
| MANUAL | digital in | 1 selects the TRIM pins as the trim code |
| TRIM[3:0] | digital in | manual trim code k, which scales C2 and Rg by 0.80 + 0.05 k |
| FOUND[3:0], DONE | digital out | code found by the search, valid while DONE is 1 |
| DOUT | digital out | bitstream, 1 when the loop filter output is positive |
| decimator output | digital out | 16-bit samples at 80 kS/s with a valid strobe |

## Results

The figures below come from transistor-level simulation in ngspice. Rows marked extracted simulate
the drawn first integrator's extracted netlist (Magic's, with its parallel fingers merged), and
the others the schematic. Each row's figure is from the sign-off as CI runs it
(`signoff run` of `signoff/yermod.toml`, `signoff/first_integrator.toml` and
`signoff/trim_crossings.toml`, bench named in the row). Noise is an estimate from .noise, because ngspice has no periodic noise analysis and its
devices are silent in transient.

| row | limit | tt | ss_cold | ff_hot | bench | netlist |
|---|---|---|---|---|---|---|
| supply current (uA) | at most 89 | 75.4 | | | supply | extracted |
| tone SNDR, -6 dBFS, two 2048-clock records averaged (dB) | at least 68 | 73.0 | | | tone | extracted |
| DC transfer error at +half scale (% FS) | at most 2 | 0 | 0 | 0 | dc_transfer | extracted |
| DC transfer error at -half scale (% FS) | at most 2 | 0 | 0.78 | 0 | dc_transfer | extracted |
| virtual-ground swing (mV), 5 mismatch samples | at most 25 | 4.7 to 9.7 | 5.5 to 9.1 | 5.4 to 12.6 | vg_swing | extracted |
| first integrator alone, virtual-ground swing (mV), 5 samples | at most 25 | 4.2 to 5.4 | 6.4 to 7.3 | 4.8 to 7.6 | int1_alone | extracted |
| first opamp phase margin (deg) | at least 55 | 65.6 | 73.7 | 56.9 | loop_int1 | schematic |
| first opamp CMFB phase margin (deg) | at least 45 | 58.6 | 64.9 | 51.2 | loop_int1 | schematic |
| second OTA phase margin at the corner's trim code (deg) | at least 45 | 74.1 | 74.6 | 74.7 | loop_int2 | schematic |
| second OTA CMFB phase margin at the corner's trim code (deg) | at least 45 | 74.3 | 77.5 | 70.2 | loop_int2 | schematic |
| second OTA phase margin at trim codes 0 and 15 (deg) | at least 45 | 74.9, 72.8 | 74.4, 71.5 | 76.5, 74.6 | loop_int2 | schematic |
| second OTA CMFB phase margin at trim codes 0 and 15 (deg) | at least 45 | 74.5, 72.9 | 77.6, 75.9 | 71.4, 69.8 | loop_int2 | schematic |
| second integrator direct-path gain, real part of v2/v1 at 100 kHz, corner's code | 0.169 to 0.206 | 0.188 | 0.193 | 0.183 | loop_int2 | schematic |
| direct-path gain at codes 0, 8 and 15 against code 4, largest distance (%) | at most 2 | 1.14 | 0.66 | 1.21 | loop_int2 | schematic |
| t2 at codes 0, 8 and 15 against code 4 scaled by c, largest error (%) | at most 1 | 0.64 | 0.67 | 0.66 | loop_int2 | schematic |
| RC tuner, r c at the code that the search's RTL finds, 30 samples | 1.0 to 1.2 | 1.072 to 1.126 | 1.077 to 1.143 | 1.092 to 1.176 | trim_search | schematic, RTL |
| search's code at the nominal sample less the table's code | 0 | 0 | 0 | 0 | trim_search | schematic |
| RC tuner at 70 C with res and cap high, in the column of its process (ff at 1.98 V, ss at 1.62 V): DONE risen, codes and r c, 30 samples | DONE, 1.0 to 1.2 | | DONE, 0 and 1, 1.051 to 1.120 | DONE, 0, 1.120 to 1.130 | trim_search | schematic, RTL |
| start-up with the search: code less the table's code, worse clock timing | 0 | 0 | 0 | 0 | startup | extracted, RTL |
| trim search testbench failures, unknown outputs and wrong values after reset | 0, 0, 0 | 0, 0, 0 | | | rc_search | logic |
| start-up, first integrator CM, worse clock timing (us) | at most 20 | 12.2 | 12.6 | 12.0 | startup | extracted |
| start-up, second integrator CM, worse clock timing (us) | at most 20 | 13.8 | 13.1 | 11.0 | startup | extracted |
| start-up, final CM error, first and second integrator (mV) | at most 50 | 8.5, 3.0 | 8.4, 5.6 | 9.1, 2.8 | startup | extracted |
| overload recovery (% FS) | at most 2 | 0 | 0 | 0.78 | overload | extracted |
| input-referred noise, 20 Hz to 20 kHz (uVrms) | at most 40 | 24.6 | 24.3 | 25.9 | noise | extracted, .noise estimate |
| assistant HD3 at half scale, first-stage current (dBc) | at most -61 | -70.4 | -75.3 | -73.2 | assist_sweep | schematic |
| assistant HD3 at half scale, output current (dBc) | at most -61 | -73.7 | -83.2 | -75.0 | assist_sweep | schematic |
| assistant slope at full scale against zero input | at least 0.5 | 1.00 | 1.00 | 1.00 | assist_sweep | schematic |
| assistant drive edges not following D and DB, of 12 | 0 | 0 | 0 | 0 | quantizer | schematic |
| assistant drive against the R1d current's zero crossing (ns) | at most 2.5 | 0.99 | 2.03 | 0.76 | quantizer | schematic |
| assistant DAC unit current against VREF/R1, 30 samples (%) | -3 to 3 | -0.73 to 0.72 | -0.80 to 0.74 | -0.63 to 0.71 | bias_track | schematic |
| its servo loop phase margin (deg), open-loop equilibria | at least 45, 1 | 65.2, 1 | 63.4, 1 | 67.2, 1 | bias_loop | schematic |
| its settling from a 10 us supply ramp, 30 samples (us) | at most 15 | 12.2 to 12.4 | 13.0 to 13.2 | 10.6 to 11.1 | bias_track | schematic |
| detector trip above VREFP, 30 samples (mV) | -80 to 200 | -0.2 to 43.6 | -2.9 to 46.3 | 2.5 to 43.6 | detector | schematic |
| input offset, 3 sigma of 30 samples (mV), stretch | at most 6 | 9.78 | | | offset | extracted |
| model SNDR at the corner's trim code, -6 dBFS near 1 kHz, mean of four 2^18-clock records (dB) | at least 72 | 72.48 | 72.28 | 72.70 | model | model |
| model against transistors, DC transfer at +half and -half scale (% FS) | at most 1.5 | 0, 0.78 | 0, 0.78 | 0.78, 0 | model | model, extracted |
| model HD3 at -6 dBFS at the corner's trim code (dBc), stretch | at most -90 | -103.1 | -99.9 | -100.7 | model | model |
| sinc3 testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | sinc3 | logic |
| decimator and trim search flow: route violations, slack at slow and fast, setup and hold (ns) | 0, at least 0 | 0, 95.25 and 0.58, 96.75 and 0.14 | | | flow | logic |

The first integrator is drawn with no DRC error in Magic's full rules and the kit's KLayout deck
and an LVS match, in 90305 um2 with 4935 fF of extracted wiring capacitance. A fresh-clone run of
`.ci/run` on commit 8dd2711 took 36.4 minutes on 8 cores, and `make cost` listed 228.1
CPU-minutes in 439 runs for its three sign-offs; the run of a9f2379 on a slower machine took 82.5
minutes and 497.3 CPU-minutes (design notes, section Simulation cost). The tone row is
judged on two 2048-clock records, so the specification's 72 dB is judged on the model, whose
parameters come from block simulations at each corner (`model/params`, `make model-params`).
SNDR against level is recorded in `model/sweep_result.md` (`make model-sweep`). What is not met
is listed in `signoff/pending`, which CI prints.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner and mismatch sample, holds
  each figure to the specification's limits and plants the listed faults. Its last line is the
  verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that
  failed is on the pending list.
- ngspice 45, Magic and netgen (through `signoff`), and the sky130A PDK under `$PDK_ROOT`.
- Verilator 5 for the model, Icarus Verilog 13 for the decimator's testbenches, and the OpenROAD
  flow scripts in `$FLOW_HOME` for the decimator's flow.
- Python 3.11 with numpy, scipy, pytest, matplotlib and klayout.

## Use

Two commands, run from the repository root, each install what the project needs (make and the
Python packages) and then run their job. The main job is the model's -6 dBFS spectrum at typical,
which takes about a minute with the model's build and writes `build/model_spectrum_tt.png`:

```
./yermod.sh main
```

The tests of the measurement code, the model's parameter extraction, the decimator's reference
and benches, the trim search's benches, the jitter and idle-tone scripts, the flow's report parsers, the ideal-loop script, the finger merge and the cost
listing:

```
./yermod.sh test
```

`make extracted` draws the first integrator into `build/first_integrator.gds` and writes its
extracted netlist with the parallel fingers merged (`build/first_integrator_merged.spice`), which
the long transients of `signoff/yermod.toml` simulate. `make tone` runs the transistor spectrum
at typical (two records side by side, 44 CPU-minutes on two cores in the sign-off of 96488cc) and writes
`doc/tone_spectrum_tt.png`; `make tone-spread` reprints the spread of that figure on the ideal loop.
`make bench BENCH=vg_swing CORNER=ss_cold` runs one bench at one corner. The model's long runs are
make targets whose results are committed: `make model-params` runs the model bench at each corner
and copies its parameters into `model/params/`, `make model-sweep` writes SNDR against level into
`model/sweep_result.md`, `make model-plots` draws the model's curves for the datasheet,
`make datasheet-spectrum` redraws the main job's spectrum as `doc/model_spectrum_tt.png`, and
`make decimated` writes the SNDR before and after the sinc3 RTL into `model/decimated_result.md`,
`make model-trim-step` steps the trim code by one during a tone at each corner
(`model/trim_step_result.md`), and `make trim-table` writes the benches' trim sources
(`benches/trim_code.inc`) from the code table in `scripts/trim.py`. `make model-jitter` writes
SNDR against rms clock jitter (`model/jitter_result.md`) and `make model-idle` the idle-tone
spectra at small DC inputs (`model/idle_result.md`), each with its datasheet plot.
`make sinc3`, `make rc-search` and `make flow` run the decimator's testbenches, the trim search's
testbenches and the OpenROAD flow of both outside the sign-off. `make loop` and `make overload` reprint the ideal-loop tables, `make crossings` runs the
crossings outside CI, `make layout-plot` redraws the layout picture, and `make signoff` runs the
whole sign-off of both configurations (CI does this too). After a sign-off, `make cost` lists the
CPU time of every bench run in it, spec checks and faults of both configurations, as each run
printed it (ngspice's `rusage time` for a deck, `cpu_s` for a command bench), and fails on a run
whose time it cannot read.

## Layout

| path | contents |
|---|---|
| `circuits/` | one subcircuit file a block (`first_integrator`, `second_integrator`, `quantizer`, `feedback_dac`, `bias`, `overload_detector`, `rc_tuner`) and the top cell `yermod`; `first_integrator_core` holds the first integrator with its loops open for the loop-gain bench |
| `layout/` | the klayout.db script that draws the first integrator, and its picture |
| `benches/` | ngspice testbenches, one a figure group, the model's block decks, the SystemVerilog testbenches of the decimator and the trim search, and the wrapper that the co-simulated benches compile; `whole_modulator.inc` holds the sources shared by the transient benches |
| `scripts/` | measurement code (spectrum, bitstream, swing, settling and assistant linearity figures read from the benches' waveforms), the tone bench, the model bench, the trim search and the start-up bench with the deck runner they share, the trim search's testbench runner, the trim code table (`trim.py`), the decimator bench, the flow script, the finger merge of the extracted netlist, the decimated SNDR and the sign-off's cost listing |
| `model/` | the real-number SystemVerilog model with its testbench, runner, level sweep and plots, each corner's parameters from the model bench, and the ideal continuous-time loop with its recorded results |
| `rtl/` | the sinc3 decimator, the trim search state machine, their reset synchronizer and `yermod_digital`, which holds them |
| `flow/` | the OpenROAD flow settings and constraints of `yermod_digital` |
| `signoff/` | the sign-off configurations (`yermod`, kind models, `first_integrator`, kind analog, and `trim_crossings`, kind models, the trim search at two crossings of slow passives with a hot die), the locked limits (copies, never edited), the pending list, and in `crossings/` the corners used outside CI |
| `tests/` | pytest tests, and in `tests/faults/` the planted faults |
| `doc/` | datasheet, design review, design notes and plots |
