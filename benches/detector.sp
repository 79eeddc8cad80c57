Yermod overload detector trip level

* Each output of the first integrator is ramped in turn through VREFP while the other sits at
* VCM, and the trip is read at the clock edge that decided it. Offset decides here, so the
* comparators run at reltol 1e-5, where their decisions are clean to the ramp step.
.param tper={1/fclk}
.csparam tper={1/fclk}
.param clocks=128 low=1.25 high=1.6 ramp_p=1 ramp_n=0
.csparam clocks={clocks}
.csparam low={low}
.csparam high={high}
.csparam reference={vrefp}
.csparam half={vdd/2}
.options reltol=1e-5

* SUPPLIES
VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}

* CLOCK
VCLK clk_source 0 pulse(0 {vdd} {tper/2} 1n 1n {tper/2-1n} {tper})
RCLK clk_source clk 50

* FIRST-INTEGRATOR OUTPUTS
VP vp_source 0 pwl(0 {ramp_p ? low : vcmi} {clocks*tper} {ramp_p ? high : vcmi})
VN vn_source 0 pwl(0 {ramp_n ? low : vcmi} {clocks*tper} {ramp_n ? high : vcmi})
RP vp_source v1p 100
RN vn_source v1n 100

Xdut vdd 0 v1p v1n vrefp clk rst rstb overload_detector
Cw_rst rst 0 50f   ; gates of both integrators' reset switches
Cw_rstb rstb 0 50f

* STATED START
.ic v(xdut.highp)=0 v(xdut.lowp)={vdd} v(xdut.highn)=0 v(xdut.lown)={vdd}

.control
set num_threads=1
let tstep = tper / 16
let tstop = clocks * tper

* P SIDE
tran $&tstep $&tstop
meas tran trip_time when v(rst)=$&half rise=1
let edge = (floor(trip_time / tper - 0.5) + 0.5) * tper
let trip_p = 1000 * (low + (high - low) * edge / tstop - reference)
set trip_p_text = "$&trip_p"

* N SIDE
alterparam ramp_p=0
alterparam ramp_n=1
rusage time
reset
tran $&tstep $&tstop
meas tran trip_time when v(rst)=$&half rise=1
let edge = (floor(trip_time / tper - 0.5) + 0.5) * tper
let trip_n = 1000 * (low + (high - low) * edge / tstop - reference)
echo "trip_p_mv = $trip_p_text"
echo "trip_n_mv = $&trip_n"
rusage time
.endc
.end
