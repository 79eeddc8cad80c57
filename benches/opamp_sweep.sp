First opamp input stage, differential current over a swept input, held at the integrator's operating point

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

* REFERENCE INTEGRATOR
* As in the assistant sweep: input at the DAC levels with D = 1 and a bench-only DC path across
* each C1, so every node sits at its operating point.
Vd d 0 {vdd}
Vdb db 0 0
Vinp srcp 0 {vrefp}
Vinn srcn 0 {vrefn}
Rsp srcp vinp 100
Rsn srcn vinn 100
Rdp vrefn dacp 300
Rdn vrefp dacn 300
Xref vdd 0 vinp vinn dacp dacn outp outn vgp vgn d db vcm ibop ibas ibdac 0 vdd vgp vgn cms cms
+ first_integrator_core
XR2P outp vg2p 0 sky130_fd_pr__res_high_po w=0.35 l=602.1
XR2N outn vg2n 0 sky130_fd_pr__res_high_po w=0.35 l=602.1
Vg2p vg2p 0 {vcmi}
Vg2n vg2n 0 {vcmi}
Rfp vgp outn 500k noisy=0
Rfn vgn outp 500k noisy=0

* SWEPT OPAMP
* Its own bias cell, first-stage outputs, outputs and CMFB gate held at the reference's voltages
Ibias2 vddb ibias2 {ibias}
Xbias2 vddb 0 ibias2 vrefp vrefn vcm2 ibop2 ibas2 ibdac2 ibota2 bias
Vdiff diff 0 pwl(0 -0.051 10.2m 0.051)
Esp sinp vgp diff 0 0.5
Esn sinn vgn diff 0 -0.5
Xswept vdd 0 sinp sinn sop son sx1 sx2 scms hcmg vcm ibop2 first_opamp
Ehx1 hx1 0 xref.x1 0 1
Ehx2 hx2 0 xref.x2 0 1
Ehop hop 0 outp 0 1
Ehon hon 0 outn 0 1
Ehcm hcmg 0 cms 0 1
Vix1 sx1 hx1 0
Vix2 sx2 hx2 0
Viop sop hop 0
Vion son hon 0

* The input is a slow ramp (10 V/s) rather than a dc sweep, for the reason given in the
* assistant sweep.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10u 10.2m 0 10u
let vd = v(diff)
let stage1 = i(vix1) - i(vix2)
let worst = 0
foreach node outp outn vgp vgn
  let error = vecmax(abs(v($node) - 0.9))
  if error gt worst
    let worst = error
  end
end
if worst lt 0.02
  wrdata opamp.dat vd stage1
else
  echo "ERROR: opamp_sweep reference off 0.9 V by $&worst V"
end
rusage time
.endc
.end
