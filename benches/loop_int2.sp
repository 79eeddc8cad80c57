second integrator OTA loop gain, differential and common mode, double injection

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
Xnet vdd 0 inp inn ap an outp outn resp resn 0 vdd second_integrator_network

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
Vdp bp ap dc 0 ac 0.5
Vdn an bn dc 0 ac 0.5
Idp 0 ap dc 0 ac 0
Idn an 0 dc 0 ac 0

* COMMON-MODE INJECTION
Vcp sp outp dc 0 ac 0
Vcn sn outn dc 0 ac 0
Icp 0 outp dc 0 ac 0
Icn 0 outn dc 0 ac 0

.control
set num_threads=1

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
set vop_text = $&vop
set von_text = $&von
set tail_text = $&tails
set supply_text = $&idd_ua
if abs(vop - 0.9) lt 0.02 & abs(von - 0.9) lt 0.02
  set opgood
end

* DIFFERENTIAL LOOP
ac dec 40 1 1g
let tv = -(v(ap) - v(an)) / (v(bp) - v(bn))
let gain = (v(outp) - v(outn)) / (v(bp) - v(bn))
alter vdp acmag=0
alter vdn acmag=0
alter idp acmag=0.5
alter idn acmag=0.5
ac dec 40 1 1g
let ib = -i(vdp) - i(vdn)
let ti = (1 - ib) / ib
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * ph(t)
meas ac ugf when tdb=0 fall=last
meas ac tph_ugf find tph at=ugf
let pm = 180 + tph_ugf
if pm gt 180
  let pm = pm - 360
end
let dc_gain = db(ac1.gain[0])
set pm_text = $&pm
set ugf_text = $&ugf
set gain_text = $&dc_gain
alter idp acmag=0
alter idn acmag=0

* COMMON-MODE LOOP
alter vcp acmag=1
alter vcn acmag=1
ac dec 40 1 1g
let tv = -(v(outp) + v(outn)) / (v(sp) + v(sn))
alter vcp acmag=0
alter vcn acmag=0
alter icp acmag=1
alter icn acmag=1
ac dec 40 1 1g
let ib = -i(vcp) - i(vcn)
let ti = (2 - ib) / ib
let tcm = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let tcmdb = db(tcm)
let tcmph = 180 / pi * ph(tcm)
meas ac cm_ugf when tcmdb=0 fall=last
meas ac tcmph_ugf find tcmph at=cm_ugf
let cm_pm = 180 + tcmph_ugf
if cm_pm gt 180
  let cm_pm = cm_pm - 360
end
set cm_pm_text = $&cm_pm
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
let direct = real(path)
let t2 = -1 / (2 * pi * 100k * imag(path))
set direct_text = $&direct
let t2_ns = t2 * 1e9
set t2_text = $&t2_ns

* FIGURES
if $?opgood
  echo "phase_margin_deg = $pm_text"
  echo "cm_phase_margin_deg = $cm_pm_text"
  echo "dc_gain_db = $gain_text"
  echo "tail_vds_v = $tail_text"
  echo "ugf_hz = $ugf_text"
  echo "supply_ua = $supply_text"
  echo "direct_gain = $direct_text"
  echo "t2_ns = $t2_text"
else
  echo "ERROR: loop_int2 output off 0.9 V at the operating point (outp $vop_text V, outn $von_text V)"
end
rusage time
.endc
.end
