Yermod datasheet
================

Yermod is a second-order, single-bit, continuous-time delta-sigma modulator for a 20 kHz audio band
on SKY130. Its first integrator is opamp-assisted: an assistant transconductor (gm = 1/R1) and an
assistant current DAC (VREF/R1) deliver the integrating capacitor's current into the Miller opamp's
first stage and output, so the opamp corrects only the residual. The assistant DAC's unit current
is the reference voltage over a replica of R1's resistor units, held by a servo, so it follows the
main DAC current over corners and temperature. The assistant DAC is driven through a short RC
delay, so that its current arrives together with the R1d current. An overload detector
resets both integrators after any overload. The output is a 2.56 MHz bitstream for a sinc3
decimator.

The first integrator is drawn, and every whole-modulator figure simulates its extracted netlist
(Magic's, with parallel fingers merged). The rows of the specification are those of the whole
sign-off as CI runs it, ``signoff run signoff/yermod.toml`` and
``signoff run signoff/first_integrator.toml``. The other figures come from
``signoff sim signoff/yermod.toml BENCH --corner CORNER`` on the bench named in the last column,
or from the make target named beside them. The last column also says whether a figure comes from
the schematic, the extracted first integrator, the model or the logic.

A real-number SystemVerilog model of the loop, whose parameters come from block simulations at
each corner, judges the SNDR of long records, and a sinc3 decimate-by-32 filter turns the
bitstream into 16-bit samples at 80 kS/s.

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
       (0.5 uA); VREFN also sinks the R1 replica's 1.5 uA; never above VDD
   * - IBIAS
     - bias in
     - 1 uA sunk into a diode-connected NMOS
   * - CLK
     - digital in
     - 2.56 MHz, the comparator decides on the rising edge
   * - RSTN
     - digital in
     - active low, asynchronous assertion; holds the decimator and the trim search in reset, and
       its release starts the search
   * - MANUAL
     - digital in
     - 1 selects TRIM[3:0] as the trim code instead of the search's
   * - TRIM[3:0]
     - digital in
     - manual RC trim code k, which scales C2 and Rg by 0.80 + 0.05 k
   * - FOUND[3:0], DONE
     - digital out
     - code that the search found, valid while DONE is 1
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
     - 75.4
     -
     -
     - supply, extracted
   * - SNDR, -6 dBFS at 3.75 kHz, two 2048-clock records averaged, Hann, trim code 5 (dB)
     - at least 68
     - 73.0
     -
     -
     - tone, extracted
   * - HD3 in the same records (dBc)
     -
     - -91.0
     -
     -
     - tone, extracted
   * - DC transfer error at +half and -half scale (% FS)
     - at most 2
     - 0 and 0
     - 0 and 0.78
     - 0 and 0
     - dc_transfer, extracted
   * - virtual-ground swing, peak differential, 5 mismatch samples (mV)
     - at most 25
     - 4.7 to 9.7
     - 5.5 to 9.1
     - 5.4 to 12.6
     - vg_swing, extracted
   * - first integrator alone, virtual-ground swing, 5 samples (mV)
     - at most 25
     - 4.2 to 5.4
     - 6.4 to 7.3
     - 4.8 to 7.6
     - int1_alone, extracted
   * - first opamp phase margin, differential and CMFB (deg)
     - at least 55 and 45
     - 65.6 and 58.6
     - 73.7 and 64.9
     - 56.9 and 51.2
     - loop_int1, schematic
   * - first opamp loaded DC gain (dB)
     -
     - 70.9
     - 72.0
     - 66.6
     - loop_int1, schematic
   * - second OTA phase margin at the corner's code, differential and CMFB (deg)
     - at least 45 and 45
     - 74.1 and 74.3
     - 74.6 and 77.5
     - 74.7 and 70.2
     - loop_int2, schematic
   * - second OTA loaded DC gain at the corner's code (dB)
     -
     - 48.7
     - 48.0
     - 49.2
     - loop_int2, schematic
   * - start-up, CM of first and second integrator within 1%, worse clock timing (us)
     - at most 20
     - 12.2 and 13.8
     - 12.6 and 13.1
     - 12.0 and 11.0
     - startup, extracted
   * - start-up, final CM error of first and second integrator (mV)
     - at most 50
     - 8.5 and 3.0
     - 8.4 and 5.6
     - 9.1 and 2.8
     - startup, extracted
   * - overload recovery error after 2 x full scale (% FS)
     - at most 2
     - 0
     - 0
     - 0.78
     - overload, extracted
   * - input-referred noise, 20 Hz to 20 kHz, .noise estimate (uVrms)
     - at most 40
     - 24.6
     - 24.3
     - 25.9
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
     - 9.78
     -
     -
     - offset, extracted
   * - SNDR, -6 dBFS near 1 kHz, mean of four 2^18-clock records, with noise, at the corner's
       trim code (dB)
     - at least 72
     - 72.48
     - 72.28
     - 72.70
     - model, model
   * - model against transistors, DC transfer at +half and -half scale (% FS)
     - at most 1.5
     - 0 and 0.78
     - 0 and 0.78
     - 0.78 and 0
     - model, model and extracted
   * - HD3 at -6 dBFS near 1 kHz (dBc), stretch
     - at most -90
     - -103.1
     - -99.9
     - -100.7
     - model, model
   * - sinc3 testbench failures, unknown outputs after reset
     - 0 and 0
     - 0 and 0
     -
     -
     - sinc3, logic
   * - trim search testbench failures, unknown outputs and wrong values after reset
     - 0, 0 and 0
     - 0, 0 and 0
     -
     -
     - rc_search, logic
   * - start-up with the search, code less the table's code, worse clock timing
     - 0
     - 0
     - 0
     - 0
     - startup, extracted and RTL
   * - decimator and trim search flow, route violations, setup and hold slack at slow and fast (ns)
     - 0, at least 0
     - 0, 95.25 and 0.58, 96.75 and 0.14
     -
     -
     - flow, logic
   * - retiming delay, CLK to DAC edge (ns)
     -
     - 1.46
     - 2.46
     - 1.04
     - quantizer, schematic
   * - assistant drive edges not following D and DB, of 12
     - 0
     - 0
     - 0
     - 0
     - quantizer, schematic
   * - assistant drive against the R1d current's zero crossing, worst (ns)
     - at most 2.5
     - 0.99
     - 2.03
     - 0.76
     - quantizer, schematic
   * - second integrator direct-path gain, real part of v2/v1 at 100 kHz, corner's code
     - 0.169 to 0.206
     - 0.188
     - 0.193
     - 0.183
     - loop_int2, schematic
   * - DAC switch on-resistance, worst (Ohm)
     -
     - 246
     - 284
     - 206
     - quantizer, schematic

The transistor SNDR at tt is judged on two 2048-clock records run side by side, with the tone
starting at 0 and 90 degrees and their spectra averaged. On the ideal loop this pair spreads by
1.5 dB from start to start, as one 4096-clock record does, and reads 0.9 dB higher, because its
noise sum starts at 6.25 kHz (``make tone-spread``). The specification's 72 dB is therefore
judged on the model, at each corner's trim code.

.. figure:: tone_spectrum_tt.png

   Bitstream spectrum at tt, -6 dBFS at 3.75 kHz, two records averaged, extracted first
   integrator, from the tone bench's records in the sign-off of ``.ci/run`` (``make tone`` runs the
   bench alone and draws the same picture).

