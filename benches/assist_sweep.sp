first integrator assistant transconductor, differential currents over the full-scale input sweep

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
* Loops closed as in the cell, at the operating point of the loop bench. The input sits at the DAC
* levels with D = 1, so no static current reaches the virtual grounds. Its X and OUT voltages hold
* the swept assistant.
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
XRGP v2n vgp 0 sky130_fd_pr__res_high_po w=0.35 l=3617.5
XRGN v2p vgn 0 sky130_fd_pr__res_high_po w=0.35 l=3617.5
Vv2p v2p 0 {vcmi}
Vv2n v2n 0 {vcmi}
* Bench only, as in loop_int1. A DC path across each C1 fixes the operating point.
Rfp vgp outn 500k noisy=0
Rfn vgn outp 500k noisy=0

* SWEPT ASSISTANT
* A second bias cell feeds it, so its mirrors see the same ports as the reference.
Ibias2 vddb ibias2 {ibias}
Xbias2 vddb 0 ibias2 vrefp vrefn vcm2 ibop2 ibas2 ibdac2 ibota2 bias
Xlop2 ibop2 ibop2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlota2 ibota2 ibota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vcmi cmi 0 {vcmi}
* The input is a slow ramp and not a dc sweep. Under the HSPICE compatibility mode of the sign-off
* runs, every dc step of this deck fell back to gmin stepping on the reference (0.2 s a point). The
* ramp moves 100 V/s, which leaves displacement currents near 1 pA, and it starts 10 mV beyond full
* scale to keep its first step out of the figures.
Vdiff diff 0 pwl(0 -0.91 18.2m 0.91)
Eswp swpp cmi diff 0 0.5
Eswn swpn cmi diff 0 -0.5
Rswp swpp ainp 100
Rswn swpn ainn 100
Xswept vdd 0 ainp ainn d db aoutp aoutn ax1 ax2 ibas2 ibdac2 first_assistant

* HELD TERMINALS
* Bench only. Ideal copies of the reference's X and OUT nodes, with a 0 V source reading the
* current that leaves each assistant terminal.
Ehx1 hx1 0 xref.x1 0 1
Ehx2 hx2 0 xref.x2 0 1
Ehop hop 0 outp 0 1
Ehon hon 0 outn 0 1
Vix1 ax1 hx1 0
Vix2 ax2 hx2 0
Viop aoutp hop 0
Vion aoutn hon 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SWEEP
* 1 mV steps keep the interpolated sine exact to well below the harmonics of interest.
tran 10u 18.2m 0 10u
let vd = v(diff)
let stage1 = i(vix1) - i(vix2)
let output = i(viop) - i(vion)

* REFERENCE HELD AT ITS OPERATING POINT
let worst = 0
foreach node outp outn vgp vgn
  let error = vecmax(abs(v($node) - 0.9))
  if error gt worst
    let worst = error
  end
end
if worst lt 0.02
  wrdata assist.dat vd stage1 output
else
  echo "ERROR: assist_sweep reference off 0.9 V by $&worst V"
end
rusage time
.endc
.end
