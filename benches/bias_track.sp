Yermod assistant DAC unit current against VREF/R1, at rest and from a 10 us supply ramp

.param ramp=10u
.include ../circuits/bias.spice

* SUPPLIES
* The DC values set the operating point, and the ramps start the transient from rest (uic).
VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VREFP vrefp 0 dc {vrefp} pwl(0 0 {ramp} {vrefp})
VREFN vrefn 0 dc {vrefn} pwl(0 0 {ramp} {vrefn})
VBIAS vdd_bias 0 dc {vdd} pwl(0 0 {ramp} {vdd})
IBIAS vdd_bias ibias dc {ibias} pwl(0 0 {ramp} {ibias})

XDUT vdd 0 ibias vrefp vrefn vcm ibop ibas ibdac ibota bias

* RECEIVING DIODES
XLOP ibop ibop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLAS ibas ibas 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOTA ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ASSISTANT DAC MIRROR
* XMD0 and the gates it drives in the first integrator, read through VDAC
VDAC ibdac dac 0
XMD0 dac dac 0 0 sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMD1 vdd dac 0 0 sky130_fd_pr__nfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD4 vdd dac 0 0 sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMD6 vdd dac 0 0 sky130_fd_pr__nfet_01v8 w=2.75 l=6 ad=0.8 as=0.8 pd=6.08 ps=6.08

* R1 COPY
* Ten units as in input_resistor, with VREF/2 across them, so that VR1 reads VREF/R1 of this sample
VR1TOP r1top 0 {(vrefp + vrefn) / 2}
VR1 r1bottom r1ref 0
VR1REF r1ref 0 {vrefn}
XR1U1 r1top r1n1 0 sky130_fd_pr__res_high_po w=1.41 l=64
XR1U2 r1n1 r1n2 0 sky130_fd_pr__res_high_po w=1.41 l=64
XR1U3 r1n2 r1n3 0 sky130_fd_pr__res_high_po w=1.41 l=64
XR1U4 r1n3 r1n4 0 sky130_fd_pr__res_high_po w=1.41 l=64
XR1U5 r1n4 r1n5 0 sky130_fd_pr__res_high_po w=1.41 l=64
XR1U6 r1n5 r1n6 0 sky130_fd_pr__res_high_po w=1.41 l=64
XR1U7 r1n6 r1n7 0 sky130_fd_pr__res_high_po w=1.41 l=64
XR1U8 r1n7 r1n8 0 sky130_fd_pr__res_high_po w=1.41 l=64
XR1U9 r1n8 r1n9 0 sky130_fd_pr__res_high_po w=1.41 l=64
XR1U10 r1n9 r1bottom 0 sky130_fd_pr__res_high_po w=1.41 l=64

.control
set num_threads=1
save i(vdac) i(vr1) vcm xdut.rtop xdut.xdac.gate

* OPERATING POINT
op
let reference = i(vr1)
let ibdac = i(vdac)
let servo_error = v(xdut.rtop) - v(vcm)
let error = 100 * (ibdac / reference - 1)
let ibdac_ua = 1e6 * ibdac
let reference_ua = 1e6 * reference
let gate = v(xdut.xdac.gate)
set target_text = $&ibdac
set reference_text = $&reference
set error_text = $&error
set ibdac_text = $&ibdac_ua
set reference_ua_text = $&reference_ua
set gate_text = $&gate
if abs(servo_error) lt 0.005 & reference gt 1e-6
  set opgood
end

* START-UP FROM REST
tran 20n 40u uic
let target = $target_text
let deviation = abs(i(vdac) / target - 1)
let outside = deviation gt 0.01
let settle = vecmax(outside * time)
let settle_us = 1e6 * settle
let ibdac_end = 0
meas tran ibdac_end avg i(vdac) from=38u to=40u
let final_error = 100 * (ibdac_end / $reference_text - 1)
set settle_text = $&settle_us
set final_text = $&final_error

* FIGURES
if $?opgood
  echo "tracking_error_pct = $error_text"
  echo "ibdac_ua = $ibdac_text"
  echo "reference_ua = $reference_ua_text"
  echo "gate_v = $gate_text"
  if settle lt 39u & ibdac_end gt 0
    echo "ibdac_settle_us = $settle_text"
    echo "startup_error_pct = $final_text"
  else
    echo "ERROR: bias_track IBDAC not within 1% of its operating point at the end of the start-up record"
  end
else
  echo "ERROR: bias_track operating point with the replica off VCM or no R1 current"
end
rusage time
.endc
.end
