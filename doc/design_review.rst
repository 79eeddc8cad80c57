Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had only the specification
and the plan, worked concrete cases by hand and with small ideal-loop scripts, and simulated no
circuit. Each finding below was fixed in the plan, and each names the test or run that covers it
in this project. A run that has not been made yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - PMOS input pairs at a 0.9 V common mode. pfet_01v8 (threshold near -1.06 V) cannot bias
       at any corner, and pfet_01v8_lvt leaves its tail 0.12 V at best at ss, 0 C and 1.62 V.
       This applies to the first opamp, the second OTA and both CMFB amplifiers.
     - high
     - NMOS input pairs everywhere at 0.9 V, each tail keeping 0.1 V at ss_cold, and the flicker
       budget redone for an NMOS pair of 300 to 400 um2 per device.
     - ``loop_int1`` and ``loop_int2`` print the smallest tail VDS (``tail_vds_v``) at every
       corner, ss_cold included.
   * - 2
     - The stage-1 assistant carried only the DAC part. At half scale 0.14 uA of input current
       reaches the first stage, giving 4 mV at the virtual ground and a 1.8% gain error.
     - high
     - Both the assistant transconductor and the assistant DAC have a stage-1 output scaled
       Cc/C1.
     - ``dc_transfer`` rows at every corner, and ``vg_swing``.
   * - 3
     - With no DC path the operating point leaves both integrators railed, and at RC +27% the
       loop needs 28 to 36 clocks to recover, so a window from clock 32 reads 0.4844 instead of
       0.5. A model started at rest disagrees by the same amount.
     - high
     - Every transient bench starts from .ic at 0.9 V with the flip-flop holding D = 1. The DC
       bench fails if v1 or v2 is out of its normal range at clock 32, and the model starts from
       the transistor bench's state.
     - ``benches/whole_modulator.inc`` (stated start), and ``dc_transfer``, which writes no
       bitstream (so its row fails) when v1 or v2 is outside 0.3 V or 0.2 V per side at clock 32.
       The model rows are not built yet and stand in the pending list.
   * - 4
     - The noise and loop-gain benches hold the DAC static, so 3 uA flows into each virtual
       ground and the opamps rail, and .noise and phase margin are computed around saturated
       amplifiers.
     - high
     - A DC input at the DAC level cancels the static current, a bench-only noiseless DC path
       defines the operating point, and the bench fails unless v1, v2 and the virtual grounds
       lie within 20 mV of 0.9 V.
     - ``noise``, ``loop_int1`` and ``loop_int2``, which print no figure when the operating
       point is off.
   * - 5
     - A resonator T-network from v2 loads the folded-cascode OTA down to about 20 dB of gain,
       puts a leak pole in the band and adds 10.5 uV of unattenuated noise at the virtual
       ground.
     - high
     - One res_high_po resistor Rg per side, t2 raised to 8 Ts so that Rg is 3.6 MOhm, Rg in the
       noise budget, and 45 dB of loaded OTA gain.
     - ``loop_int2`` prints the loaded DC gain, ``noise`` includes Rg.
   * - 6
     - A delay chain of eight kit cells adds 640 timepoints a clock, so the 4160-clock tone run
       could take 42 to 69 minutes.
     - high
     - Measure a 64-clock run at tt and ss_cold first, use the fewest delay cells that cover the
       comparator at ss_cold, and give the tone bench twice its measured time.
     - The measured cost per clock (0.425 s at tt, 0.463 s at ss_cold) and the sign-off wall
       time in ``doc/design_notes.rst``. The tone bench needs ``reltol=1e-4`` and takes about
       34 minutes, so the sign-off misses the 30-minute aim.
   * - 7
     - Rg of 7.3 MOhm put the NTF zero at 14.6 kHz, which gives 71.9 dB at tt and 63 to 64 dB at
       the fast corner.
     - medium
     - Zero at 12.9 kHz nominal (10.2 kHz at the slow corner), loop table redone.
     - ``model/loop.py`` and its committed result. The model SNDR rows are not built yet.
   * - 8
     - A 4096-clock tone record at tt spreads by 1.5 dB from start to start, so a 70 dB row would
       fail about one landing in twelve.
     - medium
     - Tone on bin 3 (1.875 kHz), the transistor tone row held at 68 dB, and the 72 dB of the
       specification judged on the model.
     - ``tone_sndr``.
   * - 9
     - A 256-clock mean moves in 0.78% steps, so the 1.5% agreement limit allows one count, and a
       model without the transistors' offset and gain error misses it in about 14% of landings.
     - medium
     - The model reads each corner's offset and DAC gain error from the block simulations and
       starts from the transistor bench's state.
     - Not built yet. The model agreement rows stand in the pending list.
   * - 10
     - At RC -25% v1 reaches 0.38 V and v2 0.33 V per side, beyond the swing budget.
     - medium
     - C1 raised to 13.5 pF and t2 to 8 Ts, giving 0.29 V and about 0.2 V.
     - ``model/loop.py`` prints peak v1 at each RC factor (0.29 V per side at RC -25%), and the
       transient benches print peak v1 and v2 at every corner. The crossing run at fast, hot and
       1.62 V read 0.58 V differential for v1 and 0.23 V for v2 in ``vg_swing``.
   * - 11
     - The assistant DAC cannot track VREF/R1 within 15% from an IBIAS mirror, because R1 moves
       by -11% to +15% with corner and temperature.
     - medium
     - Keep the mirror, state the real band (about 20%), and hold the swing row with it.
     - ``vg_swing`` at every corner with 5 mismatch samples at tt.

