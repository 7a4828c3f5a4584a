* sw_core: the analog part of the macro
.subckt sw_core VIN VREF CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12
+ Q13 Q14 Q15 VDD VSS
xreference VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 T1 T8 T15 S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12
+ S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 S32 T8 VDD VSS
+ sw_reference
xclkbuf CLK VSS VSS VDD VDD CLKD sky130_fd_sc_hd__clkbuf_8
xarray VDD VSS VIN CLKD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 S0 S1 S2 S3 S4 S5 S6 S7
+ S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 S32
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 sw_array

* estimated wire loads, clock buffer to the array and outputs of about 40 um to the encoder
cclk CLKD VSS 10f
cq1 Q1 VSS 4f
cq2 Q2 VSS 4f
cq3 Q3 VSS 4f
cq4 Q4 VSS 4f
cq5 Q5 VSS 4f
cq6 Q6 VSS 4f
cq7 Q7 VSS 4f
cq8 Q8 VSS 4f
cq9 Q9 VSS 4f
cq10 Q10 VSS 4f
cq11 Q11 VSS 4f
cq12 Q12 VSS 4f
cq13 Q13 VSS 4f
cq14 Q14 VSS 4f
cq15 Q15 VSS 4f
.ends sw_core
