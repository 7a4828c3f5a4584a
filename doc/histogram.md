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
| tt | 19.439 | 0.037 | 0.094 | 0.038 | 0.094 | 0 |
| ss | 19.431 | 0.117 | 0.432 | 0.117 | 0.432 | 0 |
| ff | 19.451 | 0.115 | 0.352 | 0.115 | 0.351 | 0 |

DNL columns give the largest absolute value over codes 1 to 14, INL columns over transitions 1 to 15.
The missing codes count both records. The specification's DNL limit is 0.75 LSB.

## DNL of each code, ramp record

| code | tt | ss | ff |
|---|---|---|---|
| 1 | +0.031 | +0.049 | +0.016 |
| 2 | +0.021 | +0.050 | -0.010 |
| 3 | +0.037 | +0.052 | -0.035 |
| 4 | +0.005 | +0.056 | -0.058 |
| 5 | -0.000 | +0.064 | -0.078 |
| 6 | -0.004 | +0.074 | -0.072 |
| 7 | -0.005 | +0.087 | -0.115 |
| 8 | -0.029 | -0.117 | +0.081 |
| 9 | -0.027 | -0.102 | +0.067 |
| 10 | -0.023 | -0.084 | +0.056 |
| 11 | -0.016 | -0.065 | +0.046 |
| 12 | -0.008 | -0.044 | +0.039 |
| 13 | +0.002 | -0.022 | +0.033 |
| 14 | +0.014 | +0.003 | +0.030 |

![Transfer function and DNL of the model at each corner](histogram.png)

## Run

Made by `make histogram` on 2026-12-26 from commit c3717a8. The parameter files in
model/parameters/ were written by make model-parameters. Their first lines:

| corner | parameter file header |
|---|---|
| tt | sw_model parameters at corner tt (tt, 1.8 V, 27 C), written by model/model_check.py |
| ss | sw_model parameters at corner ss (ss, 1.62 V, -40 C), written by model/model_check.py |
| ff | sw_model parameters at corner ff (ff, 1.98 V, 125 C), written by model/model_check.py |
