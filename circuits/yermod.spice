.subckt yermod VDD VSS VINP VINN VREFP VREFN IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 DOUT

* BIAS AND REFERENCES
Xbias VDD VSS IBIAS VREFP VREFN vcm ibop ibas ibdac ibota bias

* LOOP FILTER
* The resonator resistors cross over: Rg from OUTP of the second integrator lands on VGN.
Xint1 VDD VSS VINP VINN dacp dacn out1p out1n vgp vgn da dab vcm ibop ibas ibdac rst rstb
+ first_integrator
Xint2 VDD VSS out1p out1n out2p out2n vgn vgp vcm ibota rst rstb TRIM0 TRIM1 TRIM2 TRIM3
+ second_integrator

* QUANTIZER AND FEEDBACK
Xquant VDD VSS out2p out2n CLK DOUT db da dab quantizer
Xdac VDD VSS VREFP VREFN DOUT db dacp dacn feedback_dac

* OVERLOAD RESET
Xover VDD VSS out1p out1n VREFP CLK rst rstb overload_detector

* WIRE ESTIMATES
Cw_out1p out1p VSS 10f  ; 60 um to the second integrator
Cw_out1n out1n VSS 10f
Cw_out2p out2p VSS 8f   ; 50 um to the comparator
Cw_out2n out2n VSS 8f
Cw_vgp vgp VSS 12f      ; Rg run back from the second integrator
Cw_vgn vgn VSS 12f
Cw_dacp dacp VSS 8f
Cw_dacn dacn VSS 8f
Cw_d DOUT VSS 15f       ; D runs to the DAC, the assistant DAC and the pad
Cw_db db VSS 15f
Cw_da da VSS 10f        ; assistant drive into the first integrator
Cw_dab dab VSS 10f
Cw_rst rst VSS 10f      ; reset lines to both integrators
Cw_rstb rstb VSS 10f

.ends yermod
