* REPLICA TRIM BIT
* The switches are those of c2_trim_bit, so that the replica's trimmed units lag as C2's do. The
* lower plate sits at VSS, where the PMOS holder of c2_trim_bit could not pull, so the idle unit
* is held by its NMOS alone.
.subckt rc_tuner_trim_bit Z T TB VDD VSS units=1
XC Z_UNIT VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25 m={units} $ C2's 0.26 pF unit
XSN Z T Z_UNIT VSS sky130_fd_pr__nfet_01v8_lvt w={0.42*units} l=0.15 ad={0.12*units} as={0.12*units} pd={1*units+0.58} ps={1*units+0.58} $ as in c2_trim_bit
XSP Z TB Z_UNIT VDD sky130_fd_pr__pfet_01v8_lvt w={0.42*units} l=0.35 ad={0.12*units} as={0.12*units} pd={1*units+0.58} ps={1*units+0.58} $ as in c2_trim_bit
XHN Z_UNIT TB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only holds the idle unit at zero
.ends rc_tuner_trim_bit


* RC TUNER
* The replica charges from VREFN towards VREFP through two Rg units for seven clocks, then holds
* while the comparator sets DOUT against the 11/15 tap of a divider between the references. SWAP
* exchanges the comparator inputs between two decisions. EN low cuts the divider and holds the
* comparator in reset, so the idle cell draws leakage alone.
.subckt rc_tuner VDD VSS VREFP VREFN EN RST CHG CLK SWAP T0 T1 T2 T3 DOUT

* CONTROL
XINVEN EN VSS VSS VDD VDD en_b sky130_fd_sc_hd__inv_1
XANDCHG CHG EN VSS VSS VDD VDD chg_on sky130_fd_sc_hd__and2_1
XINVCHG chg_on VSS VSS VDD VDD chg_b sky130_fd_sc_hd__inv_1
XANDCLK CLK EN VSS VSS VDD VDD clk_on sky130_fd_sc_hd__and2_1
XINVSWAP SWAP VSS VSS VDD VDD swap_b sky130_fd_sc_hd__inv_1
XINVT0 T0 VSS VSS VDD VDD tb0 sky130_fd_sc_hd__inv_1
XINVT1 T1 VSS VSS VDD VDD tb1 sky130_fd_sc_hd__inv_1
XINVT2 T2 VSS VSS VDD VDD tb2 sky130_fd_sc_hd__inv_1
XINVT3 T3 VSS VSS VDD VDD tb3 sky130_fd_sc_hd__inv_1

* REPLICA RESISTOR
XRR1 VREFP rr_mid VSS sky130_fd_pr__res_high_po w=0.35 l=180.875 $ Rg's unit; two give 1.87 us with 20 C units
XRR2 rr_mid rr_end VSS sky130_fd_pr__res_high_po w=0.35 l=180.875

* CHARGE AND RESET SWITCHES
XCHN rr_end chg_on x VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small against the 360 kOhm replica resistor
XCHP rr_end chg_b x VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the upper half of the swing at ss_cold
XRST x RST VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standard VT, so that it leaks little while the replica charges

* REPLICA CAPACITOR
XCF x VDD VSS VDD VSS rc_tuner_trim_bit units=16 $ C2's 16 fixed units, behind a switch that is always on as theirs is
XCT0 x T0 tb0 VDD VSS rc_tuner_trim_bit units=1
XCT1 x T1 tb1 VDD VSS rc_tuner_trim_bit units=2
XCT2 x T2 tb2 VDD VSS rc_tuner_trim_bit units=4
XCT3 x T3 tb3 VDD VSS rc_tuner_trim_bit units=8

* REFERENCE DIVIDER
* The tap is 11/15 of the way from VREFN, and seven clocks reach it at RC = 1.105 times the value
* at c = 1, which leaves every corner at least 1.3% from the edge between two codes. Separate
* unit instances keep each its own contact resistance, as drawn.
XDEN div_top en_b VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small against the 2.7 MOhm string
XRD1 div_top div1 VSS sky130_fd_pr__res_high_po w=0.35 l=180.875 $ same unit as the replica, 0.33 uA in the string
XRD2 div1 div2 VSS sky130_fd_pr__res_high_po w=0.35 l=180.875
XRD3 div2 div3 VSS sky130_fd_pr__res_high_po w=0.35 l=180.875
XRD4 div3 ref VSS sky130_fd_pr__res_high_po w=0.35 l=180.875
XRD5 ref div5 VSS sky130_fd_pr__res_high_po w=0.35 l=180.875
XRD6 div5 div6 VSS sky130_fd_pr__res_high_po w=0.35 l=180.875
XRD7 div6 div7 VSS sky130_fd_pr__res_high_po w=0.35 l=180.875
XRD8 div7 div8 VSS sky130_fd_pr__res_high_po w=0.35 l=180.875
XRD9 div8 div9 VSS sky130_fd_pr__res_high_po w=0.35 l=180.875
XRD10 div9 div10 VSS sky130_fd_pr__res_high_po w=0.35 l=180.875
XRD11 div10 div11 VSS sky130_fd_pr__res_high_po w=0.35 l=180.875
XRD12 div11 div12 VSS sky130_fd_pr__res_high_po w=0.35 l=180.875
XRD13 div12 div13 VSS sky130_fd_pr__res_high_po w=0.35 l=180.875
XRD14 div13 div14 VSS sky130_fd_pr__res_high_po w=0.35 l=180.875
XRD15 div14 VREFN VSS sky130_fd_pr__res_high_po w=0.35 l=180.875
XCREF ref VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25 m=16 $ as the replica's fixed units, so that kickback moves both inputs alike

* INPUT SWAP
XSWXPN x swap_b inp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low enough that the gates follow x and ref through the decision
XSWXPP x swap inp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWRNN ref swap_b inn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWRNP ref swap inn VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWXNN x swap inn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWXNP x swap_b inn VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWRPN ref swap inp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWRPP ref swap_b inp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STRONGARM
XMTAIL tail clk_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so the tail falls slowly and kicks the gates little
XMINP xa inp tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its offset of several mV is caught by the swap; larger gates kick harder
XMINN xb inn tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA outa outb xa VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, so the latch adds little offset behind the slow pair
XMNB outb outa xb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA outa outb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only restores the high side, long for matching
XMPB outb outa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPARATOR RESET
XMRA outa clk_on VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, half a clock to precharge
XMRB outb clk_on VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRXA xa clk_on VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRXB xb clk_on VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DECISION LATCH
XBUFA outa VSS VSS VDD VDD seta sky130_fd_sc_hd__buf_1
XBUFB outb VSS VSS VDD VDD setb sky130_fd_sc_hd__buf_1
XLATQ seta qb VSS VSS VDD VDD DOUT sky130_fd_sc_hd__nand2_1
XLATQB setb DOUT VSS VSS VDD VDD qb sky130_fd_sc_hd__nand2_1
.ends rc_tuner
