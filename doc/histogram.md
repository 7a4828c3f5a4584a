# Histogram linearity of the model

The real-number model (model/sw_model.sv) was run in Icarus Verilog at TRIM = 16 on two records of
65536 samples each at 25 MS/s, with VIN driven through the model's 20 ohm source resistance. The
ramp rises linearly from 720 to 1080 mV, about 5.5 uV a sample. The sine is
centred on VREF with an amplitude of 160 mV, slightly larger than the window, and makes
2053 cycles in the record. Transition levels come from the cumulative histogram, through the
arcsine law for the sine with its known centre and amplitude. DNL of codes 1 to 14 and INL of
transitions 1 to 15 are taken against the average LSB between transitions 1 and 15, with the
end points of INL at zero.

The model has no noise, so the ramp histogram reproduces its static thresholds to within one
ramp step, and the sine histogram to within the spacing of its samples near each transition.
These figures come from the model and its parameters at each corner, not from a transistor run.

## Results

| corner | LSB (mV) | ramp DNL (LSB) | ramp INL (LSB) | sine DNL (LSB) | sine INL (LSB) | missing codes |
|---|---|---|---|---|---|---|
| tt | 19.447 | 0.031 | 0.074 | 0.031 | 0.074 | 0 |
| ss | 19.413 | 0.116 | 0.445 | 0.116 | 0.445 | 0 |
| ff | 19.417 | 0.113 | 0.363 | 0.112 | 0.363 | 0 |

DNL columns give the largest absolute value over codes 1 to 14, INL columns over transitions 1 to 15.
The missing codes count both records. The specification's DNL limit is 0.75 LSB.

## DNL of each code, ramp record

| code | tt | ss | ff |
|---|---|---|---|
| 1 | +0.030 | +0.051 | +0.018 |
| 2 | +0.019 | +0.051 | -0.008 |
| 3 | +0.010 | +0.054 | -0.033 |
| 4 | +0.003 | +0.058 | -0.056 |
| 5 | -0.002 | +0.066 | -0.077 |
| 6 | -0.005 | +0.076 | -0.095 |
| 7 | +0.019 | +0.089 | -0.113 |
| 8 | -0.031 | -0.116 | +0.082 |
| 9 | -0.029 | -0.100 | +0.069 |
| 10 | -0.024 | -0.109 | +0.057 |
| 11 | -0.018 | -0.063 | +0.048 |
| 12 | -0.010 | -0.042 | +0.040 |
| 13 | +0.026 | -0.020 | +0.035 |
| 14 | +0.012 | +0.005 | +0.031 |

![Transfer function and DNL of the model at each corner](histogram.png)

## Run

Made by `make histogram` on 2026-12-26 from commit dcb8376 with the window switches of W 1 by L 0.5 um (uncommitted). The parameter files in
model/parameters/ were written by make model-parameters. Their first lines:

| corner | parameter file header |
|---|---|
| tt | sw_model parameters at corner tt (tt, 1.8 V, 27 C), written by model/model_check.py |
| ss | sw_model parameters at corner ss (ss, 1.62 V, -40 C), written by model/model_check.py |
| ff | sw_model parameters at corner ff (ff, 1.98 V, 125 C), written by model/model_check.py |
