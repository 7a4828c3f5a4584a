# Trim yield of the model

Each virtual part is the real-number model (model/sw_model.sv) with the parameters that the
model_check bench wrote at one process corner, perturbed by draws from spreads measured on
transistors. Every part is trimmed by the production procedure (the function trim of
tester/trim.py, with the search settings of the trim bench) at 1.8 V and 27 C, and the kept code is
then held at 1.62 and 1.98 V by -40 and 125 C. A part passes when the 7-to-8 transition lies within
0.5 LSB (10 mV) of VREF at all four hold settings, which is the specification's limit for the
window centre after trim. The procedure drives the model through a converter class
(model/icarus.py, ModelConverter) that applies TRIM and VIN in Icarus Verilog and reads DOUT one
clock after each sample, as the trim bench does on the transistors.

## Virtual parts

A part differs from the corner's nominal model in three ways:

- every comparator offset moves by a normal draw with the pooled sigma of the 15 comparators'
  offsets over the thresholds bench's mismatch samples at that corner (trip minus tap, the mean of
  the searches from below and from above);
- every tap moves by one reference draw, whose sigma is what the untrimmed error's sigma leaves
  after the comparator offset sigma is taken out in quadrature. It stands for the buffer offset and
  the ladder and trim-string mismatch together, and is set to zero where the comparators alone
  account for the untrimmed spread;
- every tap moves by a fixed setting shift, so that the mean untrimmed transition of the parts
  equals the mean untrimmed error that the trim bench measured at 1.8 V and 27 C at that process.
  The model's parameters are taken at the corner's own supply and temperature, which for ss and ff
  differ from the trim setting, and this shift carries the part to the trim setting.

The hold conditions enter as measured drift. For each mismatch sample the trim bench reports the
error of the 7-to-8 transition at the kept code at the trim setting and at each hold setting, and
their difference is the drift of that sample from the trim setting to the hold setting. Each part
draws its four drifts from a normal distribution with the mean and covariance of those samples at
its process corner, and at each hold setting every tap of the part moves by its drift. The model
is not characterised at the hold settings. Its trim steps, VIN current and thresholds stay those
of the corner, so the drift is assumed not to depend on the kept code.

Comparator offsets other than that of comparator 8 do not move the centre, and are drawn only so
that each part is a whole converter. Random seed 1, 1000 parts a corner.

## Measured spreads

| corner | samples (thresholds / trim) | offset sigma (mV) | comparator 8 sigma (mV) | untrimmed mean (mV) | untrimmed sigma (mV) | reference sigma (mV) |
|---|---|---|---|---|---|---|
| tt | 20 / 20 | 2.37 | 1.74 | -0.50 | 3.23 | 2.20 |
| ss | 20 / 20 | 3.04 | 2.31 | -0.74 | 3.34 | 1.39 |
| ff | 20 / 20 | 2.17 | 1.90 | -0.54 | 3.27 | 2.45 |

Drift from the trim setting, mean (sigma) in mV:

| corner | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt | +0.27 (0.94) | +0.48 (0.41) | -1.13 (0.83) | -1.05 (0.77) |
| ss | -0.38 (1.17) | +0.25 (0.71) | -0.55 (0.59) | -0.65 (0.90) |
| ff | +1.12 (0.79) | +0.60 (0.73) | -1.83 (1.54) | -1.45 (0.95) |

## Yield

| corner | parts | passed | yield (%) | worst error (LSB) | 99th percentile (LSB) | untrimmed sigma of the parts (mV) | worst error at trim (mV) | kept codes | searches that failed |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1000 | 1000 | 100.0 | 0.262 | 0.231 | 3.22 | 2.61 | 14 to 18 | 0 |
| ss | 1000 | 1000 | 100.0 | 0.288 | 0.231 | 3.27 | 2.61 | 14 to 18 | 0 |
| ff | 1000 | 1000 | 100.0 | 0.388 | 0.319 | 3.23 | 2.48 | 14 to 18 | 0 |

The worst error is the largest absolute error of the four hold settings of a part, over all parts.
The untrimmed sigma of the parts is the spread of the 7-to-8 transition at TRIM = 16 that the
procedure found, which should match the measured untrimmed sigma. A part whose search found no
transition counts as failed.

## Run

Made by `make yield` on 2026-12-26 from commit dcb8376 with the window switches of W 1 by L 0.5 um (uncommitted). The parameter files in
model/parameters/ were written by make model-parameters. The measured spreads come from the thresholds and trim
benches of the local CI run of 2026-12-26 on commit c3717a8.
These figures come from the model, not from a transistor run.
