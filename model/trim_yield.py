"""Trim yield of sw_model over virtual parts drawn from measured offset and reference spreads."""

import argparse
import glob
import os
import re
import sys
import time

import numpy as np

MODEL = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(MODEL)
sys.path.insert(0, MODEL)
sys.path.insert(0, os.path.join(ROOT, "tester"))

import icarus  # noqa: E402
import parameters  # noqa: E402
import trim  # noqa: E402
import trim_bench  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
LSB = 20e-3
LIMIT_LSB = 0.5
CENTRE = 8
SEED = 1
EXACT_RESOLUTION = 0.01e-3


class YieldError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise YieldError(f"cannot read {path}: {error}") from error


def sample_folders(run, bench, corner):
    folders = sorted(glob.glob(os.path.join(run, "spec", bench, f"{corner}_sample_*")))
    if not folders:
        raise YieldError(f"no {bench} samples at {corner} in {run}")
    return folders


def comparator_offsets(run, corner):
    """Offsets (trip minus tap, mean of both search directions) of every comparator in every sample."""
    pattern = re.compile(r"^comparator (\d+) from (below|above): trip (\S+) mV, tap (\S+) mV$", re.MULTILINE)
    offsets = []
    for folder in sample_folders(run, "thresholds", corner):
        found = pattern.findall(read_text(os.path.join(folder, "post.log")))
        values = {}
        try:
            for k, direction, trip, tap in found:
                values.setdefault(int(k), []).append((float(trip) - float(tap)) * 1e-3)
        except ValueError as error:
            raise YieldError(f"{folder}: unparsed comparator line") from error
        if sorted(values) != list(range(1, 16)) or any(len(pair) != 2 for pair in values.values()):
            raise YieldError(f"{folder}/post.log lacks trips of both directions for every comparator")
        offsets.append([np.mean(values[k]) for k in range(1, 16)])
    return np.array(offsets)


def trim_results(run, corner):
    """Untrimmed error and the drift from the trim setting to each hold setting, for every sample."""
    settings = trim_bench.HOLD_SETTINGS
    untrimmed, drifts = [], []
    for folder in sample_folders(run, "trim", corner):
        text = read_text(os.path.join(folder, "command.log"))
        try:
            error_lsb = float(re.search(r"^untrimmed_error_lsb = (\S+)$", text, re.MULTILINE).group(1))
            at_trim = float(re.search(r"^trimmed_error_at_trim_mv = (\S+)$", text, re.MULTILINE).group(1))
            holds = []
            for vdd, temp in settings:
                match = re.search(rf"^at {vdd:g} V, {temp:g} C: error (\S+) mV$", text, re.MULTILINE)
                holds.append(float(match.group(1)))
        except (AttributeError, ValueError) as error:
            raise YieldError(f"{folder}/command.log lacks a trim or hold result") from error
        untrimmed.append(error_lsb * LSB)
        drifts.append([(hold - at_trim) * 1e-3 for hold in holds])
    return np.array(untrimmed), np.array(drifts)


def spreads(run, corner):
    offsets = comparator_offsets(run, corner)
    untrimmed, drifts = trim_results(run, corner)
    residual = offsets - offsets.mean(axis=0)
    offset_sigma = float(np.sqrt(np.sum(residual ** 2) / (residual.size - residual.shape[1])))
    untrimmed_sigma = float(np.std(untrimmed, ddof=1))
    reference_sigma = float(np.sqrt(max(untrimmed_sigma ** 2 - offset_sigma ** 2, 0.0)))
    return {
        "samples": (len(offsets), len(untrimmed)),
        "offset_sigma": offset_sigma,
        "comparator8_sigma": float(np.std(offsets[:, CENTRE - 1], ddof=1)),
        "untrimmed_mean": float(np.mean(untrimmed)),
        "untrimmed_sigma": untrimmed_sigma,
        "reference_sigma": reference_sigma,
        "drift_mean": drifts.mean(axis=0),
        "drift_covariance": np.cov(drifts, rowvar=False),
        "drift_sigma": drifts.std(axis=0, ddof=1),
    }


