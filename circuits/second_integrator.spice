* FOLDED-CASCODE OTA WITH CMFB
* The CMFB sense inputs are ports of their own so that the loop bench can break the
* common-mode loop there. The integrator below ties them to the outputs.
.subckt second_integrator_ota VDD VSS VIP VIN VOP VON SENSEP SENSEN VCM IBOTA

* BIAS
XMB0 IBOTA IBOTA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 0.5 uA units throughout, long for mirror accuracy
XMBP VBP IBOTA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit of every PMOS source
XMBPC VBPC IBOTA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBC VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode, 0.3 V VDS on the top sources
XMPBN VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNBC VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode, 0.2 V VDS on the sinks

* INPUT PAIR
XMT TAIL IBOTA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=14 $ 7 uA, about 0.2 V of VDS left at ss_cold
XM1 FOLDN VIP TAIL VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ weak inversion for gm, short to keep vg capacitance low
XM2 FOLDP VIN TAIL VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* TOP SOURCES
XMPF1 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ fixed 2 uA
XMPF2 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XMPM1 FOLDN VCMFB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ 3 uA steered by the CMFB
XMPM2 FOLDP VCMFB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6

* CASCODES AND SINKS
XMPK1 VON VBPC FOLDN VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.5 uA, covers the 0.6 uA integrating current
XMPK2 VOP VBPC FOLDP VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNK1 VON VBNC SINKN VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNK2 VOP VBNC SINKP VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 SINKN IBOTA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 $ 1.5 uA
XMN2 SINKP IBOTA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3

* COMPENSATION
XCCP VOP VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF sets the UGF and holds kickback
XCCN VON VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* CMFB
* Two degenerated pairs compare each output with VCM. The source resistors hold their
* common-mode gain out to about 0.25 V of swing per side, where a plain pair would have
* saturated within 0.1 V.
XMTA TA IBOTA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA, about 0.2 V of VDS left at ss_cold
XMTB TB IBOTA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRA1 SA1 TA VSS sky130_fd_pr__res_high_po w=0.35 l=200.1 $ 200 kOhm
XRA2 SA2 TA VSS sky130_fd_pr__res_high_po w=0.35 l=200.1
XRB1 SB1 TB VSS sky130_fd_pr__res_high_po w=0.35 l=200.1
XRB2 SB2 TB VSS sky130_fd_pr__res_high_po w=0.35 l=200.1
XMCA1 VCMFX SENSEP SA1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCA2 VCMFB VCM SA2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB1 VCMFX SENSEN SB1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB2 VCMFB VCM SB2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD VCMFB VCMFB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA, mirrored 1:6 into each fold
XMPX VCMFX VCMFX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the drain voltage of the sense side
.ends second_integrator_ota

* C2 UNIT GROUP
* Every unit sits behind its own switch, the fixed ones too, so the switches' channel capacitance
* at ZP grows with C2 and the direct path's gain stays within about 1% over the codes. An idle
* unit is cut off from ZP and its plates are shorted, so it neither takes part of the Rz current
* nor loads the OTA output. The switches are static, so charge injection only matters at a code
* change, and their 70 C leakage is below 1 pA a unit.
.subckt c2_trim_bit Z OUT T TB VDD VSS units=1
XC Z_UNIT OUT sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25 m={units} $ 0.26 pF units, 20 at c = 1
XSN Z T Z_UNIT VSS sky130_fd_pr__nfet_01v8_lvt w={0.42*units} l=0.15 ad={0.12*units} as={0.12*units} pd={1*units+0.58} ps={1*units+0.58} $ 55 kOhm a unit at ss_cold, 0.6% of Rz at code 15; small gates keep ZP's capacitance low
XSP Z TB Z_UNIT VDD sky130_fd_pr__pfet_01v8_lvt w={0.42*units} l=0.35 ad={0.12*units} as={0.12*units} pd={1*units+0.58} ps={1*units+0.58}
XHN Z_UNIT TB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only holds the idle unit at zero
XHP Z_UNIT T OUT VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends c2_trim_bit

* RG SEGMENT
* Units in series, shorted by the switch while the bit is low
.subckt rg_trim_bit A B T TB VDD VSS units=1
XR A B VSS sky130_fd_pr__res_high_po w=0.35 l={180.875*units} $ 180 kOhm units, 20 at c = 1
XBN A TB B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 kOhm at ss_cold, 0.35% of Rg a segment
XBP A T B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rg_trim_bit

