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
* VREF/R1 from a replica of R1, so the assistant DAC follows the main DAC over corners
XDAC VDD VSS IBIAS VCM VREFN IBDAC RTOP RTOP bias_dac_unit

* VCM DIVIDER
* VCM is high impedance (0.45 MOhm). Only gates may load it.
XRTOP VREFP VCM VSS sky130_fd_pr__res_high_po w=0.35 l=960 ; 0.95 MOhm, 0.47 uA at tt
XRBOT VCM VREFN VSS sky130_fd_pr__res_high_po w=0.35 l=960
XCCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF

.ends bias


.subckt bias_dac_unit VDD VSS IBIAS VCM VREFN IBDAC SENSE DRIVE

* SERVO AMPLIFIER
* It holds SENSE at VCM. The bias cell ties SENSE to DRIVE, and the loop-gain bench opens them.
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA, 67 mV above VDSAT at ss_cold
XRA1 S1 TAIL VSS sky130_fd_pr__res_high_po w=0.35 l=75 ; 70 kOhm cuts gm by a third for phase margin and keeps the tail for slew
XRA2 S2 TAIL VSS sky130_fd_pr__res_high_po w=0.35 l=75
XMA1 MIRROR SENSE S1 VSS sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 40 um2 for offset, small for the SENSE pole
XMA2 GATE VCM S2 VSS sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA3 MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; longest LVT, whose offset falls with L
XMA4 GATE MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SERVO CELL
* Each PMOS cell has 150 kOhm of res_high_po in its source, half the replica, so the drop is
* 0.225 V at every corner and the PMOS mismatch reaches the current divided by about four.
XRS VDD SS VSS sky130_fd_pr__res_high_po w=1 l=460 ; 150 kOhm, W 1 for matching
XMS DRIVE GATE SS VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 320 um2 for matching, LVT keeps GATE at 0.66 V at ss_cold

* R1 REPLICA
* Twenty units of R1, twice its value, carry VREF/(2 R1) from DRIVE into VREFN.
XRR1 DRIVE N1 VSS sky130_fd_pr__res_high_po w=1.41 l=64
XRR2 N1 N2 VSS sky130_fd_pr__res_high_po w=1.41 l=64
XRR3 N2 N3 VSS sky130_fd_pr__res_high_po w=1.41 l=64
XRR4 N3 N4 VSS sky130_fd_pr__res_high_po w=1.41 l=64
XRR5 N4 N5 VSS sky130_fd_pr__res_high_po w=1.41 l=64
XRR6 N5 N6 VSS sky130_fd_pr__res_high_po w=1.41 l=64
XRR7 N6 N7 VSS sky130_fd_pr__res_high_po w=1.41 l=64
XRR8 N7 N8 VSS sky130_fd_pr__res_high_po w=1.41 l=64
XRR9 N8 N9 VSS sky130_fd_pr__res_high_po w=1.41 l=64
XRR10 N9 N10 VSS sky130_fd_pr__res_high_po w=1.41 l=64
XRR11 N10 N11 VSS sky130_fd_pr__res_high_po w=1.41 l=64
XRR12 N11 N12 VSS sky130_fd_pr__res_high_po w=1.41 l=64
XRR13 N12 N13 VSS sky130_fd_pr__res_high_po w=1.41 l=64
XRR14 N13 N14 VSS sky130_fd_pr__res_high_po w=1.41 l=64
XRR15 N14 N15 VSS sky130_fd_pr__res_high_po w=1.41 l=64
XRR16 N15 N16 VSS sky130_fd_pr__res_high_po w=1.41 l=64
XRR17 N16 N17 VSS sky130_fd_pr__res_high_po w=1.41 l=64
XRR18 N17 N18 VSS sky130_fd_pr__res_high_po w=1.41 l=64
XRR19 N18 N19 VSS sky130_fd_pr__res_high_po w=1.41 l=64
XRR20 N19 VREFN VSS sky130_fd_pr__res_high_po w=1.41 l=64

* OUTPUT CELLS
* Two copies of the servo cell give VREF/R1. They are separate instances, because copies made
* with m share one mismatch draw.
XRO1 VDD SO1 VSS sky130_fd_pr__res_high_po w=1 l=460
XMO1 IBDAC GATE SO1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRO2 VDD SO2 VSS sky130_fd_pr__res_high_po w=1 l=460
XMO2 IBDAC GATE SO2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends bias_dac_unit
