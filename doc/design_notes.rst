Design notes
============

Each entry is a failure met while building Yermod, with its cause and the fix. Figures name the
bench and corner that gave them. Commands run from the repository root.

Whole modulator
---------------

Comparator decisions wrong at the default reltol
   With ngspice's default ``reltol=1e-3`` the whole modulator fell into long limit cycles
   (runs of 10 to 17 equal bits at +half scale where the ideal loop gives ``1110`` patterns),
   and the tone bench read 44.5 dB at tt. Comparing each decision with the sign of v2 at the
   clock edge showed wrong decisions for inputs up to 5 mV. The loop itself was right: the
   per-clock steps of v1 and v2 matched the ideal loop equations within a few mV. At
   ``reltol=3e-4`` 17 of 160 decisions were still wrong, at ``2e-4`` one, and at ``1e-4`` none.
   Every whole-modulator transient now sets ``reltol=1e-4``, which costs 2.4 times the CPU time
   (vg_swing at tt, 160 clocks: 27 s against 64 s).

Overload lock-up
   After 2 times full scale for 100 clocks and then +half scale, the schematic loop came back
   after about 180 clocks at tt and never came back at ff_hot (``signoff sim
   signoff/yermod.toml overload``). At ff_hot it stayed in a limit cycle with v1 and v2 clipped
   at +-1.96 V differential, runs of about 37 ones and 17 zeros, and the first virtual ground
   winding to 0.56 V (13.3% of full scale of error in the recovery window). A clock that starts
   only at the end of the supply ramp gave the same lock-up, and at tt it settled only after 22.3
   and 26.0 us against the 20 us rows. Two effects keep the loop there. Once the first opamp
   clips, its virtual ground is released and C1 keeps integrating (windup). Once v1 passes
   about 1.5 V differential, the second OTA's 1.5 uA output branch can no longer carry v1/R2, its
   own virtual ground follows v1 to the output, and the Rz path that stabilises the loop turns
   over. The ideal-loop script reproduced the lock-up only with the second effect included
   (``make overload``, ff_hot without the detector: 10.9% error and no recovery in 420 clocks),
   and recovered in 74 to 95 clocks with windup alone. An overload detector now compares both
   outputs of the first integrator with VREFP at each rising clock edge and closes transmission
   gates across C1 and C2 for the low half of that clock. The model recovers within a clock at
   every corner, and the transistor loop meets the recovery row at every corner (0, 0 and 0.78%
   of full scale at tt, ss_cold and ff_hot, schematic, ``signoff sim signoff/yermod.toml overload
   --corner tt,ss_cold,ff_hot --schematic``). The switches leak 0.17 pA into each virtual ground
   at ff and 70 C, the same with the output anywhere from 0.5 to 1.3 V, and their gates are
   static in normal operation, so they inject no charge there. With the detector taken out and the
   switches held open, vg_swing at tt read 6.22 mV against 7.02 mV with it (nominal, extracted
   first integrator, ``signoff sim signoff/yermod.toml vg_swing dc_transfer --corner tt
   --samples 0``), inside the 3.1 mV spread of the five mismatch samples, and dc_transfer read 0
   and 0% of full scale both ways. The noise bench holds the switches open and has no detector.
   The tone bench was not run without the detector. The transistor runs cover one
   overload length (100 clocks), which decides where in the reset cycle the overload ends. On the
   ideal loop overloads of 90 to 110 clocks all stay within 0.78% of full scale at every corner.

Detector comparator offset
   The first cut of the detector used minimum-size StrongARM devices. Sixteen mismatch samples
   gave 85 mV of offset (1 sigma), and with a -172 mV sample a 0 dBFS tone at 20 kHz tripped the
   detector at ff_hot, where such a tone takes v1 to 0.71 V differential, 0.1 V per side below
   VREFP. Near balance the decisions also moved with the simulator tolerance. The input pair is
   now 16 times and the latch 8 times the minimum area, and the ``detector`` bench holds the trip
   level between -80 and +200 mV of VREFP over 30 samples at each corner, at reltol 1e-5. The
   first cut also held the reset for two clocks with two flip-flops. The model recovers as well
   with half a clock, so the reset now lasts for the low half of the tripping clock and needs no
   flip-flop.

Start-up from rest
   The start-up bench used to begin with the integrators at their final common mode from the
   stated start. It now starts with every capacitor discharged, runs once with the clock
   running through the supply ramp and once with the clock held low until the ramp ends, prints
   the worse settling time of each integrator, and fails unless both common modes end within
   50 mV of 0.9 V. The references ramp with VDD and stay below it.

Second integrator common mode under large swings
   In the whole-modulator start-up at tt the second integrator's output common mode sat 90 mV
   low for several microseconds while v2 swung by 0.8 V differential, because its CMFB pairs
   leave their linear range beyond about 0.25 V per side. The start-up row read 27.2 us at tt
   with the late clock.

Quantizer
---------

NAND latch on the comparator outputs
   Every 1 mV case followed the previous decision (5 errors at tt and ss_cold in the quantizer
   bench). A NAND gate's input capacitance depends on the state it holds, so the two StrongARM
   outputs saw unequal loads. A buf_1 on each comparator output fixed it.

Delay cell with an unchecked model bin
   At ss, the 0.42/0.5 hvt PMOS of sky130_fd_sc_hd__dlygate4sd3_1 falls in a model bin that fails
   the model's parameter check, and signoff runs with the check off, so the failure is silent.
   The cell read 0.46 ns at ss against 0.44 ns at tt. The retiming clock now uses two
   clkdlybuf4s50_1 cells.

Retiming before the latch had settled
   With two dlygate4sd3_1 cells and a W=1 input pair the flip-flop sampled the latch before it
   settled, which adds a clock of loop delay for that decision. Faster delay cells and a W=2
   input pair brought the decision at ss_cold from 1.21 ns to 0.85 ns, against a retiming edge at
   1.39 ns.

Quantizer bench at the default reltol
   All eight 1 mV cases were decided wrongly at tt and ss_cold with ``reltol=1e-3``, while
   ``1e-4`` and ``1e-5`` agree. The quantizer bench sets ``reltol=1e-4``.

First integrator
----------------

Stage-1 assistant currents out of balance
   At the loop bench's operating point the first-stage outputs drew a systematic 1.6 mV at the
   virtual grounds and the outputs sat 55 mV apart, because the transconductor's and the DAC's
   first-stage currents must cancel at DC and differed by 13%. The transconductor's first-stage
   mirror was matched to the DAC's current at full scale, which left 0.14 mV.

Mirror ratios off by model bins
   The assistant DAC's PMOS source gave 2.76 uA instead of 3.35 uA, because devices of different
   sizes fall in different model bins and L=2 sits on a bin edge. Every mirror now uses units of
   one size with ``m`` and a length away from bin edges.

