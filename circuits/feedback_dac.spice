.subckt feedback_dac VDD VSS VREFP VREFN D DB DACP DACN

* GATE DRIVERS
* Each pair of large switches shares one gate net. The PMOS to VREFP turns off near 0.35 V and
* the NMOS to VREFN turns on near 1.1 V, so the pair breaks before it makes.
XDRIVEHIGH DB VSS VSS VDD VDD drive sky130_fd_sc_hd__inv_2
XDRIVELOW D VSS VSS VDD VDD drive_b sky130_fd_sc_hd__inv_2

* DACP SWITCHES
XDACP_LOWN DACP drive VREFN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 220 Ohm at ss_cold
XDACP_LOWP DACP drive_b VREFN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; conducts little at 0.45 V
XDACP_HIGHP DACP drive VREFP VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 285 Ohm at ss_cold
XDACP_HIGHN DACP drive_b VREFP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; conducts little at 1.35 V

* DACN SWITCHES
XDACN_HIGHP DACN drive_b VREFP VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XDACN_HIGHN DACN drive VREFP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDACN_LOWN DACN drive_b VREFN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDACN_LOWP DACN drive VREFN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends feedback_dac
