Yermod quantizer and feedback DAC testbench

.include ../circuits/quantizer.spice
.include ../circuits/feedback_dac.spice
.include ../circuits/first_integrator_core.spice

.param tper={1/fclk}

* SUPPLIES
VDDQ vddq 0 {vdd}
VDDD vddd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VCMI vcm_load 0 {vcmi}

* CLOCK
VCLK clk_source 0 PULSE(0 {vdd} {tper/2} 1n 1n {tper/2-1n} {tper})
RCLK clk_source clk 50

* INPUT SEQUENCE
* Differential mV by clock: +300 -1 +1 -600 +1 -1 +600 -1 -300 +1 +300 -300 +1 -1. Every 1 mV case
* follows an opposite decision, so the SR latch toggles and its delay can be measured.
VINP inp_source 0 PWL(
+ 0 {vcmi+0.15}
+ {1*tper+10n} {vcmi+0.15} {1*tper+11n} {vcmi-0.0005}
+ {2*tper+10n} {vcmi-0.0005} {2*tper+11n} {vcmi+0.0005}
+ {3*tper+10n} {vcmi+0.0005} {3*tper+11n} {vcmi-0.3}
+ {4*tper+10n} {vcmi-0.3} {4*tper+11n} {vcmi+0.0005}
+ {5*tper+10n} {vcmi+0.0005} {5*tper+11n} {vcmi-0.0005}
+ {6*tper+10n} {vcmi-0.0005} {6*tper+11n} {vcmi+0.3}
+ {7*tper+10n} {vcmi+0.3} {7*tper+11n} {vcmi-0.0005}
+ {8*tper+10n} {vcmi-0.0005} {8*tper+11n} {vcmi-0.15}
+ {9*tper+10n} {vcmi-0.15} {9*tper+11n} {vcmi+0.0005}
+ {10*tper+10n} {vcmi+0.0005} {10*tper+11n} {vcmi+0.15}
+ {11*tper+10n} {vcmi+0.15} {11*tper+11n} {vcmi-0.15}
+ {12*tper+10n} {vcmi-0.15} {12*tper+11n} {vcmi+0.0005}
+ {13*tper+10n} {vcmi+0.0005} {13*tper+11n} {vcmi-0.0005}
+ )
VINN inn_source 0 PWL(
+ 0 {vcmi-0.15}
+ {1*tper+10n} {vcmi-0.15} {1*tper+11n} {vcmi+0.0005}
+ {2*tper+10n} {vcmi+0.0005} {2*tper+11n} {vcmi-0.0005}
+ {3*tper+10n} {vcmi-0.0005} {3*tper+11n} {vcmi+0.3}
+ {4*tper+10n} {vcmi+0.3} {4*tper+11n} {vcmi-0.0005}
+ {5*tper+10n} {vcmi-0.0005} {5*tper+11n} {vcmi+0.0005}
+ {6*tper+10n} {vcmi+0.0005} {6*tper+11n} {vcmi-0.3}
+ {7*tper+10n} {vcmi-0.3} {7*tper+11n} {vcmi+0.0005}
+ {8*tper+10n} {vcmi+0.0005} {8*tper+11n} {vcmi+0.15}
+ {9*tper+10n} {vcmi+0.15} {9*tper+11n} {vcmi-0.0005}
+ {10*tper+10n} {vcmi-0.0005} {10*tper+11n} {vcmi-0.15}
+ {11*tper+10n} {vcmi-0.15} {11*tper+11n} {vcmi+0.15}
+ {12*tper+10n} {vcmi+0.15} {12*tper+11n} {vcmi-0.0005}
+ {13*tper+10n} {vcmi-0.0005} {13*tper+11n} {vcmi+0.0005}
+ )
RINP inp_source inp 100
RINN inn_source inn 100

* DEVICES UNDER TEST
XQ vddq 0 inp inn clk d db da dab quantizer
XDAC vddd 0 vrefp vrefn d db dacp dacn feedback_dac

