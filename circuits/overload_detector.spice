* CLOCKED COMPARATOR
* A StrongARM whose input pair is 16 times and latch 8 times the minimum area, which holds the offset near
* 20 mV (1 sigma). Minimum devices gave 85 mV, enough for a 0 dBFS tone at 20 kHz to trip a bad
* sample at ff_hot. It needs no speed, so its outputs drive the latch directly.
.subckt overload_comparator VDD VSS INP INN CLK OUTA OUTB
XMTAIL tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINP xa INP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 2 fC of kickback, mostly common mode
XMINN xb INN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA OUTA OUTB xa VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB OUTB OUTA xb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA OUTA OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB OUTB OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA OUTA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRB OUTB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRXA xa CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRXB xb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends overload_comparator


.subckt overload_detector VDD VSS V1P V1N VREFP CLK RST RSTB

* LEVEL COMPARATORS
* Either output of the first integrator above VREFP means more than 0.9 V differential,
* because the common-mode loop holds their mean at 0.9 V. A 0 dBFS tone at 20 kHz peaks 0.1 V
* below that at ff_hot.
XCOMPP VDD VSS V1P VREFP CLK highp_b lowp_b overload_comparator
XCOMPN VDD VSS V1N VREFP CLK highn_b lown_b overload_comparator

* DECISION LATCHES
XLATP highp_b lowp VSS VSS VDD VDD highp sky130_fd_sc_hd__nand2_1
XLATPB lowp_b highp VSS VSS VDD VDD lowp sky130_fd_sc_hd__nand2_1
XLATN highn_b lown VSS VSS VDD VDD highn sky130_fd_sc_hd__nand2_1
XLATNB lown_b highn VSS VSS VDD VDD lown sky130_fd_sc_hd__nand2_1

* RESET WHILE THE CLOCK IS LOW
* A trip found at a rising edge closes the switches for the low half of that clock. The reset
* ends at the next rising edge, before either comparator decides again.
XANY highp highn VSS VSS VDD VDD quiet sky130_fd_sc_hd__nor2_1
XGATE quiet CLK VSS VSS VDD VDD reset sky130_fd_sc_hd__nor2_1
XDRV reset VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
XDRVB reset VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_2
.ends overload_detector
