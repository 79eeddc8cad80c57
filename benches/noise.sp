Yermod input-referred noise of the loop filter

* ngspice has no periodic noise analysis, so this is an estimate from .noise with the DAC held
* at D = 1 and the input at the DAC level, which leaves no static current in the virtual grounds.
.include ../circuits/yermod.spice

* SUPPLIES
VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VBIAS vdd_bias 0 {vdd}
IBIAS vdd_bias ibias {ibias}
VD d 0 {vdd}
VDB db 0 0
VCLK clk 0 0

* DIFFERENTIAL INPUT
* Bench only: the noiseless E sources split the one noise input Vdiff into both sides, on top of
* VREFP and VREFN, through the 100 Ohm source resistors.
Vdiff diff 0 dc 0 ac 1
EINP inp_source vrefp diff 0 0.5
EINN inn_source vrefn diff 0 -0.5
RINP inp_source vinp 100
RINN inn_source vinn 100

* LOOP FILTER
Xbias vdd 0 ibias vrefp vrefn vcm ibop ibas ibdac ibota bias
Xint1 vdd 0 vinp vinn dacp dacn out1p out1n vgp vgn d db vcm ibop ibas ibdac 0 vdd first_integrator
.include trim_code.inc
Xint2 vdd 0 out1p out1n out2p out2n vgn vgp vcm ibota 0 vdd trim0 trim1 trim2 trim3
+ second_integrator
Xquant vdd 0 out2p out2n clk dq dqb dqa dqab quantizer
Xdac vdd 0 vrefp vrefn d db dacp dacn feedback_dac

* DC PATHS
* Bench only: inductors across each integrating capacitor fix the operating point. Their
* reactance is above 1e14 Ohm in the band, so neither the noise nor the gain sees them.
L1p vgp out1n 1e12
L1n vgn out1p 1e12
L2p xint2.vgp out2n 1e12
L2n xint2.vgn out2p 1e12

.control
set num_threads=1

* OPERATING POINT
op
let worst = 0
foreach node out1p out1n out2p out2n vgp vgn
  let error = abs(v($node) - 0.9)
  if error gt worst
    let worst = error
  end
end
set worst_text = $&worst
if worst lt 0.02
  set opgood
end

* NOISE, 20 HZ TO 20 KHZ
noise v(out2p, out2n) vdiff dec 40 20 20k
setplot noise2
let input_uv = inoise_total * 1e6
let output_uv = onoise_total * 1e6
set input_text = $&input_uv
set output_text = $&output_uv

if $?opgood
  echo "input_uvrms = $input_text"
  echo "output_uvrms = $output_text"
  echo "op_error_v = $worst_text"
else
  echo "ERROR: operating point off 0.9 V by $worst_text V"
end
rusage time
.endc
.end
