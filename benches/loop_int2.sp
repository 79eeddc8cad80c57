second integrator OTA loop gain, differential and common mode, double injection, at several trim codes

.include ../circuits/second_integrator.spice
.include ../circuits/quantizer.spice
.include ../circuits/bias.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vddq vddq 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}

* BIAS
Iibias vddb ibias {ibias}
Xbias vddb 0 ibias vrefp vrefn vcm ibop ibas ibdac ibota_bias bias
Vibota ibota_bias ibota 0
Vibop ibop 0 0.7
Vibas ibas 0 0.7
Vibdac ibdac 0 0.7

* FIRST INTEGRATOR OUTPUTS AND VIRTUAL GROUNDS
Vinp srcp 0 {vcmi}
Vinn srcn 0 {vcmi}
Rsp srcp inp 100
Rsn srcn inn 100
Vresp resp 0 {vcmi}
Vresn resn 0 {vcmi}

* DEVICE UNDER TEST
* The OTA and its network are the cell's own subcircuits, wired apart so that the
* differential loop opens at the input gates and the CMFB loop at its sense gates.
Xota vdd 0 bp bn outp outn sp sn vcm ibota second_integrator_ota
.include trim_code.inc
Xnet vdd 0 inp inn ap an outp outn resp resn 0 vdd trim0 trim1 trim2 trim3 second_integrator_network

* QUANTIZER
* The clock is held low, so the StrongARM sits in reset as it does for half of each period.
Vclk clk_source 0 0
Rclk clk_source clk 50
Xquant vddq 0 outp outn clk d db da dab quantizer
Cw_outp outp 0 8f
Cw_outn outn 0 8f

* DC PATH ACROSS C2
* Bench only. The inductors short each C2 branch at DC, so the OTA settles as a follower
* and its offset reaches the outputs only once. Their reactance is 6 TOhm at 1 Hz, so
* neither the loop nor the gain figure sees them.
Ldcp ap outn 1e12
Ldcn an outp 1e12

* DIFFERENTIAL INJECTION
Vdp bp ap dc 0 ac 0
Vdn an bn dc 0 ac 0
Idp 0 ap dc 0 ac 0
Idn an 0 dc 0 ac 0

* COMMON-MODE INJECTION
Vcp sp outp dc 0 ac 0
Vcn sn outn dc 0 ac 0
Icp 0 outp dc 0 ac 0
Icn 0 outn dc 0 ac 0

.control
set num_threads=1

* CODES
* The corner's own code first, which the other figures and the model use, then the ends and
* middle of the range against code 4, where C2 and Rg have their design values.
let pm_code = vector(5)
let cm_pm_code = vector(5)
let direct_code = vector(5)
let t2_code = vector(5)
let opgood_code = vector(5)
let index = 0
foreach code -1 0 4 8 15
alterparam trim_code = $code
reset

* OPERATING POINT
op
let vop = v(outp)
let von = v(outn)
let tails = v(xota.tail)
foreach node xota.ta xota.tb
  if v($node) lt tails
    let tails = v($node)
  end
end
let idd = -i(vdd)
let idd_ua = 1e6 * (idd + i(vibota))
let applied = v(trim_code_v)
let opgood_code[index] = abs(vop - 0.9) lt 0.02 & abs(von - 0.9) lt 0.02
if index = 0
  set vop_text = $&vop
  set von_text = $&von
  set tail_text = $&tails
  set supply_text = $&idd_ua
  set code_text = $&applied
end

* DIFFERENTIAL LOOP
alter vdp acmag=0.5
alter vdn acmag=0.5
ac dec 40 1 1g
let tv = -(v(ap) - v(an)) / (v(bp) - v(bn))
let gain = (v(outp) - v(outn)) / (v(bp) - v(bn))
set voltage_plot = $curplot
alter vdp acmag=0
alter vdn acmag=0
alter idp acmag=0.5
alter idn acmag=0.5
ac dec 40 1 1g
let ib = -i(vdp) - i(vdn)
let ti = (1 - ib) / ib
let t = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * ph(t)
meas ac ugf when tdb=0 fall=last
meas ac tph_ugf find tph at=ugf
let pm = 180 + tph_ugf
if pm gt 180
  let pm = pm - 360
