Yermod start-up from a 10 us supply ramp, whole modulator with the RC tuner and its search

* Supplies, references, bias and input common mode ramp together from zero, and every capacitor
* starts discharged (uic), so this deck does not use the stated start of the other transient
* benches. The startup bench runs it twice: with the clock running from the start, its high level
* on the ramping supply as an on-chip clock buffer would give it, and with the clock held low
* until the ramp ends. RSTN rises 1 us after the ramp, and the search state machine then sets
* the trim code.
.param tper={1/fclk}
.csparam tper={1/fclk}
.param ramp=10u
.csparam ramp={ramp}
.param clock_start=0
.param rstn_at={ramp+1u}
.csparam run_stop=80u
.include ../circuits/yermod.spice
.include ../circuits/rc_tuner.spice
* The whole-modulator settings of whole_modulator.inc. From rest they gave the same figures as
* plain reltol 1e-4 at every corner, within 0.04 us and 0.3 mV. KLU and bypass without trtol 10
* sent the late-clock start at tt down another path.
.options reltol=1e-4 bypass=1 klu trtol=10

* SUPPLIES
VDD vdd 0 pwl(0 0 {ramp} {vdd})
VREFP vrefp 0 pwl(0 0 {ramp} {vrefp})
VREFN vrefn 0 pwl(0 0 {ramp} {vrefn})
VBIAS vdd_bias 0 pwl(0 0 {ramp} {vdd})
IBIAS vdd_bias ibias pwl(0 0 {ramp} {ibias})

* CLOCK
VCLK clk_unit 0 pulse(0 1 {clock_start + tper/2} 1n 1n {tper/2-1n} {tper})
BCLK clk_source 0 V=v(vdd)*v(clk_unit)
RCLK clk_source clk 50

* INPUT AT ZERO
VINP inp_source 0 pwl(0 0 {ramp} {vcmi})
VINN inn_source 0 pwl(0 0 {ramp} {vcmi})
RINP inp_source vinp 100
RINN inn_source vinn 100

* SEARCH STATE MACHINE
* The bench script compiles rtl/rc_search.sv for Icarus into rc_search.vvp beside this deck.
* Its outputs are levels of 0 or 1, which the sources below put on the ramping supply.
VRSTN rstn_unit 0 pwl(0 0 {rstn_at} 0 {rstn_at+1n} 1)
VMANUAL manual_unit 0 0
Ain [clk_unit rstn_unit manual_unit manual_unit manual_unit manual_unit manual_unit]
+ [clk_d rstn_d manual_d trim3_d trim2_d trim1_d trim0_d] to_logic
.model to_logic adc_bridge(in_low=0.5 in_high=0.5)
Adecision [tuner_dout] [decision_d] sense_dout
.model sense_dout adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
Asearch [clk_d rstn_d manual_d trim3_d trim2_d trim1_d trim0_d decision_d]
+ [c3_d c2_d c1_d c0_d f3_d f2_d f1_d f0_d done_d en_d rst_d chg_d strobe_d swap_d t3_d t2_d t1_d t0_d]
+ null search
.model search d_cosim simulation="ivlng" sim_args=["rc_search.vvp"]
Aout [c3_d c2_d c1_d c0_d f3_d f2_d f1_d f0_d done_d en_d rst_d chg_d strobe_d swap_d t3_d t2_d t1_d t0_d]
+ [c3_u c2_u c1_u c0_u f3 f2 f1 f0 done en_u rst_u chg_u strobe_u swap_u t3_u t2_u t1_u t0_u] to_unit
.model to_unit dac_bridge(out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n)
Btrim0 trim0 0 V=v(vdd)*v(c0_u)
Btrim1 trim1 0 V=v(vdd)*v(c1_u)
Btrim2 trim2 0 V=v(vdd)*v(c2_u)
Btrim3 trim3 0 V=v(vdd)*v(c3_u)
Ben tuner_en 0 V=v(vdd)*v(en_u)
Brst tuner_rst 0 V=v(vdd)*v(rst_u)
Bchg tuner_chg 0 V=v(vdd)*v(chg_u)
Bstrobe tuner_strobe 0 V=v(vdd)*v(strobe_u)
Bswap tuner_swap 0 V=v(vdd)*v(swap_u)
Bt0 tuner_t0 0 V=v(vdd)*v(t0_u)
Bt1 tuner_t1 0 V=v(vdd)*v(t1_u)
Bt2 tuner_t2 0 V=v(vdd)*v(t2_u)
Bt3 tuner_t3 0 V=v(vdd)*v(t3_u)

* RC TUNER AND ITS COMPARATOR CLOCK
XCLKB clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_1
XGATE clk_b tuner_strobe 0 0 vdd vdd tuner_clk sky130_fd_sc_hd__and2_1
XTUNER vdd 0 vrefp vrefn tuner_en tuner_rst tuner_chg tuner_clk tuner_swap tuner_t0 tuner_t1
+ tuner_t2 tuner_t3 tuner_dout rc_tuner
CDOUT tuner_dout 0 5f

Xdut vdd 0 vinp vinn vrefp vrefn ibias clk trim0 trim1 trim2 trim3 dout yermod

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.out1p xdut.out1n xdut.out2p xdut.out2n f0 f1 f2 f3 done trim0 trim1 trim2 trim3
let tstep = tper / 16
tran $&tstep $&run_stop uic
let cm1 = (v(xdut.out1p) + v(xdut.out1n)) / 2
let cm2 = (v(xdut.out2p) + v(xdut.out2n)) / 2
wrdata startup.dat cm1 cm2 v(trim0) v(trim1) v(trim2) v(trim3) v(f0) v(f1) v(f2) v(f3) v(done)
rusage time
.endc
.end
