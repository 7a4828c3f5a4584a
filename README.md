# speedwindow

speedwindow is the error quantizer of a digital buck controller: a 4-bit window flash ADC on SKY130 at 1.8 V. It compares the feedback node VIN with fifteen thresholds, 20 mV apart and centred on the 0.9 V reference VREF, at 25 MS/s, and returns the code of each sample one clock later. A 5-bit trim, set from pins in production, moves the window centre in steps of about 5 mV. The comparators are digital-in-concept cells of tri-state inverters, inverters and an XOR around res_high_po summing networks, with no differential pair. Each one holds its summing node VX with a slow servo on its reference arm, so VX, the tap currents and the VIN current are static within a clock. The macro is delivered as a hard block.

```
 VREF --+--[sw_opamp: V-to-I]--[sw_bias]--- I_REF = VREF / R_REF, mirrored to the ladder ends
        |
        +--[sw_opamp: buffer]---------------> T(8), ladder centre
                 ^
                 +--- sw_trim_select <--- trim string taps   (TRIM[4:0])
                      sw_ladder: taps T(1) .. T(15), 20 mV apart
                                 |
 VIN ------------------> sw_comparator x 15 (sw_array)  ---------> Q(1..15)
 CLK -----------------------------------------------------------------+
                                         sw_encoder (SystemVerilog) --> DOUT[3:0]
```

## Ports

| pin | direction | function |
|---|---|---|
| VIN | analog in | feedback node, a load of up to 180 uA (at ff, TRIM 0, VIN at T(1)) and about 15 pF, both estimated from the design and not yet measured. The figures hold for VIN driven through 20 ohm and 2 pF, as in every bench. The DC current flows into the pin at ss and out of it at ff (70 uA and 95 uA at VREF, model/README.md), so a source resistance shifts every transition by its product with that current: through 1 kohm about 70 mV at ss and 95 mV at ff, three to five codes. One clock of latency holds for inputs within the window and 5 mV past its ends. After VIN has been at VDD, the first code can be wrong by two codes: a mid-window input after four clocks at VDD was seen two codes low once, and right one clock later, on the comparator before the present one; no bench covers inputs that far out |
| VREF | analog in | 0.9 V reference, op-amp gates only |
| CLK | in | sample clock, the rising edge samples. The figures hold for a 50 % duty cycle: the comparators reset while CLK is high and decide while it is low. With CLK high for 60 % or 70 % of the period the drawn comparator alone still made no decision back on a ramp of 0.25 mV a clock at tt, ss and ff, but at ss its trip moved about 0.5 and 2 mV lower and its trips on the rising and the falling ramp lay 0.7 and 1.5 mV apart, against 0.7 mV at 50 % (comparator_ramp with the clock changed, signoff sim runs of 2026-12-26) |
| RST_N | in | active-low reset of the output register |
| TRIM[4:0] | in | window-centre trim, static, 16 is untrimmed and a higher code moves the window up |
| DOUT[3:0] | out | code of an earlier sample, changing shortly after a rising edge of CLK |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Results

The figures come from the local CI run of 2026-12-26 on commit c3717a8 (`.ci/run` on a fresh clone with ../shared beside it and an empty HOME), which ended SIGNOFF OPEN for the macro, with every failed row in signoff/pending, and SIGNOFF PASS for the drawn ladder, comparator and core and for the macro on its drawn comparators and ladder. The macro's benches simulate the comparators from their schematic with estimated wire loads and the ladder from its extracted layout (capacitance only). Rows with samples ran 20 mismatch samples at each corner. After that run, for CPU time, the trim session's first probe moved one clock earlier, the trim sweep took a 5 ns step limit, and the start-up deck runs its reference dip first and stops at a case that never settles, which gives the same start-up figures and still catches the planted start-up fault; signoff sim runs of samples 1 and 2 at tt, ss and ff with that first probe, and with narrower searches that were then taken back, gave centre errors of 0.04 to 0.15 LSB, within 0.06 LSB of that run's for the same samples, and the trim sweep with the 5 ns limit read steps of 4.74 and 5.29 mV and reaches of 79.7 and 76.9 mV (doc/design_notes.md, CI still past two hours). The CI run that landed commit dcb8376, with those changes, passed in 6,869 s. After it the comparator's window switches grew from minimum size to W 1 by L 0.5 um (doc/design_notes.md, Window switches of minimum size): the rows of the thresholds bench (offset_sigma, dnl, missing_codes, window_error, dnl_stretch) come from signoff sim runs of 2026-12-26 on that comparator, 20 samples at each corner, and the other rows from the run of c3717a8, on the comparator with minimum window switches, except centre_ramp_steps_back, which the local CI run of 2026-12-26 on commit f862ed5 read on the larger switches.

