* speedwindow comparator servo loop gain, comparator 8 with CLK held low, loop opened between VXO and VX
.include ../netlist/sw_reference.spice

.param trim=16
* a trim code moves T8 by about 5 mV, so VIN and the tap check follow the trimmed tap
.param centre={vref + (trim - 16)*5m}
.csparam centre={centre}

vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rvref vref_source vref 10k
vtrim0 trim0 0 {vdd*(floor(trim/1) - 2*floor(trim/2))}
vtrim1 trim1 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vtrim2 trim2 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vtrim3 trim3 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
vtrim4 trim4 0 {vdd*floor(trim/16)}
vclock clk 0 dc 0

* input parked on the tap
vinput vsource 0 dc {centre}
rsource vsource vin 20
cinput vin 0 2p

xreference vref trim0 trim1 trim2 trim3 trim4 t1 t8 t15 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12
+ s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 t8 vdd 0
+ sw_reference
xladder 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11
+ s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 sw_ladder
xcomparator vdd 0 vin t8 clk q8 vxo vx sw_comparator
cq8 q8 0 5f

* Middlebrook injection between the integrator output and the summing networks
vinject vx vxo dc 0 ac 1
iinject 0 vx dc 0 ac 0

* A second comparator with VIN, VT and VX on one source gives the arm trip level, because VN then
* equals the source and INV3 trips where VNA equals it.
vtrip trip 0 dc 0.9
xtrip vdd 0 trip trip clk qtrip vxo_trip trip sw_comparator

.control
set num_threads=1
save v(vdd) v(vx) v(vxo) v(t8) v(vref) v(xcomparator.vn) v(xcomparator.vna) v(xcomparator.vxs)
+ i(vinject) v(trip) v(xtrip.vna)

* Newton iteration and gmin stepping settle the reference in a false state (T8 near 0.5 V), so
* the operating point comes from 5 us of transient from the reference's node sets
optran 0 0 0 10n 5u 0

* operating point check
op
let vx_v = v(vx)
let vn_v = v(xcomparator.vn)
let vna_v = v(xcomparator.vna)
let vxs_v = v(xcomparator.vxs)
let t8_v = v(t8)
let tap_error_mv = (t8_v - centre)*1e3
let vdd_v = v(vdd)
let probe_high = vn_v + 10m
set vn_text = "$&vn_v"
set probe_high_text = "$&probe_high"
set tap_text = "$&tap_error_mv"
set vx_text = "$&vx_v"
set vdd_text = "$&vdd_v"
echo "vx_v = $&vx_v"
echo "vn_v = $&vn_v"
echo "vna_v = $&vna_v"
echo "vxs_v = $&vxs_v"
echo "t8_v = $&t8_v"
echo "t8_error_mv = $&tap_error_mv"

* The arm trip level comes from two operating points of the probe, at VN and 10 mV above, and a
* linear fit. A dc sweep reruns the transient operating point at every step and takes minutes.
alter vtrip dc = $vn_text
op
let probe_low = v(xtrip.vna)
set probe_low_text = "$&probe_low"
alter vtrip dc = $probe_high_text
op
let probe_gain = (v(xtrip.vna) - $probe_low_text)/10m
let trip_v = ($probe_low_text - probe_gain*$vn_text)/(1 - probe_gain)
let trip_error_mv = ($vn_text - trip_v)*1e3
let arm_gain = -probe_gain
echo "arm_gain = $&arm_gain"
echo "arm_trip_v = $&trip_v"
echo "vn_trip_error_mv = $&trip_error_mv"

* an operating point off the trip level or with VX near a rail is not the loop under test
let op_bad = (abs(trip_error_mv) gt 20) + (abs($tap_text) gt 10)
let op_bad = op_bad + ($vx_text lt 0.15) + ($vx_text gt $vdd_text - 0.15)
set op_text = "$&op_bad"
if op_bad gt 0
  echo "error: servo operating point is off, loop figures are void"
end

ac dec 40 1 1g
let tv = -v(vxo)/v(vx)
set voltage_plot = $curplot
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 1 1g
let driven = i(vinject)
let ti = driven/(1 - driven)
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let lf_gain = real(loop[0])
meas ac ugf when loop_mag=1 fall=1
meas ac phase_ugf find loop_phase at=ugf
let pm = 180 + phase_ugf
let ugf_mhz = ugf/1e6

* a positive loop or a void operating point must never pass on its phase
if lf_gain lt 0
  echo "positive feedback at low frequency, phase margin void"
  let pm = -180
end
if $op_text gt 0
  let pm = -180
end
echo "lf_loop_gain = $&lf_gain"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"
wrdata servo_loop.txt loop_mag loop_phase
rusage all
.endc
.end