* OTHER LOADS
* Stand-ins for the DOUT pad driver on D and DB, and for the assistant DAC switch gates with their
* route on DA and DAB.
CLD d 0 10f
CLDB db 0 10f
CLDA da 0 25f
CLDAB dab 0 25f

* R1D INTO A 0.9 V VIRTUAL GROUND
* Ten units each, as the first integrator draws them, so the current arrives as late as it does there.
XR1DP dacp loadp 0 input_resistor
XR1DN dacn loadn 0 input_resistor
VLOADP loadp vcm_load 0
VLOADN loadn vcm_load 0

* INITIAL STATE
* Comparator in reset, SR latch and flip-flop holding D = 0.
.ic v(xq.outa)={vdd} v(xq.outb)={vdd} v(xq.xa)={vdd} v(xq.xb)={vdd} v(xq.q)=0 v(xq.qb)={vdd}
.ic v(xq.xff.a_466_413#)={vdd} v(xq.xff.a_634_159#)=0 v(xq.xff.a_891_413#)=0 v(xq.xff.a_1059_315#)={vdd}

* At the default reltol of 1e-3 every 1 mV input was decided wrongly at tt and ss_cold, while
* 1e-4 and 1e-5 agree. Keep reltol at 1e-4 or below.
.options reltol=1e-4

.control
set num_threads=1
save clk inp inn d db da dab dacp dacn vcm_load vrefp vrefn vddq xq.q xq.clkd i(VDDQ) i(VDDD) i(VLOADP) i(VLOADN) i(VINP) i(VINN)
tran 20p 5.67u 0 0.5n

* LEVELS
meas tran supply find v(vddq) at=10n
meas tran midscale find v(vcm_load) at=10n
meas tran reference_high find v(vrefp) at=10n
meas tran reference_low find v(vrefn) at=10n
let half = supply/2

* EXPECTED DECISIONS
compose expected values 1 0 1 0 1 0 1 0 0 1 1 0 1 0
compose small values 0 1 1 0 1 1 0 1 0 1 0 0 1 1
let clocks = length(expected)

meas tran first_edge when v(clk)=$&half rise=1
meas tran second_edge when v(clk)=$&half rise=2
let period = second_edge - first_edge

let errors = 0
let decision = 0
let decision_cases = 0
let retime = period
let dac_edge = 0
let ron_high = 0
let ron_low = 0
let kick_common = 0
let kick_differential = 0
let drive_errors = 0
let lag_min = period
let lag_max = -period

* PER CLOCK
let k = 0
while k < clocks
  let rise = k + 1
  meas tran edge when v(clk)=$&half rise=$&rise
  let before = edge - 5n
  let after = edge + 100n
  let settled = edge + period - 20n

  meas tran decided find v(d) at=$&after
  if (decided gt half) ne expected[k]
    let errors = errors + 1
  end

  meas tran latch_before find v(xq.q) at=$&before
  meas tran latch_after find v(xq.q) at=$&after
  if (small[k] ne 0) and ((latch_before gt half) ne (latch_after gt half))
    meas tran latch_cross when v(xq.q)=$&half cross=1 td=$&edge
    let decision = max(decision, latch_cross - edge)
    let decision_cases = decision_cases + 1
  end

  meas tran delayed when v(xq.clkd)=$&half rise=1 td=$&edge
  let retime = min(retime, delayed - edge)

  meas tran dacp_before find v(dacp) at=$&before
  meas tran dacp_after find v(dacp) at=$&after
  if abs(dacp_after - dacp_before) gt 0.5*(reference_high - reference_low)
    meas tran dacp_cross when v(dacp)=$&midscale cross=1 td=$&edge
    let dac_edge = max(dac_edge, dacp_cross - edge)

    * ASSISTANT DRIVE AGAINST THE R1D CURRENT
    * DA must follow D, and DAB DB, each crossing mid-supply as the R1d current on its side
    * passes zero.
    meas tran current_p when i(VLOADP)=0 cross=1 td=$&edge
    meas tran current_n when i(VLOADN)=0 cross=1 td=$&edge
    meas tran drive_p when v(da)=$&half cross=1 td=$&edge
    meas tran drive_n when v(dab)=$&half cross=1 td=$&edge
    meas tran da_after find v(da) at=$&after
    meas tran dab_after find v(dab) at=$&after
    meas tran db_after find v(db) at=$&after
    if ((da_after gt half) ne (decided gt half)) or ((dab_after gt half) ne (db_after gt half))
      let drive_errors = drive_errors + 1
    else
      let lag_min = min(lag_min, min(drive_p - current_p, drive_n - current_n))
      let lag_max = max(lag_max, max(drive_p - current_p, drive_n - current_n))
    end
  end

  meas tran dacp_level find v(dacp) at=$&settled
  meas tran dacn_level find v(dacn) at=$&settled
  meas tran dacp_current find i(VLOADP) at=$&settled
  meas tran dacn_current find i(VLOADN) at=$&settled
  if dacp_level gt midscale
    let ron_high = max(ron_high, (reference_high - dacp_level)/abs(dacp_current))
    let ron_low = max(ron_low, (dacn_level - reference_low)/abs(dacn_current))
  else
    let ron_low = max(ron_low, (dacp_level - reference_low)/abs(dacp_current))
    let ron_high = max(ron_high, (reference_high - dacn_level)/abs(dacn_current))
  end

  let kick_from = edge - 1n
  let kick_to = edge + 20n
  meas tran kick_p integ i(VINP) from=$&kick_from to=$&kick_to
  meas tran kick_n integ i(VINN) from=$&kick_from to=$&kick_to
  let kick_common = max(kick_common, abs(kick_p + kick_n)/2)
  let kick_differential = max(kick_differential, abs(kick_p - kick_n))

  let k = k + 1
end

* SUPPLY CURRENT OVER WHOLE CLOCKS
let average_from = first_edge + period
let average_to = first_edge + (clocks - 1)*period
meas tran quantizer_supply avg i(VDDQ) from=$&average_from to=$&average_to
meas tran driver_supply avg i(VDDD) from=$&average_from to=$&average_to

let decision_ns = decision*1e9
let retime_ns = retime*1e9
let margin_ns = (retime - decision)*1e9
let dac_edge_ns = dac_edge*1e9
let dac_ron_ohm = max(ron_high, ron_low)
let dac_ron_high_ohm = ron_high
let dac_ron_low_ohm = ron_low
let current_ua = -(quantizer_supply + driver_supply)*1e6
let quantizer_ua = -quantizer_supply*1e6
let dac_driver_ua = -driver_supply*1e6
let kickback_common_fc = kick_common*1e15
let kickback_differential_fc = kick_differential*1e15
let assist_lag_ns = max(abs(lag_min), abs(lag_max))*1e9
echo decision_ns = $&decision_ns
echo decision_cases = $&decision_cases
echo retime_ns = $&retime_ns
echo margin_ns = $&margin_ns
echo dac_edge_ns = $&dac_edge_ns
echo errors = $&errors
echo dac_ron_ohm = $&dac_ron_ohm
echo dac_ron_high_ohm = $&dac_ron_high_ohm
echo dac_ron_low_ohm = $&dac_ron_low_ohm
echo current_ua = $&current_ua
echo quantizer_ua = $&quantizer_ua
echo dac_driver_ua = $&dac_driver_ua
echo kickback_common_fc = $&kickback_common_fc
echo kickback_differential_fc = $&kickback_differential_fc
echo assist_drive_errors = $&drive_errors
echo assist_lag_ns = $&assist_lag_ns
rusage time
.endc
.end
