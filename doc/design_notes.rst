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

Common-mode loop margin
   The CMFB loop started at 33 degrees, and longer loads pushed it to 21 to 30 degrees, because
   of the pole at the CMFB diode node and the loop's high gain. The compensation's nulling
   resistor, a degenerated CMFB pair and shorter loads brought it to at least 52 degrees at every
   corner.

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

Testbenches
-----------

Figure names
   Lines printed as ``loop_int1.phase_margin_deg = ...`` were ignored, because signoff adds the
   bench name itself. Every bench prints bare names.

ngspice control language
   ``<`` in a control-section ``if`` is read as a redirection, so comparisons use ``lt``. Vectors
   made in one plot are gone once a later analysis makes a new plot, so operating-point checks
   are kept in ``set`` variables before the AC and noise analyses.
