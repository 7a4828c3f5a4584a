* speedwindow start-up of bias, buffer, ladder and trim string with the comparators, no clock
.include ../netlist/sw_core.spice
.include ../netlist/sw_reference.spice
.include ../netlist/sw_comparator_array.spice

* case: supply ramp time, reference delay and ramp, reference dip start and length
.param ramp=1u vref_delay=0 vref_ramp=1n dip_start=1 dip_length=1u
.param ramp_end={max(ramp, vref_delay + vref_ramp)}
.csparam vref={vref}

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vref_source vref_source 0 pwl(0 0 {vref_delay} 0 {vref_delay + vref_ramp} {vref}
+ {dip_start} {vref} {dip_start + 1n} 0 {dip_start + dip_length} 0 {dip_start + dip_length + 1n} {vref})
rvref vref_source vref 10k
vinput vin 0 dc {vref}
vclock clk 0 dc 0

* untrimmed, TRIM = 16, pins follow the supply
xcore vin vref clk 0 0 0 0 vdd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 sw_core

.control
set num_threads=1
save v(vref) v(xcore.t1) v(xcore.t8) v(xcore.t15)
let worst = 0

* cases: supply ramps of 1 us, 10 us and 1 ms, reference 5 us late, reference dip to zero
let ramps = vector(5)
let ramps[0] = 1u
let ramps[1] = 10u
let ramps[2] = 1m
let ramps[3] = 1u
let ramps[4] = 1u
let delays = vector(5)
let delays[3] = 5u
let dips = vector(5)
let dips = dips + 1
let dips[4] = 15u
let case = 0
while case < 5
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
  if delay > 0
    let finish = delay + 1u
  end
  if case = 4
    let finish = dip + 2u
  end
  let stop_time = finish + 20u
  let step = stop_time/2000
  tran $&step $&stop_time 0 $&step uic
  let error = abs(v(xcore.t8) - v(vref)) - 5m
  let span_error = abs(v(xcore.t15) - v(xcore.t1) - 280m) - 14m
  let outside = (error > 0) + (span_error > 0)
  meas tran last_out when outside=0.5 fall=last
  let settle = last_out - finish
  if settle < 0
    let settle = 0
  end
  let at_end = outside[length(outside) - 1]
  if at_end > 0
    let settle = stop_time - finish
  end
  let settle_us = settle*1e6
  echo "case $&case: ramp $&ramp, settled $&settle_us us after $&finish"
  if settle_us > worst
    let worst = settle_us
  end
  destroy all
  let case = case + 1
end
echo "settle_us = $&worst"
rusage all
.endc
.end