| row | limit | figure | status | source |
|---|---|---|---|---|
| ramp_codes_typical | at most 0 codes | 0 codes at tt | met | ramp, schematic |
| ramp_codes | at most 0 codes | 0 codes at tt, ss and ff | met on the schematic; on the drawn comparators and ladder the centre ramp below misses at tt | ramp, schematic |
| latency | 1 cycle | 1 at tt and ff, 3 at ss | missed (pending) | ramp, schematic |
| full_step_latency (own row) | 1 cycle | 1 at tt, ss and ff | met | ramp, schematic |
| sample_rate | at least 25 MS/s | 25 MS/s | met | ramp, schematic |
| offset_sigma | at most 3 mV | 1.92 mV at tt, 2.43 at ss, 2.06 at ff | met on the schematic; on the extracted comparators at ss the offset sigma is larger and misses (3.27 mV over four samples, pending layout_sw_comparator) | thresholds, schematic, 20 samples, signoff sim runs of 2026-12-26 |
| dnl | at most 0.75 LSB | 0.55 LSB at tt, 0.66 at ss, 0.53 at ff | met on the schematic; on the extracted comparators and ladder at ss up to 0.60 LSB in four samples, fewer than the row asks (pending layout_sw_comparator) | thresholds, schematic, 20 samples, signoff sim runs of 2026-12-26 |
| missing_codes | at most 0 codes | 0 at tt, ss and ff | met on the schematic; on the extracted comparators and ladder at ss none in four samples, fewer than the row asks (pending layout_sw_comparator) | thresholds, schematic, 20 samples, signoff sim runs of 2026-12-26 |
| window_error (own row) | at most 0.5 LSB | 0.84 LSB at tt, 1.22 at ss, 1.07 at ff | missed (pending) | thresholds, schematic, 20 samples, signoff sim runs of 2026-12-26 |
| centre_error_trimmed | at most 0.5 LSB | at most 0.19 LSB at tt, 0.16 at ss, 0.28 at ff | met | trim, schematic, 20 samples |
| buffer_phase_margin | at least 55 deg | 77.2 at tt, 85.0 at ss, 74.2 at ff | met | buffer_loop, schematic |
| buffer_dc_loop_gain (own row) | at least 60 dB | 69.7 at tt, 69.6 at ss, 58.8 at ff | missed (pending) | buffer_loop, schematic |
| bias_phase_margin | at least 55 deg | 78.5 at tt, 83.4 at ss, 72.0 at ff | met | bias_loop, schematic |
| servo_phase_margin | at least 55 deg | 63.6 at tt, 73.8 at ss, 69.6 at ff | met | servo_loop, schematic |
| startup | at most 10 us | 3.5 at tt, 5.0 at ss, 2.8 at ff | met | startup, schematic |
| tap_ripple (own row) | at most 0.5 mV | 1.05 at tt, 0.93 at ss, 1.03 at ff | missed (pending) | ramp, schematic |
| power | at most 2 mW | 2.68 at tt; 1.37 at ss and 4.77 at ff in the power bench alone on 2026-12-24 on an earlier comparator. With the extracted array the power at tt is higher, so the row misses by more than this figure (3.30 against 2.57 mW, signoff sim runs of 2026-12-26 on commit 3ed7051) | missed (pending) | power, schematic |
| trim_step_min, trim_step_max | 4.5 to 6 mV | 4.76 and 5.36 mV at tt | met | trim_sweep, schematic |
| trim_reach_down, trim_reach_up | at least 70 mV | 79.9 and 76.8 mV at tt | met | trim_sweep, schematic |
| logic_bench | 0 failed checks | 0 | met | encoder RTL in Icarus |
| logic_reset | 0 unknown outputs | 0 | met | encoder RTL in Icarus |
| flow_violations, flow_setup_slack, flow_hold_slack | 0 violations, slack at least 0 | 0 violations, setup 2.95 ns, hold 0.15 ns | met | encoder through the stock flow, slow and fast corners with a 5% derate |
| model_agreement | at most 3 mV | 0.63 mV at tt, ss and ff | met | model_check, model against schematic |
| ramp_codes_40msps (stretch) | at most 0 codes | 0 codes at ss | met | ramp40, schematic |
| dnl_stretch (stretch) | at most 0.5 LSB | 0.66 LSB at ss | missed | thresholds, schematic, 20 samples, signoff sim runs of 2026-12-26 |
| centre_error_untrimmed (stretch, reported) | none | -0.39 to 0.28 LSB | reported | trim, schematic, 20 samples |
| comparator_decisions (sw_comparator alone) | 0 wrong decisions | 0 at tt, ss and ff | met | extracted comparator, signoff/sw_comparator.toml |
| comparator_ramp_reversals (sw_comparator alone) | 0 decisions back | 0 at tt, ss and ff | met | extracted comparator on a ramp of 0.25 mV a clock up and down across its tap, signoff/sw_comparator.toml |
| array_code_errors (sw_array alone) | 0 wrong codes | 0 at tt, ss and ff | met | extracted core, signoff/sw_array.toml |
| centre_ramp_steps_back (macro on the drawn array) | 0 codes back | 1 at tt, 0 at ss and ff | missed at tt (pending): one 7, 8, 7, 8 at the transition since the window switches grew, 0 at every corner before | whole converter on the extracted comparators and ladder, a ramp of 0.25 mV a clock across the 7-to-8 transition, signoff/speedwindow_drawn.toml, local CI run of 2026-12-26 on commit f862ed5 |