Virtual-ground swing from an oversized assistant DAC
   The vg_swing row read 18.4 mV at tt, 22.5 mV at ss_cold and 16.5 to 34.7 mV over five mismatch
   samples at tt (limit 25 mV). The swing was a bump peaking 20 to 40 ns after each DAC edge, but
   not from timing: D, DB and DACP crossed within 0.3 ns, and the steered source nodes moved only
   about 45 mV per edge. The assistant DAC's output sources were sized to 1.2 VREF/R1, after
   1 + (Cc + CL)/C1 = 1.17. A sweep of the output source at tt gave 18.4 mV at 1.2, 11.8 mV at 1.1
   and 5.8 mV at 1.0, with the sign of the error flipping below 1.0, and an AC check with ideal
   injected currents also put the optimum near 1.0. The sources were also m copies of one unit,
   which share one mismatch draw. The output sources are now 1.0 VREF/R1, and every DAC mirror
   source is one wide device at L = 6. The row reads 3.2 mV at tt, 8.9 mV at ss_cold and 9.2 mV at
   ff_hot nominally, and over five mismatch samples 3.7 to 6.5 mV at tt, 6.8 to 12.3 mV at ss_cold
   and 8.2 to 11.8 mV at ff_hot (``signoff sim signoff/yermod.toml vg_swing --corner CORNER
   --samples 5``). Most of what
   is left at ss_cold and ff_hot is the assistant DAC current, which follows IBIAS and not R1.

   A 1.5 pF capacitor between VGP and VGN was tried first. It cut the swing by about 30% but
   loaded the opamp output through C1, and the phase margin fell to 56.2 degrees at tt and
   49.7 degrees at ff_hot, so it was dropped.

Stage-1 DAC source in a narrow-width bin
   At w = 2.2 the stage-1 NMOS source of the assistant DAC fell in a narrow-width model bin and
   gave 0.37 uA instead of 0.44 uA, which left 0.08 uA at the first-stage output and a nominal
   input offset of 2.8 mV. At w = 2.75 the nominal offset is 0.21 mV.

Common-mode loop margin
   The CMFB loop started at 33 degrees, and longer loads pushed it to 21 to 30 degrees, because
   of the pole at the CMFB diode node and the loop's high gain. The compensation's nulling
   resistor, a degenerated CMFB pair and shorter loads brought it to at least 52 degrees at every
   corner.

Input offset
   The 3-sigma input offset over 30 mismatch samples at tt read 8.0 mV at first (stretch row,
   limit 6 mV). Single-instance loads, a wider input pair and wider R1 and R1d segments brought it
   to 8.0 mV from 10.7 mV, and single matched devices in the assistant DAC to 6.13 mV. Larger
   first-stage loads would buy about 0.2 mV of sigma but cost 11 degrees of CMFB margin. With R1
   and R1d drawn as units (a new mismatch draw of every device) the same bench read 5.23 mV on
   the schematic. The linear transconductor halved the diode side of its mirrors, so its
   first-stage mirrors now carry twice the current for the same mismatch, and the row reads
   7.49 mV on the extracted block (``signoff sim signoff/yermod.toml offset --corner tt``). No
   further attempt was made this round, so the stretch row stays unmet.

Distributed body capacitance of R1d
   R1, R1d and C1 are now drawn in the schematic as the units that the layout uses (ten 15 kOhm
   strips for each resistor, sixteen 20.5 um MIM units for each C1). With the units, the body
   capacitance of R1d is spread along it, and the R1d current reaches the virtual ground over
   1 to 5 ns after the DAC edge (half of it after about 2.3 ns at tt), while the assistant DAC's
   current arrives at once. The output moves until the R1d current arrives, and C1 carries that
   to the virtual ground. vg_swing rose from 3.2 to 14.0 mV at tt and from 8.9 to 12.6 mV at
   ff_hot (schematic, nominal, single device against units). The quantizer now drives the
   assistant DAC through an RC of the same res_high_po and MIM, squared by two kit inverters. On
   the schematic int1_alone at tt read 13.9 mV without it and 7.0, 5.9 and 7.1 mV with
   l = 20, 30 and 40 um, so l = 30 (2.5 ns) was kept. At ff_hot the same delay gives 20.8 mV
   against 9.2 mV without it on the schematic, and 13.2 mV extracted, which the limit holds.

Assistant transconductor third harmonic
   The assistant sweep (``signoff sim signoff/yermod.toml assist_sweep --corner
   tt,ss_cold,ff_hot``) gave an HD3 of -54.2, -52.5 and -55.5 dBc for the stage-1 current at
   half scale against the -61 dBc budget, with a3/a1 of 0.04 to 0.05 per V2. The common-gate
   node of the class-AB input is about 50 kOhm at its 0.5 uA idle current, 17% of the 250 kOhm
   input resistor, and it falls as the signal current grows, so the transfer expands. The input
   resistors went to 540 kOhm and the diode side of each mirror from four units to two, which
   keeps the transconductance (7.65 uS at tt against 7.66 uS) and gives -70.4, -75.3 and
   -73.2 dBc. No branch cuts off before full scale: the smallest slope is the one at zero input.

Ideal wire loads in the drawn block
   The first integrator's schematic still held four estimated wire-load capacitors, and LVS
   refuses ideal elements. They were removed. The loop_int1 bench, which stays on the schematic,
   now carries the drawn block's own ground capacitance on its outputs (190 fF) and virtual
   grounds (110 fF) instead.

Dummy fingers on the assistant DAC sources
   The first drawing gave 34.4 mV on int1_alone at tt extracted against 13.9 mV on the schematic,
   and vg_swing gave 54, 34 and 70 mV at tt, ss_cold and ff_hot. Swapping device groups of the
   extracted netlist back to their schematic form showed the cause. Two shorted dummy fingers sat
   on DPO and DNO, the assistant DAC's steered source nodes, and the nodes ran out to the riser
   field, so they carried about 75 fF each and coupled to OUTN only. Both nodes jump by v1 at
   every decision, and the charge appeared at the outputs. Width bins of the split fingers,
   resistor heads and the virtual-ground asymmetry moved the figure by less than 0.6 mV. The
   dummies now sit on IBDAC, VDD or DREF, and the nodes join their switches locally (18 and 9 fF),
   which gives 4.2, 8.7 and 13.2 mV at tt, ss_cold and ff_hot.

Extracted C1
   Magic counts the met4 over each MIM unit as a capacitor between the plates, 652 fF for each C1,
   so the extracted C1 is 4.7% larger than drawn. Magic's own MIM cell shows the same, and full
   met4 plates were kept, because a t1 4.7% longer lies well inside the RC spread the loop is
   designed for.

Bias
----

