.subckt feedback_dac VDD VSS VREFP VREFN D DB DACP DACN

* GATE DRIVERS
XDRVH DB VSS VSS VDD VDD dhigh sky130_fd_sc_hd__inv_2
XDRVL D VSS VSS VDD VDD dlow sky130_fd_sc_hd__inv_2

* DACP SWITCHES
XNPN DACP dhigh VREFN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPPN DACP dlow VREFN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPPP DACP dhigh VREFP VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNPP DACP dlow VREFP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DACN SWITCHES
XPNP DACN dlow VREFP VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNNP DACN dhigh VREFP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNNN DACN dlow VREFN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPNN DACN dhigh VREFN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends feedback_dac
