first integrator input-referred offset at its operating point

.include ../circuits/first_integrator.spice
.include ../circuits/bias.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Ibias vddb ibias {ibias}
Xbias vddb 0 ibias vrefp vrefn vcm ibop ibas ibdac ibota bias
Xlota ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT AND DAC AT THE DAC LEVELS
Vinp srcp 0 {vrefp}
Vinn srcn 0 {vrefn}
Rsp srcp vinp 100
Rsn srcn vinn 100
Rdp vrefn dacp 300
Rdn vrefp dacn 300
Vd d 0 {vdd}
Vdb db 0 0

Xdut vdd 0 vinp vinn dacp dacn outp outn vgp vgn d db vcm ibop ibas ibdac 0 vdd first_integrator

* SECOND INTEGRATOR LOAD
XR2P outp vg2p 0 sky130_fd_pr__res_high_po w=0.35 l=602.1
XR2N outn vg2n 0 sky130_fd_pr__res_high_po w=0.35 l=602.1
Vg2p vg2p 0 {vcmi}
Vg2n vg2n 0 {vcmi}
XRGP v2n vgp 0 sky130_fd_pr__res_high_po w=0.35 l=3617.5
XRGN v2p vgn 0 sky130_fd_pr__res_high_po w=0.35 l=3617.5
Vv2p v2p 0 {vcmi}
Vv2n v2n 0 {vcmi}

* DC PATH ACROSS C1
* Bench only, as in loop_int1. It sets a DC gain of R/R1 (about 3.3) from input to output.
Rfp vgp outn 500k noisy=0
Rfn vgn outp 500k noisy=0

.control
set num_threads=1

* OPERATING POINT
op
let vout = v(outp) - v(outn)
let vop = v(outp)
let von = v(outn)
print vop von v(vgp) v(vgn)
set vout_text = "$&vout"

* DC GAIN
* A 10 mV differential step on the input, taken around the operating point.
alter vinp dc = 1.355
alter vinn dc = 0.445
op
let vout_up = v(outp) - v(outn)
set up_text = "$&vout_up"
alter vinp dc = 1.345
alter vinn dc = 0.455
op
let vout_down = v(outp) - v(outn)
let gain = ($up_text - vout_down) / 0.02
let offset_mv = 1000 * $vout_text / gain
print gain

* FIGURES
* The outputs must stay in their linear range for the gain to hold.
if abs($vout_text) lt 0.3 & gain gt 1
  echo "input_mv = $&offset_mv"
else
  echo "ERROR: offset output out of range (differential $vout_text V)"
end
rusage time
.endc
.end
