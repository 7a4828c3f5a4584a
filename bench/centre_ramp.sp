* speedwindow with its drawn comparators and ladder on a slow ramp across the 7-to-8 transition

.include ../netlist/speedwindow.spice
.include ../netlist/sw_core.spice
.include ../netlist/sw_reference.spice
.include ../netlist/sw_array.spice
.include ../netlist/sw_encoder_cosim.spice
.model sw_encoder_logic d_cosim simulation="$ROOT/build/cosim/sw_encoder_cosim.so"

* schedule, in clock edges from the first rising edge at t0; the ramp runs from 5 mV below T(8) to
* 4 mV above, which holds comparator 8's offset at every corner
.param period=40n t0=20n
.param settle_edges=8 below=5m above=4m ramp_step=0.25m
.param ramp_edges={floor((below + above)/ramp_step + 0.5)}
.param ramp_start={t0 + settle_edges*period + 1n}
.param ramp_end={ramp_start + ramp_edges*period}
.param centre_time={ramp_start - 3*period}
.param stop_time={ramp_end + 3*period}
.csparam period={period}
.csparam t0={t0}
.csparam ramp_start={ramp_start}
.csparam ramp_edges={ramp_edges}
.csparam centre_time={centre_time}
.csparam stop_time={stop_time}
.csparam vdd={vdd}

vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rvref vref_source vref 10k

* feedback node through the sense trace, a ramp on a level that moves to T(8) before the ramp starts
vcentre centre 0 {vref}
vramp vsource centre pwl(0 {-below} {ramp_start} {-below} {ramp_end} {above})
rsource vsource vin 20
csource vin 0 2p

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
* the encoder's d_cosim instance would cut trtol to 1, so the analog default is kept
set xtrtol=7
* operating point by 3 us of transient from the reference's node sets, as in the ramp deck, in steps
* of 20 ns: with 10 ns steps the time step collapsed at ss in a body node of the drawn array
optran 0 0 0 20n 3u 0
set wr_singlescale
set wr_vecnames
save v(vsource) v(dout0) v(dout1) v(dout2) v(dout3) v(xdut.xcore.t8)
stop when time > $&centre_time
tran 0.05n $&stop_time 0 1n
let centre = v(xdut.xcore.t8)[length(time) - 1]
alter vcentre dc = $&centre
delete all
resume
wrdata centre_ramp_wave.txt v(vsource) v(dout0) v(dout1) v(dout2) v(dout3)
echo "schedule t0 = $&t0 period = $&period ramp_start = $&ramp_start ramp_edges = $&ramp_edges vdd = $&vdd"
rusage all
.endc
.end
