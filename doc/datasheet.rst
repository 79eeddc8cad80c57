Yermod datasheet
================

Yermod is a second-order, single-bit, continuous-time delta-sigma modulator for a 20 kHz audio band
on SKY130. Its first integrator is opamp-assisted: an assistant transconductor (gm = 1/R1) and an
assistant current DAC (VREF/R1) deliver the integrating capacitor's current into the Miller opamp's
first stage and output, so the opamp corrects only the residual. The output is a 2.56 MHz bitstream
for a sinc3 decimator.

Every figure here comes from a transistor-level schematic in ngspice. The rows of the specification
are those of the whole sign-off, ``signoff run signoff/yermod.toml``. The other figures, and the
virtual-ground swing at ss_cold and ff_hot, come from
``signoff sim signoff/yermod.toml BENCH --corner CORNER`` on the bench named in the last column. No
block is drawn yet, so no figure is extracted, and the model figures do not exist yet.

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
     - 1.35 V and 0.45 V, each sourcing or sinking the DAC current (3 uA) and the VCM divider (0.5 uA)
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
     - bench
   * - supply current, VDD plus VREFP, VREFN and IBIAS (uA)
     - at most 89
     - 68.7
     -
     -
     - supply
   * - SNDR, -6 dBFS at 1.875 kHz, 4096 clocks, Hann (dB)
     - at least 68
     - 72.2
     -
     -
     - tone
   * - HD3 in the same record, transistors (dBc)
     -
     - -80.4
     -
     -
     - tone
   * - DC transfer error at +half and -half scale (% FS)
     - at most 2
     - 0 and 0
     - 0.78 and 0
     - 0.78 and 0
     - dc_transfer
   * - virtual-ground swing, peak differential, over 5 mismatch samples (mV)
     - at most 25
     - 3.7 to 6.5
     - 6.8 to 12.3
     - 8.2 to 11.8
     - vg_swing
   * - first opamp phase margin, differential and CMFB (deg)
     - at least 55 and 45
     - 67.7 and 59.1
     - 75.7 and 65.3
     - 58.9 and 51.8
     - loop_int1
   * - first opamp loaded DC gain (dB)
     -
     - 71.1
     - 72.2
     - 66.9
     - loop_int1
   * - second OTA phase margin, differential and CMFB (deg)
     - at least 45 and 45
     - 73.0 and 71.4
     - 72.2 and 74.7
     - 74.5 and 68.1
     - loop_int2
   * - second OTA loaded DC gain (dB)
     -
     - 48.2
     - 49.3
     - 46.6
     - loop_int2
   * - start-up, CM of first and second integrator within 1% (us)
     - at most 20
     - 10.5 and 13.6
     - 11.3 and 12.8
     - 10.7 and 14.3
     - startup
   * - input-referred noise, 20 Hz to 20 kHz, .noise estimate (uVrms)
     - at most 40
     - 24.5
     - 24.2
     - 25.2
     - noise
   * - input offset, 3 sigma of 30 samples (mV), stretch
     - at most 6
     - 6.13
     -
     -
     - offset
   * - retiming delay, CLK to DAC edge (ns)
     -
     - 1.44
     - 2.41
     - 1.03
     - quantizer
   * - DAC switch on-resistance, worst (Ohm)
     -
     - 246
     - 284
     - 206
     - quantizer

The SNDR at tt is judged on a 4096-clock record, whose start-to-start spread is about 1.4 dB on the
ideal loop. The specification's 72 dB at the slow corner will be judged on the model. The ideal
loop with these element values gives 73.2 dB at RC +27%, 72.9 dB at typical RC and 67.2 dB at
RC -25% (``make loop``), so the fast corner loses about 6 dB and no trim recovers it.

.. figure:: tone_spectrum_tt.png

   Bitstream spectrum at tt, -6 dBFS at 1.875 kHz (``make tone``).

Known limits
------------

- With the clock held off until the end of the supply ramp, the loop at ff_hot stays in a large
  limit cycle. The clock must run while the supply ramps.
- The assistant DAC current follows IBIAS and not R1, so the assistance is about 14% off at ss_cold
  and ff_hot, which sets most of the virtual-ground swing there.
