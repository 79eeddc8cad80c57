first integrator opamp loop gain, differential and common mode, double injection

.include ../circuits/first_integrator_core.spice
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
* D = 1 puts DACP at VREFN, and the input sits at the opposite levels, so no static current
* reaches the virtual grounds.
Vinp srcp 0 {vrefp}
Vinn srcn 0 {vrefn}
Rsp srcp vinp 100
Rsn srcn vinn 100
Rdp vrefn dacp 300
Rdn vrefp dacn 300
Vd d 0 {vdd}
Vdb db 0 0

* DEVICE UNDER TEST
Xdut vdd 0 vinp vinn dacp dacn outp outn vgp vgn d db vcm ibop ibas ibdac 0 vdd ap an cs cg
+ first_integrator_core

* WIRING
* Ground capacitance of the drawn block's outputs and virtual grounds (extracted layout), which
* the core schematic does not hold
Cwop outp 0 190f
Cwon outn 0 190f
Cwgp vgp 0 110f
Cwgn vgn 0 110f

* SECOND INTEGRATOR LOAD
* R2 into its virtual ground, and Rg from its output into each virtual ground
XR2P outp vg2p 0 sky130_fd_pr__res_high_po w=0.35 l=602.1
XR2N outn vg2n 0 sky130_fd_pr__res_high_po w=0.35 l=602.1
Vg2p vg2p 0 {vcmi}
Vg2n vg2n 0 {vcmi}
XRGP v2n vgp 0 sky130_fd_pr__res_high_po w=0.35 l=3617.5
XRGN v2p vgn 0 sky130_fd_pr__res_high_po w=0.35 l=3617.5
Vv2p v2p 0 {vcmi}
Vv2n v2n 0 {vcmi}

* DC PATH ACROSS C1
* Bench only. 500 kOhm holds the outputs within a few mV of 0.9 V despite the assistant's
* residual at full-scale input, and its pole (24 kHz) sits far below the loop crossover.
Rfp vgp outn 500k noisy=0
Rfn vgn outp 500k noisy=0

* DIFFERENTIAL INJECTION
* The loop opens between each virtual ground and its opamp gate.
Vip vgp ap dc 0 ac 0.5
Vin an vgn dc 0 ac 0.5
Iip 0 ap dc 0 ac 0
Iin an 0 dc 0 ac 0

* COMMON-MODE INJECTION
* The CMFB loop opens between the sense node and the CMFB amplifier gate.
Vcm_inj cs cg dc 0 ac 0
Icm_inj 0 cg dc 0 ac 0

.control
set num_threads=1

* OPERATING POINT
op
let vop = v(outp)
let von = v(outn)
let vgpos = v(vgp)
let vgneg = v(vgn)
let tail_vds = v(xdut.xopamp.tail)
if v(xdut.xopamp.cmtaila) lt tail_vds
  let tail_vds = v(xdut.xopamp.cmtaila)
end
let idd_ua = -1e6 * i(vdd)
print vop von vgpos vgneg v(xdut.x1) v(xdut.x2) v(xdut.xopamp.tail) v(xdut.xopamp.cmtaila)
let opok = abs(vop - 0.9) lt 0.02 & abs(von - 0.9) lt 0.02 & abs(vgpos - 0.9) lt 0.02 & abs(vgneg - 0.9) lt 0.02
* Plain variables outlive the operating-point plot.
set opflag = 0
if opok
  set opflag = 1
end
set vop_text = "$&vop"
set von_text = "$&von"
set vgp_text = "$&vgpos"
set vgn_text = "$&vgneg"
set tail_text = "$&tail_vds"
set idd_text = "$&idd_ua"

* DIFFERENTIAL LOOP
* Voltage injection, then current injection, combined as in Middlebrook's double injection.
* The DC gain is the opamp's own gain from its gates to its outputs at 1 Hz with every load in
* place, including the bench's DC path, which the modulator does not have.
ac dec 40 1 1g
let tv = -(v(vgp) - v(vgn)) / (v(ap) - v(an))
let gain = (v(outp) - v(outn)) / (v(ap) - v(an))
alter vip acmag=0
alter vin acmag=0
alter iip acmag=0.5
alter iin acmag=0.5
ac dec 40 1 1g
let inet = -i(vip) - i(vin)
let ti = inet / (1 - inet)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * ph(t)
meas ac ugf when tdb=0 fall=last
meas ac tph_ugf find tph at=ugf
* Wrapped phase, so a loop past -180 degrees reads as a negative margin.
let pm = 180 + tph_ugf
if tph_ugf gt 0
  let pm = tph_ugf - 180
end
let dc_gain = db(ac1.gain[0])
set pm_text = "$&pm"
set ugf_text = "$&ugf"
set gain_text = "$&dc_gain"
alter iip acmag=0
alter iin acmag=0

* COMMON-MODE LOOP
alter vcm_inj acmag=1
ac dec 40 1 1g
let tv = -v(cs) / v(cg)
alter vcm_inj acmag=0
alter icm_inj acmag=1
ac dec 40 1 1g
let inet = -i(vcm_inj)
let ti = inet / (1 - inet)
let tcm = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let tcmdb = db(tcm)
let tcmph = 180 / pi * ph(tcm)
meas ac cm_ugf when tcmdb=0 fall=last
meas ac tcmph_ugf find tcmph at=cm_ugf
let cm_pm = 180 + tcmph_ugf
if tcmph_ugf gt 0
  let cm_pm = tcmph_ugf - 180
end

* FIGURES
if $opflag = 1
  echo "phase_margin_deg = $pm_text"
  echo "cm_phase_margin_deg = $&cm_pm"
  echo "dc_gain_db = $gain_text"
  echo "tail_vds_v = $tail_text"
  echo "ugf_hz = $ugf_text"
  echo "supply_ua = $idd_text"
else
  echo "ERROR: loop_int1 operating point off 0.9 V (outp $vop_text, outn $von_text, vgp $vgp_text, vgn $vgn_text)"
end
rusage time
.endc
.end