Model
-----

The model (``model/yermod_model.sv``) steps the loop 64 times a clock with both integrators, the
first opamp's GBW, DC gain and cubic term, the second OTA's GBW and gain, each opamp's output
range, the assistant's residuals and its own cubic term, the input-referred noise as seeded
Gaussian samples, the input offset, the DAC gain, the retiming delay, the NRZ DAC, the overload
detector with its reset, and the 1-bit quantizer. The ``model`` bench of the sign-off takes every
parameter from block simulations at its corner, the first integrator's from its extracted
netlist, and compares the model's DC transfer with the transistors'. Each corner's parameters, taken
at its trim code, are committed in ``model/params`` (``make model-params``). The model takes the
code as an input too. t2 and Rg C1 scale with c, and at a code change an added C2 unit joins with
no charge while a removed one takes its charge with it.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
   * - R1 C1, extracted (us)
     - 2.150
     - 2.684
     - 1.679
   * - DAC gain against the input path
     - 0.9997
     - 0.9994
     - 0.9999
   * - input offset, nominal (mV)
     - 0.013
     - -0.001
     - 0.021
   * - trim code
     - 5
     - 1
     - 11
   * - R2 C2 at that code (us)
     - 3.367
     - 3.370
     - 3.439
   * - second integrator direct-path gain
     - 0.186
     - 0.192
     - 0.182
   * - first opamp loop crossover (MHz)
     - 5.55
     - 6.24
     - 5.01
   * - first opamp loaded DC gain (dB)
     - 70.9
     - 72.0
     - 66.6
   * - first opamp cubic coefficient (1/V^2)
     - -41.5
     - -47.9
     - -33.4
   * - assistant transconductor error
     - -6.1%
     - -4.6%
     - -8.6%
   * - assistant DAC error
     - 0.4%
     - -2.9%
     - 2.5%
   * - assistant cubic coefficient (1/V^2)
     - 0.0061
     - 0.0035
     - 0.0045
   * - second OTA loop crossover (MHz)
     - 7.34
     - 6.49
     - 7.90
   * - second OTA loaded DC gain (dB)
     - 48.7
     - 48.0
     - 49.2
   * - retiming delay (ns)
     - 1.46
     - 2.46
     - 1.04
   * - input-referred noise density (nV/rtHz)
     - 174
     - 172
     - 183

