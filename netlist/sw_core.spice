* sw_core: the analog part of the macro
.subckt sw_core VIN VREF CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12
+ Q13 Q14 Q15 VDD VSS
xreference VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T8 VDD VSS sw_reference
xarray VDD VSS VIN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 CLK
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 sw_comparator_array
.ends sw_core
