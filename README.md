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
 VIN ------------------> sw_comparator x 15 (sw_comparator_array) --> Q(1..15)
 CLK -----------------------------------------------------------------+
                                         sw_encoder (SystemVerilog) --> DOUT[3:0]
```

## Ports

| pin | direction | function |
|---|---|---|
| VIN | analog in | feedback node, a load of up to 180 uA (at ff, TRIM 0, VIN at T(1)) and about 15 pF, both estimated from the design and not yet measured |
| VREF | analog in | 0.9 V reference, op-amp gates only |
| CLK | in | sample clock, the rising edge samples |
| RST_N | in | active-low reset of the output register |
| TRIM[4:0] | in | window-centre trim, static, 16 is untrimmed and a higher code moves the window up |
| DOUT[3:0] | out | code of an earlier sample, changing shortly after a rising edge of CLK |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Results

The figures come from the CI run of 2026-12-24 on commit 25c037f (`.ci/run` on a fresh clone with an empty HOME, `signoff run signoff/speedwindow.toml -j 8`) where its benches had finished, and otherwise from the bench run alone at each corner with `signoff sim` on the same day, as the last column says. The CI run had finished ramp, ramp40 and thresholds, and 18 of its 60 trim runs, when this table was written, and its full report was not read. Every figure of speedwindow.toml comes from the schematic with estimated wire loads and the drawn ladder's extracted capacitance. The comparator is not drawn yet, so no row that asks for the extracted array is met in full. A row that is not met stands in signoff/pending with its reason.

| row | limit | figure | status | source |
|---|---|---|---|---|
| ramp_codes_typical | at most 0 codes | 0 codes at tt | met | CI |
| ramp_codes | at most 0 codes | 0 codes at tt, ss and ff | met on the schematic, array not drawn | CI |
| latency | 1 cycle | 2 cycles at tt and ff, 6 at ss | missed (pending) | CI |
| sample_rate | at least 25 MS/s | 25 MS/s | met | CI |
| offset_sigma | at most 3 mV | 12.2 mV at ss, 6.4 at tt, 2.3 at ff | missed (pending) | CI, 20 samples |
| dnl | at most 0.75 LSB | 2.15 LSB at ss, 1.58 at tt, 0.80 at ff | missed (pending) | CI, 20 samples |
| missing_codes | at most 0 codes | 5 at ss, 4 at tt, 0 at ff | missed (pending) | CI, 20 samples |
| window_error (own row) | at most 0.5 LSB | 0.99 LSB at every corner | missed (pending) | CI, 20 samples |
| centre_error_trimmed | at most 0.5 LSB | 0.10 LSB at tt without mismatch; up to 1.79 LSB in the CI's first runs | missed (pending) | bench alone, CI |
| trim_step_min, trim_step_max, trim_reach_down, trim_reach_up | 4.5 to 6 mV, at least 70 mV | not measured with the new comparator; its run alone did not finish within 30 minutes on a loaded machine | open | none |
| buffer_phase_margin | at least 55 deg | 78.6 at tt, 86.0 at ss, 76.4 at ff | met | bench alone |
| buffer_dc_loop_gain (own row) | at least 60 dB | 69.9 at tt, 69.6 at ss, 59.2 at ff | missed (pending) | bench alone |
| bias_phase_margin | at least 55 deg | 78.5 at tt, 83.4 at ss, 72.0 at ff | met | bench alone |
| servo_phase_margin | at least 55 deg | 66.5 at tt, 75.2 at ss, 72.9 at ff | met | bench alone |
| startup | at most 10 us | 3.5 at tt, 5.0 at ss, 2.8 at ff | met | bench alone |
| tap_ripple (own row) | at most 0.5 mV | 1.08 at tt and ss, 0.93 at ff | missed (pending) | CI |
| power | at most 2 mW | 2.50 mW at tt | missed (pending) | bench alone |
| model_agreement, logic_bench, logic_reset, flow rows | | not built | pending | |
| ramp_codes_40msps (stretch) | at most 0 codes | 0 codes at ss | met | CI |
| dnl_stretch (stretch) | at most 0.5 LSB | 2.15 LSB at ss | missed | CI |

The drawn ladder (signoff/sw_ladder.toml) is clean in DRC in Magic and KLayout, matches its schematic in LVS, and holds its ladder and trim-string steps within 1% (SIGNOFF PASS on 2026-12-24). Its layout is in doc/sw_ladder_layout.png.

The comparator works on the schematic at every corner: the ramp returns every code in order at tt, ss and ff, and its servo loop has at least 66 degrees of phase margin. What fails is its threshold in the array with mismatch. One comparator with an ideal tap has an offset sigma of 1.7 to 2.2 mV over 16 seeds, while in the thresholds bench some comparators do not turn until 20 to 30 mV past their taps when they are approached from below. The cause is not found yet, and doc/design_notes.md holds the failures met so far. The CPU time of the benches is in doc/cpu.md.

## Use

The project needs the machine's tool image (xschem, ngspice 45 with Verilator for `ngspice vlnggen`, Yosys, the SKY130 PDK under `PDK_ROOT`) and `signoff`, the sign-off command that judges every figure against the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in signoff/pending, which CI prints at the end.

The converter at typical on a slow ramp, printing its codes:

    .ci/setup && make typical

The tests, which build everything from source, run the measurement code's own tests and then `signoff run` on every configuration in signoff/ with 8 workers:

    .ci/run

`.ci/setup` installs the Debian and Python packages that the project uses and checks that the tools of the image are on the path. `.ci/run` calls it and then runs `make check`.

## Contents

| folder | contents |
|---|---|
| cells | xschem schematics of the leaf cells, the Tcl generators that type out the comparator, op-amp, ladder and trim selector, and their shared drawing procedures (schematic.tcl) |
| layout | the Magic Tcl script that draws the ladder, and its make rules |
| netlist | the SPICE levels above the leaf cells: comparator array, reference, core and macro top, and the encoder's d_cosim wrapper |
| rtl | the encoder in SystemVerilog, its cosimulation top, and the Yosys script that maps it to sky130_fd_sc_hd |
| bench | ngspice testbenches and the Python that reads their output |
| tester | the production trim procedure and the ngspice session that runs it against the transistor-level macro |
| signoff | the sign-off configurations (the macro, and the drawn ladder alone), the locked limits and the pending list |
| tests | tests of the measurement code, their inputs in tests/cases, and planted faults in tests/faults |
| doc | design review, design notes and the CPU table |
