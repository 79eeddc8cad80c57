first integrator alone, +half full scale DC with the decision pattern 1110 through the feedback DAC

.include ../circuits/first_integrator.spice
.include ../circuits/bias.spice
.include ../circuits/feedback_dac.spice
.include ../circuits/quantizer.spice

* This bench has no comparator, so it runs at reltol 3e-4 with KLU and device bypass, which
* moved no sample of the swing by more than 0.13 mV against plain 1e-4 at any corner.
.options reltol=3e-4 bypass=1 klu
.param tper={1/fclk}
.csparam tper={1/fclk}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Ibias vddb ibias {ibias}
Xbias vddb 0 ibias vrefp vrefn vcm ibop ibas ibdac ibota bias
Xlota ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT AT +HALF FULL SCALE
* The operating point is taken at +full scale, where the input and DAC currents cancel at the
* virtual grounds and in the first stage, and the input steps to +half scale in the first ns. Held
* at +half scale, the stated start left the first-stage nodes near the rails, and their release
* put up to 0.47 V onto C1 in the first clock, which a lone integrator never removes.
Vinp srcp 0 pwl(0 {vcmi + 0.45} 1n {vcmi + 0.225})
Vinn srcn 0 pwl(0 {vcmi - 0.45} 1n {vcmi - 0.225})
Rsp srcp vinp 100
Rsn srcn vinn 100

* DECISIONS
* 1110 repeating, changing at the clock edges of the other benches (tper/2 + k tper). The first 0
* comes at 1.5 tper, so that v1 swings about zero. Kit buffers drive D and DB, and the
* quantizer's assistant drive delays them into the first integrator, as in the top cell.
Vdsrc dsrc 0 pulse({vdd} 0 {1.5*tper} 1n 1n {tper-1n} {4*tper})
Vdbsrc dbsrc 0 pulse(0 {vdd} {1.5*tper} 1n 1n {tper-1n} {4*tper})
Xbufd dsrc 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
Xbufdb dbsrc 0 0 vdd vdd db sky130_fd_sc_hd__buf_2
Xassist vdd 0 d db da dab assistant_drive

* FEEDBACK DAC
Xdac vdd 0 vrefp vrefn d db dacp dacn feedback_dac

* ROUTE ESTIMATES
* Taken from the top cell. D and DB also run to the pad there.
Cw_d d 0 15f
Cw_db db 0 15f
Cw_da da 0 10f
Cw_dab dab 0 10f
Cw_dacp dacp 0 8f
Cw_dacn dacn 0 8f

* DEVICE UNDER TEST
Xdut vdd 0 vinp vinn dacp dacn outp outn vgp vgn da dab vcm ibop ibas ibdac 0 vdd first_integrator

* SECOND INTEGRATOR INPUT RESISTORS
XR2P outp vg2p 0 sky130_fd_pr__res_high_po w=0.35 l=602.1
XR2N outn vg2n 0 sky130_fd_pr__res_high_po w=0.35 l=602.1
Vg2p vg2p 0 {vcmi}
Vg2n vg2n 0 {vcmi}

* STATED START
.ic v(outp)=0.9 v(outn)=0.9 v(vgp)=0.9 v(vgn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vgp vgn outp outn
let tstep = tper / 16
let tstop = (0.5 + 32 + 128 + 0.25) * tper
tran $&tstep $&tstop
wrdata int1.dat vgp vgn outp outn
rusage time
.endc
.end