SNDR against input level comes from ``make model-sweep`` (``model/sweep_result.md``), with a
65536-clock record of a 1.05 kHz tone for each level and each corner at its trim code.

.. list-table::
   :header-rows: 1

   * - corner
     - peak SNDR (dB)
     - at (dBFS)
     - dynamic range (dB)
     - overloads from (dBFS)
   * - tt
     - 74.0
     - -3
     - 79.2
     - -1
   * - ss_cold
     - 74.0
     - -4
     - 79.1
     - -1
   * - ff_hot
     - 74.0
     - -4
     - 79.1
     - -1

Below -50 dBFS the SNDR no longer falls dB for dB, because idle tones of the single-bit loop set
the floor there, so the dynamic range is taken from the straight line through -50 to -20 dBFS.
No sine up to 0 dBFS at 1 kHz trips the overload detector at any corner.

.. figure:: model_sndr_level.png

   Model SNDR against input level at the three corners (``make model-plots``).

.. figure:: model_spectra.png

   Model spectra at -6 dBFS near 1 kHz, one record at each corner (``make model-plots``).

.. figure:: model_virtual_ground.png

   First virtual ground at tt, +half scale, in the model with the assistant and with both
   assistant paths removed (``make model-plots``). The model holds only the static residual and
   the opamp's single pole, so it shows neither the spikes at the DAC edges nor slewing. On
   transistors the extracted swing is 5.3 to 8.6 mV at tt (vg_swing), and an early review run at
   tt read 65 mV without the assistant and 3.2 mV with it over 128 clocks.

Clock jitter
------------

The model moves each DAC edge that follows a changed decision by a Gaussian time error, and a
repeated decision has no edge. At tt (trim code 5), with a -6 dBFS tone near 1 kHz and twelve
2^18-clock records a point (four tones, seeds 1 to 3), the SNDR falls as below
(``make model-jitter``, ``model/jitter_result.md``).