end
let pm_code[index] = pm
if index = 0
  let dc_gain = db({$voltage_plot}.gain[0])
  set pm_text = $&pm
  set ugf_text = $&ugf
  set gain_text = $&dc_gain
end
alter idp acmag=0
alter idn acmag=0

* COMMON-MODE LOOP
alter vcp acmag=1
alter vcn acmag=1
ac dec 40 1 1g
let tv = -(v(outp) + v(outn)) / (v(sp) + v(sn))
set voltage_plot = $curplot
alter vcp acmag=0
alter vcn acmag=0
alter icp acmag=1
alter icn acmag=1
ac dec 40 1 1g
let ib = -i(vcp) - i(vcn)
let ti = (2 - ib) / ib
let tcm = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let tcmdb = db(tcm)
let tcmph = 180 / pi * ph(tcm)
meas ac cm_ugf when tcmdb=0 fall=last
meas ac tcmph_ugf find tcmph at=cm_ugf
let cm_pm = 180 + tcmph_ugf
if cm_pm gt 180
  let cm_pm = cm_pm - 360
end
let cm_pm_code[index] = cm_pm
if index = 0
  set cm_pm_text = $&cm_pm
end
alter icp acmag=0
alter icn acmag=0

* DIRECT PATH
* Both loops closed and the input driven. v2/v1 = Rz/R2 + 1/(j w R2 C2) for an ideal OTA, so the
* real part is the direct path's gain, which the loop needs at 1.5 Ts/t2 = 0.1875. The model
* bench's step response of the same integrator reads within 1% of these figures.
alter vinp acmag=0.5
alter vinn acmag=0.5
alter vinn acphase=180
ac lin 1 100k 100k
let path = (v(outp) - v(outn)) / (v(inp) - v(inn))
let direct_code[index] = real(path)
let t2_code[index] = -1 / (2 * pi * 100k * imag(path))
alter vinp acmag=0
alter vinn acmag=0
let index = index + 1
end

* TRIM FIGURES
* Against code 4: the direct path must not move with the code, and t2 must follow c.
let direct_error = 0
let t2_error = 0
let index = 1
foreach code 0 4 8 15
  let ratio = direct_code[index] / direct_code[2]
  if abs(ratio - 1) gt direct_error
    let direct_error = abs(ratio - 1)
  end
  let scaled = (t2_code[index] / t2_code[2]) / ((16 + $code) / 20)
  if abs(scaled - 1) gt t2_error
    let t2_error = abs(scaled - 1)
  end
  let index = index + 1
end
let direct_error = 100 * direct_error
let t2_error = 100 * t2_error
let direct = direct_code[0]
let t2_ns = 1e9 * t2_code[0]
let pm_low = pm_code[1]
let pm_high = pm_code[4]
let cm_pm_low = cm_pm_code[1]
let cm_pm_high = cm_pm_code[4]
let direct_low = direct_code[1]
let direct_nominal = direct_code[2]
let direct_middle = direct_code[3]
let direct_high = direct_code[4]
let opgood = opgood_code[0] & opgood_code[1] & opgood_code[2] & opgood_code[3] & opgood_code[4]

* FIGURES
if opgood
  echo "trim_code = $code_text"
  echo "phase_margin_deg = $pm_text"
  echo "cm_phase_margin_deg = $cm_pm_text"
  echo "dc_gain_db = $gain_text"
  echo "tail_vds_v = $tail_text"
  echo "ugf_hz = $ugf_text"
  echo "supply_ua = $supply_text"
  echo "direct_gain = $&direct"
  echo "t2_ns = $&t2_ns"
  echo "phase_margin_code0_deg = $&pm_low"
  echo "phase_margin_code15_deg = $&pm_high"
  echo "cm_phase_margin_code0_deg = $&cm_pm_low"
  echo "cm_phase_margin_code15_deg = $&cm_pm_high"
  echo "direct_gain_code0 = $&direct_low"
  echo "direct_gain_code4 = $&direct_nominal"
  echo "direct_gain_code8 = $&direct_middle"
  echo "direct_gain_code15 = $&direct_high"
  echo "direct_gain_trim_error_pct = $&direct_error"
  echo "t2_trim_error_pct = $&t2_error"
else
  echo "ERROR: loop_int2 output off 0.9 V at the operating point of a code (outp $vop_text V, outn $von_text V at the corner's code)"
end
rusage time
.endc
.end