Assistant DAC current from IBIAS
   The assistant DAC's unit current was three 1 uA mirrors of IBIAS, which equal VREF/R1 only at
   typical. Against a ten-unit copy of R1 in the same sample it read -0.4%, +9.9% and -11.7% at
   tt, ss_cold and ff_hot (-15.2 to +14.1% over 30 mismatch samples), and that error set most of
   the 18.5 mV worst swing at ff_hot. The bias cell now holds a servo (``bias_dac_unit``): an
   NMOS pair compares VCM with the top of a replica of twenty R1 units that runs into VREFN, and
   drives an LVT PMOS with 150 kOhm of res_high_po in its source. Two copies of that PMOS cell
   give IBDAC. The tracking error is -0.80 to +0.74% over 30 samples at every corner
   (``signoff sim signoff/yermod.toml bias_track bias_loop --corner tt,ss_cold,ff_hot --samples
   30``), and the whole modulator's supply rose from 71.85 to 75.39 uA at tt (``supply_blocks``).
   The first integrator alone then read 4.2 to 5.4, 6.4 to 7.3 and 4.8 to 7.6 mV over five
   samples at tt, ss_cold and ff_hot, against 4.5 to 5.2, 7.3 to 9.1 and 13.7 to 16.7 mV before
   (``signoff sim signoff/first_integrator.toml int1_alone --corner tt,ss_cold,ff_hot``).

   The servo met these failures on the way.

   - A standard pfet_01v8 at 1.5 uA needs 1.16 to 1.29 V of gate drive at ss_cold, which left its
     gate at 0.2 to 0.35 V, below what an NMOS pair with its gates at 0.9 V can reach. An LVT
     PMOS with 0.225 V across its source resistor puts the gate at 0.66 V.
   - The first cut had 42.7 degrees of margin at ss_cold, because the replica top's pole (300 kOhm
     against the gate of an 80 um2 input device, about 0.5 MHz) sat on the crossover. A 40 um2
     pair with 70 kOhm of source degeneration moves the crossover to 0.33 to 0.39 MHz, with 63 to
     67 degrees of margin.
   - With a 0.25 uA tail the servo stayed off through the whole ramp, because the rising VDD
     couples about 0.65 uA into the servo gate's 4 pF, and then slewed for 18.6 us at ss_cold. The
     tail stays at 0.5 uA and the degeneration lowers the gain instead, which settles in 13.2 us.
   - 150 kOhm of degeneration gave 69 degrees but raised the tracking sigma from 0.31 to 0.45%,
     because the load mirror's offset grows against the pair's falling gain. 70 kOhm gives about
     0.38% and 63 degrees.
   - The open-loop return map, which shows that the loop has a single equilibrium, needed gmin
     stepping at every point of a 1 mV sweep at ss_cold (21 s). It sweeps in 10 mV steps.

   A smaller servo PMOS (W/L 20/4 instead of 40/8, a quarter of the gate capacitance) was tried
   to shorten that settling. It settled in 11.7 us at ss_cold, but the margin fell to 34 to
   43 degrees, because the gate capacitance is the loop's dominant pole, so the 40/8 devices
   stay.

   In the whole modulator's start-up bench the first integrator's common mode at tt, with the
   clock starting at the end of the ramp, settled after 15.9 us against 12.1 us before the change
   (``startup`` in the sign-off, before that bench's solver change). An overload reset about
   15 us into that record pulls the common mode down once. The other corners and the clock
   running through the ramp settle within 10.8 to 13.5 us.

   The added instances change the order of the mismatch draws, so the input offset bench reads
   another set of samples. Over 300 samples at tt its 3-sigma figure is 9.40 mV before and
   9.82 mV after the change, within the sampling error of the two estimates.

Second integrator
-----------------

Outputs railed at start
   The outputs settled at 0.03 V, a stable latched state. The PMOS cascode bias was too high once
   body effect is counted, so the top sources had about 0.2 V of VDS, and mirrors of mixed widths
   were 12 to 45% off. Every mirror is now made of identical units scaled with ``m``, and a
   weaker cascode-bias diode leaves about 0.3 V on the top sources.

DC gain at ff_hot
   The loaded gain was 45.4 dB at ff_hot, because it is about gm times Rg and a wider pair gained
   only 0.3 dB. The CMFB went from four split tails (2 uA) to two degenerated tails (1 uA) and the
   saving went into a 7 uA input tail, which gives 46.6 dB.

Direct path short by the OTA's own 1/gm
   The model bench's step test of the second integrator (``model_int2``) read a direct-path gain
   of 0.154 at tt, 0.158 at ss_cold and 0.147 at ff_hot against Rz/R2 = 0.1875, with the
   integration slope within 3.5% of R2 C2. The same network with an ideal amplifier reads 0.1878,
   so the loss is the folded cascode's finite gm. Its virtual ground must follow the output
   current (C2, the 1 pF output capacitors and Rg), which takes about 1/(gm R2) off the gain.
   With the measured gain the model gave 71.9 dB at ss_cold, under the 72 dB row, and 64.7 dB at
   ff_hot. Rz went from 112.5 to 132 kOhm, which reads 0.185, 0.189 and 0.178 at the three
   corners. The ideal-loop element values in ``model/loop.py`` keep 112.5 kOhm, because they
   stand for the gain that the loop needs.

Direct path moved with the trim code
   The first trimmed network put each C2 trim unit behind an LVT transmission gate at ZP (W 0.5
   and 1 um a unit, L 0.5 um) and kept the 16 fixed units wired straight to ZP. The direct-path
   gain then read 0.1843, 0.1868, 0.1885 and 0.1905 at codes 0, 4, 8 and 15 at tt, 2.17% off
   code 4 at ff_hot (``loop_int2``), and ten times wider gates made it 7.2% at tt. A gate held on
   by a static code puts its channel capacitance from ZP to AC ground, which takes part of the Rz
   current and raises the real part of the feedback by about Rz Cp/C2, and Cp grew with every
   unit switched in. The OTA's own loss, about (1 + CL/C2)/gm, also falls as C2 grows. The gates
   are now the smallest that the kit allows (0.42/0.15 um NMOS and 0.42/0.35 um PMOS a unit), and
   the fixed units sit behind the same gate, held on, so Cp grows in step with C2. The worst
   distance from code 4 is now 1.14%, 0.66% and 1.21% at tt, ss_cold and ff_hot.

LVT PMOS of 0.15 um
   The first Rg segment switches used ``pfet_01v8_lvt`` with L = 0.15 um, and ngspice stopped
   with "could not find a valid modelname". The kit's LVT PMOS starts at L = 0.35 um.

RC tuner
--------

Comparator wrong at the default reltol
   The tuner's first StrongARM (W 4, L 1 um tail, fast fall) gave the same answer for inputs of
   -46 and +46 mV at ff_hot under ``reltol=1e-3``, and erred at 10 to 30 mV on ideal inputs.
   ``reltol=1e-4`` mended that one. The final comparator (below) decides correctly at 1e-3, and
   1e-4 gave the same decisions to 0.1 mV at every corner for a third more CPU, so the bench
   keeps the default.

Wrong decisions up to 63 mV under mismatch
   In the first 30-sample runs, 9 of 90 samples tuned outside 1.0 to 1.2 (r c from 0.86 to 1.28).
   The tail's fall kicked both gates by about 200 mV, and they settled unevenly through the
   mismatched swap switches, while the latch's offset sat behind a weak input pair. A slow tail
   (W 0.42, L 1 um), a W 2 L 0.5 um pair, L = 0.5 um latch devices, W = 2 um swap switches and 16
   MIM units on the tap mended it.

Comparison operators in the bench's control block
   ``let x = a > b`` in an ngspice control block redirects output, so the decisions came out as
   raw voltages. The deck uses ``gt`` and ``lt``. A vector made after an ``op`` is not visible
   after the next ``tran`` either, so every level is measured inside its own transient.

Tuned code on the edge between two codes at tt
   With an 8/11 tap the search's threshold lay at r c = 1.124, and with the final C2 switches
   code 6 read 1.1244 at tt, so the nominal code moved between 5 and 6 with any small change of
   the cell (``trim_search`` at tt). An 11/15 tap puts the threshold at r c = 1.105, at least 1.3%
   from the nearest code at every corner, and the codes are 5, 1 and 11 at tt, ss_cold and
   ff_hot.

Comparator offset pulled the tuned RC low
   The comparator's own offset is several mV (3.7 to over 10 mV at ss_cold seeds), while a code
   step moves the held voltage by about 3.3 mV per 1% of RC. With a bit kept only when both
   swapped decisions agreed that the replica passed the tap, every step that the offset decided
   dropped its bit, and 19 of 30 samples at ss_cold ended one code low, down to r c = 1.012
   (``signoff sim signoff/yermod.toml trim_search --corner tt,ss_cold,ff_hot --samples 30``).
   A bit is now dropped only when both decisions agree that the replica fell short, so a
   disagreement keeps it. The 90 samples read 1.070 to 1.135, centred on the target.

Divider tap still settling at the first charge
   With the search state machine's RTL driving the replica (``trim_search``, one transient from
   RSTN to the end of the search), sample 4 at tt ended at code 8 with r c = 1.225, above the
   1.2 limit. Its first decision at code 8 read a pass on a replica that held 1.076 V against a
   settled tap of 1.110 V. The first state machine woke the tuner only at the ready check, 21
   clocks before that decision, and the divider's 11/15 tap settles with about 2.1 us (0.53 MOhm
   against the 16 MIM units that hold it), so the tap was still low. The older bench had run each
   step as its own transient from an operating point, with the divider already settled. The
   tuner now wakes when the synchronized RSTN releases, so the divider settles through the
   64-clock wait, and the testbenches check that EN is high through the wait. The same sample
   then ended at code 6 with r c = 1.124, and the 90 samples at 1.072 to 1.176.

