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

The table lists every row of the specification with the figure of the CI run of 2026-12-24 (`make check` on a fresh clone, `signoff run signoff/speedwindow.toml -j 8`, report in build/signoff/speedwindow/report.json). Every figure comes from the schematic, with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout. A row that is not met stands in signoff/pending with its reason.

| row | limit | figure in CI | status |
|---|---|---|---|
| ramp_codes_typical | at most 0 codes | 0 codes (at most 0) at tt | met |
| ramp_codes | at most 0 codes | 7 codes (at most 0) at ff; 3 values from 0 to 7, 1 outside | missed (pending) |
| latency | at least 1 and at most 1 cycles | 8 cycles (at least 1, at most 1) at ss; 3 values from 4 to 8, 3 outside | missed (pending) |
| sample_rate | at least 25 MS/s | 25 MS/s (at least 25) at tt; 3 values from 25 to 25 | met |
| offset_sigma | at most 3 mV | 12.73416 mV (at most 3) at ff, sigma of 20 samples; 3 values from 2.3767 to 12.734, 2 outside | missed (pending) |
| dnl | at most 0.75 LSB | 1.7297 LSB (at most 0.75) at ff sample 5; 60 values from 0.05 to 1.7297, 30 outside | missed (pending) |
| missing_codes | at most 0 codes | 5 codes (at most 0) at ff sample 6; 60 values from 0 to 5, 13 outside | missed (pending) |
| centre_error_trimmed | at most 0.5 LSB | 13 of 60 runs gave no value | no figure from every run (pending) |
| trim_step_min | at least 4.5 mV | 4.6479 mV (at least 4.5) at tt | met |
| trim_step_max | at most 6 mV | 5.5028 mV (at most 6) at tt | met |
| trim_reach_down | at least 70 mV | 81.3385 mV (at least 70) at tt | met |
| trim_reach_up | at least 70 mV | 76.6572 mV (at least 70) at tt | met |
| buffer_phase_margin | at least 55 deg | 81.0353 deg (at least 55) at ff; 3 values from 81.035 to 85.178 | met |
| bias_phase_margin | at least 55 deg | 67.7031 deg (at least 55) at ff; 3 values from 67.703 to 72.014 | met |
| startup | at most 10 us | 4.53968 us (at most 10) at ss; 3 values from 3.0461 to 4.5397 | met |
| power | at most 2 mW | 1.49739 mW (at most 2) at tt | met |
| model_agreement | at most 3 mV | there is no [[bench]] named model_check yet | missed (pending) |
| logic_bench | at most 0 checks | there is no [[bench]] named logic_bench yet | missed (pending) |
| logic_reset | at most 0 outputs | there is no [[bench]] named logic_reset yet | missed (pending) |
| flow_violations | at most 0 violations | there is no [[bench]] named flow yet | missed (pending) |
| flow_setup_slack | at least 0 ns | there is no [[bench]] named flow yet | missed (pending) |
| flow_hold_slack | at least 0 ns | there is no [[bench]] named flow yet | missed (pending) |
| window_error | at most 0.5 LSB | 1.506 LSB (at most 0.5) at tt sample 19; 60 values from 0.3062 to 1.506, 59 outside | missed (pending) |
| ramp_codes_40msps (stretch) | at most 0 codes | 0 codes at ss | met |
| dnl_stretch (stretch) | at most 0.5 LSB | 1.7297 LSB at ff sample 5 | missed |
| centre_error_untrimmed (stretch) | reported | 13 of 60 runs gave no value | not measured |

Power is 1.50 mW at tt against the plan's budget of 1.66 mW. The planted fault tests/faults/floor_gate_to_vdd.patch is caught by the startup row (20 us at every corner). The CI run took 109 minutes on 8 cores, over the 60 allowed (signoff/pending, ci_time).

The CPU time of each bench is in doc/cpu.md, the review of the plan in doc/design_review.rst and the design failures met so far in doc/design_notes.md.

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
| cells | xschem schematics of the leaf cells, and the Tcl generators of the regular ones (comparator, ladder, trim selector) |
| netlist | the SPICE levels above the leaf cells: comparator array, reference, core and macro top, and the encoder's d_cosim wrapper |
| rtl | the encoder in SystemVerilog, its cosimulation top, and the Yosys script that maps it to sky130_fd_sc_hd |
| bench | ngspice testbenches and the Python that reads their output |
| tester | the production trim procedure and the ngspice session that runs it against the transistor-level macro |
| signoff | the sign-off configuration, its locked limits and the pending list |
| tests | tests of the measurement code, their inputs in tests/cases, and planted faults in tests/faults |
| doc | design review, design notes and the CPU table |
