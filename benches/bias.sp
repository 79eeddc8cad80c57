Yermod bias testbench

.include ../circuits/bias.spice

* SUPPLIES
VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
IBIAS 0 ibias {ibias}

XDUT vdd 0 ibias vrefp vrefn vcm ibop ibas ibdac ibota bias

* RECEIVING DIODES
* Each load returns through its own 0 V source, so its current is read directly.
XLOP ibop ibop return_op 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLAS ibas ibas return_as 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOTA ibota ibota return_ota 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDAC ibdac ibdac return_dac 0 sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
VLOP return_op 0 0
VLAS return_as 0 0
VLOTA return_ota 0 0
VLDAC return_dac 0 0

.control
set num_threads=1
save vcm ibop ibas ibota ibdac i(VDD) i(VREFP) i(VREFN) i(VLOP) i(VLAS) i(VLOTA) i(VLDAC)
tran 10n 4u

* CURRENTS OVER THE LAST MICROSECOND
meas tran load_op avg i(VLOP) from=3u to=4u
meas tran load_as avg i(VLAS) from=3u to=4u
meas tran load_ota avg i(VLOTA) from=3u to=4u
meas tran load_dac avg i(VLDAC) from=3u to=4u
meas tran supply_vdd avg i(VDD) from=3u to=4u
meas tran supply_vrefp avg i(VREFP) from=3u to=4u
meas tran supply_vrefn avg i(VREFN) from=3u to=4u
meas tran vcm_final find v(vcm) at=4u
meas tran port_op find v(ibop) at=4u
meas tran port_dac find v(ibdac) at=4u

* OWN CURRENT
* VREFP and VREFN count by magnitude, as in the supply row. The sourced currents are left out.
let own = -supply_vdd - (load_op + load_as + load_ota + load_dac) + abs(supply_vrefp) + abs(supply_vrefn)
let ibop_ua = load_op*1e6
let ibas_ua = load_as*1e6
let ibota_ua = load_ota*1e6
let ibdac_ua = load_dac*1e6
let vcm_v = vcm_final
let current_ua = own*1e6
let ibop_port_v = port_op
let ibdac_port_v = port_dac
echo ibop_ua = $&ibop_ua
echo ibas_ua = $&ibas_ua
echo ibota_ua = $&ibota_ua
echo ibdac_ua = $&ibdac_ua
echo vcm_v = $&vcm_v
echo current_ua = $&current_ua
echo ibop_port_v = $&ibop_port_v
echo ibdac_port_v = $&ibdac_port_v
rusage time
.endc
.end
