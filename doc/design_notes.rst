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

Start-up limit cycle with a late clock
   With the clock held off until the 10 us supply ramp was complete, the DAC sat at one state
   through the ramp and drove both integrators into their rails. At ff_hot the loop then fell
   into a 55 kHz limit cycle with v1 and v2 swinging +-1.9 V differential and never recovered
   within 60 us, so the start-up post read no settling time. The first virtual ground moved by up
   to 0.42 V while the first opamp was saturated, so the charge on C1 kept integrating beyond the
   clipped output (windup). An ideal loop with the same coefficients recovers from every tried
   large state when v1 is clipped without windup, and keeps a large limit cycle from some states
   when it is not. The start-up bench now runs the clock from the start of the ramp with its
   high level on the ramping supply, as an on-chip clock buffer gives it. Overload recovery of
   the transistor loop is not solved by this and stays open (see the pending list).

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
   first-stage loads would buy about 0.2 mV of sigma but cost 11 degrees of CMFB margin, so the
   stretch row stays unmet.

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

Crossings
---------

The shortest benches were run once at fast and hot with a 1.62 V supply
(``signoff sim signoff/yermod.toml BENCH --corner ff_hot --at vdd=1.62``). Every row held: first
opamp phase margins 59.1 and 51.8 degrees, second OTA 74.5 and 68.5 degrees, noise 25.1 uVrms,
virtual-ground swing 10.8 mV, DC transfer 0.78% and 0% of full scale, start-up 10.8 us and 13.9 us,
and the quantizer made no wrong decision with 0.49 ns of retiming margin. Passives against
transistors has not been run.

Simulation cost
---------------

One clock of the whole modulator costs 0.425 s of CPU at tt and 0.463 s at ss_cold, measured on a
64-clock run of the supply bench with ``reltol=1e-4`` (``ngspice -b`` on the deck that
``signoff sim`` writes, less the 1.4 s and 1.6 s of a zero-length run). At the default reltol it
was 0.152 s at tt. The tone bench (4160 clocks) took 30.5 minutes alone at tt and about 32 minutes
inside a whole ``signoff run``, so its ``minutes`` is 70. The whole of ``.ci/run`` on a fresh clone took
33.1 minutes of wall time on 8 cores before the vg_swing corner check was added, which adds
2.7 minutes. The last full run took 41.3 minutes, with 36.9 minutes in the sign-off's spec check,
so CI misses the 30 minutes aimed at because of the tone bench. The quantizer and bias benches carry no row, so the sign-off does not run them.

Testbenches
-----------

Stand-in check that read nothing
   The first stand-in for vg_swing at ss_cold and ff_hot ran ``signoff sim`` with ``--samples 0``,
   which leaves a row with samples out, so no verdict was printed and CI failed on a missing line.
   It now runs the row's five samples at both corners.

Figure names
   Lines printed as ``loop_int1.phase_margin_deg = ...`` were ignored, because signoff adds the
   bench name itself. Every bench prints bare names.

ngspice control language
   ``<`` in a control-section ``if`` is read as a redirection, so comparisons use ``lt``. Vectors
   made in one plot are gone once a later analysis makes a new plot, so operating-point checks
   are kept in ``set`` variables before the AC and noise analyses.
