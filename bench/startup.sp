* speedwindow start-up of the analog core with the comparator array
.include ../netlist/sw_core.spice
.include ../netlist/sw_reference.spice
.include ../netlist/sw_array.spice

* case: supply ramp time, reference delay and ramp, reference dip start and length, clock on or off
.param ramp=1u vref_delay=0 vref_ramp=1n dip_start=1 dip_length=1u clock_on=1 clock_cycles=125 clock_delay=20n
.csparam vref={vref}

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vref_source vref_source 0 pwl({vref_delay} 0 {vref_delay + vref_ramp} {vref}
+ {dip_start} {vref} {dip_start + 1n} 0 {dip_start + dip_length} 0 {dip_start + dip_length + 1n} {vref})
rvref vref_source vref 10k
vinput vsource 0 dc {vref - 0.2}
rsource vsource vin 20
cinput vin 0 2p

* 25 MHz clock whose high level follows the supply, stopped low after its last cycle
vclock_phase clock_phase 0 pulse(0 1 {clock_delay} 200p 200p 19.8n 40n {clock_cycles})
bclock clock_drive 0 v = {clock_on}*v(vdd)*v(clock_phase)
rclock clock_drive clk 100

* untrimmed, TRIM = 16, pins follow the supply
xcore vin vref clk 0 0 0 0 vdd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 sw_core
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f

.control
set num_threads=1
save v(vref) v(xcore.t1) v(xcore.t8) v(xcore.t15)
+ v(xcore.xarray.x1) v(xcore.xarray.x2) v(xcore.xarray.x3) v(xcore.xarray.x4) v(xcore.xarray.x5)
+ v(xcore.xarray.x6) v(xcore.xarray.x7) v(xcore.xarray.x8) v(xcore.xarray.x9) v(xcore.xarray.x10)
+ v(xcore.xarray.x11) v(xcore.xarray.x12) v(xcore.xarray.x13) v(xcore.xarray.x14) v(xcore.xarray.x15)
let worst = 0
let worst_vx = 0
let unsettled = 0

* cases: reference dip to zero, supply ramps of 1 us, 10 us and 1 ms, reference 5 us late; the dip
* comes first, because a bias that cannot restart fails it, and a case that never settles within its
* window ends the run, since the worst case then already misses the limit
let ramps = vector(5)
let ramps[0] = 1u
let ramps[1] = 1u
let ramps[2] = 10u
let ramps[3] = 1m
let ramps[4] = 1u
let delays = 0*vector(5)
let delays[4] = 5u
let dips = 0*vector(5)
let dips = dips + 1
let dips[0] = 15u
let clocks = 0*vector(5)
let clocks[1] = 1
let case = 0
while case lt 5
  let ramp = ramps[case]
  let delay = delays[case]
  let dip = dips[case]
  let clock = clocks[case]
  let cycles = floor((ramp + 4u)/40n)
  alterparam ramp = $&ramp
  alterparam vref_delay = $&delay
  alterparam vref_ramp = 1u
  alterparam dip_start = $&dip
  alterparam dip_length = 2u
  alterparam clock_on = $&clock
  * a stopped clock starts after the run, because every edge of the phase source sets a time point
  if clock eq 0
    alterparam clock_delay = 1
  else
    alterparam clock_delay = 20n
  end
  alterparam clock_cycles = $&cycles
  reset
  let finish = ramp
  if delay gt 0
    let finish = delay + 1u
  end
  if dip lt 1
    let finish = dip + 2u
  end
  * 12 us after the event, more than the 10 us that the row allows, with the step limit of a 20 us window
  let stop_time = finish + 12u
  let step = (finish + 20u)/250
  tran $&step $&stop_time 0 $&step uic

  * taps
  let error = abs(v(xcore.t8) - v(vref)) - 5m
  let span_error = abs(v(xcore.t15) - v(xcore.t1) - 280m) - 14m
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

  * servo nodes against their own final values
  let vx_outside = 0*v(xcore.t8)
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let vx_node = v(xcore.xarray.x$k)
    let vx_final = vx_node[length(vx_node) - 1]
    let vx_outside = vx_outside + (abs(vx_node - vx_final) gt 5m)
  end
  meas tran vx_last_out when vx_outside=0.5 fall=last
  let vx_settle = vx_last_out - finish
  if vx_settle lt 0
    let vx_settle = 0
  end
  let vx_settle_us = vx_settle*1e6

  echo "case $&case: ramp $&ramp, taps settled $&settle_us us and servos $&vx_settle_us us after $&finish"
  if settle_us gt worst
    let worst = settle_us
  end
  if vx_settle_us gt worst_vx
    let worst_vx = vx_settle_us
  end
  if at_end gt 0
    let unsettled = 1
  end
  destroy all
  let case = case + 1
  if unsettled gt 0
    echo "case $&case of 5 never settled, so the remaining cases are not run"
    break
  end
end
echo "settle_us = $&worst"
echo "vx_settle_us = $&worst_vx"
rusage all
.endc
.end
