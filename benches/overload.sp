Yermod recovery from overload, whole modulator

* 2 times full scale for 100 clocks, then +half full scale
.param vin_dc=0.45 vin_amp=0 ftone=1k
.include whole_modulator.inc
.param vin_over=1.35 over_clocks=100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save dout xdut.vgp xdut.vgn xdut.out1p xdut.out1n xdut.out2p xdut.out2n
let tstep = tper / 16
let tstop = (0.5 + 100 + 64 + 256 + 0.75) * tper
tran $&tstep $&tstop

let v1 = v(xdut.out1p) - v(xdut.out1n)
let v2 = v(xdut.out2p) - v(xdut.out2n)
let vg = v(xdut.vgp) - v(xdut.vgn)
let window = 164.5 * tper
meas tran v1_high max v1 from=$&window
meas tran v1_low min v1 from=$&window
let v1_peak = max(abs(v1_high), abs(v1_low))
echo "v1_peak_v = $&v1_peak"

linearize dout v1 v2 vg
wrdata overload.dat dout v1 v2 vg
rusage time
.endc
.end
