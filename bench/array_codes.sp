* sw_array thermometer codes at the 16 mid-code levels, one decision a clock after 2 us for the servos

.param period=40n settle=2u t0={settle - 2*period}
.param stop_time={settle + 17*period}
.csparam period={period}
.csparam t0={t0}
.csparam settle={settle}
.csparam stop_time={stop_time}
.csparam vdd={vdd}
.csparam vref={vref}

vdd vdd 0 {vdd}
vvss vss 0 0

* ladder and trim-string currents at their design values, T8 held at vref
vcentre t8 0 {vref}
itop 0 t15 400u
ibottom t1 0 400u
itrimtop 0 s32 20u
itrimbottom s0 0 20u

vinput vsource 0 dc {vref + 10m}
rsource vsource vin 20
cinput vin 0 2p
vclock clock_source 0 pulse(0 {vdd} {t0 - 0.1n} 0.2n 0.2n {0.5*period - 0.2n} {period})
rclock clock_source clkd 100

xdut vdd vss vin clkd t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s1 s2 s3 s4 s5 s6 s7
+ s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sw_array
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
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)

* CLKD rests low for the first 2 us, as at power-up, so the servos settle without 50 clocks of 15
* comparators, and starts two clocks before the first level. The levels then come in a fixed order
* with full-window steps among them. Each is applied 6 ns after an edge, and its code is read 30 ns
* after the edge that decides, when the next level is already in, because Q settles up to 5 ns
* after its edge at ss. The clock's edges are breakpoints, so the 5 ns step limit bounds only the
* quiet parts of each cycle and the 2 us of settling.
compose order values 0 15 7 8 3 12 1 14 5 10 2 13 6 9 4 11
let half = vdd/2
let edge = floor((settle - t0)/period + 0.5)
let when = t0 + edge*period + 6n
stop when time > $&when
tran 0.05n $&stop_time 0 5n

let errors = 0
let j = 0
while j le length(order)
  if j lt length(order)
    let ones = order[j]
    if ones eq 0
      let level = v(t1)[length(time) - 1] - 10m
    else
      let level = v(t$&ones)[length(time) - 1] + 10m
    end
    alter vinput dc = $&level
  end

  if j gt 0
    let when = t0 + edge*period + 30n
    delete all
    stop when time > $&when
    resume
    let ones = order[j - 1]
    let wrong = 0
    let k = 1
    while k le 15
      let decision = v(q$&k)[length(time) - 1]
      if (decision gt half) ne (k le ones)
        let wrong = wrong + 1
      end
      let k = k + 1
    end
    if wrong gt 0
      let errors = errors + 1
      echo "level above $&ones taps: $&wrong outputs wrong"
    end
  end

  let edge = edge + 1
  if j lt length(order)
    let when = t0 + edge*period + 6n
    delete all
    stop when time > $&when
    resume
  end
  let j = j + 1
end
echo "array_code_errors = $&errors"
.endc
.end
