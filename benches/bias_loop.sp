Yermod assistant DAC unit servo loop gain by double injection, and its DC return map

.csparam vdd_v={vdd}
.include ../circuits/bias.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Ibias vdd ibias {ibias}
Xbias vdd 0 ibias vrefp vrefn vcm ibop ibas ibdac_bias ibota bias
Vibop ibop 0 0.7
Vibas ibas 0 0.7
Vibota ibota 0 0.7
Vibdac ibdac_bias 0 0.7

* SERVO UNDER TEST
* A second copy of the bias cell's servo, with its loop opened between DRIVE and SENSE
Xloop vdd 0 ibias vcm vrefn ibdac sense drive bias_dac_unit
Vinj sense drive dc 0 ac 1
Iinj 0 drive dc 0 ac 0

* ASSISTANT DAC MIRROR
XMD0 ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMD1 vdd ibdac 0 0 sky130_fd_pr__nfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD4 vdd ibdac 0 0 sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMD6 vdd ibdac 0 0 sky130_fd_pr__nfet_01v8 w=2.75 l=6 ad=0.8 as=0.8 pd=6.08 ps=6.08

* RETURN MAP
* A third copy with SENSE swept. Every crossing of DRIVE with SENSE is an equilibrium.
Xmap vdd 0 ibias vcm vrefn ibdac_map sweep map_drive bias_dac_unit
Vsweep sweep 0 0.9
Vmapdac ibdac_map 0 0.7

.control
set num_threads=1

* OPERATING POINT
op
let offset = v(drive) - v(vcm)
set offset_text = $&offset
if abs(offset) lt 0.005
  set opgood
end

* LOOP GAIN
ac dec 40 1 1g
let tv = -v(drive) / v(sense)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1 1g
let ib = -i(vinj)
let ti = (1 - ib) / ib
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * ph(t)
let ugf = 0
let tph_ugf = 0
meas ac ugf when tdb=0 fall=last
meas ac tph_ugf find tph at=ugf
if ugf le 0 | tph_ugf eq 0
  unset opgood
end
let pm = 180 + tph_ugf
if pm gt 180
  let pm = pm - 360
end
let dc_gain = tdb[0]
set pm_text = $&pm
set ugf_text = $&ugf
set gain_text = $&dc_gain

* RETURN MAP
dc vsweep 0 $&vdd_v 10m
let above = v(map_drive) gt v(sweep)
let points = length(above)
let crossings = 0
let index = 1
while index lt points
  if above[index] ne above[index - 1]
    let crossings = crossings + 1
  end
  let index = index + 1
end
set crossings_text = $&crossings

* FIGURES
if $?opgood
  echo "phase_margin_deg = $pm_text"
  echo "dc_gain_db = $gain_text"
  echo "ugf_hz = $ugf_text"
  echo "equilibria = $crossings_text"
else
  echo "ERROR: bias_loop DRIVE off VCM at the operating point ($offset_text V), or no loop crossover"
end
rusage time
.endc
.end
