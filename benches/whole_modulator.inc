* WHOLE MODULATOR RIG
* Each deck sets vin_dc and vin_amp (V differential) and ftone before including this file. The clock
* rises first at tper/2, and every transient starts with both integrators, both virtual grounds
* and the comparator input at 0.9 V, with the flip-flop holding D = 1 and the overload latches
* clear. A deck that overloads the input sets vin_over (V differential, added to vin_dc) and
* over_clocks after the include, and one that starts its tone elsewhere than at zero sets
* tone_phase (degrees) after it.
.include ../circuits/yermod.spice

* With the default reltol of 1e-3 the StrongARM decides inputs of up to 5 mV wrongly, which
* throws the loop into long limit cycles, so every whole-modulator transient runs at 1e-4. KLU,
* device bypass and trtol 10 cut the CPU time by about half and keep every decision of a 1e-5
* run up to the first one taken on less than 1 mV, at tt and ss_cold. trtol 15 and a looser
* chgtol decided inputs of 3 to 17 mV the wrong way.
.options reltol=1e-4 bypass=1 klu trtol=10
.param tper={1/fclk}
.csparam tper={1/fclk}
.csparam ibias_a={ibias}

* SUPPLIES
VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VBIAS vdd_bias 0 {vdd}
IBIAS vdd_bias ibias {ibias}

* CLOCK
VCLK clk_source 0 pulse(0 {vdd} {tper/2} 1n 1n {tper/2-1n} {tper})
RCLK clk_source clk 50

* INPUT
.param vin_over=0 over_clocks=0 tone_phase=0
VINP inp_tone 0 sin({vcmi+vin_dc/2} {vin_amp/2} {ftone} 0 0 {tone_phase})
VINN inn_tone 0 sin({vcmi-vin_dc/2} {-vin_amp/2} {ftone} 0 0 {tone_phase})
VOVERP inp_source inp_tone pwl(0 {vin_over/2} {(0.5+over_clocks)*tper} {vin_over/2} {(0.5+over_clocks)*tper+1n} 0)
VOVERN inn_source inn_tone pwl(0 {-vin_over/2} {(0.5+over_clocks)*tper} {-vin_over/2} {(0.5+over_clocks)*tper+1n} 0)
RINP inp_source vinp 100
RINN inn_source vinn 100

.include trim_code.inc
Xdut vdd 0 vinp vinn vrefp vrefn ibias clk trim0 trim1 trim2 trim3 dout yermod

* STATED START
.ic v(xdut.out1p)=0.9 v(xdut.out1n)=0.9 v(xdut.out2p)=0.9 v(xdut.out2n)=0.9
.ic v(xdut.vgp)=0.9 v(xdut.vgn)=0.9
.ic v(xdut.xquant.q)={vdd} v(xdut.xquant.qb)=0
.ic v(xdut.xquant.xff.a_891_413#)={vdd} v(xdut.xquant.xff.a_1059_315#)=0
.ic v(xdut.xover.highp)=0 v(xdut.xover.lowp)={vdd} v(xdut.xover.highn)=0 v(xdut.xover.lown)={vdd}
