Yermod RC tuner trim search testbench

.param tper={1/fclk}
.param charge_clocks=7
.param charge_start={tper}
.param charge_end={(1+charge_clocks)*tper}
.csparam run_stop={(3+charge_clocks)*tper}
.csparam first_read={(2.25+charge_clocks)*tper}
.csparam second_read={(2.95+charge_clocks)*tper}
.csparam hold_read={(1.45+charge_clocks)*tper}

* SUPPLIES
VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}

* SEQUENCE
* Reset for a clock, charge for charge_clocks, then two decisions a clock apart, the
* second with the inputs swapped. Reset and charge do not overlap.
VEN en 0 {vdd}
VRST rst 0 PWL(0 {vdd} {charge_start} {vdd} {charge_start+1n} 0)
VCHG chg 0 PWL(0 0 {charge_start+2n} 0 {charge_start+3n} {vdd} {charge_end} {vdd} {charge_end+1n} 0)
VCLK clk 0 PWL(0 0
+ {charge_end+0.5*tper} 0 {charge_end+0.5*tper+1n} {vdd} {charge_end+tper} {vdd} {charge_end+tper+1n} 0
+ {charge_end+1.5*tper} 0 {charge_end+1.5*tper+1n} {vdd} {charge_end+2*tper} {vdd} {charge_end+2*tper+1n} 0)
VSWAP swap 0 PWL(0 0 {charge_end+1.25*tper} 0 {charge_end+1.25*tper+1n} {vdd})

* CODE UNDER TRIAL
* The control block sets the code on VCODE, and the sources below put its bits on T0..T3.
VCODE code 0 0
Bt0 t0 0 V = v(vdd) * (floor(v(code) / 1 + 0.01) - 2 * floor(v(code) / 2 + 0.01))
Bt1 t1 0 V = v(vdd) * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
Bt2 t2 0 V = v(vdd) * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
Bt3 t3 0 V = v(vdd) * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))

* DEVICE UNDER TEST
XTUNER vdd 0 vrefp vrefn en rst chg clk swap t0 t1 t2 t3 dout rc_tuner
CDOUT dout 0 5f

* The default reltol of 1e-3 is kept. Decisions and margins agreed with reltol=1e-4 to 0.1 mV
* at every corner, at three quarters of the CPU time.

.control
set num_threads=1
save vdd vrefp vrefn dout xtuner.x xtuner.ref xtuner.chg_on

* SUCCESSIVE APPROXIMATION
* A bit is dropped only when both decisions agree that the replica fell short of the tap, that is
* when RC at the trial code is beyond the target. When they disagree, the comparator's offset
* decided, RC lies within the offset of the target, and the bit is kept, which centres the tuned
* RC on the target's side away from the lower limit.
* Each step prints: step, trial code, decisions with SWAP low and high, and the times from
* the start of the charge to the 39% and 63% points (0 where the charge does not reach them).
let code = 0
let bit = 8
let step = 0
let kept = 0
while bit > 0.5
  let trial = code + bit
  let step = step + 1
  alter vcode dc = $&trial
  tran 20n $&run_stop
  meas tran supply find v(vdd) at=1n
  meas tran top find v(vrefp) at=1n
  meas tran bottom find v(vrefn) at=1n
  let half = supply / 2
  let level_half = bottom + (1 - exp(-0.5)) * (top - bottom)
  let level_one = bottom + (1 - exp(-1)) * (top - bottom)
  meas tran charge_from when v(xtuner.chg_on)=$&half rise=1
  meas tran held find v(xtuner.x) at=$&hold_read
  meas tran tap find v(xtuner.ref) at=$&hold_read
  let margin = held - tap
  meas tran first find v(dout) at=$&first_read
  meas tran second find v(dout) at=$&second_read
  let passed_first = first gt half
  let passed_second = second lt half
  let tau_half = 0
  let tau_one = 0
  if held > level_half
    meas tran crossing_half when v(xtuner.x)=$&level_half rise=1
    let tau_half = crossing_half - charge_from
  end
  if held > level_one
    meas tran crossing_one when v(xtuner.x)=$&level_one rise=1
    let tau_one = crossing_one - charge_from
  end
  echo trim_step $&step $&trial $&passed_first $&passed_second $&tau_half $&tau_one $&margin
  if passed_first | passed_second
    let code = trial
    let kept = 1
  end
  let bit = bit / 2
end

* MEASUREMENT AT CODE 0
* When no bit was kept, code 0 was never charged, so it is charged once more to time its RC.
if kept < 0.5
  let step = step + 1
  alter vcode dc = 0
  tran 20n $&run_stop
  meas tran supply find v(vdd) at=1n
  meas tran top find v(vrefp) at=1n
  meas tran bottom find v(vrefn) at=1n
  let half = supply / 2
  let level_half = bottom + (1 - exp(-0.5)) * (top - bottom)
  let level_one = bottom + (1 - exp(-1)) * (top - bottom)
  meas tran charge_from when v(xtuner.chg_on)=$&half rise=1
  meas tran held find v(xtuner.x) at=$&hold_read
  let tau_half = 0
  let tau_one = 0
  if held > level_half
    meas tran crossing_half when v(xtuner.x)=$&level_half rise=1
    let tau_half = crossing_half - charge_from
  end
  if held > level_one
    meas tran crossing_one when v(xtuner.x)=$&level_one rise=1
    let tau_one = crossing_one - charge_from
  end
  echo trim_step $&step 0 0 0 $&tau_half $&tau_one 0
end

echo trim_code = $&code
rusage time
.endc

.end
