Yermod -6 dBFS tone, whole modulator, one record

* bin 3 of a 2048-clock record, 3.75 kHz at 2.56 MHz. scripts/tone_bench.py runs this deck twice
* at once, at tone_phase 0 and 90 degrees, and averages the two records' spectra.
.param vin_dc=0 vin_amp=0.45 ftone={3*fclk/2048}
.include whole_modulator.inc
.param tone_phase=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save dout xdut.out1p xdut.out1n xdut.out2p xdut.out2n
let tstep = tper / 16
let tstop = (0.5 + 64 + 2048 + 0.75) * tper
tran $&tstep $&tstop

* PEAK INTEGRATOR OUTPUTS AFTER SETTLING
let settled = 64.5 * tper
let v1 = v(xdut.out1p) - v(xdut.out1n)
let v2 = v(xdut.out2p) - v(xdut.out2n)
meas tran v1_high max v1 from=$&settled
meas tran v1_low min v1 from=$&settled
meas tran v2_high max v2 from=$&settled
meas tran v2_low min v2 from=$&settled
let v1_peak = max(abs(v1_high), abs(v1_low))
let v2_peak = max(abs(v2_high), abs(v2_low))
echo "v1_peak_v = $&v1_peak"
echo "v2_peak_v = $&v2_peak"

* BITSTREAM FOR THE SPECTRUM
linearize dout
wrdata tone.dat dout
rusage time
.endc
.end
