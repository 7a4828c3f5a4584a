* whole converter on a slow ramp and on steps, encoder in d_cosim; period and ramp set by the deck

.include ../netlist/speedwindow.spice
.include ../netlist/sw_core.spice
.include ../netlist/sw_reference.spice
.include ../netlist/sw_array.spice
.include ../netlist/sw_encoder_cosim.spice
.model sw_encoder_logic d_cosim simulation="$ROOT/build/cosim/sw_encoder_cosim.so"

* schedule, in clock edges from the first rising edge at t0
.param t0=20n
.param settle_edges=15
.param hold_edges=4
.param ramp_low=0.745 ramp_high=1.055
.param ramp_start={t0 + settle_edges*period}
.param ramp_end={ramp_start + ramp_edges*period}
.param stop_time={ramp_end + (7*hold_edges + 1)*period}
.csparam period={period}
.csparam t0={t0}
.csparam ramp_edges={ramp_edges}
.csparam settle_edges={settle_edges}
.csparam hold_edges={hold_edges}
.csparam ramp_end={ramp_end}
.csparam ramp_start={ramp_start}
.csparam stop_time={stop_time}
.csparam vdd={vdd}
.csparam vref={vref}
.csparam ramp_low={ramp_low}
.csparam ramp_high={ramp_high}

* supply and reference through 10 kohm
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rvref vref_source vref 10k

* feedback node through the sense trace
vramp ramp 0 pwl(0 {ramp_low} {ramp_start} {ramp_low} {ramp_end} {ramp_high})
vstep vsource ramp dc 0
rsource vsource vin 20
csource vin 0 2p

* clock with 200 ps edges through 100 ohm, reset for the first 200 ns
vclock clock_source 0 pulse(0 {vdd} {t0 - 0.1n} 0.2n 0.2n {0.5*period - 0.2n} {period})
rclock clock_source clk 100
vreset rst_n 0 pwl(0 0 200n 0 200.2n {vdd})

* untrimmed, TRIM = 16
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdut vin vref clk rst_n trim0 trim1 trim2 trim3 trim4 dout0 dout1 dout2 dout3 vdd 0 speedwindow
cdout0 dout0 0 20f
cdout1 dout1 0 20f
cdout2 dout2 0 20f
cdout3 dout3 0 20f

.control
set num_threads=1
* the encoder's d_cosim instance would cut trtol to 1 and double the time points of the
* analog array, so the analog default is kept, as in the decks without the encoder
set xtrtol=7
* operating point by 3 us of transient from the reference's node sets, which are its solution at
* tt only, because the array's servo loops defeat Newton iteration, gmin and source stepping
optran 0 0 0 10n 3u 0
set wr_singlescale
set wr_vecnames
save v(vsource) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(xdut.q1) v(xdut.q15)
+ v(xdut.xcore.t1) v(xdut.xcore.t8) v(xdut.xcore.t15)
+ v(xdut.xcore.xarray.x1) v(xdut.xcore.xarray.x2) v(xdut.xcore.xarray.x3)
+ v(xdut.xcore.xarray.x4) v(xdut.xcore.xarray.x5) v(xdut.xcore.xarray.x6)
+ v(xdut.xcore.xarray.x7) v(xdut.xcore.xarray.x8) v(xdut.xcore.xarray.x9)
+ v(xdut.xcore.xarray.x10) v(xdut.xcore.xarray.x11) v(xdut.xcore.xarray.x12)
+ v(xdut.xcore.xarray.x13) v(xdut.xcore.xarray.x14) v(xdut.xcore.xarray.x15)

* ramp
stop when time > $&ramp_end
tran 0.05n $&stop_time 0 1n
let half = vdd/2

* outer transitions from the ramp, as source voltages at the sampling edge
let rise15 = ramp_end
let rise1 = ramp_start
meas tran rise15 when v(xdut.q15)=$&half rise=1
meas tran rise1 when v(xdut.q1)=$&half rise=1
let edge15 = t0 + floor((rise15 - t0)/period)*period
let edge1 = t0 + floor((rise1 - t0)/period)*period
meas tran above15 find v(vsource) at=$&edge15
meas tran above1 find v(vsource) at=$&edge1
let ramp_step = (ramp_high - ramp_low)/ramp_edges

