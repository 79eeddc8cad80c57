Yermod RC tuner trim search testbench, transistor replica and the search's own RTL

.param tper={1/fclk}
.csparam run_stop={150/fclk}
.csparam tper={1/fclk}

* SUPPLIES
VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}

* CLOCK AND RESET
VCLK clk 0 PULSE(0 {vdd} {0.5*tper} 1n 1n {0.5*tper-1n} {tper})
VRSTN rstn 0 PWL(0 0 {1.25*tper} 0 {1.25*tper+1n} {vdd})

* SEARCH STATE MACHINE
* The bench script compiles rtl/rc_search.sv for Icarus into rc_search.vvp beside this deck.
VMANUAL manual 0 0
Ain [clk rstn manual manual manual manual manual dout]
+ [clk_d rstn_d manual_d trim3_d trim2_d trim1_d trim0_d decision_d] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
Asearch [clk_d rstn_d manual_d trim3_d trim2_d trim1_d trim0_d decision_d]
+ [c3_d c2_d c1_d c0_d f3_d f2_d f1_d f0_d done_d en_d rst_d chg_d strobe_d swap_d t3_d t2_d t1_d t0_d]
+ null search
.model search d_cosim simulation="ivlng" sim_args=["rc_search.vvp"]
Aout [c3_d c2_d c1_d c0_d f3_d f2_d f1_d f0_d done_d en_d rst_d chg_d strobe_d swap_d t3_d t2_d t1_d t0_d]
+ [c3 c2 c1 c0 f3 f2 f1 f0 done en rst chg strobe swap t3 t2 t1 t0] to_level
.model to_level dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

* COMPARATOR CLOCK
* The comparator decides in the low half of each clock whose strobe is set, so its decision is
* settled at the next rising edge, where the state machine samples it.
XCLKB clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_1
XGATE clk_b strobe 0 0 vdd vdd tuner_clk sky130_fd_sc_hd__and2_1

* DEVICE UNDER TEST
XTUNER vdd 0 vrefp vrefn en rst chg tuner_clk swap t0 t1 t2 t3 dout rc_tuner
CDOUT dout 0 5f

* The default reltol of 1e-3 is kept. Decisions and margins agreed with reltol=1e-4 to 0.1 mV
* at every corner, at three quarters of the CPU time.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vrefp) i(vrefn) vdd vrefp vrefn clk dout tuner_clk swap rst t0 t1 t2 t3 f0 f1 f2 f3 done xtuner.x xtuner.chg_on
tran 20n $&run_stop
meas tran supply_v find v(vdd) at=1n
meas tran top_v find v(vrefp) at=1n
meas tran bottom_v find v(vrefn) at=1n
let search_from = 68 * tper
let search_to = 134 * tper
meas tran vdd_a avg i(vdd) from=$&search_from to=$&search_to
meas tran vrefp_a avg i(vrefp) from=$&search_from to=$&search_to
meas tran vrefn_a avg i(vrefn) from=$&search_from to=$&search_to
let search_vdd_ua = -vdd_a * 1e6
let search_vrefp_ua = -vrefp_a * 1e6
let search_vrefn_ua = vrefn_a * 1e6
echo "search_vdd_ua = $&search_vdd_ua"
echo "search_vrefp_ua = $&search_vrefp_ua"
echo "search_vrefn_ua = $&search_vrefn_ua"
echo "supply_v = $&supply_v"
echo "top_v = $&top_v"
echo "bottom_v = $&bottom_v"
wrdata search.dat v(xtuner.x) v(xtuner.chg_on) v(rst) v(dout) v(tuner_clk) v(swap) v(t0) v(t1) v(t2) v(t3) v(f0) v(f1) v(f2) v(f3) v(done)
rusage time
.endc

.end
