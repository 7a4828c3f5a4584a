* speedwindow trim sweep, ladder centre at all 32 trim codes on the running converter
.include ../netlist/speedwindow.spice
.include ../netlist/sw_core.spice
.include ../netlist/sw_reference.spice
.include ../netlist/sw_array.spice
.include ../netlist/sw_encoder_cosim.spice
.model sw_encoder_logic d_cosim simulation="$ROOT/build/cosim/sw_encoder_cosim.so"

* codes count up from 0, each held for dwell clock cycles after settle_edges at code 0
.param period=40n t0=20n settle_edges=10 dwell=6
.param start={t0 + settle_edges*period}
.param slot={dwell*period}
.param stop_time={start + 32*slot}
.csparam period={period}
.csparam start={start}
.csparam slot={slot}
.csparam stop_time={stop_time}

vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rvref vref_source vref 10k
* input above the window at every code, where no comparator hunts
vinput vsource 0 dc {vref + 0.3}
rsource vsource vin 20
csource vin 0 2p
vclock clock_source 0 pulse(0 {vdd} {t0 - 0.1n} 0.2n 0.2n {0.5*period - 0.2n} {period})
rclock clock_source clk 100
vreset rst_n 0 pwl(0 0 200n 0 200.2n {vdd})

* trim bits as a binary count, changing mid-cycle
vtrim0 trim0 0 pulse(0 {vdd} {start + slot - 0.5*period} 0.2n 0.2n {slot - 0.2n} {2*slot})
vtrim1 trim1 0 pulse(0 {vdd} {start + 2*slot - 0.5*period} 0.2n 0.2n {2*slot - 0.2n} {4*slot})
vtrim2 trim2 0 pulse(0 {vdd} {start + 4*slot - 0.5*period} 0.2n 0.2n {4*slot - 0.2n} {8*slot})
vtrim3 trim3 0 pulse(0 {vdd} {start + 8*slot - 0.5*period} 0.2n 0.2n {8*slot - 0.2n} {16*slot})
vtrim4 trim4 0 pulse(0 {vdd} {start + 16*slot - 0.5*period} 0.2n 0.2n {16*slot - 0.2n} {32*slot})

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
save v(xdut.xcore.t8)
* the edges of the clock and of the trim bits are breakpoints, so the 5 ns step limit bounds only
* the quiet parts of each cycle; T(8) is read as its average over a cycle
tran 0.05n $&stop_time 0 5n

* centre averaged over the last cycle of each code
let centre = vector(32)
let code = 0
while code < 32
  let from = start + (code + 1)*slot - period - 0.5*period
  let to = from + period
  meas tran level avg v(xdut.xcore.t8) from=$&from to=$&to
  let centre[code] = level
  let code = code + 1
end

let steps = vector(31)
let code = 0
while code < 31
  let steps[code] = centre[code + 1] - centre[code]
  let code = code + 1
end
let step_min = vecmin(steps)*1000
let step_max = vecmax(steps)*1000

* monotonic reach from code 16
let low = 16
while low > 0
  if steps[low - 1] <= 0
    break
  end
  let low = low - 1
end
let high = 16
while high < 31
  if steps[high] <= 0
    break
  end
  let high = high + 1
end
let reach_down = (centre[16] - centre[low])*1000
let reach_up = (centre[high] - centre[16])*1000
let code = 0
while code < 32
  let value = centre[code]
  echo "trim $&code: centre $&value"
  let code = code + 1
end
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
echo "reach_down_mv = $&reach_down"
echo "reach_up_mv = $&reach_up"
rusage all
.endc
.end