def shifted(values, tap_shift, offset_shift):
    part = {name: list(numbers) for name, numbers in values.items()}
    part["tap"] = [tap + tap_shift for tap in values["tap"]]
    part["offset"] = [offset + shift for offset, shift in zip(values["offset"], offset_shift)]
    return part


def corner_yield(corner, parameter_file, measured, parts, vvp, folder, generator):
    nominal = parameters.read(parameter_file)
    vref = nominal["vref"][0]
    settings = trim_bench.HOLD_SETTINGS

    # the nominal model's own 7-to-8 transition, against which the measured mean is placed
    probe = icarus.ModelConverter(vvp, {}, vref)
    probe.start(parameter_file)
    try:
        model_transition = trim.find_transition(probe, vref - 40e-3, vref + 40e-3, EXACT_RESOLUTION)
    finally:
        probe.close()
    setting_shift = vref + measured["untrimmed_mean"] - model_transition

    files = {setting: os.path.join(folder, f"{corner}_hold{index}.par") for index, setting in enumerate(settings)}
    trim_file = os.path.join(folder, f"{corner}_trim.par")
    results = []
    for _ in range(parts):
        reference = generator.normal(0.0, measured["reference_sigma"])
        offsets = generator.normal(0.0, measured["offset_sigma"], parameters.COMPARATORS)
        drift = generator.multivariate_normal(measured["drift_mean"], measured["drift_covariance"])
        base = setting_shift + reference
        parameters.write(trim_file, shifted(nominal, base, offsets))
        for index, setting in enumerate(settings):
            parameters.write(files[setting], shifted(nominal, base + drift[index], offsets))

        converter = icarus.ModelConverter(vvp, files, vref)
        converter.start(trim_file)
        try:
            kept, untrimmed, found = trim.trim(converter, vref, trim_bench.STEP, span=trim_bench.TRIM_SPAN,
                                               settle_cycles=trim_bench.SETTLE_CYCLES,
                                               resolution=trim_bench.RESOLUTION)
            errors = trim.hold_errors(converter, vref, found[kept], settings, span=trim_bench.HOLD_SPAN,
                                      resolution=trim_bench.HOLD_RESOLUTION)
            worst = max(abs(error) for error in errors.values())
            results.append({"kept": kept, "untrimmed": untrimmed - vref, "at_trim": found[kept] - vref,
                            "worst": worst, "failed": None})
        except trim.TrimError as error:
            results.append({"kept": None, "untrimmed": None, "at_trim": None, "worst": None, "failed": str(error)})
        finally:
            converter.close()
    return model_transition, setting_shift, results


def summary(results):
    worst = np.array([result["worst"] for result in results if result["worst"] is not None])
    failed_search = sum(1 for result in results if result["failed"])
    passed = int(np.sum(worst <= LIMIT_LSB * LSB))
    untrimmed = np.array([result["untrimmed"] for result in results if result["untrimmed"] is not None])
    at_trim = np.array([result["at_trim"] for result in results if result["at_trim"] is not None])
    kept = [result["kept"] for result in results if result["kept"] is not None]
    return {
        "parts": len(results),
        "passed": passed,
        "failed_search": failed_search,
        "worst": float(worst.max()) if len(worst) else float("nan"),
        "percentile": float(np.percentile(worst, 99)) if len(worst) else float("nan"),
        "untrimmed_sigma": float(np.std(untrimmed, ddof=1)),
        "untrimmed_mean": float(np.mean(untrimmed)),
        "at_trim_worst": float(np.max(np.abs(at_trim))),
        "kept_range": (min(kept), max(kept)),
    }


