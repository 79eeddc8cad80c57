* three fingers of one load, one of them turned round, a lone device and a shorted dummy
.subckt cell VDD VSS A B OUT
X0 OUT A VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.6 pd=3 as=0.3 ps=1.5 w=2 l=3
X1 VDD A OUT VDD sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=1.5 as=0.6 ps=3 w=2 l=3
X2 OUT A VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=1.5 as=0.3 ps=1.5 w=2 l=3
X3 OUT B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X5 A B VSS sky130_fd_pr__res_high_po_0p35 l=10
C0 OUT VSS 1.5e-15
.ends cell
