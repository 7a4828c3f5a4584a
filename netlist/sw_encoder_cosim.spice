* sw_encoder as Verilator code in d_cosim, for the transient testbenches; the deck defines the
* model sw_encoder_logic, because only the deck knows where the compiled library lies
.subckt sw_encoder VDD VSS clk rst_n therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 code0 code1 code2 code3

* input bridges, one gate delay of the standard cells at tt
ainputs [clk rst_n therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11
+ therm12 therm13 therm14 therm15] [dclk drst_n dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12
+ dt13 dt14 dt15] sw_encoder_inputs
.model sw_encoder_inputs adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=60p fall_delay=60p

* the first port of a vector is its most significant bit
alogic [dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 drst_n dclk]
+ [dcode3 dcode2 dcode1 dcode0] sw_encoder_logic

* clock to output of the register, which the zero-delay logic leaves out
adelay0 dcode0 dq0 sw_encoder_clock_to_q
adelay1 dcode1 dq1 sw_encoder_clock_to_q
adelay2 dcode2 dq2 sw_encoder_clock_to_q
adelay3 dcode3 dq3 sw_encoder_clock_to_q
.model sw_encoder_clock_to_q d_buffer rise_delay=350p fall_delay=350p

* output bridges into the pin load
aoutputs [dq0 dq1 dq2 dq3] [code0 code1 code2 code3] sw_encoder_outputs
.model sw_encoder_outputs dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=150p t_fall=150p input_load=1f
.ends sw_encoder
