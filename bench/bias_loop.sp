speedwindow V-to-I bias loop gain

* supply and reference
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10k

* V-to-I converter, loop opened at PB
* Voltage and current are both injected (Middlebrook's general method), because the
* op-amp output impedance is not small against the mirror gates above 50 MHz.
xvtoi vdd 0 vr vref pb_drive nba sw_opamp
Vinject pb pb_drive dc 0 ac 1
Iinject 0 pb dc 0 ac 0
xbias vdd 0 pb vr nb nba ltop lbot ttop tbot sw_bias

* reference buffer, ladder, trim string and selector at TRIM = 16, end currents through 0 V probes
xbuf vdd 0 vref sense t8 nba sw_opamp
vltop ltop t15 0
vlbot t1 lbot 0
vttop ttop s0 0
vtbot s32 tbot 0
xladder 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 sw_ladder
xselect vdd 0 0 0 0 0 vdd
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 sense t8 sw_trim_select

.control
set num_threads=1
save v(pb) v(pb_drive) i(vinject) i(vttop) i(vltop) i(vlbot) i(vtbot)
+ v(nb) v(nba) v(vr) v(t1) v(t8) v(t15)

op
let iref = i(vttop) * 1e6
echo "iref_ua = $&iref"

* operating point of the bias
let ladder_top = i(vltop) * 1e6
let ladder_bottom = i(vlbot) * 1e6
let trim_bottom = i(vtbot) * 1e6
let pb_v = v(pb)
let nb_v = v(nb)
let nba_v = v(nba)
let vr_v = v(vr)
let t1_v = v(t1)
let t8_v = v(t8)
let t15_v = v(t15)
echo "ladder_top_ua = $&ladder_top"
echo "ladder_bottom_ua = $&ladder_bottom"
echo "trim_bottom_ua = $&trim_bottom"
echo "pb_v = $&pb_v"
echo "nb_v = $&nb_v"
echo "nba_v = $&nba_v"
echo "vr_v = $&vr_v"
echo "t1_v = $&t1_v"
echo "t8_v = $&t8_v"
echo "t15_v = $&t15_v"

ac dec 40 10 1g
let voltage_ratio = -v(pb_drive) / v(pb)

alter Vinject acmag=0
alter Iinject acmag=1
ac dec 40 10 1g
let current_ratio = i(vinject) / (1 - i(vinject))
let tv = ac1.voltage_ratio
let loop = (tv * current_ratio - 1) / (tv + current_ratio + 2)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf when loop_mag=1 fall=1
meas ac phase_ugf find loop_phase at=ugf
let pm = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"
rusage all
.endc

.end