Second round
------------

The first transistor loop was read and run against the plan, and the plan's changed sections
(overload, layout, assistant linearity, supply order, CPU) were reviewed again by one fresh
reviewer with only the specification and the plan. Three cases from a separate review of the
plan are included (13, 14 and 15 below). The overload detector, being a change of architecture,
was then reviewed by another fresh reviewer against the specification and the plan, with the
ideal-loop results and the transistor overload runs. Its findings follow as 19 to 24.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Overload lock-up. After 1.3 times full scale for 100 clocks and then 0.3 V, the loop came
       back after about 130 clocks at tt and stayed in a full-scale limit cycle at ff_hot, with
       the first virtual ground winding up. A clock that starts after the supply ramp does the
       same.
     - high
     - An overload detector on v1 resets both integrators, designed on an ideal loop that
       reproduces the lock-up first. A clamp across C1 has no working window (13 below).
     - The project's ``overload_recovery`` row at every corner, the start-up rows with both
       clock timings, and ``make overload``.
   * - 13
     - Assistant transconductor harmonics reach the input only about 35 dB down, and the model
       had no assistant cubic term, so it could pass SNDR and HD3 while the circuit misses them.
       An input stage with too little headroom could also cut off before full scale at ss_cold.
     - high
     - Sweep the transconductor from minus to plus full scale at each corner, hold HD3 at
       -61 dBc or better at half scale, and give the model its cubic term.
     - The ``assist_sweep`` bench and the project's ``assistant_hd3_stage1``,
       ``assistant_hd3_output`` and ``assistant_headroom`` rows at every corner. It missed at
       first (-52.5 dBc at ss_cold) and was mended before drawing. The model term waits for the
       model.
   * - 14
     - The start-up bench began from .ic at the final common mode, and settling to 1% of the
       final value passes a common mode stuck near a rail.
     - medium
     - Start unpowered with every capacitor discharged, with the clock running and with it
       late, and fail unless both common modes end within 50 mV of 0.9 V.
     - ``startup`` and the project's ``startup_int1_cm`` and ``startup_int2_cm`` rows at every
       corner.
   * - 15
     - Reference rails that come up before VDD forward-bias the n-well junctions of the VREFP
       switches.
     - medium
     - VREFP and VREFN never exceed VDD, in power-up and power-down. The start-up bench ramps
       them with VDD, and the datasheet states the sequence.
     - ``startup`` (references ramped with VDD) and the datasheet's supply sequence.
   * - 16
     - A clamp across C1 has no window. 0.23 V lies between the normal peak of v1 and opamp
       saturation, while a MOS clamp needs about 0.31 V at 70 C to go from 1 nA to 3 uA, and its
       threshold moves by 0.2 V between ff_hot and ss_cold.
     - high
     - The clamp family is dropped.
     - The detector review (19 to 24).
   * - 17
     - The vg_swing row ran its mismatch samples at tt alone, because the locked row listed no
       corners. The project had blamed the tool.
     - medium
     - The locked row lists all three corners.
     - ``vg_swing`` in the sign-off, now with its samples at every corner.
   * - 18
     - The body capacitance of R1d is distributed, so its current lags the DAC edge by a few ns
       while the assistant DAC's does not. The kit's lumped model and a capacitance-only
       extraction of one device hide it.
     - medium
     - R1 and R1d drawn in the schematic as the units of the layout, and the assistant DAC's
       edge delayed to match.
     - ``vg_swing`` and ``int1_alone_vg_swing``. The units raised vg_swing at tt from 3.2 to
       14.0 mV, and the delay brought int1_alone to 5.9 mV on the schematic.
   * - 19
     - CI took 41 minutes against 30, almost all the tone bench. KLU changed decisions, and a
       rule that a faster setting must keep every decision cannot pass.
     - medium
     - A faster setting must match a reltol 1e-5 run at every decision whose comparator input
       exceeds 1 mV, up to the first difference, and keep the rows within their spread. A
       2048-clock record would leave too little margin on the 68 dB row.
     - The cost per clock and the CI wall time in the design notes.
   * - 20
     - The detector comparators were minimum size, with 85 mV of offset (1 sigma) from 16
       samples. With a -172 mV sample a 0 dBFS tone at 20 kHz tripped the detector at ff_hot.
     - high
     - Input pair 16 times and latch 8 times the minimum area (about 20 mV), and a row on the
       trip level with 30 samples at each corner.
     - The ``detector`` bench and the project's ``detector_trip_p`` and ``detector_trip_n``
       rows (-80 to +200 mV of VREFP).
   * - 21
     - The ideal-loop check of legal inputs tried only DC and a 1 kHz sine. A 0 dBFS sine at 10
       or 20 kHz takes v1 to 0.71 V differential at ff_hot, not 0.56 V.
     - medium
     - Sweep 0 dBFS sines up to 20 kHz, and state the trip level in the datasheet.
     - ``make overload`` (``model/overload_result.md``) and the datasheet.
   * - 22
     - Near balance the minimum-size detector decided differently at reltol 1e-4 and 1e-5.
     - medium
     - The larger comparators, and the trip-level bench at 1e-5.
     - ``detector``.
   * - 23
     - The benches did not state the detector's starting state, so at ss_cold every transient
       began with an unstated reset.
     - low
     - The stated start clears both detector latches.
     - ``benches/whole_modulator.inc``.
   * - 24
     - The 100-clock overload ended inside a reset at both extreme corners (first cut of the
       detector), the easiest phase.
     - low
     - Other overload lengths were run on the ideal loop (90 to 110 clocks, within 0.78% of full
       scale). No transistor run ends just before a trip.
     - Not covered on transistors, as the design notes say.

