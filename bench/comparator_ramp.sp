* speedwindow comparator alone on a slow ramp across its tap, up and back down

.param period=40n t0=20n settle=2u
.param span=10m ramp_step=0.25m
.param ramp_edges={floor(2*span/ramp_step + 0.5)}
.param ramp_start={t0 + floor((settle - t0)/period + 0.5)*period + 1n}
.param ramp_top={ramp_start + ramp_edges*period}
.param ramp_end={ramp_top + ramp_edges*period}
.param stop_time={ramp_end + 2*period}
.csparam period={period}
.csparam t0={t0}
.csparam ramp_start={ramp_start}
.csparam ramp_edges={ramp_edges}
.csparam stop_time={stop_time}
.csparam vdd={vdd}
.csparam vref={vref}

vdd vdd 0 {vdd}
vtap tap_source 0 {vref}
rtap tap_source vt 200

* below the tap while the servo settles, then up and back down by ramp_step a clock
vinput vsource 0 pwl(0 {vref - span} {ramp_start} {vref - span} {ramp_top} {vref + span} {ramp_end} {vref - span})
rsource vsource vin 20
cinput vin 0 2p
vclock clock_source 0 pulse(0 {vdd} {t0 - 0.1n} 0.2n 0.2n {0.5*period - 0.2n} {period})
rclock clock_source clk 100

xcomparator vdd 0 vin vt clk q vx vx sw_comparator
cq q 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q) v(vsource) v(vt)
tran 0.05n $&stop_time 0 1n
wrdata comparator_ramp_wave.txt v(q) v(vsource) v(vt)
echo "schedule t0 = $&t0 period = $&period ramp_start = $&ramp_start ramp_edges = $&ramp_edges vdd = $&vdd"
.endc
.end
