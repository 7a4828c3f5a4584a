# speedwindow

speedwindow is the error quantizer of a digital buck controller: a 4-bit window flash ADC on SKY130 at 1.8 V. It compares the feedback node VIN with fifteen thresholds, 20 mV apart and centred on the 0.9 V reference VREF, at 25 MS/s, and returns the code of each sample one clock later. A 5-bit trim, set from pins in production, moves the window centre in steps of about 5 mV. The comparators are digital-in-concept cells built from inverters and a C-element around a res_high_po summing network, with no differential pair. The macro is delivered as a hard block.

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
| VIN | analog in | feedback node, a resistive load of up to 150 uA |
| VREF | analog in | 0.9 V reference, op-amp gates only |
| CLK | in | sample clock, the rising edge samples |
| RST_N | in | active-low reset of the output register |
| TRIM[4:0] | in | window-centre trim, static, 16 is untrimmed and a higher code moves the window up |
| DOUT[3:0] | out | code of an earlier sample, changing shortly after a rising edge of CLK |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Results

RESULTS_TABLE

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
