* speedwindow reference buffer loop gain, loop opened at the buffer output
.include ../netlist/sw_reference.spice
.include ../netlist/sw_array.spice

* the selector's worst path at the slow corner
.param trim=0

vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rvref vref_source vref 10k
* input above the window, where no comparator hunts
vinput vin 0 dc {vref + 0.3}
vclock clk 0 dc 0
vtrim0 trim0 0 {vdd*(floor(trim/1) - 2*floor(trim/2))}
vtrim1 trim1 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vtrim2 trim2 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vtrim3 trim3 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
vtrim4 trim4 0 {vdd*floor(trim/16)}

xreference vref trim0 trim1 trim2 trim3 trim4 t1 t8 t15 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12
+ s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 drive vdd 0
+ sw_reference
xarray vdd 0 vin clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s1 s2 s3 s4 s5 s6 s7 s8
+ s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 q1
+ q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sw_array

* Middlebrook injection between the buffer output and the ladder centre
vinject t8 drive dc 0 ac 1
iinject 0 t8 dc 0 ac 0

.control
set num_threads=1
* operating point by 8 us of transient from the reference's node sets, because Newton iteration
* fails with the array attached; after 3 us the bias filter had not settled at ff, and the loop read -14 dB
optran 0 0 0 10n 8u 0
save v(drive) v(t8) i(vinject)
ac dec 40 10 1g
let tv = -v(drive)/v(t8)
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 10 1g
let driven = i(vinject)
let ti = driven/(1 - driven)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain = db(loop)
let phase = 180/pi*cph(loop)
meas ac unity when gain=0 fall=1
meas ac phase_unity find phase at=unity
meas ac dc_gain find gain at=10
let pm = 180 + phase_unity
let ugf = unity/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
echo "dc_loop_gain_db = $&dc_gain"
rusage all
.endc
.end
