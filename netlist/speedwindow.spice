* speedwindow: the macro top, analog core and encoder
.subckt speedwindow VIN VREF CLK RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS
xcore VIN VREF CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12
+ Q13 Q14 Q15 VDD VSS sw_core
xencoder VDD VSS CLK RST_N Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ DOUT0 DOUT1 DOUT2 DOUT3 sw_encoder
.ends speedwindow
