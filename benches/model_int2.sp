Second integrator, input steps of plus and minus 0.2 V differential, direct-path gain and integration slope for the model at the corner's trim code

.include ../circuits/second_integrator.spice
.include ../circuits/quantizer.spice
.include ../circuits/bias.spice

.options reltol=1e-4
.param step_v=0.2

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vddq vddq 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Iibias vddb ibias {ibias}
Xbias vddb 0 ibias vrefp vrefn vcm ibop ibas ibdac ibota bias
Xlop ibop ibop 0 0 sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* FIRST INTEGRATOR OUTPUTS AND VIRTUAL GROUNDS
Vinp srcp 0 pwl(0 {vcmi} 50n {vcmi} 51n {vcmi + step_v/2})
Vinn srcn 0 pwl(0 {vcmi} 50n {vcmi} 51n {vcmi - step_v/2})
Rsp srcp inp 100
Rsn srcn inn 100
Vresp resp 0 {vcmi}
Vresn resn 0 {vcmi}

* DEVICE UNDER TEST WITH ITS COMPARATOR
* The clock is held low, so the StrongARM sits in reset as it does for half of each period.
.include trim_code.inc
Xdut vdd 0 inp inn outp outn resp resn vcm ibota 0 vdd trim0 trim1 trim2 trim3
+ second_integrator
Vclk clk_source 0 0
Rclk clk_source clk 50
Xquant vddq 0 outp outn clk d db da dab quantizer
Cw_outp outp 0 8f
Cw_outn outn 0 8f

.ic v(outp)=0.9 v(outn)=0.9

* v2 = k v1 + v1 t / t2 after the step. The straight line through 0.15 and 0.65 us, taken back to
* the step, gives the direct path's gain k.
.control
set num_threads=1
let before = 45n
let first = 0.15u
let second = 0.65u
let start = 51n
let steps = vector(2)
let steps[0] = 0.2
let steps[1] = -0.2
let run = 0
foreach case plus minus
  let step_now = steps[run]
  alterparam step_v = $&step_now
  rusage time
  reset
  tran 1n 0.7u 0 1n
  let v2 = v(outp) - v(outn)
  meas tran v2_before find v2 at=$&before
  meas tran v2_first find v2 at=$&first
  meas tran v2_second find v2 at=$&second
  let slope = (v2_second - v2_first) / (second - first)
  let jump = v2_first - slope * (first - start) - v2_before
  echo "slope_$case = $&slope"
  echo "jump_$case = $&jump"
  let run = run + 1
end
meas tran code_applied find v(trim_code_v) at=$&second
echo "trim_code = $&code_applied"
rusage time
.endc
.end