Replica floating between reset and charge
   The state machine leaves one clock between the replica's reset and its charge, so that the
   two never overlap. In that clock the replica rose by 2 to 6 mV (leakage of the charge switch,
   up to 6 mV at ff_hot), and the trim search bench, which required the charge to start within
   5 mV of VREFN, failed 11 of 90 runs. For an RC charge a start 6 mV high leaves the held
   voltage about 1.5 mV high at the decision, a quarter of a code's 6 mV, so the bench now allows
   10 mV and times the charge from the voltage where it starts.

Ready check passed on rising references
   The ready check was meant to stop a search on ramping references, on the review's finding that
   a replica charged from a ramping reference reads slow. With RSTN high while VREFP and VREFN
   ramp from zero over 60 us and VDD is up (``make ready-ramp``, nominal sample), the replica
   read fast instead: the check passed at 26.8 us at tt and ff_hot with VREFP at 0.60 V, and the
   search ended at code 12 against the table's 5 and 11. At ss_cold the first check failed and
   the search after the second one found code 1. Both the tap and the replica lag the rising
   reference, and in these runs the replica ended above the tap at codes where the settled
   replica falls short of it. Not fixed: RSTN must be released after the references
   settle. A second search that must agree with the first, or a detector of settled references,
   is the next step, and the item stays in ``signoff/pending``.

Search never ended with slow passives on a hot die
   At ff, 1.98 V and 70 C with res_high_po and MIM high (corner ``ff_rc_high``) the replica read
   r c = 1.120 to 1.130 at code 0, above the tap's 1.105, so the ready check, which then needed
   code 0 to pass the search's seven-clock charge, failed in all 31 runs, and DONE never rose.
   At ss, 1.62 V and 70 C with the same passives (``ss_hot_rc_high``) 3 of 30 samples failed in
   the same way at r c = 1.054, where code 0 clears the tap by only about 15 mV, within the
   comparator's offset (``signoff run signoff/trim_crossings.toml`` on the earlier RTL, 33 of 60
   samples outside). The sign-off had run the search at tt, ss_cold and ff_hot only, and the trim
   search's crossing run (section Crossings) was made before the state machine and its check
   existed.

   The check now charges fourteen clocks, which reach the tap at twice the search's RC. For an RC
   charge at r c = 1.13 that ends 0.19 of the reference span (about 170 mV) above the tap. The
   search then drops every bit at those corners and ends at code 0. Both corners have the rows
   ``trim_done`` and ``trim_rc`` in a configuration of their own, ``signoff/trim_crossings.toml``,
   which CI runs beside the others (below, Crossing corners in the main configuration). From rest
   (``signoff sim signoff/crossings/yermod.toml startup --corner ff_rc_high,ss_hot_rc_high
   --samples 0``) DONE rose at 62.70 and 62.93 us with code 0 on the trim pins at both corners and
   both clock timings, and every start-up row held (15.7 and 16.1 us at ``ff_rc_high``).

   What the check still stops is a search on absent references. With VREFP and VREFN at zero it
   failed at every attempt at tt, ss_cold and ff_hot, and with them held at 0.50 and 0.44 V at tt
   and ss_cold, as the seven-clock check did (``make ready-ramp``, which runs both beside the
   ramp). It no longer stops the first search on ramping references at ss_cold, which the
   seven-clock check had stopped by chance (section Ready check passed on rising references).
   ``make ready-ramp`` now ends at code 8 at tt, 12 at ss_cold and 12 at ff_hot, against 5, 1 and
   11.

Crossing corners in the main configuration
   The two crossings first went into ``signoff/yermod.toml`` as corners of the trim rows. Every
   locked row without a corner list then ran there too (the DC transfer, loop, offset, noise,
   start-up and model benches), the spec check took 2234 s against 1806 s, and the model bench
   failed at ``ff_rc_high``, which has no trim code in the table (fresh-clone ``.ci/run`` of
   9cd09f0, exit 1). The corners and their two rows now stand in ``signoff/trim_crossings.toml``.

Crossings
---------

Each block's shortest bench was run outside CI (``make crossings``) at fast and hot with a
1.62 V supply and with the passives against the transistors (res and cap high with ff at 1.98 V
and 70 C, low with ss at 1.62 V and 0 C). Slow and cold is the ss_cold corner itself. Every row
held, with the extracted first integrator in the whole-modulator benches. The table is the run
made after Rz went to 132 kOhm. The run before it, with 112.5 kOhm, held every row too.

.. list-table::
   :header-rows: 1

   * - figure
     - ff, 1.62 V, 70 C
     - ff, RC high
     - ss, RC low
   * - first opamp phase margin, differential and CMFB (deg)
     - 57.1 and 51.0
     - 71.9 and 62.4
     - 58.9 and 54.0
   * - second OTA phase margin, differential and CMFB (deg)
     - 73.5 and 68.4
     - 72.0 and 74.4
     - 72.3 and 68.2
   * - input-referred noise (uVrms)
     - 26.1
     - 28.5
     - 23.2
   * - assistant HD3, first-stage and output current (dBc)
     - -70.4 and -71.4
     - -80.2 and -83.2
     - -69.8 and -75.6
   * - virtual-ground swing, nominal (mV)
     - 11.9
     - 15.5
     - 15.8
   * - DC transfer error, +half and -half scale (% FS)
     - 0 and 0
     - 0 and 0
     - 0 and 0.78
   * - overload recovery error (% FS)
     - 0
     - 0.78
     - 0
   * - quantizer wrong decisions, retiming margin (ns)
     - 0, 0.49
     - 0, 0.28
     - 0, 0.54

The first attempt, with Rz at 112.5 kOhm, ran the crossings at low priority beside CI, and the
three whole-modulator benches at 1.62 V were stopped by the 30-minute limit of a run before they
finished. They were run again once CI had finished.

After the tracking bias and the new quantizer and second-integrator rows, their benches
(``bias_track`` and ``bias_loop`` with 30 samples, ``quantizer``, ``loop_int2``) ran again at the
same crossings (``make crossings`` limited to those benches), and every row held. The IBDAC
tracking error stayed within -0.77 to +0.78%, the servo's margin at 64.9 degrees or more and its
settling at 13.0 us or less, the assistant drive lag at 1.42 ns or less and the direct-path
gain between 0.179 and 0.189. The whole-modulator benches were not run at the crossings again.

