# sw_model

sw_model (sw_model.sv) is a real-number SystemVerilog model of the speedwindow macro for Icarus
Verilog (`iverilog -g2012`). It samples VIN at every rising edge of CLK, compares it with 15
thresholds and returns their code on DOUT one clock later, as the transistor-level macro does.
Its parameters are read at time zero from a text file that the model_check bench writes from
transistor runs of the blocks at one corner. The code function, with its majority-of-three bubble
correction, is the one of package sw_code (sw_code.sv), which the encoder's own bench also uses.

## Ports

| port | type | function |
|---|---|---|
| VIN | input real | source voltage in volts, seen at the pin through the source resistance |
| VREF | input real | reference in volts |
| CLK | input logic | sample clock, rising edge samples |
| RST_N | input logic | active-low reset of the output register |
| TRIM[4:0] | input logic | window-centre trim, 16 is untrimmed |
| DOUT[3:0] | output logic | code of the sample taken one rising edge earlier |

The parameter file is named by the module parameter PARAMETERS or, at run time, by the plusarg
`+sw_model=FILE`.

## Equations

At each rising edge the model finds the voltage at the VIN pin behind the source resistance R_S,
which carries the macro's input current I(v, c) at trim code c:

    v = VIN - R_S * I(v, c),   I(v, c) = I16(v) + dI(c)

I16 is interpolated linearly in the table of VIN currents at TRIM = 16 and extended beyond its
ends, and dI(c) is the change of that current at code c. Four fixed-point steps solve the
equation, because R_S dI/dv is about 0.005. Tap k and threshold k are

    T(k) = VREF + (tap(k) + shift(k, v) + D(c) - VREF0) * VREF / VREF0
    threshold(k) = T(k) + offset(k)

where tap(k) is the tap at TRIM = 16 with VIN at VREF0, shift(k, v) is the move of that tap with
VIN, D(c) is the move of the window centre at code c and VREF0 is the reference at which the
parameters were taken, so that the ladder scales with VREF as its resistor ratios make it do.
Comparator k decides high when v is at or above threshold(k). The decisions appear after the
decision delay, and the output register takes their code at the next rising edge and drives it
onto DOUT after the output delay. A decision delay longer than one clock therefore gives two
clocks of latency, as it would on the transistors.

## Parameters

Each record is one line, `name count value ...`, in volts, amperes, ohms and nanoseconds. Lines
that begin with # are comments. Every record must be present with its count, or the model stops
with a fatal error.

| record | values | meaning | taken from |
|---|---|---|---|
| vref | 1 | VREF0 | the corner |
| source_resistance | 1 | R_S, 20 ohm as in every bench | the benches |
| tap | 15 | taps at TRIM = 16, VIN at VREF0 | core, clock stopped |
| offset | 15 | trip at the pin minus the tap | comparators on their own inputs |
| trim_shift | 32 | D(c), T(8) at code c minus T(8) at code 16 | core, clock stopped |
| trim_current | 32 | dI(c), input current at code c minus that at code 16 | core, clock stopped |
| vin_level | 2 to 16 | VIN levels of the tables below | |
| vin_current | one a level | I16 at each level, into the pin | core, clock stopped |
| tap_shift | 15 a level | each tap at each level minus its value at VREF0 | core, clock stopped |
| decision_delay | 1 | latest comparator output after its rising edge | comparators on their own inputs |
| output_delay | 1 | latest DOUT bit after its rising edge | comparators on their own inputs, with the encoder |

## model_check

model_check.py is the command bench of the row model_agreement. At the corner that signoff sets,
it makes three transistor runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, each from 10 us of
transient operating point in which the bias filter and the comparator servos settle with the
clock stopped:

1. The reference, the ladder and the 15 comparators, each on its own source through 20 ohm, with
   the encoder on their outputs. Each input comes from 20 mV below its tap and rises in 0.5 mV
   steps, one sample a clock, from 5 mV below to 3.5 mV above it. The trip is the middle between
   the last level found below and the first found above, so it is known to 0.25 mV. The taps, the
   comparator input currents and both delays come from the same run.
