Yermod DC transfer at plus and minus half full scale, whole modulator

.param vin_dc=0.45 vin_amp=0 ftone=1k
.include whole_modulator.inc

* The bitstream is written only while v1 and v2 are inside their normal range at clock 32
* (0.3 V and 0.2 V per side), so a loop that has not recovered by then fails the row.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save dout xdut.out1p xdut.out1n xdut.out2p xdut.out2n
let tstep = tper / 16
let tstop = (0.5 + 32 + 256 + 0.75) * tper
let settled = 32.5 * tper

* PLUS HALF SCALE
tran $&tstep $&tstop
let v1 = v(xdut.out1p) - v(xdut.out1n)
let v2 = v(xdut.out2p) - v(xdut.out2n)
meas tran v1_settled find v1 at=$&settled
meas tran v2_settled find v2 at=$&settled
echo "v1_settled_plus_v = $&v1_settled"
echo "v2_settled_plus_v = $&v2_settled"
meas tran v1_high max v1 from=$&settled
meas tran v1_low min v1 from=$&settled
meas tran v2_high max v2 from=$&settled
meas tran v2_low min v2 from=$&settled
let v1_peak_plus = max(abs(v1_high), abs(v1_low))
let v2_peak_plus = max(abs(v2_high), abs(v2_low))
echo "v1_peak_plus_v = $&v1_peak_plus"
echo "v2_peak_plus_v = $&v2_peak_plus"
if abs(v1_settled) gt 0.6
  echo "ERROR: v1 at clock 32 is outside +-0.6 V differential, plus half scale"
else
  if abs(v2_settled) gt 0.4
    echo "ERROR: v2 at clock 32 is outside +-0.4 V differential, plus half scale"
  else
    linearize dout
    wrdata dc_plus.dat dout
  end
end

* MINUS HALF SCALE
alterparam vin_dc=-0.45
rusage time
reset
tran $&tstep $&tstop
let v1 = v(xdut.out1p) - v(xdut.out1n)
let v2 = v(xdut.out2p) - v(xdut.out2n)
meas tran v1_settled find v1 at=$&settled
meas tran v2_settled find v2 at=$&settled
echo "v1_settled_minus_v = $&v1_settled"
echo "v2_settled_minus_v = $&v2_settled"
meas tran v1_high max v1 from=$&settled
meas tran v1_low min v1 from=$&settled
meas tran v2_high max v2 from=$&settled
meas tran v2_low min v2 from=$&settled
let v1_peak_minus = max(abs(v1_high), abs(v1_low))
let v2_peak_minus = max(abs(v2_high), abs(v2_low))
echo "v1_peak_minus_v = $&v1_peak_minus"
echo "v2_peak_minus_v = $&v2_peak_minus"
if abs(v1_settled) gt 0.6
  echo "ERROR: v1 at clock 32 is outside +-0.6 V differential, minus half scale"
else
  if abs(v2_settled) gt 0.4
    echo "ERROR: v2 at clock 32 is outside +-0.4 V differential, minus half scale"
  else
    linearize dout
    wrdata dc_minus.dat dout
  end
end
rusage time
.endc
.end
