Yermod start-up from a 10 us supply ramp, whole modulator

* Supplies, references, bias and input common mode ramp together from zero, and every capacitor
* starts discharged (uic), so this deck does not use the stated start of the other transient
* benches. It runs twice: with the clock running from the start, its high level on the ramping
* supply as an on-chip clock buffer would give it, and with the clock held low until the ramp ends.
.param tper={1/fclk}
.csparam tper={1/fclk}
.param ramp=10u
.csparam ramp={ramp}
.param clock_start=0
.include ../circuits/yermod.spice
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

* TRIM PINS, ON THE RAMPING SUPPLY
.include trim_code.inc

Xdut vdd 0 vinp vinn vrefp vrefn ibias clk trim0 trim1 trim2 trim3 dout yermod

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.out1p xdut.out1n xdut.out2p xdut.out2n
let tstep = tper / 16

* CLOCK RUNNING THROUGH THE RAMP
tran $&tstep 60u uic
let cm1 = (v(xdut.out1p) + v(xdut.out1n)) / 2
let cm2 = (v(xdut.out2p) + v(xdut.out2n)) / 2
wrdata startup_running.dat cm1 cm2

* CLOCK FROM THE END OF THE RAMP
alterparam clock_start=$&ramp
rusage time
reset
tran $&tstep 60u uic
let cm1 = (v(xdut.out1p) + v(xdut.out1n)) / 2
let cm2 = (v(xdut.out2p) + v(xdut.out2n)) / 2
wrdata startup_late.dat cm1 cm2
rusage time
.endc
.end
