Yermod supply current, whole modulator

.param vin_dc=0 vin_amp=0 ftone=1k
.include whole_modulator.inc

.control
set num_threads=1
save i(vdd) i(vrefp) i(vrefn) dout
let tstep = tper / 16
let tstop = 96.5 * tper
tran $&tstep $&tstop

* MEAN OVER CLOCKS 32 TO 96
let from = 32.5 * tper
meas tran idd avg i(vdd) from=$&from to=$&tstop
meas tran irefp avg i(vrefp) from=$&from to=$&tstop
meas tran irefn avg i(vrefn) from=$&from to=$&tstop
let vdd_ua = -idd * 1e6
let refp_ua = abs(irefp) * 1e6
let refn_ua = abs(irefn) * 1e6
let current = vdd_ua + refp_ua + refn_ua + ibias_a * 1e6
echo "current_ua = $&current"
echo "vdd_ua = $&vdd_ua"
echo "vrefp_ua = $&refp_ua"
echo "vrefn_ua = $&refn_ua"
rusage time
.endc
.end
