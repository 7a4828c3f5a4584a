* sw_ladder tap steps with its ladder and trim-string currents forced
xdut vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11
+ s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 sw_ladder
vvss vss 0 0
vcentre t8 0 {vref}
itop 0 t15 400u
ibottom t1 0 400u
itrimtop 0 s32 20u
itrimbottom s0 0 20u

.control
set num_threads=1
op

* ladder steps
let ladder = vector(14)*0
let k = 1
while k < 15
  let upper = k + 1
  let ladder[k - 1] = v(t$&upper) - v(t$&k)
  let k = k + 1
end

* trim-string steps
let trim = vector(32)*0
let k = 0
while k < 32
  let upper = k + 1
  let trim[k] = v(s$&upper) - v(s$&k)
  let k = k + 1
end

let ladder_step = 1000*mean(ladder)
let trim_step = 1000*mean(trim)
let ladder_spread = 100*(vecmax(ladder) - vecmin(ladder))/mean(ladder)
let trim_spread = 100*(vecmax(trim) - vecmin(trim))/mean(trim)
echo "ladder_step_mv = $&ladder_step"
echo "trim_step_mv = $&trim_step"
echo "ladder_spread_pct = $&ladder_spread"
echo "trim_spread_pct = $&trim_spread"
.endc
.end