Trim codes at the crossings
   With the state machine's RTL and its fourteen-clock ready check, the search finds code 11
   (r c 1.097) at ff_hot with 1.62 V (``signoff sim signoff/yermod.toml trim_search --corner
   ff_hot --at vdd=1.62 --samples 0``), code 13 (1.070) with RC low (``signoff sim
   signoff/crossings/yermod.toml trim_search --corner ss_rc_low --samples 0``), and code 0 with
   RC high, where the rows of ``signoff/trim_crossings.toml`` run it (at ``ff_rc_high``, and at
   ss, 1.62 V and 70 C with RC high, ``ss_hot_rc_high``). ``loop_int2``
   ran at the same crossings when the trim was added (``signoff sim signoff/yermod.toml loop_int2
   --corner ff_hot --at vdd=1.62 --samples 0`` and ``signoff sim signoff/crossings/yermod.toml
   loop_int2 --corner ff_rc_high,ss_rc_low --samples 0``), and every trim row held (direct path
   within 1.19% of code 4, margins from 69.9 degrees). The benches
   pick their code by temperature, and the crossing corners share their temperatures with ff_hot
   and ss_cold, so the whole-modulator benches run there at codes 11 and 1, not at the codes that
   the tuner finds. With RC high and code 11, t2 reads 5.85 us, 1.87 times 8 Ts, so those
   crossings now test the loop far off its trimmed point.

Simulation cost
---------------

One clock of the whole modulator cost 0.425 s of CPU at tt and 0.463 s at ss_cold in the first
landing (64-clock run, ``reltol=1e-4``), and the tone bench 30.5 minutes. The figures below are
16.5-clock runs of the vg_swing deck at tt on this machine while other jobs shared it, so they
compare with each other but not with the first landing's.

.. list-table::
   :header-rows: 1

   * - netlist
     - analysis time (s)
     - device load time (s)
     - equations
   * - first landing, schematic
     - 15.8
     -
     -
   * - this schematic (units, detector, reset switches, assistant drive)
     - 20.1
     - 15.0
     - 1575
   * - Magic's netlist of the drawn block
     - 52.2
     - 37.1
     - 2452
   * - the same with its parallel fingers merged
     - 33.1
     - 22.9
     -

Device evaluation takes most of the time, and Magic's netlist holds 192 transistor fingers in the
first integrator, against 67 instances once the fingers between the same nets, with the same W and
L, are merged with ``m``. ``scripts/fingers.py`` does that merge (averaging each junction on its
own net), and ``signoff/yermod.toml`` simulates the merged netlist. It gives the same
virtual-ground swing as Magic's netlist within 0.02 mV at every corner (6.99, 8.32 and 13.33 mV
against 6.97, 8.32 and 13.33 mV). Merging the series resistor segments as well, and moving
couplings below 1 fF to ground, gained only 12% more, so neither is done.

KLU with device bypass was held to the rule of the plan's CPU section. Against a 160-clock
``reltol=1e-5`` run of the tone input, ``reltol=1e-4`` with ``bypass=1`` and ``klu`` kept all 160
decisions at tt, and at ss_cold the first 104, with the first difference at clock 105 on a
0.15 mV comparator input (the same as plain ``reltol=1e-4``). vg_swing read 7.02, 8.32 and
13.37 mV against 6.99, 8.32 and 13.33 mV, and dc_transfer stayed within one count. The 160-clock
run at ss_cold took 3 min 35 s against 5 min 55 s without them (bypass alone, 4 min 27 s), so
every whole-modulator transient now sets both. The start-up bench, which starts from rest, keeps
plain ``reltol=1e-4``, because the rule was not run on it.

Even so, the whole of ``.ci/run`` on a fresh clone took 124 minutes of wall time on 8 cores, far
above the 30 minutes aimed at. The sign-off of ``signoff/yermod.toml`` spent 111 minutes in its
spec check, almost all of it the 4160-clock tone bench on the extracted first integrator, and
``signoff/first_integrator.toml`` took about 6 minutes. The tone bench's ``minutes`` was set to 180. A
shorter record is not used, because the plan (*Yermod architecture*, section CPU) gives a spread
of 2.2 dB for a 2048-clock record of the ideal loop, which would leave the 68 dB row too little
margin.

With the model, the decimator and the flow added, ``.ci/run`` on a fresh clone took 151 minutes
(08:00 to 10:31 on 8 cores). The spec check of ``signoff/yermod.toml`` took 114 minutes, still set
by the tone bench, while the model bench (about 17 minutes a corner, half of it its own
transistor DC transfer), the flow (5 minutes) and the decimator bench ran beside it. The three
faults then took 31 minutes, most of it the ``assistant_drive_swapped`` fault, which reruns
vg_swing's 15 samples two at a time, and the model bench at ss_cold for ``rz_half_length``.

