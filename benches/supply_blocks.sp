Yermod supply current by block, the top cell's wiring with one VDD source a block

.include ../circuits/first_integrator.spice
.include ../circuits/second_integrator.spice
.include ../circuits/quantizer.spice
.include ../circuits/feedback_dac.spice
.include ../circuits/bias.spice
.include ../circuits/overload_detector.spice

* the whole-modulator transient's settings, from whole_modulator.inc
.options reltol=1e-4 bypass=1 klu trtol=10
.param tper={1/fclk}
.csparam tper={1/fclk}
.csparam ibias_a={ibias}

* SUPPLIES
VDDB vddb 0 {vdd}
VDDI1 vddi1 0 {vdd}
VDDI2 vddi2 0 {vdd}
VDDQ vddq 0 {vdd}
VDDD vddd 0 {vdd}
VDDO vddo 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VBIAS vdd_bias 0 {vdd}
IBIAS vdd_bias ibias {ibias}

* CLOCK AND INPUT AT ZERO
VCLK clk_source 0 pulse(0 {vdd} {tper/2} 1n 1n {tper/2-1n} {tper})
RCLK clk_source clk 50
VINP inp_source 0 {vcmi}
VINN inn_source 0 {vcmi}
RINP inp_source vinp 100
RINN inn_source vinn 100

* BLOCKS AS IN THE TOP CELL
Xbias vddb 0 ibias vrefp vrefn vcm ibop ibas ibdac ibota bias
Xint1 vddi1 0 vinp vinn dacp dacn out1p out1n vgp vgn da dab vcm ibop ibas ibdac rst rstb
+ first_integrator
VDDT vdd 0 {vdd}
.include trim_code.inc
Xint2 vddi2 0 out1p out1n out2p out2n vgn vgp vcm ibota rst rstb trim0 trim1 trim2 trim3
+ second_integrator
Xquant vddq 0 out2p out2n clk dout db da dab quantizer
Xdac vddd 0 vrefp vrefn dout db dacp dacn feedback_dac
Xover vddo 0 out1p out1n vrefp clk rst rstb overload_detector
Cw_out1p out1p 0 10f
Cw_out1n out1n 0 10f
Cw_out2p out2p 0 8f
Cw_out2n out2n 0 8f
Cw_vgp vgp 0 12f
Cw_vgn vgn 0 12f
Cw_dacp dacp 0 8f
Cw_dacn dacn 0 8f
Cw_d dout 0 15f
Cw_db db 0 15f
Cw_da da 0 10f
Cw_dab dab 0 10f
Cw_rst rst 0 10f
Cw_rstb rstb 0 10f

.ic v(out1p)=0.9 v(out1n)=0.9 v(out2p)=0.9 v(out2n)=0.9 v(vgp)=0.9 v(vgn)=0.9
.ic v(xquant.q)={vdd} v(xquant.qb)=0
.ic v(xquant.xff.a_891_413#)={vdd} v(xquant.xff.a_1059_315#)=0
.ic v(xover.highp)=0 v(xover.lowp)={vdd} v(xover.highn)=0 v(xover.lown)={vdd}

* MEAN OVER CLOCKS 32 TO 96
.control
set num_threads=1
save i(vddb) i(vddi1) i(vddi2) i(vddq) i(vddd) i(vddo) i(vrefp) i(vrefn)
let tstop = 96.5 * tper
let from = 32.5 * tper
let tstep = tper / 16
tran $&tstep $&tstop
meas tran bias_mean avg i(vddb) from=$&from to=$&tstop
meas tran int1_mean avg i(vddi1) from=$&from to=$&tstop
meas tran int2_mean avg i(vddi2) from=$&from to=$&tstop
meas tran quantizer_mean avg i(vddq) from=$&from to=$&tstop
meas tran drivers_mean avg i(vddd) from=$&from to=$&tstop
meas tran detector_mean avg i(vddo) from=$&from to=$&tstop
meas tran vrefp_mean avg i(vrefp) from=$&from to=$&tstop
meas tran vrefn_mean avg i(vrefn) from=$&from to=$&tstop
let bias_ua = -bias_mean * 1e6 + ibias_a * 1e6
let int1_ua = -int1_mean * 1e6
let int2_ua = -int2_mean * 1e6
let quantizer_ua = -quantizer_mean * 1e6
let drivers_ua = -drivers_mean * 1e6
let detector_ua = -detector_mean * 1e6
let vrefp_ua = abs(vrefp_mean) * 1e6
let vrefn_ua = abs(vrefn_mean) * 1e6
echo "bias_ua = $&bias_ua"
echo "int1_ua = $&int1_ua"
echo "int2_ua = $&int2_ua"
echo "quantizer_ua = $&quantizer_ua"
echo "dac_drivers_ua = $&drivers_ua"
echo "detector_ua = $&detector_ua"
echo "vrefp_ua = $&vrefp_ua"
echo "vrefn_ua = $&vrefn_ua"
rusage time
.endc
.end
