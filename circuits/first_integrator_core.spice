.subckt first_opamp VDD VSS INP INN OUTP OUTN X1 X2 CMSENSE CMGATE VCM IBOP

* BIAS MIRROR
* 1 uA unit, L 5 for the output resistance of the second-stage sinks
XMB IBOP IBOP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 8 uA tail
XM5 TAIL IBOP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8

* INPUT PAIR
* 350 um2 each for flicker noise, W/L 29 for the most gm at 4 uA, which divides the load and
* assistant mismatch at X1 and X2
XM1 X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=100 l=3.5 ad=29 as=29 pd=200.58 ps=200.58
XM2 X2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=100 l=3.5 ad=29 as=29 pd=200.58 ps=200.58

* FIRST-STAGE LOADS
* 4 uA each at W/L 4, which keeps them saturated on the 0.4 V that M6 leaves at ff_hot
XM3 X1 PD1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=4.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
XM4 X2 PD1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=4.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

* SECOND STAGE
* 10 uA each, wide LVT so that X1 and X2 sit near 0.9 V at ss_cold, L 2 for gain
XM6A OUTP X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM6B OUTN X2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM7A OUTP IBOP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=10
XM7B OUTN IBOP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=10

* MILLER COMPENSATION
* 2 pF with 15 kOhm, whose zero sits near the loop crossover and lifts the CMFB loop margin too
XCC1 X1 ZC1 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCC2 X2 ZC2 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XRZ1 ZC1 OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=14.11
XRZ2 ZC2 OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=14.11

* CMFB SENSE
* 2 MOhm per side, bypassed by 100 fF
XRS1 OUTP CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=2009
XRS2 OUTN CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=2009
XCS1 OUTP CMSENSE sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCS2 OUTN CMSENSE sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* CMFB AMPLIFIER
* Two 2 uA tails joined by 50 kOhm. The degeneration cuts the CMFB gain by about 2.4, keeping its
* crossover clear of the pole at PD1, and costs no headroom because no DC current crosses it.
XM10A CMTAILA IBOP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2
XM10B CMTAILB IBOP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2
XRCM CMTAILA CMTAILB VSS sky130_fd_pr__res_high_po w=0.35 l=49.3
XM8 PD1 CMGATE CMTAILA VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM9 PD2 VCM CMTAILB VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* each diode is half of a first-stage load
XM11 PD1 PD1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
XM12 PD2 PD2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58

.ends first_opamp


.subckt first_assistant VDD VSS VINP VINN D DB OUTP OUTN X1 X2 IBAS IBDAC

* BIAS
* 0.5 uA for the class-AB stack
XMA0 IBAS IBAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XMA1 VBP IBAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2 PREF IBAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3 PREF PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA4 VBN PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLASS-AB GATE BIAS
* A replica of the common-gate pair. Its middle node is tied to the input common mode through
* two 1 MOhm resistors, so the transconductor inputs idle with no standing current. The NMOS
* devices here and in the transconductor have their body on their source (deep n-well),
* because body effect at 0.9 V would leave the NMOS no headroom at ss_cold.
XMA5 VBN VBN MID MID sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA6 VBP VBP MID MID sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRM1 VINP MID VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XRM2 VINN MID VSS sky130_fd_pr__res_high_po w=0.35 l=1004

* TRANSCONDUCTOR, VINP SIDE
* The input drives 540 kOhm into a class-AB common-gate node idling at 0.5 uA. Output mirrors
* of 9/2 and 0.57 give about 1.2/R1 into the output and 0.15/R1 into the first stage, node
* impedance included. The first-stage share is trimmed to the DAC's at full scale, because
* any difference there reaches the input pair directly. The node's own impedance (about 50 kOhm)
* falls as the class-AB current grows, so the resistor is about ten times that impedance, which
* holds the third harmonic near -70 dBc at half scale. With 250 kOhm it was -52.5 dBc at ss_cold.
XRAP VINP SP VSS sky130_fd_pr__res_high_po w=0.35 l=546.6
XMCPN DNP VBN SP SP sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCPP DPP VBP SP SP sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDPP DNP DNP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XMDPN DPP DPP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2
XMOPP OUTN DNP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9
XMOPN OUTN DPP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=9
XMXPP X1 DNP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.26 l=3 ad=0.655 as=0.655 pd=5.1 ps=5.1
XMXPN X1 DPP VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=3 ad=0.493 as=0.493 pd=3.98 ps=3.98

* TRANSCONDUCTOR, VINN SIDE
XRAN VINN SN VSS sky130_fd_pr__res_high_po w=0.35 l=546.6
XMCNN DNN VBN SN SN sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCNP DPN VBP SN SN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDNP DNN DNN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XMDNN DPN DPN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2
XMONP OUTP DNN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9
XMONN OUTP DPN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=9
XMXNP X2 DNN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.26 l=3 ad=0.655 as=0.655 pd=5.1 ps=5.1
XMXNN X2 DPN VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=3 ad=0.493 as=0.493 pd=3.98 ps=3.98