Tone bench over CI's two-hour limit
   CI runs ``.ci/run`` for at most two hours, and the run above (151 minutes here, with the spec
   check at 108 minutes on CI's machine) was stopped during the faults. The tone bench alone set
   the spec check's length: one 4160-clock transient on one core, at 1.65 s a clock under the
   load of the other benches, while everything else had finished by 49 minutes.

   First attempt, a looser truncation-error tolerance. These runs, and the profile below, used
   the tone deck that signoff had assembled at tt in that CI run (at ss_cold with the header and
   cells of its dc_transfer run there), cut to 160 clocks
   with ``.options trtol=N`` added, run by ``ngspice -b``; the copies were not kept. At tt a run
   took 246 s with the rig's settings (ten runs sharing the 8 cores) and 152, 123 and 101 s with
   ``trtol`` at 30, 50 and 100 against the default 7. The comparator then decided the wrong way:
   with ``trtol=30`` inputs of +2.1, +3.7 and +2.4 mV came out negative from the second clock on
   at ss_cold, and with ``trtol=50`` a -19 mV input came out positive in the first clock, where
   the rig's own settings decided each of them by the sign of the input. The
   time-step control is what keeps the StrongARM's regeneration right, so it stays at its
   default.

   Where the time goes (the same deck cut to 128 clocks at tt, with ``rusage all``): 1842 equations,
   171 accepted time points a clock and a third as many rejected; of those accepted after
   settling, about 100 fall in the 2.5 ns after the two clock edges, where the comparator, its
   buffers, the flip-flop and the DAC switch, and 127 in the 10 ns after them. Device evaluation
   takes 59% of the time and the matrix factor 22%.

   Fix: the tone bench is now ``scripts/tone_bench.py``, a command bench that runs
   ``benches/tone.sp`` twice at once, as two ngspice processes, with the tone on bin 3 of a
   2048-clock record (3.75 kHz) starting at 0 and at 90 degrees, 64 clocks to settle each, and
   averages the two Hann spectra before it reads SNDR and HD3. HD2 (7.5 kHz) and HD3 (11.25 kHz)
   stay in the band. On the ideal loop (``make tone-spread``, ``model/tone_spread_result.md``, 200
   starts) the averaged pair spreads from start to start as one 4096-clock record does (standard
   deviation 1.49 against 1.48 dB; one 2048-clock record alone, 2.24 dB) and reads 0.9 dB higher
   on average, because its noise sum starts above the signal bins at 6.25 kHz instead of
   3.1 kHz, where the shaped noise is small. Its 2.5% point is 72.5 dB against 71.7 dB. The 68 dB
   row keeps its margin of more than three standard deviations.

   The new bench at tt (``signoff sim signoff/yermod.toml tone --corner tt``, extracted first
   integrator, beside a few short runs) read 74.29 dB SNDR and -96.4 dBc HD3 in 59 minutes, where
   the 4096-clock record had read 71.6 dB and -80.2 dBc in the fresh-clone run of ``.ci/run``
   above. The larger of the two records' peaks was 0.309 V for v1 and 0.087 V for v2. With the
   two records side by side, a clock cost 1.68 s, as much as the single record's had cost beside
   seven other benches, so the spec check can now be no shorter than the rest of its benches:
   about 21000 s of simulation on 8 cores besides the tone's 7000 s.

   ``.ci/run`` also runs ``signoff/first_integrator.toml`` beside the whole modulator's sign-off
   instead of before it, and prints its report after.

   With both changes, ``.ci/run`` on a fresh clone (empty HOME, ``CI=true``) took 109 minutes,
   14:01 to 15:51 on 8 cores, exit 0, SIGNOFF PASS for both configurations. The spec check of
   ``signoff/yermod.toml`` took 4590 s: its other benches had finished after 61 minutes and the
   tone bench after 76, with the same 74.29 dB as the run above. The three faults took 1906 s.
   The sign-off of ``signoff/first_integrator.toml``, beside it from the start, spent 693 s in its
   spec check (242 s when it ran alone). That is inside CI's two
   hours by 11 minutes on this machine, and still far above the 30 minutes aimed at; the next
   saving has to come from the whole-modulator clock itself.

Sign-off over 60 minutes and 250 CPU-minutes
   The review's measurement of the landed main (a fresh clone with ``rusage time`` as the last
   line of every deck, run as CI runs it) took 86 minutes and 464 CPU-minutes: the tone 123,
   vg_swing 89, int1_alone 70, the swapped-drive fault 45, overload 33, model 22, dc_transfer 20,
   start-up 15 and the detector 10. The plan's budget is 60 minutes and 250 CPU-minutes.

   Every run now prints its own CPU time: each deck ends its ``.control`` block with
   ``rusage time`` and prints it before each ``reset`` too, and each command bench prints
   ``cpu_s``, the CPU time of its own process and of every process that it waited for (ngspice,
   Verilator and the model, Icarus, OpenROAD). ``make cost`` lists every run of the last sign-off
   of both configurations, bench by bench, corner by corner and sample by sample, with the total
   in CPU-minutes, and fails on a run whose time it cannot read. ``.ci/run`` prints it. The deck
   figure is ngspice's analysis time, as in the review's table, and leaves out netlist parsing.
   DRC, LVS and extraction are checks, not bench runs, and are not in the listing.

   These cuts were measured and kept.

   - Faults aimed at short rows. ``assistant_drive_swapped`` is caught by a new quantizer row,
     ``assistant_drive_polarity``, which counts the decision edges on which DA does not follow D
     or DAB does not follow DB (0 at every corner, 12 of 12 with the fault). A second new row,
     ``assistant_drive_lag``, holds the DA and DAB crossings within 2.5 ns of the zero crossing
     of the R1d current on their side, with R1d drawn as its ten units (0.99, 2.03 and 0.76 ns at
     tt, ss_cold and ff_hot). ``rz_half_length`` is caught by ``int2_direct_gain``, an .ac figure
     of the second integrator with both loops closed, the real part of v2/v1 at 100 kHz (0.186,
     0.190 and 0.180, within 1% of the model bench's step response, against 0.081, 0.084 and
     0.075 with the fault). The three faults took 39 s instead of 1444 to 1906 s.
   - int1_alone, which has no comparator, at reltol 3e-4 with KLU and bypass. Against plain
     reltol 1e-4 on the same netlist, every one of its fifteen samples moved by at most 0.13 mV
     (at most 0.064 mV with KLU and bypass at 1e-4, and up to 0.50 mV at 1e-3, which was not
     used). The sample-to-sample standard deviation is 0.24, 0.62 and 1.1 mV at tt, ss_cold and
     ff_hot. It cost 11.4 CPU-minutes in the sign-off, against 70.
   - trtol 10 on every whole-modulator transient. Against a 160-clock reltol 1e-5 run of the
     tone input, it kept all 160 decisions at tt, and at ss_cold the first 44, with the first
     difference on a 0.44 mV input, where the earlier setting kept the first 143 and differed
     next on 0.08 mV. No decision of either run went against the sign of a comparator input above
     1 mV. It took 14% fewer time points. vg_swing moved by at most 0.08 mV in six samples at the
     three corners, and dc_transfer and overload read 0% at every corner with both settings.
   - The detector bench ramps both outputs at once, each into its own comparator, in one
     transient instead of two. 177 of its 180 trip figures were unchanged, and three at ff_hot
     moved by one ramp step (2.7 mV) either way. It costs 22.5 CPU-minutes against 45.1.
   - The start-up bench, which starts from rest, with the whole-modulator settings (reltol 1e-4,
     KLU, bypass and trtol 10). Against plain reltol 1e-4 every figure of both clock timings
     agreed within 0.04 us and 0.3 mV at every corner (the two ran under different loads, so
     their CPU times are not compared here).
   - Five sign-off jobs on 8 cores (``-j``), and one for the block configuration beside it.

   Whole-modulator runs slow each other down. A 48-clock vg_swing run at tt cost 35.6 s of CPU
   with two short runs beside it, 47 s with three copies at once, 55 s with four and 66 s with
   six, so throughput grows by only 12% from five processes to eight while the CPU per run
   grows by 41%. Five jobs, one of them the tone bench's two records, keep about seven processes
   busy.

   These were measured and not kept.

   - chgtol 1e-13 and 3e-14 cut the time points by 62% and 41%, and decided inputs of 5.6 mV and
     17 mV the wrong way in the first clocks.
   - trtol 15 cut them by 27%, and decided a -2.8 mV input the wrong way at clock 20 at tt.
   - A maximum step of Ts/8 instead of Ts/16 saved 3% of the time points and no CPU, and abstol
     1e-10, vntol 1e-5 and itl4 30 changed nothing.
   - On the extracted first integrator, dropping every coupling capacitance saved 14.5% and took
     the swing of a 48-clock run at tt from 7.7 to 11.9 mV. Merging the series segments of its
     res_high_po resistors (118 segments into 9) saved 16% and took it to 4.8 mV. Both hide a
     coupling that moves a figure.
   - KLU and bypass alone on the start-up bench cut its CPU by 23% and gave the same figures
     with the clock running through the ramp. With the clock starting at the end of the ramp at
     tt, the loop took another path and the first integrator settled at 11.18 us against
     12.07 us, while moving that clock by 1 and 2 ns moved the figure by 0.001 us. That start is
     sensitive to the solver, and both of its paths settle well inside the 20 us row.
   - A tone record split into more records, on the ideal loop over 40 starts: four records of
     1024 clocks (tone on bin 3) spread by 1.87 dB against 1.60 dB for the present pair, and three
     of 1536 by 1.52 dB, 0.24 dB higher on average. Three records would cost 576 clocks more, and
     the pair no longer sets the wall time, so it stays. That ideal-loop run was a scratch script,
     not kept in the project.

   The first fresh-clone run of ``.ci/run`` after these changes, before the detector bench's
   change, took 54.5 minutes (3273 s, 21:59 to 22:54 on 8 cores), with SIGNOFF PASS for both
   configurations, the spec check of ``signoff/yermod.toml`` in 3207 s and its faults in 39 s.
   It listed 321.4 CPU-minutes: the tone 87.4, vg_swing 50.6, the detector 45.1, dc_transfer
   33.6, model 32.7, start-up 28.3, overload 22.6, int1_alone 11.4, the flow 4.4 and supply 2.0.
   The listing itself then failed, because a command bench's output is its ``command.log``, not
   a ``run.log``. The listing reads either now.

   The final fresh-clone run (commit 0d0197b, empty HOME, ``CI=true``) took 46.0 minutes
   (2761 s, 23:19 to 00:05 on 8 cores), exit 0, with SIGNOFF PASS for both configurations. The
   spec check of ``signoff/yermod.toml`` took 2690 s and its faults 40 s, and
   ``signoff/first_integrator.toml`` spent 726 s in its spec check beside it. ``make cost``
   listed 275.9 CPU-minutes in 281 runs, against the review's measurement of the landed main:

   .. list-table::
      :header-rows: 1

      * - group
        - review (CPU-minutes)
        - final run (CPU-minutes)
        - runs
      * - tone (tt)
        - 123.0
        - 82.3
        - 1 command, two records
      * - vg_swing
        - 88.5
        - 49.2
        - 15
      * - int1_alone
        - 70.0
        - 11.3
        - 15
      * - fault assistant_drive_swapped
        - 45.1
        - 0.6
        - 3 (quantizer)
      * - overload
        - 33.3
        - 21.7
        - 3
      * - model
        - 22.4
        - 32.3
        - 3
      * - dc_transfer
        - 19.6
        - 33.1
        - 3
      * - startup
        - 15.3
        - 15.6
        - 3
      * - detector
        - 10.3
        - 20.5
        - 90
      * - supply
        - 6.7
        - 2.2
        - 1
      * - fault rz_half_length
        - 5.4
        - 0.0
        - 3 (loop_int2)
      * - the rest
        - 0.9
        - 7.1
        - 141
      * - total
        - 464
        - 275.9
        - 281

   The two columns are not measured alike in every row. The model row now holds the model
   bench's whole CPU (its block decks, its own transistor DC transfer, Verilator and the model
   runs), where the review's left out all but ngspice. The review's detector, dc_transfer and
   start-up figures look low for their runs, which hold two transients each with a ``reset``
   between them (ngspice's count starts again at each ``reset``), so they may hold the second
   transient of each run only. The detector's transients take 14 to 15 s of analysis each here. The rest is the flow (4.8), the sinc3 bench and its fault, the
   small-signal and bias benches and the quantizer.

   The wall time meets the 60-minute budget. The CPU figure misses the 250 CPU-minute budget by
   26 CPU-minutes (10%), after the attempts above. Four whole-modulator runs and the tone's two
   records run at once at the start, and a whole-modulator clock costs 1.1 to 1.3 s of CPU
   there against 0.73 s alone, so the remaining lever is fewer runs at once, which would take the
   wall time past 60 minutes, or a cheaper clock. The target stays in ``signoff/pending``.

Cost of the RC trim
   The first fresh-clone run with the trim (commit a9f2379, 8 cores) took 82.5 minutes and
   listed 497.3 CPU-minutes, against 46.0 minutes and 275.9 CPU-minutes for 0d0197b. The two
   ran on different machines, and int1_alone, which the trim leaves alone, read 17.4 against
   11.3 CPU-minutes, so the listings cannot tell the trim's share.

   The trim's share was measured side by side on one machine: git worktrees of 5fa88f7 (the
   last commit before the trim) and 96488cc, each with the same ``make extracted`` output, run
   at once with ``signoff sim signoff/yermod.toml supply loop_int2 model --corner tt``. The
   supply deck that signoff had assembled in each tree was then run three times from each tree
   at once with ``rusage all`` in place of ``rusage time`` (six ngspice processes on 8 cores):

   .. list-table::
      :header-rows: 1

      * - run at tt
        - before the trim
        - with the trim
      * - supply deck, 96.5 clocks, analysis time of three runs (s)
        - 34.8, 36.5, 34.4
        - 41.0, 44.2, 43.1
      * - its time points and Newton iterations
        - 17971 and 80151
        - 17959 and 79895
      * - transistor instances in the whole modulator (merged fingers count once)
        - 280
        - 344
      * - model bench, its ``cpu_s`` (block decks, its transistor DC transfer, the model)
        - 263.1
        - 323.7
      * - loop_int2, analysis time (s)
        - 0.44
        - 0.67

   The trim takes no more time points; each one costs 21% more (matrix load 22%, factor 20%), as the
   64 transistors that it adds (four on each of the five C2 groups a side, two on each of the four
   Rg segments a side, and the four inverters) are evaluated at every point, since ZP, the Rg taps
   and the OTA outputs move. The fixed group's switches stay: they keep the switch capacitance at ZP
   in proportion to C2, which holds the direct path within 2% over the codes (section Second
   integrator, entry Direct path moved with the trim code). So the trim adds about a fifth to every
   whole-modulator clock, which is most of the sign-off's CPU. The trim search's 93 runs (30
   samples and the nominal sample at each corner) add 2.6 CPU-minutes in the run below, and 4.2
   in a9f2379's.

   The fresh-clone run of ``.ci/run`` on 96488cc (empty HOME, ``CI=true``, 15:41 to 16:08 on 8
   cores, a faster machine than a9f2379's) took 27.0 minutes (1622 s), exit 0, with SIGNOFF PASS
   for both configurations. The spec check of ``signoff/yermod.toml`` took 1558 s and its faults
   30 s. ``make cost`` listed 155.0 CPU-minutes in 377 runs: the tone 44.2, vg_swing 26.7,
   dc_transfer 18.0, model 17.3, the detector 15.3, overload 12.8, start-up 7.2, int1_alone 5.0,
   trim_search 2.6, the flow 2.5 and supply 1.0. Both budgets hold on that machine. On
   a9f2379's machine they did not, and without a fixed reference deck run on both, the two
   listings do not say how much slower that machine is; int1_alone, the same on both, read 5.0
   against 17.4 CPU-minutes.

Time points of the co-simulated search
   The start-up bench now runs the search state machine's RTL in Icarus through ngspice's
   ``d_cosim`` beside the whole modulator and the RC tuner, over 80 us instead of 60 us, as two
   processes at once (one for each clock timing). At tt it took 597 CPU-seconds, against 140 for
   the two 60 us transients before, on a machine shared with other jobs. The record held 874 time
   points per microsecond against 347, and the extra points sit at the clock edges. A 25 us cut
   of the late-clock run at tt gave 11885 time points with the co-simulation and 5961 with the
   digital part replaced by fixed sources, so the event-driven interface itself doubles the
   points at every edge. Moving the clock bridge's event onto the clock source's own breakpoint
   (0.5 ns delay), slower DAC-bridge edges (1 ns) and removing the comparator's clock gate each
   left the count within 0.2%. The cost is kept, because the row needs the code that the RTL
   sets on the transistors, and ``make cost`` lists it.

   The fresh-clone run of ``.ci/run`` on 2366c44 (empty HOME, ``CI=true``, 17:03 to 17:34 on 8
   cores, the machine of the 96488cc run) took 31.4 minutes (1885 s), exit 0, with SIGNOFF PASS
   for both configurations: the spec check of ``signoff/yermod.toml`` in 1806 s (51 rows) and its
   five faults in 34 s. ``make cost`` listed 191.5 CPU-minutes in 379 runs, against 155.0 for
   96488cc: the start-up bench 42.6 (7.2 before), the trim search 9.4 (2.6, now 140 clocks from
   RSTN with the RTL), the flow of the decimator and the search 4.4 (2.5), the search's logic
   bench 0.0, and the tone 44.1, vg_swing 22.2, model 20.6, dc_transfer 14.7 and the detector
   14.7 as before within the machine's spread. Both budgets hold on this machine.

Cost of the trim search's crossings
   The fresh-clone run of ``.ci/run`` on 8dd2711 (empty HOME, ``CI=true``, 06:03 to 06:40 on 8
   cores) took 36.4 minutes (2181 s), exit 0, with SIGNOFF PASS for ``yermod`` (spec check
   2079 s, 51 rows, five faults), ``first_integrator`` and ``trim_crossings``. ``make cost``
   listed 228.1 CPU-minutes in 439 runs. The new configuration's 60 runs took 8.6 CPU-minutes,
   and the main trim search 12.8 against 9.4, with its record 150 clocks long instead of 140.
   Run side by side at tt from worktrees of 8d0c446 and 8dd2711, three at once from each, the
   trim search took 9.0, 9.6 and 9.6 CPU-seconds before and 9.4, 9.2 and 7.2 after, so the
   longer check costs less than the spread. The rest of the rise came from the machine, not
   from the change: the tone read 51.0 against 44.1 CPU-minutes, vg_swing 31.3 against 22.2 and
   dc_transfer 20.5 against 14.7, none of them changed, and the supply deck at tt, three runs at
   once, took 62.4, 64.5 and 65.8 s of analysis against 41.0, 44.2 and 43.1 s in the trim's
   side-by-side runs. Both budgets still hold here.

Model
-----

The real-number model (``model/yermod_model.sv``, run by Verilator) steps the loop 64 times a
clock. At each corner the ``model`` bench takes its parameters from block simulations and writes
them to ``params.txt`` in its run folder.

.. list-table::
   :header-rows: 1

   * - parameter
     - deck and figure
     - netlist
   * - R1 C1, DAC gain against the input, input offset, assistant residuals
     - ``model_int1``, slopes of v1 and mean vg with static inputs
     - extracted
   * - R2 C2 and the direct path's gain
     - ``model_int2``, step response of v2
     - schematic
   * - first opamp GBW and DC gain
     - ``loop_int1``, ``ugf_hz`` and ``dc_gain_db``
     - schematic
   * - first opamp cubic coefficient
     - ``opamp_sweep``, stage-1 current over +-50 mV at the operating point
     - schematic
   * - second OTA GBW and DC gain
     - ``loop_int2``
     - schematic
   * - assistant cubic coefficient
     - ``assist_sweep``, stage-1 current
     - schematic
   * - input-referred noise
     - ``noise``, white with the same rms in 20 Hz to 20 kHz
     - extracted, .noise estimate
   * - retiming delay
     - ``quantizer``, ``dac_edge_ns``
     - schematic

Rg C1 scales with the measured R1 C1, and the opamps' output ranges are those read from the
transistor overload runs (``model/loop.py``). The second OTA's current limit is left out, so the
model recovers from overloads that lock the transistor loop without the detector. The agreement
rows run the model without noise, as the transistor transient has none.

SNDR record and its spread
   A single 2^18-clock record of a -6 dBFS tone near 1 kHz spread by 0.23 dB (standard deviation
   of 32 records over eight noise seeds and four tones, 71.92 to 72.91 dB) with the ss_cold
   parameters of ``model/params``. The row therefore takes the mean of four records, at 986,
   1006, 1045 and 1064 Hz. Over the eight seeds that mean read 72.28 to 72.67 dB, a standard
   deviation of 0.13 dB, against a mean margin of 0.38 dB to the 72 dB row.

HD3 at the fast corner
   The model reads -79.5 dBc of HD3 at -6 dBFS with the ff_hot parameters, against the -90 dBc
   stretch row, and -97.3 and -99.6 dBc at tt and ss_cold. With ideal opamps and both cubic
   terms removed it still reads -77.9 dBc, so the third harmonic comes from the single-bit loop
   itself, whose coefficients grow as the RC products fall 25%, and not from a circuit's
   nonlinearity. The row was a stretch row and stayed listed as unmet until the RC trim, which
   brings it to -103.1, -99.9 and -100.7 dBc at the corners' codes 5, 1 and 11 (model bench in
   the sign-off).

