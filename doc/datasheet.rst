Yermod datasheet
================

Yermod is a second-order, single-bit, continuous-time delta-sigma modulator for a 20 kHz audio band
on SKY130. Its first integrator is opamp-assisted: an assistant transconductor (gm = 1/R1) and an
assistant current DAC (VREF/R1) deliver the integrating capacitor's current into the Miller opamp's
first stage and output, so the opamp corrects only the residual. The assistant DAC is driven through
a short RC delay, so that its current arrives together with the R1d current. An overload detector
resets both integrators after any overload. The output is a 2.56 MHz bitstream for a sinc3
decimator.

The first integrator is drawn, and every whole-modulator figure simulates its extracted netlist
(Magic's, with parallel fingers merged). The rows of the specification are those of the whole
sign-off as CI runs it, ``signoff run signoff/yermod.toml`` and
``signoff run signoff/first_integrator.toml``. The other figures come from
``signoff sim signoff/yermod.toml BENCH --corner CORNER`` on the bench named in the last column.
The last column also says whether the figure is schematic or extracted. The model figures do not
exist yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VINP, VINN
     - analog in
     - differential input, 0.9 V common mode, 0.9 V peak differential full scale
   * - VREFP, VREFN
     - reference in
     - 1.35 V and 0.45 V, each sourcing or sinking the DAC current (3 uA) and the VCM divider
       (0.5 uA); never above VDD
   * - IBIAS
     - bias in
     - 1 uA sunk into a diode-connected NMOS
   * - CLK
     - digital in
     - 2.56 MHz, the comparator decides on the rising edge
   * - DOUT
     - digital out
     - bitstream, 1 when the loop filter output is positive, valid from about 1.5 ns after CLK rises

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - res_high_po and cap_mim_m3_1
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 70 C
     - low

Performance
-----------

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - tt
     - ss_cold
     - ff_hot
     - bench, netlist
   * - supply current, VDD plus VREFP, VREFN and IBIAS (uA)
     - at most 89
     - 71.9
     -
     -
     - supply, extracted
   * - SNDR, -6 dBFS at 1.875 kHz, 4096 clocks, Hann (dB)
     - at least 68
     - 70.5
     -
     -
     - tone, extracted
   * - HD3 in the same record (dBc)
     -
     - -83.7
     -
     -
     - tone, extracted
   * - DC transfer error at +half and -half scale (% FS)
     - at most 2
     - 0 and 0
     - 0.78 and 0
     - 0 and 0
     - dc_transfer, extracted
   * - virtual-ground swing, peak differential, 5 mismatch samples (mV)
     - at most 25
     - 5.7 to 8.8
     - 6.4 to 11.3
     - 11.7 to 18.6
     - vg_swing, extracted
   * - first integrator alone, virtual-ground swing, 5 samples (mV)
     - at most 25
     - 4.5 to 5.2
     - 7.3 to 9.1
     - 13.7 to 16.7
     - int1_alone, extracted
   * - first opamp phase margin, differential and CMFB (deg)
     - at least 55 and 45
     - 65.6 and 58.5
     - 73.7 and 64.9
     - 56.9 and 51.0
     - loop_int1, schematic
   * - first opamp loaded DC gain (dB)
     -
     - 70.9
     - 72.0
     - 66.6
     - loop_int1, schematic
   * - second OTA phase margin, differential and CMFB (deg)
     - at least 45 and 45
     - 73.1 and 71.5
     - 72.3 and 74.8
     - 74.6 and 68.3
     - loop_int2, schematic
   * - second OTA loaded DC gain (dB)
     -
     - 48.2
     - 49.3
     - 46.6
     - loop_int2, schematic
   * - start-up, CM of first and second integrator within 1%, worse clock timing (us)
     - at most 20
     - 12.1 and 11.5
     - 11.9 and 13.2
     - 11.5 and 10.9
     - startup, extracted
   * - start-up, final CM error of first and second integrator (mV)
     - at most 50
     - 8.4 and 3.2
     - 8.6 and 5.8
     - 9.3 and 3.0
     - startup, extracted
   * - overload recovery error after 2 x full scale (% FS)
     - at most 2
     - 0
     - 0
     - 0
     - overload, extracted
   * - input-referred noise, 20 Hz to 20 kHz, .noise estimate (uVrms)
     - at most 40
     - 25.3
     - 25.0
     - 26.4
     - noise, extracted
   * - assistant HD3 at half scale, first-stage and output current (dBc)
     - at most -61
     - -70.4 and -73.7
     - -75.3 and -83.2
     - -73.2 and -75.0
     - assist_sweep, schematic
   * - detector trip above VREFP, both sides, 30 samples (mV)
     - -80 to 200
     - -0.2 to 43.6
     - -2.9 to 46.3
     - 2.5 to 43.6
     - detector, schematic
   * - input offset, 3 sigma of 30 samples (mV), stretch
     - at most 6
     - 7.49
     -
     -
     - offset, extracted
   * - retiming delay, CLK to DAC edge (ns)
     -
     - 1.46
     - 2.45
     - 1.04
     - quantizer, schematic
   * - DAC switch on-resistance, worst (Ohm)
     -
     - 246
     - 284
     - 206
     - quantizer, schematic

The SNDR at tt is judged on a 4096-clock record, whose start-to-start spread is about 1.4 dB on the
ideal loop. The specification's 72 dB at the slow corner will be judged on the model. The ideal
loop with these element values gives 73.2 dB at RC +27%, 72.9 dB at typical RC and 67.2 dB at
RC -25% (``make loop``), so the fast corner loses about 6 dB and no trim recovers it.

.. figure:: tone_spectrum_tt.png

   Bitstream spectrum at tt, -6 dBFS at 1.875 kHz, extracted first integrator (``make tone``).

Supply and reference sequence
-----------------------------

VREFP and VREFN must never exceed VDD, during power-up and power-down too. Each VREFP switch of
the feedback DAC has its PMOS source on VREFP and its n-well on VDD, so a reference that leads the
supply forward-biases that junction from a low-impedance rail, which can pull the reference down
or trigger latch-up. The references should ramp with VDD (or after it) and fall with it (or
before it). The start-up figures in the performance table are for references, bias current and input common mode
ramping with VDD over 10 us from zero, with every capacitor discharged, both with the clock running
through the ramp and with the clock starting only at its end.

Overload
--------

An overload detector compares each output of the first integrator with VREFP at every rising clock
edge. Because the common-mode loop holds their mean at 0.9 V, a trip means more than 0.9 V
differential at the first integrator. After a trip, transmission gates short C1 and C2 for the low
half of that clock, and the loop starts again from zero at the next edge. No legal input trips it:
on the ideal loop a 0 dBFS sine of 1 to 20 kHz takes v1 to at most 0.71 V differential at ff_hot,
and a DC input trips the detector from 1.08 times full scale at ss_cold and 1.09 times at tt and
ff_hot (``make overload``). The trip lies between -2.9 and 46.3 mV of VREFP over 30 mismatch
samples at each corner (``detector`` bench in the sign-off). After 2 times full scale for 100
clocks, the bitstream mean from 64 clocks after the overload ends equals the ideal one at every
corner (``overload`` bench in the sign-off, extracted first integrator). The bitstream carries no flag for a reset, so a decimator sees an overload only as
a full-scale output.

Layout
------

The first integrator with its assistants and reset switches is drawn by ``layout/first_integrator.py``
in 387 um by 233 um (90305 um2). The input pair is a common centroid (ABBA over BAAB) with dummies,
R1P, R1N, RDP and RDN are interdigitated 15 kOhm units with a dummy at each end, and each C1 is
sixteen 20.5 um MIM units inside a ring of dummy units. It has no DRC error in Magic's full rules or
the kit's KLayout deck, matches its schematic in netgen, and carries 4935 fF of extracted wiring
capacitance (``signoff run signoff/first_integrator.toml``). Magic counts the met4 over each MIM
array as 652 fF between the plates, so the extracted C1 is 4.7% larger than drawn.

.. figure:: first_integrator_layout.png

   First integrator with its assistants (``make layout-plot``).

Known limits
------------

- The assistant DAC current follows IBIAS and not R1, so the assistance is about 14% off at ss_cold
  and ff_hot, which sets most of the virtual-ground swing there.
- The untrimmed input offset is 7.49 mV at 3 sigma, above the 6 mV stretch figure.
- An overload shows in the bitstream only as full-scale codes, with no flag for a reset.
