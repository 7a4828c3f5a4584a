* speedwindow thresholds, 15 comparators on their own inputs, 15 binary searches from below and from above in one run
.include ../netlist/sw_reference.spice

.param period=40n t0=20n
.param settle_edges=3 probes=6 span=20m approach=20m
.param stop_time={t0 + (settle_edges + 6*probes + 2)*period}
.csparam period={period}
.csparam t0={t0}
.csparam settle_edges={settle_edges}
.csparam probes={probes}
.csparam span={span}
.csparam approach={approach}
.csparam stop_time={stop_time}
.csparam vdd={vdd}
.csparam vref={vref}

vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rvref vref_source vref 10k
vclock clock_source 0 pulse(0 {vdd} {t0 - 0.1n} 0.2n 0.2n {0.5*period - 0.2n} {period})
rclock clock_source clk 100

* untrimmed, TRIM = 16
xreference vref 0 0 0 0 vdd t1 t8 t15 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17
+ s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 t8 vdd 0 sw_reference
xladder 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11
+ s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 sw_ladder

* comparators, each on its own source through 20 ohm, parked 100 mV below its tap until the first probe
xclock clk 0 0 vdd vdd clkd sky130_fd_sc_hd__clkbuf_8
vin1 source1 0 dc {vref - 7*20m - 0.1}
vin2 source2 0 dc {vref - 6*20m - 0.1}
vin3 source3 0 dc {vref - 5*20m - 0.1}
vin4 source4 0 dc {vref - 4*20m - 0.1}
vin5 source5 0 dc {vref - 3*20m - 0.1}
vin6 source6 0 dc {vref - 2*20m - 0.1}
vin7 source7 0 dc {vref - 20m - 0.1}
vin8 source8 0 dc {vref - 0.1}
vin9 source9 0 dc {vref + 20m - 0.1}
vin10 source10 0 dc {vref + 2*20m - 0.1}
vin11 source11 0 dc {vref + 3*20m - 0.1}
vin12 source12 0 dc {vref + 4*20m - 0.1}
vin13 source13 0 dc {vref + 5*20m - 0.1}
vin14 source14 0 dc {vref + 6*20m - 0.1}
vin15 source15 0 dc {vref + 7*20m - 0.1}
rin1 source1 in1 20
rin2 source2 in2 20
rin3 source3 in3 20
rin4 source4 in4 20
rin5 source5 in5 20
rin6 source6 in6 20
rin7 source7 in7 20
rin8 source8 in8 20
rin9 source9 in9 20
rin10 source10 in10 20
rin11 source11 in11 20
rin12 source12 in12 20
rin13 source13 in13 20
rin14 source14 in14 20
rin15 source15 in15 20
xc1 vdd 0 in1 t1 clkd q1 x1 x1 sw_comparator
xc2 vdd 0 in2 t2 clkd q2 x2 x2 sw_comparator
xc3 vdd 0 in3 t3 clkd q3 x3 x3 sw_comparator
xc4 vdd 0 in4 t4 clkd q4 x4 x4 sw_comparator
xc5 vdd 0 in5 t5 clkd q5 x5 x5 sw_comparator
xc6 vdd 0 in6 t6 clkd q6 x6 x6 sw_comparator
xc7 vdd 0 in7 t7 clkd q7 x7 x7 sw_comparator
xc8 vdd 0 in8 t8 clkd q8 x8 x8 sw_comparator
xc9 vdd 0 in9 t9 clkd q9 x9 x9 sw_comparator
xc10 vdd 0 in10 t10 clkd q10 x10 x10 sw_comparator
xc11 vdd 0 in11 t11 clkd q11 x11 x11 sw_comparator
xc12 vdd 0 in12 t12 clkd q12 x12 x12 sw_comparator
xc13 vdd 0 in13 t13 clkd q13 x13 x13 sw_comparator
xc14 vdd 0 in14 t14 clkd q14 x14 x14 sw_comparator
xc15 vdd 0 in15 t15 clkd q15 x15 x15 sw_comparator
* tap wires as in the drawn core
ctap1 t1 0 6f
ctap2 t2 0 6f
ctap3 t3 0 6f
ctap4 t4 0 6f
ctap5 t5 0 6f
ctap6 t6 0 6f
ctap7 t7 0 6f
ctap8 t8 0 6f
ctap9 t9 0 6f
ctap10 t10 0 6f
ctap11 t11 0 6f
ctap12 t12 0 6f
ctap13 t13 0 6f
ctap14 t14 0 6f
ctap15 t15 0 6f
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
* operating point by 3 us of transient from the reference's node sets, because Newton iteration from
* them fails with the array attached and gmin stepping can land on a latched bias
optran 0 0 0 10n 3u 0
save i(vin1) i(vin2) i(vin3) i(vin4) i(vin5) i(vin6) i(vin7) i(vin8) i(vin9) i(vin10) i(vin11)
+ i(vin12) i(vin13) i(vin14) i(vin15) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)