Model and decimator
-------------------

The real-number model, its bench and the sinc3 decimator were reviewed by one fresh reviewer
with the specification, the plan and the code, who ran the model and the decimator's testbenches
but no transistor simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The input offset counted the static virtual ground twice. The slopes of ``model_int1``
       already lose (1 + g) vg / t1, and the model makes vg again from the assistant's residuals.
       At ss_cold the offset read -1.06 mV where 0.35 mV kept the +half mean equal to the
       transistors'.
     - medium
     - The slopes are corrected for the measured vg before they are solved, and the offset keeps
       only the part of vg that the model does not make.
     - ``test_model_bench.py`` builds its slopes with the vg term and a part the model misses.
   * - 26
     - The v1 ramp of ``model_int1`` was not straight (3.4 to 5.3 mV off its chord at ff_hot),
       which moved the DAC gain by 3% across the window, and nothing checked it.
     - medium
     - The deck holds C1 in reset through the operating point and prints the slope of each half,
       and the bench fails when they differ by more than 0.3%. The halves now agree within 0.05%.
     - ``model`` bench at every corner.
   * - 27
     - The opamp's cubic coefficient, fitted with a cubic alone over +-50 mV, read about 12% low.
     - low
     - The fit takes a fifth-order term too.
     - ``test_model_bench.py``.
   * - 28
     - After a reset the model always decided 1, while the comparator sees the drop across the
       closed switches through Rz.
     - low
     - v2 keeps the sign of the current through the switches during a reset.
     - ``test_model.py`` (detector trips on a large input), ``make model-sweep``.
   * - 29
     - A parameter missing from a file kept its built-in value silently, and ``model/params/tt.txt``
       held only the seed. The quantizer deck's ``errors`` figure was not read.
     - low
     - The model stops unless every parameter is set, and the bench fails on a wrong decision
       or a missing DAC edge in the quantizer deck.
     - ``test_model.py``, ``model`` bench.