2. The core (sw_core) with one VIN through 20 ohm and the clock held low, so that the tap currents
   are static and the servos run. VIN is held at five levels from 0.74 to 1.06 V, and TRIM is then
   stepped through all 32 codes. Each figure is an average over the last 0.15 us of its hold.
3. The whole converter of the ramp bench at TRIM = 16, encoder in d_cosim, on a rising staircase
   of one level a clock. The staircase starts 20 mV below the model's first transition and then
   crosses each of the model's 15 transitions in five 1.25 mV steps from 2.5 mV below to 2.5 mV
   above it, about 80 clocks in all.

The first two runs write the parameter file (sw_model.par in the run folder). The model then runs
in Icarus on a ramp of 0.02 mV steps, and transition k of each record is the middle between the
last level whose code is below k and the first level whose code reaches k. A transition of the
converter therefore has a resolution of one ramp step, 1.25 mV (plus or minus 0.625 mV), and the
comparison can resolve the 3 mV of the row. A converter transition that lies more than 2.5 mV from
the model's falls between two windows, is reported with the width of that gap, and fails the row,
so a transition between 2.5 and 3 mV off fails too.
The bench prints transition_error_mv, the largest absolute difference over the 15 transitions, and
cpu_s, the CPU time of its simulations.

The first crossing of a rising input is taken on both sides, because that is what the model's single
threshold stands for on a rising ramp.

## Results

| corner | transition_error_mv | largest difference | CPU s (thresholds, core, ramp) | cpu_s |
|---|---|---|---|---|
| tt | 0.625 | every transition within one step | 128, 127, 558 | 818 |
| ss | 0.625 | every transition within one step | 166, 108, 421 | 698 |
| ff | 0.625 | every transition within one step | 127, 106, 521 | 758 |

Each line is one run of `signoff sim signoff/speedwindow.toml model_check --corner CORNER` through
`make model-parameters` on 2026-12-26 on the schematic comparators (window switches of W 1 by
L 0.5 um) and the drawn ladder, from which the parameter files in model/parameters were copied.
The runs shared the machine with up to seven other simulations, which inflates CPU time. In a copy of the tree of
2026-12-25 with comparator 5's VIN and tap pins swapped in the array netlist, the same command
printed 21.5 mV at ss.

The input current at VREF is 3.9 uA at tt, 70 uA at ss and -95 uA at ff, into the pin, and through
the 20 ohm source it moves every transition by 0.08, 1.4 and -1.9 mV. A model built from the
comparators on their own inputs alone would miss the shifts at ss and ff.

At every corner each of the converter's transitions lies within one ramp step (1.25 mV) of the
model's, half a step above or below. The comparators on their own inputs are parked 20 mV below
their taps before each search, which moved their trips by 0.3 to 0.8 mV against a park of 6 mV
on the previous comparator, whose trips at ss depended on its last decision.

## Other benches

| file | use |
|---|---|
| sw_model_record.sv | applies one VIN a line from `+levels`, one sample a clock, and writes each sample's code to `+codes` |
| sw_model_tester.sv | takes commands on standard input (`parameters`, `trim`, `cycles`, `code`, `quit`), as a tester would |
| icarus.py | compiles the benches and drives them, including ModelConverter for tester/trim.py |
| histogram.py | `make histogram`: DNL and INL over 2^16 samples of a ramp and of a sine, written to doc/histogram.md |
| trim_yield.py | `make yield`: trim yield over virtual parts, written to doc/yield.md |

`make model-parameters` runs model_check at tt, ss and ff and copies the three parameter files to
model/parameters/, which `make histogram` and `make yield` read. tests/test_model.py holds the
tests of the measurement code, which `make tests` runs.

## Limits

The model has no noise, no settling of its input and no dependence on supply or temperature
other than through the parameter file of a corner. Its thresholds do not depend on the decision
before, and neither do the comparators'. The input current,
the tap shift with VIN and the trim steps are taken with the clock stopped. With the clock running
the core at tt draws about 1.4 uA more from VIN, which moves the centre by less than 0.05 mV.