* every probe follows one cycle at the approach level, below or above the probe, so that the
* comparator's last decision is known, and is held for two cycles, so that the second decision sees
* a settled summing node; levels change 6 ns after an edge and q is read 5 ns after the edge that
* decides
let half = vdd/2
let low = vector(15)
let high = vector(15)
let edge = settle_edges
let when = t0 + edge*period + 6n
stop when time > $&when
* every probe starts at a clock edge, a breakpoint, so a 5 ns step limit only bounds the quiet
* parts of each cycle
tran 0.05n $&stop_time 0 5n

* each search is centred on its own tap, because the comparators' tap currents bow the ladder by
* more than 15 mV at ss
let centre = vector(15)
let from = when - period
let k = 0
while k < 15
  let number = k + 1
  meas tran level avg v(t$&number) from=$&from to=$&when
  let centre[k] = level
  echo "centre $&number = $&level"
  let k = k + 1
end

let direction = 0
while direction < 2
  let k = 0
  while k < 15
    let low[k] = centre[k] - span
    let high[k] = centre[k] + span
    let k = k + 1
  end
  let side = 2*direction - 1
  let probe = 0
  while probe < probes
    let k = 0
    while k < 15
      let number = k + 1
      let level = (low[k] + high[k])/2 + side*approach
      alter vin$&number dc = $&level
      let k = k + 1
    end
    let edge = edge + 1
    let when = t0 + edge*period + 6n
    delete all
    stop when time > $&when
    resume
    let k = 0
    while k < 15
      let number = k + 1
      let middle = (low[k] + high[k])/2
      alter vin$&number dc = $&middle
      let k = k + 1
    end
    let edge = edge + 2
    let when = t0 + edge*period + 5n
    delete all
    stop when time > $&when
    resume
    let last = length(time) - 1
    let k = 0
    while k < 15
      let number = k + 1
      let middle = (low[k] + high[k])/2
      let decision = v(q$&number)[last]
      if decision > half
        let high[k] = middle
      else
        let low[k] = middle
      end
      let k = k + 1
    end
    let when = when + 1n
    delete all
    stop when time > $&when
    resume
    let probe = probe + 1
  end

  * trip points and the taps over the last probe
  let from = when - 2*period
  let k = 0
  while k < 15
    let number = k + 1
    let trip = (low[k] + high[k])/2
    meas tran tap avg v(t$&number) from=$&from to=$&when
    if direction eq 0
      echo "trip $&number = $&trip tap = $&tap from below"
    else
      echo "trip $&number = $&trip tap = $&tap from above"
    end
    let k = k + 1
  end
  let direction = direction + 1
end
echo "search probes = $&probes span = $&span vref = $&vref"

* input current of each comparator near balance, which is also what it draws from its tap
let largest = 0
let total = 0
let k = 0
while k < 15
  let number = k + 1
  meas tran drawn avg i(vin$&number) from=$&from to=$&when
  let total = total - drawn
  if abs(drawn) > largest
    let largest = abs(drawn)
  end
  let k = k + 1
end
let largest = largest*1e6
let total = total*1e6
echo "input_current_ua = $&largest"
echo "input_current_sum_ua = $&total"
rusage all
.endc
.end