.. list-table::
   :header-rows: 1

   * - rms clock jitter (ps)
     - 0
     - 10
     - 20
     - 50
     - 100
     - 200
     - 500
   * - model SNDR (dB)
     - 72.32
     - 72.32
     - 72.33
     - 71.93
     - 71.19
     - 68.76
     - 62.75
   * - jitter-free SNDR with eq. 6.6 added (dB)
     - 72.32
     - 72.30
     - 72.26
     - 71.98
     - 71.10
     - 68.71
     - 62.74

The bitstream changes its decision on 0.582 of the clocks at -6 dBFS. With that activity factor,
eq. 6.6 of *Analysis and Mitigation of Opamp Nonlinearities in Continuous-Time Oversampled
Converters* (section 6.5.1) follows the model within 0.1 dB from 50 ps up. The SNDR falls by
0.5 dB at 58 ps rms (61 ps by eq. 6.6), so the clock must hold its jitter below about 50 ps rms.

.. figure:: model_jitter.png

   Model SNDR against rms clock jitter at tt (``make model-jitter``).

Idle tones
----------

With no input the bitstream is the alternating pattern at every corner, so the band holds neither
noise nor tones, and DC inputs up to 0.02% of full scale stay in that pattern (a dead zone). Small
DC inputs make in-band tones near the input times the clock frequency. Each case below is one
2^18-clock record of the model with its noise and offset, at the corner's trim code, with a
Blackman-Harris window (``make model-idle``, ``model/idle_result.md``). A spur must stand 16 dB
over the median of the 65 bins around it.

.. list-table::
   :header-rows: 1

   * - DC input (% FS)
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - no output in band
     - no output in band
     - no output in band
   * - 0.1
     - 2568 Hz, 34.7 dB
     - 2520 Hz, 35.0 dB
     - 2578 Hz, 33.9 dB
   * - 0.3
     - 7695 Hz, 30.5 dB
     - 7666 Hz, 31.1 dB
     - 7695 Hz, 29.2 dB
   * - 1
     - no spur
     - no spur
     - no spur

The dB figures give the largest in-band spur over the median in-band bin. At 1% of full scale the
tone would sit at 25.6 kHz, above the band. The model's noise does not dither these tones away,
so they are listed under known limits.

.. figure:: model_idle.png

   Model spectra at DC inputs of 0.1%, 0.3% and 1% of full scale at the three corners
   (``make model-idle``).

Decimator
---------

``rtl/sinc3.sv`` is a sinc3 decimate-by-32 filter in the CIC form: three integrators at the
modulator clock, three combs at 80 kHz, and 17-bit registers whose wrap-around the combs remove.
Its DC gain is 32^3 = 32768, so exact positive full scale would need one more output bit, and the
output saturates there at 32767.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - clk
     - in
     - the modulator clock, 2.56 MHz, rising edge
   * - rst
     - in
     - synchronous reset, active high
   * - din
     - in
     - DOUT of the modulator, 1 for +full scale
   * - dout[15:0]
     - out
     - signed sample, 32767 for +full scale and -32768 for -full scale
   * - valid
     - out
     - high for one clock with each new sample, every 32 clocks

A sample is registered on every 32nd clock edge after reset (edge 32q + 31, counting from the
first edge with rst low) and is the 94-tap sinc3 sum of the bits taken on edges 32q - 65 to
32q + 28. The first three samples after reset are sums over a partly empty window. The ``sinc3`` bench
feeds the model's bitstream (DC levels, a -6 dBFS tone, full scale both ways, long runs of ones
and zeros, and a seeded random stream) and compares every sample with a direct-form FIR of the
same bits. It finds no difference, and the Icarus reset test finds no unknown output bit.

