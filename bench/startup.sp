* speedwindow start-up of bias, buffer, ladder and trim string under the comparators' summing loads, no clock
.include ../netlist/sw_reference.spice

* case: supply ramp time, reference delay and ramp, reference dip start and length
.param ramp=1u vref_delay=0 vref_ramp=1n dip_start=1 dip_length=1u
.param ramp_end={max(ramp, vref_delay + vref_ramp)}
.csparam vref={vref}

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vref_source vref_source 0 pwl(0 0 {vref_delay} 0 {vref_delay + vref_ramp} {vref}
+ {dip_start} {vref} {dip_start + 1n} 0 {dip_start + dip_length} 0 {dip_start + dip_length + 1n} {vref})
rvref vref_source vref 10k
vinput vsource 0 dc {vref - 0.2}
rsource vsource vin 20

* untrimmed, TRIM = 16, pins follow the supply
xreference vref 0 0 0 0 vdd t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t8 vdd 0 sw_reference

* each tap carries a comparator's tap-side summing network, returned to VIN in place of VX,
* because the whole array hunts through every supply ramp, which kept even the 10 us ramp
* running for minutes
.subckt summing_load tap vin vss
xinput tap middle vss sky130_fd_pr__res_high_po_1p41 l=123 mult=1 m=1
xfeedback middle vin vss sky130_fd_pr__res_high_po_1p41 l=150.8 mult=1 m=1
xcap vin middle sky130_fd_pr__cap_mim_m3_1 w=15 l=15 mf=1 m=1
.ends summing_load
xload1 t1 vin 0 summing_load
xload2 t2 vin 0 summing_load
xload3 t3 vin 0 summing_load
xload4 t4 vin 0 summing_load
xload5 t5 vin 0 summing_load
xload6 t6 vin 0 summing_load
xload7 t7 vin 0 summing_load
xload8 t8 vin 0 summing_load
xload9 t9 vin 0 summing_load
xload10 t10 vin 0 summing_load
xload11 t11 vin 0 summing_load
xload12 t12 vin 0 summing_load
xload13 t13 vin 0 summing_load
xload14 t14 vin 0 summing_load
xload15 t15 vin 0 summing_load

.control
set num_threads=1
save v(vref) v(t1) v(t8) v(t15)
let worst = 0

* cases: supply ramps of 1 us, 10 us and 1 ms, reference 5 us late, reference dip to zero
let ramps = vector(5)
let ramps[0] = 1u
let ramps[1] = 10u
let ramps[2] = 1m
let ramps[3] = 1u
let ramps[4] = 1u
let delays = 0*vector(5)
let delays[3] = 5u
let dips = 0*vector(5)
let dips = dips + 1
let dips[4] = 15u
let case = 0
while case lt 5
  let ramp = ramps[case]
  let delay = delays[case]
  let dip = dips[case]
  alterparam ramp = $&ramp
  alterparam vref_delay = $&delay
  alterparam vref_ramp = 1u
  alterparam dip_start = $&dip
  alterparam dip_length = 2u
  reset
  let finish = ramp
  if delay gt 0
    let finish = delay + 1u
  end
  if case eq 4
    let finish = dip + 2u
  end
  let stop_time = finish + 20u
  let step = stop_time/250
  tran $&step $&stop_time 0 $&step uic
  let error = abs(v(t8) - v(vref)) - 5m
  let span_error = abs(v(t15) - v(t1) - 280m) - 14m
  let outside = (error gt 0) + (span_error gt 0)
  let at_end = outside[length(outside) - 1]
  if at_end gt 0
    let settle = stop_time - finish
  else
    meas tran last_out when outside=0.5 fall=last
    let settle = last_out - finish
    if settle lt 0
      let settle = 0
    end
  end
  let settle_us = settle*1e6
  echo "case $&case: ramp $&ramp, settled $&settle_us us after $&finish"
  if settle_us gt worst
    let worst = settle_us
  end
  destroy all
  let case = case + 1
end
echo "settle_us = $&worst"
rusage all
.endc
.end
