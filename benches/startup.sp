Yermod start-up from a 10 us supply ramp, whole modulator

* Supplies, references, bias and input common mode ramp together from zero, so this deck starts
* from rest and not from the stated start of the other transient benches. The clock runs from the
* start with its high level on the ramping supply, as an on-chip clock buffer would give it.
.param tper={1/fclk}
.csparam tper={1/fclk}
.param ramp=10u
.include ../circuits/yermod.spice
.options reltol=1e-4

* SUPPLIES
VDD vdd 0 pwl(0 0 {ramp} {vdd})
VREFP vrefp 0 pwl(0 0 {ramp} {vrefp})
VREFN vrefn 0 pwl(0 0 {ramp} {vrefn})
VBIAS vdd_bias 0 pwl(0 0 {ramp} {vdd})
IBIAS vdd_bias ibias pwl(0 0 {ramp} {ibias})

* CLOCK
VCLK clk_unit 0 pulse(0 1 {tper/2} 1n 1n {tper/2-1n} {tper})
BCLK clk_source 0 V=v(vdd)*v(clk_unit)
RCLK clk_source clk 50

* INPUT AT ZERO
VINP inp_source 0 pwl(0 0 {ramp} {vcmi})
VINN inn_source 0 pwl(0 0 {ramp} {vcmi})
RINP inp_source vinp 100
RINN inn_source vinn 100

Xdut vdd 0 vinp vinn vrefp vrefn ibias clk dout yermod

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.out1p xdut.out1n xdut.out2p xdut.out2n
let tstep = tper / 16
tran $&tstep 60u uic

let cm1 = (v(xdut.out1p) + v(xdut.out1n)) / 2
let cm2 = (v(xdut.out2p) + v(xdut.out2n)) / 2
wrdata startup.dat cm1 cm2
.endc
.end
