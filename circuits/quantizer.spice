* ASSISTANT DAC DRIVE
* The R1d current reaches the virtual ground about RC/6 after the DAC edge, because the body
* capacitance of the resistor is spread along it, while the assistant DAC's current arrives at
* once. An RC of the same res_high_po and MIM delays the assistant's edge to match, so the two
* track over corners. The slow RC edge is squared by the first inverter.
.subckt assistant_drive VDD VSS D DB DA DAB
XRDA D da_rc VSS sky130_fd_pr__res_high_po w=0.35 l=30 ; 30 kOhm with 0.1 pF, 2.5 ns at tt, the R1d current's half-way point
XCDA da_rc VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XINVDA da_rc VSS VSS VDD VDD da_b sky130_fd_sc_hd__inv_1
XDRVDA da_b VSS VSS VDD VDD DA sky130_fd_sc_hd__inv_2
XRDAB DB dab_rc VSS sky130_fd_pr__res_high_po w=0.35 l=30
XCDAB dab_rc VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XINVDAB dab_rc VSS VSS VDD VDD dab_b sky130_fd_sc_hd__inv_1
XDRVDAB dab_b VSS VSS VDD VDD DAB sky130_fd_sc_hd__inv_2
.ends assistant_drive


.subckt quantizer VDD VSS INP INN CLK D DB DA DAB

* STRONGARM
* W = 2 is the smallest input pair that leaves 0.25 ns of retiming margin at ff_hot behind two
* delay cells. Kickback stays near 2 fC a clock.
XMTAIL tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINP xa INP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINN xb INN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA outa outb xa VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sets the regeneration time constant
XMNB outb outa xb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA outa outb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; only restores the high side
XMPB outb outa VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RESET
XMRA outa CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, half a clock to precharge
XMRB outb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRXA xa CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRXB xb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* COMPARATOR BUFFERS
* The NAND gates must not load outa and outb directly. Their input capacitance depends on the
* held state, which gave the comparator a hysteresis above 1 mV. Both buffers are in the same
* state during reset, so the load is symmetric.
XBUFA outa VSS VSS VDD VDD seta sky130_fd_sc_hd__buf_1
XBUFB outb VSS VSS VDD VDD setb sky130_fd_sc_hd__buf_1

* SR LATCH
XLATQ seta qb VSS VSS VDD VDD q sky130_fd_sc_hd__nand2_1
XLATQB setb q VSS VSS VDD VDD qb sky130_fd_sc_hd__nand2_1

* RETIMING CLOCK
* Two clkdlybuf4s50_1 cells cover the 1 mV decision at every corner. dlygate4sd3_1 is avoided
* because its 0.42/0.5 hvt PMOS falls in a model bin that fails the parameter check at ss.
XDLY1 CLK VSS VSS VDD VDD clkmid sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY2 clkmid VSS VSS VDD VDD clkd sky130_fd_sc_hd__clkdlybuf4s50_1

* RETIMING FLIP-FLOP
XFF clkd q VSS VSS VDD VDD dq dqb sky130_fd_sc_hd__dfxbp_1

* DECISION BUFFERS
XBUFD dq VSS VSS VDD VDD D sky130_fd_sc_hd__buf_2
XBUFDB dqb VSS VSS VDD VDD DB sky130_fd_sc_hd__buf_2
XASSIST VDD VSS dq dqb DA DAB assistant_drive

.ends quantizer
