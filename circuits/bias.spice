.subckt bias VDD VSS IBIAS VREFP VREFN VCM IBOP IBAS IBDAC IBOTA

* INPUT DIODE
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; L = 8 halves the mirror spread of L = 4

* PMOS REFERENCE BRANCH
XMN1 pgate IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.31 V of VDS left at ss_cold
XMP0 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; VSG 1.31 V at ss_cold

* 1 UA SOURCES
XMP1 IBOP pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; saturated up to 1.25 V out at ss_cold
XMP2 IBAS pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 IBOTA pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ASSISTANT DAC UNIT CURRENT
* Three unit sources give 3 uA, which equals VREF/R1 only at typical. The mirror does not track
* R1, so this current moves against the main DAC by up to about 20% over corners.
XMP4 IBDAC pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP5 IBDAC pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP6 IBDAC pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCM DIVIDER
* VCM is high impedance (0.45 MOhm). Only gates may load it.
XRTOP VREFP VCM VSS sky130_fd_pr__res_high_po w=0.35 l=960 ; 0.95 MOhm, 0.47 uA at tt
XRBOT VCM VREFN VSS sky130_fd_pr__res_high_po w=0.35 l=960
XCCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF

.ends bias
