First integrator with its feedback DAC, static inputs, integration slopes and virtual grounds for the model

.include ../circuits/first_integrator.spice
.include ../circuits/bias.spice
.include ../circuits/feedback_dac.spice

.options reltol=1e-4
.param vin_model=0.45 d_model=1

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Ibias vddb ibias {ibias}
Xbias vddb 0 ibias vrefp vrefn vcm ibop ibas ibdac ibota bias
Xlota ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STATIC INPUT AND DECISION
Vinp srcp 0 {vcmi + vin_model/2}
Vinn srcn 0 {vcmi - vin_model/2}
Rsp srcp vinp 100
Rsn srcn vinn 100
Vd d 0 {d_model*vdd}
Vdb db 0 {(1-d_model)*vdd}
Xdac vdd 0 vrefp vrefn d db dacp dacn feedback_dac
Cw_dacp dacp 0 8f
Cw_dacn dacn 0 8f

* DEVICE UNDER TEST
* The overload reset holds C1 shorted through the operating point and opens at 2 ns, so the
* integration starts from a settled opamp. Started from .ic values instead, the first stage left
* its rails with a kick that took the virtual grounds' common mode to 1.3 V and still bent the v1
* ramp after 1 us.
Vrst rst 0 pwl(0 {vdd} 1n {vdd} 2n 0)
Vrstb rstb 0 pwl(0 0 1n 0 2n {vdd})
Xdut vdd 0 vinp vinn dacp dacn outp outn vgp vgn d db vcm ibop ibas ibdac rst rstb first_integrator

* SECOND INTEGRATOR INPUT RESISTORS
XR2P outp vg2p 0 sky130_fd_pr__res_high_po w=0.35 l=602.1
XR2N outn vg2n 0 sky130_fd_pr__res_high_po w=0.35 l=602.1
Vg2p vg2p 0 {vcmi}
Vg2n vg2n 0 {vcmi}

* The slope is taken from 0.3 us to 1.3 us, where v1 has moved at most 0.9 V differential at
* ss_cold, and over each half to show that the ramp is straight.
.control
set num_threads=1
let from = 0.3u
let to = 1.3u
let mid = 0.8u
let vins = vector(3)
let dees = vector(3)
let vins[0] = 0.45
let vins[1] = -0.45
let vins[2] = 0.45
let dees[0] = 1
let dees[1] = 1
let dees[2] = 0
let run = 0
foreach case a b c
  let vin_now = vins[run]
  let d_now = dees[run]
  alterparam vin_model = $&vin_now
  alterparam d_model = $&d_now
  rusage time
  reset
  tran 2n 1.4u 0 2n
  let v1 = v(outp) - v(outn)
  let vg = v(vgp) - v(vgn)
  meas tran v1_from find v1 at=$&from
  meas tran v1_to find v1 at=$&to
  meas tran v1_mid find v1 at=$&mid
  meas tran vg_mean avg vg from=$&from to=$&to
  let slope = (v1_to - v1_from) / (to - from)
  let first_half = (v1_mid - v1_from) / (mid - from)
  let second_half = (v1_to - v1_mid) / (to - mid)
  echo "slope_$case = $&slope"
  echo "slope_first_$case = $&first_half"
  echo "slope_second_$case = $&second_half"
  echo "vg_$case = $&vg_mean"
  echo "v1_$case = $&v1_mid"
  let run = run + 1
end
rusage time
.endc
.end