The frequency response is that of sinc3 decimation by 32 at fs = 2.56 MHz,
\|sin(32 pi f / fs) / (32 sin(pi f / fs))\|^3. Its passband droop reaches 2.73 dB at 20 kHz, and the
block does not equalise it.

.. list-table::
   :header-rows: 1

   * - frequency (kHz)
     - droop (dB)
   * - 1
     - 0.007
   * - 5
     - 0.167
   * - 10
     - 0.673
   * - 15
     - 1.523
   * - 20
     - 2.734

We ran the model's -6 dBFS bitstream at tt through the RTL in Icarus and measured the 16-bit
output at 80 kS/s over the 8192 samples that span the bitstream's 262144-clock record
(``make decimated``, recorded with the droop table in ``model/decimated_result.md``). Both
records are measured alike, with a coherent 1006 Hz tone, a Hann window and noise summed from
20 Hz to 20 kHz, and the droop is not equalised.

.. list-table::
   :header-rows: 1

   * - record
     - rate
     - SNDR (dB)
   * - bitstream, 262144 clocks
     - 2.56 MHz
     - 72.61
   * - sinc3 output, 8192 samples of 16 bits
     - 80 kS/s
     - 72.85

The decimated record reads 0.24 dB above the bitstream. The droop lowers the shaped noise near
the band edge, and the noise that aliases in from around 80 kHz adds most of that back. This is
the single record that the main job draws, so the bitstream reads 0.13 dB above the model row of
the performance table, which is the mean of four tones.

The stock OpenROAD flow places and routes it together with the trim search as
``yermod_digital`` on sky130hd (``scripts/flow.py``, ``make flow``) at 2.56 MHz, with 1014 cells
on a 173.75 by 173.75 um die. Its routed design has no DRC or antenna violation, and with a 5%
derate the worst setup and hold slacks are 95.25 and 0.58 ns at the slow corner and 96.75 and
0.14 ns at the fast corner.
The replica's decision changes only in the low half of the clock, so its input is given 0.75 of
the period, and the worst setup path runs from it.

Supply current by block
-----------------------

Mean over clocks 32 to 96 at tt with no input, one supply source a block (``signoff sim
signoff/yermod.toml supply_blocks --corner tt``, extracted first integrator). The total equals
the supply row.

.. list-table::
   :header-rows: 1

   * - block
     - current (uA)
   * - first integrator with assistants
     - 43.4
   * - second integrator
     - 12.1
   * - bias, IBIAS included
     - 10.0
   * - quantizer
     - 0.9
   * - overload detector
     - 0.2
   * - DAC drivers
     - 0.1
   * - VREFP and VREFN (DAC, VCM divider and, on VREFN, the R1 replica)
     - 3.6 and 5.1
   * - total
     - 75.4

Assistant DAC unit current
--------------------------

The bias cell makes the assistant DAC's unit current IBDAC in a servo loop. An NMOS pair compares
VCM with the top of a replica of twenty R1 units (res_high_po, W = 1.41 um, 15 kOhm each) that
runs into VREFN, and drives a degenerated LVT PMOS that feeds the replica, so the replica carries
(VCM - VREFN)/(2 R1). Two copies of that PMOS cell give IBDAC = VREF/R1, which follows R1 over
process and temperature as the main DAC current does. The figures come from the ``bias_track``
and ``bias_loop`` benches in the sign-off, on the schematic, with 30 mismatch samples where
given. VREF/R1 is read on a ten-unit copy of R1 in the same sample.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - IBDAC against VREF/R1, 30 samples (%)
     - -3 to 3
     - -0.73 to 0.72
     - -0.80 to 0.74
     - -0.63 to 0.71
   * - servo loop phase margin (deg)
     - at least 45
     - 65.2
     - 63.4
     - 67.2
   * - equilibria of the open loop from 0 to VDD
     - exactly 1
     - 1
     - 1
     - 1
   * - IBDAC settled within 1% from the start of a 10 us supply ramp, 30 samples (us)
     - at most 15
     - 12.2 to 12.4
     - 13.0 to 13.2
     - 10.6 to 11.1