* PASSIVE NETWORK
* C2 and Rg scale together by c = 0.80 + 0.05 k with the 4-bit code k on T3..T0.
.subckt second_integrator_network VDD VSS INP INN VGP VGN OUTP OUTN RESP RESN RST RSTB T0 T1 T2 T3
XR2P INP VGP VSS sky130_fd_pr__res_high_po w=0.35 l=602.1 $ R2 600 kOhm
XR2N INN VGN VSS sky130_fd_pr__res_high_po w=0.35 l=602.1
* Rz is 132 kOhm and not the loop's 112.5 kOhm. The OTA's finite gm leaves its virtual ground
* following the output current, which took 18% off the direct path's gain (model bench at tt),
* and the extra 20 kOhm puts it back.
XRZP VGP ZP VSS sky130_fd_pr__res_high_po w=0.35 l=131.5 $ Rz 132 kOhm
XRZN VGN ZN VSS sky130_fd_pr__res_high_po w=0.35 l=131.5

* TRIM CODE
XINV0 T0 VSS VSS VDD VDD TB0 sky130_fd_sc_hd__inv_1
XINV1 T1 VSS VSS VDD VDD TB1 sky130_fd_sc_hd__inv_1
XINV2 T2 VSS VSS VDD VDD TB2 sky130_fd_sc_hd__inv_1
XINV3 T3 VSS VSS VDD VDD TB3 sky130_fd_sc_hd__inv_1

* C2, FIXED PART
XC2P ZP OUTN VDD VSS VDD VSS c2_trim_bit units=16 $ c = 0.80, switch always on
XC2N ZN OUTP VDD VSS VDD VSS c2_trim_bit units=16

* C2, TRIM UNITS
XC2P0 ZP OUTN T0 TB0 VDD VSS c2_trim_bit units=1
XC2P1 ZP OUTN T1 TB1 VDD VSS c2_trim_bit units=2
XC2P2 ZP OUTN T2 TB2 VDD VSS c2_trim_bit units=4
XC2P3 ZP OUTN T3 TB3 VDD VSS c2_trim_bit units=8
XC2N0 ZN OUTP T0 TB0 VDD VSS c2_trim_bit units=1
XC2N1 ZN OUTP T1 TB1 VDD VSS c2_trim_bit units=2
XC2N2 ZN OUTP T2 TB2 VDD VSS c2_trim_bit units=4
XC2N3 ZN OUTP T3 TB3 VDD VSS c2_trim_bit units=8

* RG
* The switched segments sit at the v2 end, so that no switch touches the first virtual ground.
XRGP3 OUTP RGP3 T3 TB3 VDD VSS rg_trim_bit units=8
XRGP2 RGP3 RGP2 T2 TB2 VDD VSS rg_trim_bit units=4
XRGP1 RGP2 RGP1 T1 TB1 VDD VSS rg_trim_bit units=2
XRGP0 RGP1 RGP0 T0 TB0 VDD VSS rg_trim_bit units=1
XRGP RGP0 RESP VSS sky130_fd_pr__res_high_po w=0.35 l=2894 $ 16 units of 180 kOhm, c = 0.80
XRGN3 OUTN RGN3 T3 TB3 VDD VSS rg_trim_bit units=8
XRGN2 RGN3 RGN2 T2 TB2 VDD VSS rg_trim_bit units=4
XRGN1 RGN2 RGN1 T1 TB1 VDD VSS rg_trim_bit units=2
XRGN0 RGN1 RGN0 T0 TB0 VDD VSS rg_trim_bit units=1
XRGN RGN0 RESN VSS sky130_fd_pr__res_high_po w=0.35 l=2894

* OVERLOAD RESET
* Transmission gates across C2 alone, so that Rz still closes the loop while they are on
XSWPN ZP RST OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ C2 discharged in about 0.05 us
XSWPP ZP RSTB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWNN ZN RST OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWNP ZN RSTB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends second_integrator_network

* SECOND INTEGRATOR
.subckt second_integrator VDD VSS INP INN OUTP OUTN RESP RESN VCM IBOTA RST RSTB T0 T1 T2 T3
XOTA VDD VSS VGP VGN OUTP OUTN OUTP OUTN VCM IBOTA second_integrator_ota
XNET VDD VSS INP INN VGP VGN OUTP OUTN RESP RESN RST RSTB T0 T1 T2 T3 second_integrator_network
.ends second_integrator