Third round
-----------

The signed-off modulator was read and run against the plan, with overload and start-up cases that
are not in the benches, a clean-clone run of the two README commands, a numpy reference of the
decimator and a cost profile of one whole-modulator clock. The plan's new section on the work
beyond the specification was then reviewed by one fresh reviewer with only the specification and
the plan. Findings 31 and 33 to 37 concern the RC calibration. The trim, its replica, the search state
machine with its reset input, and the search on transistors are built, and each finding names
the rows that cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - ``.ci/run`` took 109 minutes of CI's 120. A whole-modulator clock cost 1.22 s of CPU alone
       (0.60 of that on the schematic first integrator), and one CI run with every deck printing
       its CPU time came to 464 CPU-minutes. The next drawn block or bench would not land, and a
       machine with 2 cores could not run CI at all.
     - high
     - A budget of 60 minutes for ``.ci/run`` and 250 CPU-minutes for one sign-off, listed run by
       run, with each fault aimed at the shortest real row that catches it.
     - ``make cost`` after the sign-off, and the CPU and wall times recorded in the design notes
       (section Simulation cost).
   * - 31
     - The model reads 72.14 dB at tt, 72.30 dB at ss_cold and 68.36 dB at ff_hot at -6 dBFS, and
       -79.5 dBc of HD3 at ff_hot, because the loop's RC products move from 0.754 to 1.27 of
       nominal and the loop has no trim.
     - high
     - A 4-bit trim of C2 and Rg, with a replica of the second integrator's RC and a search that
       finds the code.
     - The model bench at each corner's code, with the project row ``model_sndr_trimmed`` (at
       least 72 dB at tt, ss_cold and ff_hot) and the locked ``model_hd3``.
   * - 32
     - The assistant DAC current follows IBIAS, about 14% off VREF/R1 at ss_cold and ff_hot, which
       set most of the 18.5 mV worst virtual-ground swing.
     - medium
     - The unit current comes from the references over a replica of R1's units, held by a servo
       amplifier, with rows on its tracking, loop margin and start-up.
     - ``dac_unit_tracking`` (30 samples at every corner), ``dac_unit_phase_margin``,
       ``dac_unit_equilibria``, ``dac_unit_settle``, ``dac_unit_startup_error``; ``vg_swing`` and
       ``int1_alone_vg_swing``.
   * - 33
     - A trim of C2 whose unused units stay between ZP and the common mode takes part of the Rz
       current, so (Rz/R2)(t2/Ts) becomes 1.5 x 1.55 r at every code (70.1 dB at ss_cold).
     - high
     - Every unused C2 unit is cut off from ZP.
     - ``int2_direct_trim``: the direct-path gain at codes 0, 8 and 15 within 2% of its value at
       code 4, at every corner (``loop_int2``). The planted fault ``c2_unit_left_on_zp`` leaves the
       idle units on ZP, and that row catches it.
   * - 34
     - A trim of C1 instead would load the first virtual ground with the unused units (5 to 10
       degrees of margin at ff_hot) and leave the stage-1 assistant delivering Cc/C1 of the wrong
       C1.
     - high
     - C1 stays fixed, and only C2 and Rg are trimmed, by the same factor.
     - The first integrator is unchanged, so ``int1_alone`` and ``loop_int1`` hold as before.
       The second OTA's margins at codes 0 and 15 have rows of their own
       (``int2_phase_margin_code0`` and ``_code15``, and their CMFB twins).
   * - 35
     - Nothing starts the tuner. A search run during the supply ramp reads the replica slow and
       ends at code 0 (59 dB at ff_hot), while every start-up row still passes.
     - high
     - A reset input RSTN holds the tuner and the decimator, and the search starts 64 clocks
       after its release, with a ready check that code 0 passes.
     - ``startup_code_error``: the start-up bench runs the search's RTL on the transistors from
       rest, with RSTN released 1 us after the supply ramp, at every corner with both clock
       timings, and fails unless the code equals the table's (the trim search bench's).
       Still open: with RSTN high while the references rise (``make ready-ramp``), the check
       passes on the ramp and the search ends at code 8 at tt and 12 at ss_cold, so a search
       on ramping references is not yet impossible by design (``signoff/pending``).
   * - 36
     - A 45-minute CI budget did not close, because the savings named in the plan came to about
       40 CPU-minutes and everything that the calibration adds costs more.
     - medium
     - The budget counts CPU as well as wall time, and each change shows its cost before it
       lands.
     - ``make cost``. The trim adds 21% to the CPU of every whole-modulator clock (the supply
       deck at tt, before and after, side by side; design notes, section Simulation cost). The
       fresh-clone ``.ci/run`` of 96488cc took 27 minutes and 155.0 CPU-minutes here, and with
       the on-chip search (2366c44) 31.4 minutes and 191.5 CPU-minutes, within the budget, most
       of the rise in the start-up bench's co-simulation. The run of a9f2379 on a slower machine
       took 82.5 minutes and 497.3 CPU-minutes, outside it.
   * - 37
     - A trim step of 0.1 leaves the tuner about 3% of r, and a comparator with 20 mV of offset
       sigma picks the wrong code.
     - medium
     - A 4-bit trim in steps of 0.05, the comparator's inputs swapped between two decisions, and
       the replica drawn beside C2.
     - ``trim_rc``: the search on the transistor replica and comparator lands r c within 1.0 to
       1.2 in 30 mismatch samples at every corner (``trim_search``). When the two swapped
       decisions disagree, the bit is kept. The replica is not drawn yet.
   * - 38
     - The main job wrote ``doc/model_spectrum_tt.png``, a committed file, so a new user's first
       run left the clone modified.
     - low
     - The main job writes ``build/model_spectrum_tt.png``, and ``make datasheet-spectrum``
       redraws the datasheet's copy.
     - ``./yermod.sh main`` in a fresh clone left ``git status`` clean.
   * - 39
     - The decimator's section gave no frequency response. sinc3 decimation by 32 droops 2.7 dB at
       20 kHz, and decimation costs some of the in-band SNDR.
     - low
     - The datasheet gives the droop and the SNDR of the model's bitstream before and after the
       RTL.
     - ``make decimated`` (``model/decimated_result.md``) and ``tests/test_decimated.py``.
   * - 40
     - Slow passives on a hot die put code 0 above the tap, so the ready check repeats for ever.
     - high
     - The check charges twice as long.
     - ``trim_done`` and ``trim_rc`` in ``signoff/trim_crossings.toml``.
   * - 41
     - A code found at 70 C and held at 0 C: code 0 fails 72 dB at ss_cold in the model.
     - medium
     - The documents say to search again after the temperature moves.
     - The model at ss_cold, code 0 (``model.run.tone_set``).