* DAC CURRENT SOURCES
* Each source is one wide device rather than m copies, because copies share one mismatch draw.
* The output sources carry 1.0 times VREF/R1 instead of 1 + (Cc + CL)/C1 = 1.17. The swing in the
* whole modulator is lowest there, and an AC check of the opamp with ideal injected currents agrees.
XMD0 IBDAC IBDAC VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 3 uA, 90 um2 for matching
XMD1 DREF IBDAC VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1 uA into the PMOS reference
XMD2 DREF DREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13.3 l=6 ad=3.86 as=3.86 pd=27.18 ps=27.18 ; LVT PMOS matches worst, so 80 um2
XMD3 DPO DREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 2.95 uA, L 6 so that the current holds as DPO follows the output
XMD4 DNO IBDAC VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 3.0 uA, same bin as XMD0
XMD5 DPX DREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.9 l=6 ad=1.71 as=1.71 pd=12.38 ps=12.38 ; 0.44 uA, Cc/C1 of the DAC current
XMD6 DNX IBDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2.75 l=6 ad=0.8 as=0.8 pd=6.08 ps=6.08 ; 0.44 uA, narrow-width bin, trimmed for zero offset at tt

* DAC STEERING
* D = 1 pushes into OUTN and X1 and pulls from OUTP and X2
XMS1 OUTN DB DPO VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 OUTP D DPO VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 OUTP D DNO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4 OUTN DB DNO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5 X1 DB DPX VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6 X2 D DPX VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7 X2 D DNX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8 X1 DB DNX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends first_assistant



* INPUT RESISTOR
.subckt input_resistor A B VSS
* Ten series units of 15 kOhm, as the layout interdigitates them. The body capacitance of a
* 150 kOhm strip is distributed, and only units show its delay to the virtual ground.
XU1 A N1 VSS sky130_fd_pr__res_high_po w=1.41 l=64.0
XU2 N1 N2 VSS sky130_fd_pr__res_high_po w=1.41 l=64.0
XU3 N2 N3 VSS sky130_fd_pr__res_high_po w=1.41 l=64.0
XU4 N3 N4 VSS sky130_fd_pr__res_high_po w=1.41 l=64.0
XU5 N4 N5 VSS sky130_fd_pr__res_high_po w=1.41 l=64.0
XU6 N5 N6 VSS sky130_fd_pr__res_high_po w=1.41 l=64.0
XU7 N6 N7 VSS sky130_fd_pr__res_high_po w=1.41 l=64.0
XU8 N7 N8 VSS sky130_fd_pr__res_high_po w=1.41 l=64.0
XU9 N8 N9 VSS sky130_fd_pr__res_high_po w=1.41 l=64.0
XU10 N9 B VSS sky130_fd_pr__res_high_po w=1.41 l=64.0
.ends input_resistor

* INTEGRATING CAPACITOR
.subckt integrating_capacitor TOP BOTTOM
* Sixteen equal MIM units of 20.5 um, 13.5 pF in all, as the layout arrays them
XU1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XU2 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XU3 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XU4 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XU5 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XU6 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XU7 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XU8 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XU9 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XU10 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XU11 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XU12 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XU13 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XU14 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XU15 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XU16 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
.ends integrating_capacitor


.subckt first_integrator_core VDD VSS VINP VINN DACP DACN OUTP OUTN VGP VGN D DB VCM IBOP IBAS IBDAC
+ RST RSTB GATEP GATEN CMSENSE CMGATE

* INPUT AND DAC RESISTORS
* 150 kOhm each, W 1.41 because their mismatch reads directly as input offset at full scale
XR1P VINP VGP VSS input_resistor
XR1N VINN VGN VSS input_resistor
XRDP DACP VGP VSS input_resistor
XRDN DACN VGN VSS input_resistor

* INTEGRATING CAPACITORS
* bottom plate on the output
XC1P VGP OUTN integrating_capacitor
XC1N VGN OUTP integrating_capacitor

* OVERLOAD RESET
* Transmission gates across C1, closed by the overload detector. Both devices are driven well
* below their off threshold in normal operation, so only junction leakage reaches the virtual
* grounds. L 0.5 and W 4 and 8 discharge C1 in about 0.1 us at ss_cold.
XSWPN VGP RST OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWPP VGP RSTB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSWNN VGN RST OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWNP VGN RSTB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xopamp VDD VSS GATEP GATEN OUTP OUTN X1 X2 CMSENSE CMGATE VCM IBOP first_opamp
Xassistant VDD VSS VINP VINN D DB OUTP OUTN X1 X2 IBAS IBDAC first_assistant

.ends first_integrator_core
