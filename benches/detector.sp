Yermod overload detector trip level

* Both outputs of the first integrator are ramped through VREFP at once, each into its own
* comparator, and each trip is read at the clock edge whose decision set that side's latch. The
* reset must follow the earlier of the two. Each comparator sees what it saw with the other
* output at VCM, because the two share only ideal rails and the clock. Offset decides here, so
* the comparators run at reltol 1e-5, where their decisions are clean to the ramp step.
.param tper={1/fclk}
.csparam tper={1/fclk}
.param clocks=128 low=1.25 high=1.6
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
VP vp_source 0 pwl(0 {low} {clocks*tper} {high})
VN vn_source 0 pwl(0 {low} {clocks*tper} {high})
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

* BOTH SIDES
* A side has tripped at the first rising edge whose decision holds its latch set at the falling
* edge, where the reset logic takes it.
tran $&tstep $&tstop
let edge_p = 0
let edge_n = 0
let clock = 0
while clock lt clocks - 1
  let before_fall = (clock + 1) * tper - 2n
  meas tran latch_p find v(xdut.highp) at=$&before_fall
  meas tran latch_n find v(xdut.highn) at=$&before_fall
  if edge_p eq 0 and latch_p gt half
    let edge_p = (clock + 0.5) * tper
  end
  if edge_n eq 0 and latch_n gt half
    let edge_n = (clock + 0.5) * tper
  end
  let clock = clock + 1
end
meas tran reset_time when v(rst)=$&half rise=1
let edge_reset = (floor(reset_time / tper - 0.5) + 0.5) * tper
let trip_p = 1000 * (low + (high - low) * edge_p / tstop - reference)
let trip_n = 1000 * (low + (high - low) * edge_n / tstop - reference)
if edge_p eq 0 or edge_n eq 0
  echo "ERROR: detector a side never tripped"
else
  if abs(edge_reset - min(edge_p, edge_n)) lt tper / 4
    echo "trip_p_mv = $&trip_p"
    echo "trip_n_mv = $&trip_n"
  else
    echo "ERROR: detector reset did not follow the first trip"
  end
end
rusage time
.endc
.end
