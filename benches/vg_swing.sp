Yermod first-integrator virtual-ground swing at half full scale, whole modulator

.param vin_dc=0.45 vin_amp=0 ftone=1k
.include whole_modulator.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save dout xdut.vgp xdut.vgn xdut.out1p xdut.out1n xdut.out2p xdut.out2n
let tstep = tper / 16
let tstop = (0.5 + 32 + 128 + 0.25) * tper
tran $&tstep $&tstop

let settled = 32.5 * tper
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

let vgp = v(xdut.vgp)
let vgn = v(xdut.vgn)
wrdata vg.dat vgp vgn
rusage time
.endc
.end