Parameters taken at old codes
   The first trim table read codes 6, 1 and 13, and the search on the transistor replica then
   found 5, 1 and 11. Parameters measured at the old codes were scaled to the new ones in the
   sweep without any error. The model bench fails unless ``model_int2`` ran at its corner's
   code, and a test now fails when the ``trim_code`` of a committed ``model/params`` file
   differs from the table.

Two builds of the model at once
   ``model.trim_step`` beside ``make model-sweep`` failed with "Permission denied
   build/model/obj/model", because both rebuilt the Verilator binary in one folder. The model is
   built once before such runs, or each run gets its own build folder.

Charge sharing lost in the trace
   The test of a code step read x2 from the model's trace, written with ``%g``, whose six digits
   cannot show the shared charge to 1e-6. The trace now prints ten digits.

Half a clock missing at the start
   The first model began its first clock at the first edge, while the transistor benches run half
   a period with D = 1 before it. The model now runs that half period first. Its DC-transfer means
   changed by one count at ss_cold and ff_hot, within the agreement rows either way.

Input path read weak
   The first ``model_int1`` started each case from .ic values. The first stage then left its
   rails with a kick that took the virtual grounds' common mode to 1.3 V and still bent the v1
   ramp after 1 us, and the input path read 13% weaker than the DAC path, where the DC transfer
   shows them equal. A step to the case from a balanced operating point still left the ramp
   bent by up to 5 mV at ff_hot (design review, 26). The deck now holds C1 in reset through the
   operating point and opens it at 2 ns, the two halves of each ramp agree within 0.05%, and
   the bench fails beyond 0.3%.