The earlier bias cell, a mirror of IBIAS, read -0.4%, +9.9% and -11.7% without mismatch at tt,
ss_cold and ff_hot on a copy of this bench. The servo's gate follows VDD up during the ramp and slews down after it,
which sets the settling time. The servo costs 3.5 uA of the supply current.

RC trim
-------

The loop's RC products follow the res_high_po and MIM corners and the temperature, from 0.754 of
nominal at ff_hot to 1.27 at ss_cold, while a single-bit loop wants them near 1.1. The second
integrator therefore scales C2 and Rg together by c = 0.80 + 0.05 k, with the 4-bit code k on
TRIM[3:0], so the loop runs at r c instead of r. C1 and the drawn first integrator are not
touched, because a single-bit loop keeps its shape when t1 alone changes.

- C2 is 16 fixed units of 0.26 pF and 1, 2, 4 and 8 trim units on each side, 20 units at c = 1.
  Every unit, the fixed ones included, sits behind a small LVT transmission gate at ZP, and an
  idle unit has its plates shorted. An idle unit is therefore cut off from ZP, and the gates'
  channel capacitance at ZP grows with C2, so the direct path's gain stays within 1.2% over the
  codes.
- Rg is 16 fixed units of 180 kOhm and segments of 1, 2, 4 and 8 units at its v2 end, each
  shorted by a transmission gate while its bit is low. No switch touches the first virtual ground.
- The code is static. A code change moves charge between C2 units, and the model shows that a
  step of one code during a -6 dBFS tone trips no overload and leaves no lasting error
  (``model/trim_step_result.md``).

The code that brings r c nearest 1.1 is found on a replica, the ``rc_tuner`` cell. Two Rg units
charge C2's 16 fixed units and the trim units of the candidate code from VREFN towards VREFP for
seven clocks, and a StrongARM compares the held voltage with the 11/15 tap of a res_high_po
divider between the references. The tap is reached at r c = 1.105. Code 0 gives the lowest
c, 0.80, so where the replica reads above the tap even there (slow passives on a hot die) every
bit is dropped and the search ends at code 0. The comparator decides twice with its inputs
swapped, and a bit is dropped only when both decisions say that the replica fell short of the
tap, so the comparator's offset of several mV can only keep a bit that lies within that offset
of the target. With EN low the divider is cut and the comparator held in reset, and the cell
draws below 1 nA. The ``trim_search`` bench runs the search state machine's own RTL in
Icarus against the transistor cell (ngspice ``d_cosim``), from the release of RSTN to the end of
the search, and times the replica's charge at the code that the logic sets.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
     - bench
   * - code found, nominal sample (the whole-modulator benches run at it)
     - the table's
     - 5
     - 1
     - 11
     - trim_search, schematic
   * - replica r c at that code, nominal sample
     -
     - 1.075
     - 1.081
     - 1.095
     - trim_search, schematic
   * - replica r c at the code found, 30 mismatch samples
     - 1.0 to 1.2
     - 1.072 to 1.126
     - 1.077 to 1.143
     - 1.092 to 1.176
     - trim_search, schematic
   * - codes found in those samples
     -
     - 5 and 6
     - 1 and 2
     - 11 to 13
     - trim_search, schematic
   * - at 70 C with res and cap high, ss at 1.62 V and ff at 1.98 V: DONE risen, codes found and
       replica r c, 30 mismatch samples
     - DONE, 1.0 to 1.2
     -
     - DONE, 0 and 1, 1.051 to 1.120
     - DONE, 0, 1.120 to 1.130
     - trim_search, schematic
   * - mean current from the ready check to DONE, VDD, VREFP and VREFN (uA)
     -
     - 0.05, 1.06, 0.78
     - 0.04, 1.02, 0.72
     - 0.10, 1.12, 0.88
     - trim_search, schematic
   * - second integrator t2 at the corner's code over 8 Ts
     -
     - 1.077
     - 1.072
     - 1.099
     - loop_int2, schematic
   * - direct-path gain at codes 0, 8 and 15 against code 4, worst (%)
     - at most 2
     - 1.14
     - 0.66
     - 1.21
     - loop_int2, schematic
   * - t2 at codes 0, 8 and 15 against code 4 times c, worst (%)
     - at most 1
     - 0.64
     - 0.67
     - 0.66
     - loop_int2, schematic
   * - second OTA phase margin at codes 0 and 15 (deg)
     - at least 45
     - 74.9 and 72.8
     - 74.4 and 71.5
     - 76.5 and 74.6
     - loop_int2, schematic
   * - second OTA CMFB phase margin at codes 0 and 15 (deg)
     - at least 45
     - 74.5 and 72.9
     - 77.6 and 75.9
     - 71.4 and 69.8
     - loop_int2, schematic

