.subckt quantizer VDD VSS INP INN CLK D DB

* STRONGARM
XMTAIL tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINP xa INP tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN xb INN tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA outa outb xa VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB outb outa xb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPA outa outb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPB outb outa VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RESET
XMRA outa CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRB outb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRXA xa CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRXB xb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT BUFFERS OF THE STRONGARM
XBUFA outa VSS VSS VDD VDD seta sky130_fd_sc_hd__buf_1
XBUFB outb VSS VSS VDD VDD setb sky130_fd_sc_hd__buf_1

* SR LATCH
XLATQ seta qb VSS VSS VDD VDD q sky130_fd_sc_hd__nand2_1
XLATQB setb q VSS VSS VDD VDD qb sky130_fd_sc_hd__nand2_1

* RETIMING CLOCK
XDLY1 CLK VSS VSS VDD VDD clkd1 sky130_fd_sc_hd__dlygate4sd3_1
XDLY2 clkd1 VSS VSS VDD VDD clkd sky130_fd_sc_hd__dlygate4sd3_1

* RETIMING FLIP-FLOP
XFF clkd q VSS VSS VDD VDD dq dqb sky130_fd_sc_hd__dfxbp_1

* OUTPUT BUFFERS
XBUFD dq VSS VSS VDD VDD D sky130_fd_sc_hd__buf_2
XBUFDB dqb VSS VSS VDD VDD DB sky130_fd_sc_hd__buf_2

.ends quantizer