Testbenches
-----------

Stand-in check that read nothing
   The first stand-in for vg_swing at ss_cold and ff_hot ran ``signoff sim`` with ``--samples 0``,
   which leaves a row with samples out, so no verdict was printed and CI failed on a missing line.
   It now runs the row's five samples at both corners.

First integrator alone from the stated start
   Held at +half scale from the stated start, the lone first integrator left its first-stage
   nodes near the rails, and their release put up to 0.47 V onto C1 in the first clock, which a
   lone integrator never removes. With mismatch that drift failed the v1 range check at ff_hot.
   The int1_alone bench now takes its operating point at +full scale, where the input and DAC
   currents cancel, steps to +half scale in the first ns, and starts the 1110 pattern so that v1
   swings about zero.

DC sweep under the compatibility mode
   In the compatibility mode that signoff runs ngspice in, every step of a ``dc`` sweep of the
   assistant fell back to gmin stepping, and the sweep took 5 min 46 s. The assist_sweep bench
   ramps the input in a slow transient instead, which takes 6 s and agrees with the ``dc`` sweep
   to 3.5 pA.

Detector trip read on a latch crossing
   The first cut of the single-transient detector bench read each side's trip where its latch
   output first crossed mid-supply. In 23 of 90 samples that crossing came from a decision near
   balance that the latch did not hold, so the reset followed a clock later and the bench's own
   check failed. Each side's trip is now the first rising edge whose decision still holds the
   latch just before the falling edge, where the reset logic takes it.

Figure names
   Lines printed as ``loop_int1.phase_margin_deg = ...`` were ignored, because signoff adds the
   bench name itself. Every bench prints bare names.

ngspice control language
   ``<`` in a control-section ``if`` is read as a redirection, so comparisons use ``lt``. Vectors
   made in one plot are gone once a later analysis makes a new plot, so operating-point checks
   are kept in ``set`` variables before the AC and noise analyses.

Strings in ngspice control loops
   ``if $case eq b`` inside a ``foreach`` over names compares vectors, not strings, so the
   ``alterparam`` never ran and all three cases of ``model_int1`` repeated the first. The decks
   index a vector of values with a counter instead.

Per-block supply
   ``let ua_$source = ...`` inside a ``foreach`` made no vector, so the first ``supply_blocks``
   printed nothing. Its lines are written out one a block.