The whole-modulator benches set TRIM[3:0] to each corner's code from the table in
``scripts/trim.py`` (``benches/trim_code.inc``, made by ``make trim-table``). The three corners
have different temperatures, so the bench picks the code by temperature, and the ``trim_search``
bench fails when the code that it finds at the nominal sample differs from the table's.

The model gives the SNDR and HD3 at -6 dBFS near 1 kHz (mean of four 2^18-clock records) before
the trim, at code 4 where C2 and Rg have their design values, and at each corner's code
(``make model-sweep``, ``model/sweep_result.md``).

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - SNDR before (dB)
     - HD3 before (dBc)
     - SNDR after (dB)
     - HD3 after (dBc)
   * - tt
     - 5
     - 72.11
     - -95.3
     - 72.48
     - -103.1
   * - ss_cold
     - 1
     - 72.36
     - -103.4
     - 72.28
     - -99.9
   * - ff_hot
     - 11
     - 68.67
     - -80.1
     - 72.70
     - -100.7

The model's own best codes lie one step higher at every corner (72.69, 72.46 and 72.76 dB at codes
6, 2 and 12 in scratch runs of four records), so the tuner's target could move up by half a step.
We kept it at r c = 1.105, where the replica's 90 mismatch samples keep 0.024 of room to the upper
limit of the tuned range.

On-chip search
~~~~~~~~~~~~~~

The search state machine (``rtl/rc_search.sv``) sits in ``yermod_digital`` with the decimator,
behind one two-flop synchronizer of RSTN. Its search steps are 12 clocks long: one clock of
replica reset, one idle clock, seven clocks of charge, and two comparator decisions in the low
halves of the next two clocks, with SWAP high for the second. The ready check before them is the
same step with fourteen clocks of charge, 19 clocks long. The comparator's clock is the inverted
CLK gated by the state machine's strobe.

.. list-table::
   :header-rows: 1

   * - from the RSTN release (clocks)
     - what happens
   * - 0 to 2
     - synchronizer; the decimator and the search held in reset
   * - 2 to 66
     - wait with the tuner awake, so the divider tap settles
   * - 66 to 85
     - ready check: code 0 charged for fourteen clocks must pass with both decisions, else
       another 64-clock wait and check
   * - 85 to 133
     - four search steps from bit 3 down
   * - 133
     - DONE rises, FOUND holds the code, the tuner sleeps