The planted wrong-tap fault of the core and the planted start-up and logic faults of the macro were caught in that run.

The real-number model (model/README.md) takes its thresholds, taps, trim steps, VIN current and delays from the model_check bench at each corner. Its parameters hold no mismatch, and over 2^16 samples of a slow ramp and of a sine the nominal model's largest DNL is 0.03, 0.12 and 0.11 LSB at tt, ss and ff (doc/histogram.md, make histogram of 2026-12-26), against up to 0.66 LSB in the thresholds bench's mismatch samples, and 1,000 of 1,000 virtual parts a corner, trimmed by the production procedure and held across supply and temperature, stay within 0.5 LSB, the worst at 0.39 LSB (doc/yield.md, make yield of 2026-12-26 with the spreads of the local CI run of c3717a8). These figures come from the model, not from a transistor run.

The drawn ladder (signoff/sw_ladder.toml) is clean in DRC in Magic and KLayout, matches its schematic in LVS, and holds its ladder and trim-string steps within 1% (SIGNOFF PASS in the local CI run of 2026-12-26 on c3717a8). Its layout is in doc/sw_ladder_layout.png.

The drawn comparator (signoff/sw_comparator.toml) is 106 by 102 um (10,827 um2), clean in DRC in Magic and KLayout, matches its schematic in LVS, makes no wrong decision on inputs a quarter LSB either side of its tap at tt, ss and ff, and on a ramp of 0.25 mV a clock up and down across its tap makes no decision that steps back against the ramp. Its decision does not depend on the one before: the pair's switches sit next to DP and DN, static buffers carry DP and DN to the XOR and the output stage, and INV2 and INV4 drive window nodes of their own that join DP and DN only within the drive window. Its layout is in doc/sw_comparator_layout.png.