* step levels: mid-code 4 and 11, and 5 mV past the outer transitions
let code4 = vref - 3.5*20m
let code11 = vref + 3.5*20m
let top = above15 + 5m
let bottom = above1 - ramp_step - 5m
let levels = vector(6)
let levels[0] = code4
let levels[1] = code11
let levels[2] = code4
let levels[3] = bottom
let levels[4] = top
let levels[5] = bottom
let expected = vector(6)
let expected[0] = -1
let expected[1] = 11
let expected[2] = 4
let expected[3] = -1
let expected[4] = 15
let expected[5] = 0
let step_time = vector(6)

let j = 0
while j < 6
  let step_time[j] = ramp_end + (j*hold_edges + 1)*period + 1n
  let when = step_time[j]
  delete all
  stop when time > $&when
  resume
  let offset = levels[j] - ramp_high
  alter vstep dc = $&offset
  let j = j + 1
end
delete all
resume

* figures
meas tran clock_period trig v(clk) val=$&half rise=10 targ v(clk) val=$&half rise=11
let rate = 1e-6/clock_period
echo "rate_msps = $&rate"
* closest approach of any VX to a rail
let margin = vdd
let margin = min(margin, vecmin(v(xdut.xcore.xarray.x1)))
let margin = min(margin, vdd - vecmax(v(xdut.xcore.xarray.x1)))
let margin = min(margin, vecmin(v(xdut.xcore.xarray.x2)))
let margin = min(margin, vdd - vecmax(v(xdut.xcore.xarray.x2)))
let margin = min(margin, vecmin(v(xdut.xcore.xarray.x3)))
let margin = min(margin, vdd - vecmax(v(xdut.xcore.xarray.x3)))
let margin = min(margin, vecmin(v(xdut.xcore.xarray.x4)))
let margin = min(margin, vdd - vecmax(v(xdut.xcore.xarray.x4)))
let margin = min(margin, vecmin(v(xdut.xcore.xarray.x5)))
let margin = min(margin, vdd - vecmax(v(xdut.xcore.xarray.x5)))
let margin = min(margin, vecmin(v(xdut.xcore.xarray.x6)))
let margin = min(margin, vdd - vecmax(v(xdut.xcore.xarray.x6)))
let margin = min(margin, vecmin(v(xdut.xcore.xarray.x7)))
let margin = min(margin, vdd - vecmax(v(xdut.xcore.xarray.x7)))
let margin = min(margin, vecmin(v(xdut.xcore.xarray.x8)))
let margin = min(margin, vdd - vecmax(v(xdut.xcore.xarray.x8)))
let margin = min(margin, vecmin(v(xdut.xcore.xarray.x9)))
let margin = min(margin, vdd - vecmax(v(xdut.xcore.xarray.x9)))
let margin = min(margin, vecmin(v(xdut.xcore.xarray.x10)))
let margin = min(margin, vdd - vecmax(v(xdut.xcore.xarray.x10)))
let margin = min(margin, vecmin(v(xdut.xcore.xarray.x11)))
let margin = min(margin, vdd - vecmax(v(xdut.xcore.xarray.x11)))
let margin = min(margin, vecmin(v(xdut.xcore.xarray.x12)))
let margin = min(margin, vdd - vecmax(v(xdut.xcore.xarray.x12)))
let margin = min(margin, vecmin(v(xdut.xcore.xarray.x13)))
let margin = min(margin, vdd - vecmax(v(xdut.xcore.xarray.x13)))
let margin = min(margin, vecmin(v(xdut.xcore.xarray.x14)))
let margin = min(margin, vdd - vecmax(v(xdut.xcore.xarray.x14)))
let margin = min(margin, vecmin(v(xdut.xcore.xarray.x15)))
let margin = min(margin, vdd - vecmax(v(xdut.xcore.xarray.x15)))
echo "vx_margin_v = $&margin"

let ramp_first = settle_edges
let ramp_last = settle_edges + ramp_edges
wrdata ramp_wave.txt v(vsource) v(dout0) v(dout1) v(dout2) v(dout3) v(xdut.xcore.t1) v(xdut.xcore.t8) v(xdut.xcore.t15)
let j = 0
while j < 6
  let when = step_time[j]
  let code = expected[j]
  echo "step $&j time = $&when expected = $&code"
  let j = j + 1
end
echo "schedule t0 = $&t0 period = $&period ramp_first = $&ramp_first ramp_last = $&ramp_last vdd = $&vdd"
rusage all
.endc
