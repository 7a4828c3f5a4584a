* speedwindow power at 25 MS/s with a full-window input, encoder as standard cells
.include ../netlist/speedwindow.spice
.include ../netlist/sw_core.spice
.include ../netlist/sw_reference.spice
.include ../netlist/sw_array.spice
.include ../build/encoder/sw_encoder.spice

.param period=40n t0=20n
.csparam vdd={vdd}

vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rvref vref_source vref 10k

* 1 MHz sine over the window and a little past both ends
vinput vsource 0 sin({vref} 150m 1meg 0 0 0)
rsource vsource vin 20
csource vin 0 2p
vclock clock_source 0 pulse(0 {vdd} {t0 - 0.1n} 0.2n 0.2n {0.5*period - 0.2n} {period})
rclock clock_source clk 100
vreset rst_n 0 pwl(0 0 200n 0 200.2n {vdd})
vtrim4 trim4 0 {vdd}

xdut vin vref clk rst_n 0 0 0 0 trim4 dout0 dout1 dout2 dout3 vdd 0 speedwindow
cdout0 dout0 0 20f
cdout1 dout1 0 20f
cdout2 dout2 0 20f
cdout3 dout3 0 20f

.control
set num_threads=1
* operating point by 3 us of transient from the reference's node sets, which are its solution at
* tt only, because the array's servo loops defeat Newton iteration, gmin and source stepping
optran 0 0 0 10n 3u 0
save i(vdd) v(dout0) v(dout3)
tran 0.05n 3u 0 1n
meas tran supply avg i(vdd) from=1u to=3u
let total = -supply*vdd*1000
echo "total_mw = $&total"
rusage all
.endc
.end
