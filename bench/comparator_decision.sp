* speedwindow comparator alone, one decision a clock on inputs a quarter LSB either side of its tap

.param period=40n t0=20n settle=2u
.param stop_time={settle + 24*period}
.csparam period={period}
.csparam t0={t0}
.csparam settle={settle}
.csparam stop_time={stop_time}
.csparam vdd={vdd}
.csparam vref={vref}

vdd vdd 0 {vdd}
vtap tap_source 0 {vref}
rtap tap_source vt 200
vinput vsource 0 dc {vref + 5m}
rsource vsource vin 20
cinput vin 0 2p
vclock clock_source 0 pulse(0 {vdd} {t0 - 0.1n} 0.2n 0.2n {0.5*period - 0.2n} {period})
rclock clock_source clk 100

xcomparator vdd 0 vin vt clk q vx vx sw_comparator
cq q 0 5f

.control
set num_threads=1
save v(q) v(vx)

* input above the tap while the servo settles, then a fixed pattern, each level applied 6 ns after
* an edge and q read 5 ns after the edge that decides
compose pattern values 0 1 1 0 0 1 0 1 0 0 0 1 1 1 0 1 0 0 1 1
let half = vdd/2
let edge = floor((settle - t0)/period)
let when = t0 + edge*period + 6n
stop when time > $&when
tran 0.05n $&stop_time 0 1n

let errors = 0
let j = 0
while j < length(pattern)
  let level = vref - 5m + 10m*pattern[j]
  alter vinput dc = $&level
  let edge = edge + 1
  let when = t0 + edge*period + 5n
  delete all
  stop when time > $&when
  resume
  let decision = v(q)[length(time) - 1]
  if (decision gt half) ne pattern[j]
    let errors = errors + 1
  end
  let when = when + 1n
  delete all
  stop when time > $&when
  resume
  let j = j + 1
end
echo "decision_errors = $&errors"
.endc
.end
