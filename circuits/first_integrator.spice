.include first_integrator_core.spice

.subckt first_integrator VDD VSS VINP VINN DACP DACN OUTP OUTN VGP VGN D DB VCM IBOP IBAS IBDAC
+ RST RSTB
* The core leaves the loops open at the opamp gates and the CMFB gate for the loop-gain bench.
Xcore VDD VSS VINP VINN DACP DACN OUTP OUTN VGP VGN D DB VCM IBOP IBAS IBDAC RST RSTB VGP VGN
+ CMSENSE CMSENSE first_integrator_core
.ends first_integrator