The modulator runs at the middle code 8 until DONE rises, and at FOUND after it. The code is held
until the next release of RSTN and does not follow temperature. A code found at 70 C and held at 0 C
fails the specification's 72 dB at ss_cold in the model, so the search must be run again (RSTN low,
then high) after the die temperature has moved. At ss, 1.62 V and 70 C with res and cap high the
search finds code 0 in 23 of 30 mismatch samples (``trim_search`` in
``signoff/trim_crossings.toml``), and the model on the ss_cold parameters
(``model/params/ss_cold.txt``) at code 0 gives 71.94 dB at -6 dBFS, against 72.28 dB at code 1, each
the mean of the model row's four records (``model.run.tone_set``, run outside CI). With settled
references DONE rises 133 clocks (52.0 us) after the RSTN release; in the start-up bench, with RSTN
released 1 us after the 10 us supply ramp, it rose at 62.70 us with the clock running through the
ramp and at 62.93 us with the clock from its end, at every corner. MANUAL selects TRIM[3:0] instead
of the search's code. The tuner draws about 1 uA from VREFP while it searches and its divider's
0.33 uA through the wait, and below 1 nA after DONE.

The ready check stops a search on absent references. Its fourteen clocks of charge reach the tap
at twice the RC of a search step, so with settled references code 0 passes it at every RC that
the corners and crossings give, up to r c = 1.13 at code 0 with slow passives on a hot die, where
an RC charge ends about 0.19 of the reference span above the tap. The ``make ready-ramp`` runs
(transistor replica with the state machine's RTL, nominal sample, RSTN already high and VDD up)
give what it does and does not stop:

.. list-table::
   :header-rows: 1

   * - references
     - tt
     - ss_cold
     - ff_hot
   * - VREFP and VREFN at zero
     - every check fails
     - every check fails
     - every check fails
   * - held at 0.50 and 0.44 V
     - every check fails
     - every check fails
     - passes, code 15
   * - ramping from zero over 60 us
     - passes at 26.8 us, code 8
     - passes at 26.8 us, code 12
     - passes at 26.8 us, code 12

The settled codes are 5, 1 and 11. RSTN must therefore be released after the references have
settled; a search that cannot run on rising or too close references is not built yet (known
limits).

Supply and reference sequence
-----------------------------

VREFP and VREFN must never exceed VDD, during power-up and power-down too. Each VREFP switch of
the feedback DAC has its PMOS source on VREFP and its n-well on VDD, so a reference that leads the
supply forward-biases that junction from a low-impedance rail, which can pull the reference down
or trigger latch-up. The references should ramp with VDD (or after it) and fall with it (or
before it). The start-up figures in the performance table are for references, bias current and input common mode
ramping with VDD over 10 us from zero, with every capacitor discharged, both with the clock running
through the ramp and with the clock starting only at its end. RSTN rises 1 us after the ramp,
the trim search runs on the transistor tuner with the state machine's RTL, and the figures are
read over an 80 us record, after the search has set the code (at about 63 us). RSTN must rise
only after the references have settled (known limits).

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

- The untrimmed input offset is 9.78 mV at 3 sigma of 30 samples, above the 6 mV stretch figure
  (9.8 mV over 300 samples).
- An overload shows in the bitstream only as full-scale codes, with no flag for a reset.
- The model leaves out the second OTA's output current limit, so it recovers from overloads that
  would lock the transistor loop without the detector.
- The model's SNDR at -6 dBFS clears 72 dB by 0.28 dB at ss_cold, with the trim. The opamps' gain
  does not limit it (80 dB in both changes it by at most 0.3 dB), because the loop alone tops out
  near 72.7 to 73.0 dB and the noise takes 0.4 to 0.55 dB.
- The trim code is found once after each RSTN release and does not follow temperature. A code
  found at 70 C and held at 0 C fails 72 dB at ss_cold in the model.
- The trim search can run on references that are still rising, when RSTN is released before
  they settle, and then ends at a wrong code (8 against 5 at tt and 12 against 1 at ss_cold,
  ``make ready-ramp``), and at ff_hot on references held 60 mV apart (code 15).
- Idle tones stand 29 to 35 dB over the median in-band bin for DC inputs of 0.1% and 0.3% of
  full scale at every corner, and inputs up to 0.02% of full scale give no output change (model,
  ``make model-idle``). A dither mode is not built.