The drawn core (signoff/sw_array.toml) places the fifteen drawn comparators in two rows, under and over the drawn ladder, each across from its own tap, with tap wires of equal length and the VIN, CLKD and supply trunks along the outer edges. It is 915 by 287 um, clean in DRC in Magic and KLayout, matches netlist/sw_array.spice in LVS, and returns the right thermometer code on the 16 mid-code levels at tt, ss and ff on its extracted netlist (SIGNOFF PASS in the local CI run of 2026-12-26 on c3717a8, as are the comparator's and the ladder's configurations). A planted fault that moves comparator 9's tap wire onto T11 is caught by that row. Its layout is in doc/sw_array_layout.png.

The macro's benches still simulate the comparators' schematic with the drawn ladder, because the extracted comparators make every run about 1.5 times as long and CI already needs several times its CPU budget (ci_time). The whole converter on the drawn comparators and ladder is judged on its slow ramp across the centre in signoff/speedwindow_drawn.toml. At ss the taps sit up to 18 mV below their ideal levels, from the buffer's untrimmed offset and the comparators' tap currents, which bow the ladder, and single comparators sit up to 9 mV off their taps, which leaves the largest DNL at 0.66 LSB at ss against 0.75. doc/design_notes.md holds the failures met so far, and doc/cpu.md the CPU time of the benches.

## Use

The project needs the machine's tool image (xschem, ngspice 45 with Verilator for `ngspice vlnggen`, Yosys, Icarus Verilog, Magic, KLayout, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, the SKY130 PDK under `PDK_ROOT`) and `signoff`, the sign-off command that judges every figure against the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in signoff/pending, which CI prints at the end.

The converter at typical on a slow ramp, printing its codes:

    .ci/setup && make typical

The crossings of the specification's ranges that the three sign-off corners leave out, such as fast transistors at 1.62 V or slow ones with low resistors, are run outside CI. Each block's shortest bench runs once at each crossing without mismatch, two runs at a time, and the results go to doc/crossings.md:

    make crossings

The tests, which build everything from source, run the measurement code's own tests and then `signoff run` on every configuration in signoff/:

    .ci/run

`.ci/setup` installs the Debian and Python packages that the project uses and checks that the tools of the image are on the path. `.ci/run` calls it and then runs `make check`, which runs the drawn blocks' configurations side by side and then the macro's, with at most eight simulations at once.

## Contents

| folder | contents |
|---|---|
| cells | xschem schematics of the leaf cells, the Tcl generators that type out the comparator, op-amp, ladder and trim selector, and their shared drawing procedures (schematic.tcl) |
| layout | the Magic Tcl scripts that draw the ladder, the comparator and the core (sw_array), their make rules and the picture script |
| netlist | the SPICE levels above the leaf cells: the drawn core (ladder and comparators), reference, analog core and macro top, and the encoder's d_cosim wrapper |
| rtl | the encoder in SystemVerilog, its cosimulation top, the Yosys script that maps it to sky130_fd_sc_hd, and the encoder's self-checking testbench and reset test (rtl/bench) |
| model | the real-number model of the macro in SystemVerilog, the converter's code function that the encoder testbench checks against, the model_check bench that takes the model's parameters from transistor runs, and the histogram and trim-yield scripts (model/README.md) |
| flow | the encoder's run through the stock OpenROAD flow on sky130hd, with its constraints and the script that reads its figures |
| bench | ngspice testbenches, the Python that reads their output, and the configurations of the corner crossings |
| tester | the production trim procedure and the ngspice session that runs it against the transistor-level macro |
| signoff | the sign-off configurations (the macro, and the drawn ladder, comparator and core alone), the locked limits and the pending list |
| tests | tests of the measurement code, their inputs in tests/cases, and planted faults in tests/faults |
| doc | design review, design notes, the CPU table and the results of the corner crossings |