def write_markdown(path, run_name, tree, note, parts, measured, outcome):
    settings = trim_bench.HOLD_SETTINGS
    spread_rows, drift_rows, yield_rows = [], [], []
    for corner in outcome:
        m = measured[corner]
        spread_rows.append(f"| {corner} | {m['samples'][0]} / {m['samples'][1]} | {m['offset_sigma'] * 1e3:.2f} "
                           f"| {m['comparator8_sigma'] * 1e3:.2f} | {m['untrimmed_mean'] * 1e3:+.2f} "
                           f"| {m['untrimmed_sigma'] * 1e3:.2f} | {m['reference_sigma'] * 1e3:.2f} |")
        cells = " | ".join(f"{mean * 1e3:+.2f} ({sigma * 1e3:.2f})"
                           for mean, sigma in zip(m["drift_mean"], m["drift_sigma"]))
        drift_rows.append(f"| {corner} | {cells} |")
        model_transition, setting_shift, _, s = outcome[corner]
        yield_rows.append(f"| {corner} | {s['parts']} | {s['passed']} | {100 * s['passed'] / s['parts']:.1f} "
                          f"| {s['worst'] / LSB:.3f} | {s['percentile'] / LSB:.3f} | {s['untrimmed_sigma'] * 1e3:.2f} "
                          f"| {s['at_trim_worst'] * 1e3:.2f} | {s['kept_range'][0]} to {s['kept_range'][1]} "
                          f"| {s['failed_search']} |")
    setting_names = " | ".join(f"{vdd:g} V, {temp:g} C" for vdd, temp in settings)
    text = f"""# Trim yield of the model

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
that each part is a whole converter. Random seed {SEED}, {parts} parts a corner.

## Measured spreads

| corner | samples (thresholds / trim) | offset sigma (mV) | comparator 8 sigma (mV) | untrimmed mean (mV) | untrimmed sigma (mV) | reference sigma (mV) |
|---|---|---|---|---|---|---|
{chr(10).join(spread_rows)}

Drift from the trim setting, mean (sigma) in mV:

| corner | {setting_names} |
|---|---|---|---|---|
{chr(10).join(drift_rows)}

## Yield

| corner | parts | passed | yield (%) | worst error (LSB) | 99th percentile (LSB) | untrimmed sigma of the parts (mV) | worst error at trim (mV) | kept codes | searches that failed |
|---|---|---|---|---|---|---|---|---|---|
{chr(10).join(yield_rows)}

The worst error is the largest absolute error of the four hold settings of a part, over all parts.
The untrimmed sigma of the parts is the spread of the 7-to-8 transition at TRIM = 16 that the
procedure found, which should match the measured untrimmed sigma. A part whose search found no
transition counts as failed.

## Run

Made by `make yield` on {time.strftime('%Y-%m-%d')} from {tree}. The parameter files in
model/parameters/ were {note}. The measured spreads come from the thresholds and trim
benches of {run_name}.
These figures come from the model, not from a transistor run.
"""
    with open(path, "w") as handle:
        handle.write(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", required=True, help="folder with CORNER.par for tt, ss and ff")
    parser.add_argument("--run", required=True, help="signoff's folder of a run of speedwindow.toml")
    parser.add_argument("--run-name", required=True, help="words that name that run in the document")
    parser.add_argument("--parts", type=int, default=1000)
    parser.add_argument("--markdown", required=True)
    parser.add_argument("--work", default="build/yield")
    parser.add_argument("--tree", default="an uncommitted tree")
    parser.add_argument("--parameters-note", default="written by make model-parameters")
    arguments = parser.parse_args()

    os.makedirs(arguments.work, exist_ok=True)
    vvp = icarus.compile_bench("sw_model_tester", arguments.work)
    generator = np.random.default_rng(SEED)
    measured, outcome = {}, {}
    for corner in CORNERS:
        measured[corner] = spreads(arguments.run, corner)
        parameter_file = os.path.join(arguments.parameters, f"{corner}.par")
        model_transition, setting_shift, results = corner_yield(corner, parameter_file, measured[corner],
                                                                arguments.parts, vvp, arguments.work, generator)
        outcome[corner] = (model_transition, setting_shift, results, summary(results))
        s = outcome[corner][3]
        print(f"{corner}: {s['passed']} of {s['parts']} parts within {LIMIT_LSB} LSB, worst {s['worst'] / LSB:.3f} LSB")
    write_markdown(arguments.markdown, arguments.run_name, arguments.tree, arguments.parameters_note,
                   arguments.parts, measured, outcome)


if __name__ == "__main__":
    try:
        main()
    except (YieldError, icarus.ModelError, parameters.ParameterError, OSError) as error:
        print(f"trim_yield: {error}", file=sys.stderr)
        sys.exit(1)
