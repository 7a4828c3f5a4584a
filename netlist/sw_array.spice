* sw_array: the ladder beside the 15 comparators in tap order, as drawn
.subckt sw_array VDD VSS VIN CLKD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 S0 S1 S2 S3 S4
+ S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30
+ S31 S32 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15

* ladder and trim string
xladder VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11
+ S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 S32 sw_ladder

* comparators
xc1 VDD VSS VIN T1 CLKD Q1 X1 X1 sw_comparator
xc2 VDD VSS VIN T2 CLKD Q2 X2 X2 sw_comparator
xc3 VDD VSS VIN T3 CLKD Q3 X3 X3 sw_comparator
xc4 VDD VSS VIN T4 CLKD Q4 X4 X4 sw_comparator
xc5 VDD VSS VIN T5 CLKD Q5 X5 X5 sw_comparator
xc6 VDD VSS VIN T6 CLKD Q6 X6 X6 sw_comparator
xc7 VDD VSS VIN T7 CLKD Q7 X7 X7 sw_comparator
xc8 VDD VSS VIN T8 CLKD Q8 X8 X8 sw_comparator
xc9 VDD VSS VIN T9 CLKD Q9 X9 X9 sw_comparator
xc10 VDD VSS VIN T10 CLKD Q10 X10 X10 sw_comparator
xc11 VDD VSS VIN T11 CLKD Q11 X11 X11 sw_comparator
xc12 VDD VSS VIN T12 CLKD Q12 X12 X12 sw_comparator
xc13 VDD VSS VIN T13 CLKD Q13 X13 X13 sw_comparator
xc14 VDD VSS VIN T14 CLKD Q14 X14 X14 sw_comparator
xc15 VDD VSS VIN T15 CLKD Q15 X15 X15 sw_comparator

* estimated wire loads: the VIN and clock trunks along the 916 um core and each 23 um tap wire
cvin VIN VSS 30f
cclkd CLKD VSS 30f
ct1 T1 VSS 6f
ct2 T2 VSS 6f
ct3 T3 VSS 6f
ct4 T4 VSS 6f
ct5 T5 VSS 6f
ct6 T6 VSS 6f
ct7 T7 VSS 6f
ct8 T8 VSS 6f
ct9 T9 VSS 6f
ct10 T10 VSS 6f
ct11 T11 VSS 6f
ct12 T12 VSS 6f
ct13 T13 VSS 6f
ct14 T14 VSS 6f
ct15 T15 VSS 6f
.ends sw_array
