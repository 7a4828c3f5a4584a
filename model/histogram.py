"""Histogram DNL and INL of sw_model over long records of a slow ramp and of a sine, at each corner."""

import argparse
import os
import sys
import time

import numpy as np

MODEL = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, MODEL)

import icarus  # noqa: E402
import parameters  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
CODES = 16
SAMPLES = 1 << 16
RAMP_LOW = 0.72
RAMP_HIGH = 1.08
SINE_AMPLITUDE = 0.16
# cycles over the record, odd and prime to 2^16 so that every sample has its own phase
SINE_CYCLES = 2053


class HistogramError(Exception):
    pass


def counts_of(codes):
    if any(code is None for code in codes):
        raise HistogramError("the record holds unknown codes")
    return np.bincount(np.asarray(codes), minlength=CODES)[:CODES]


def linearity(edges):
    """DNL of codes 1 to 14 and INL of transitions 1 to 15 from the 15 transition levels."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) != CODES - 1 or np.any(np.diff(edges) < 0):
        raise HistogramError("the transitions are not 15 rising levels")
    lsb = (edges[-1] - edges[0]) / (CODES - 2)
    dnl = np.diff(edges) / lsb - 1
    inl = (edges - edges[0]) / lsb - np.arange(CODES - 1)
    return dnl, inl, lsb


def ramp_edges(counts, low, step):
    """Transition levels of a linear ramp: the level below which each code's samples begin."""
    if counts[0] == 0 or counts[-1] == 0:
        raise HistogramError("the ramp does not reach below code 1 and above code 14")
    return low + step * (np.cumsum(counts)[:-1] - 0.5)


def sine_edges(counts, centre, amplitude):
    """Transition levels of a sine of known centre and amplitude from its cumulative histogram."""
    total = counts.sum()
    if counts[0] == 0 or counts[-1] == 0:
        raise HistogramError("the sine does not reach below code 1 and above code 14")
    below = np.cumsum(counts)[:-1]
    return centre - amplitude * np.cos(np.pi * below / total)


def corner_records(vvp, parameter_file, folder, vref):
    step = (RAMP_HIGH - RAMP_LOW) / SAMPLES
    ramp = RAMP_LOW + step * np.arange(SAMPLES)
    phase = 0.1234
    sine = vref + SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_CYCLES * np.arange(SAMPLES) / SAMPLES + phase)
    name = os.path.splitext(os.path.basename(parameter_file))[0]
    ramp_codes = icarus.record(vvp, parameter_file, ramp, folder, f"{name}_ramp", vref=vref)
    sine_codes = icarus.record(vvp, parameter_file, sine, folder, f"{name}_sine", vref=vref)
    ramp_counts = counts_of(ramp_codes)
    sine_counts = counts_of(sine_codes)
    result = {
        "ramp": linearity(ramp_edges(ramp_counts, RAMP_LOW, step)),
        "sine": linearity(sine_edges(sine_counts, vref, SINE_AMPLITUDE)),
        "missing": int(np.sum(ramp_counts[1:-1] == 0) + np.sum(sine_counts[1:-1] == 0)),
        "transfer": (ramp, np.asarray(ramp_codes)),
    }
    return result


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (transfer, dnl) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, result in results.items():
        levels, codes = result["transfer"]
        transfer.step(levels * 1e3, codes, where="post", label=corner, linewidth=0.8)
    transfer.set_xlabel("VIN (mV)")
    transfer.set_ylabel("DOUT")
    transfer.set_title("transfer function, TRIM = 16")
    transfer.legend(fontsize=7)
    width = 0.27
    for index, (corner, result) in enumerate(results.items()):
        codes = np.arange(1, CODES - 1)
        dnl.bar(codes + (index - 1) * width, result["ramp"][0], width, label=f"{corner} ramp")
        dnl.plot(codes + (index - 1) * width, result["sine"][0], "k.", markersize=3)
    dnl.axhline(0, color="grey", linewidth=0.5)
    dnl.set_xticks(range(1, CODES - 1))
    dnl.set_xlabel("code")
    dnl.set_ylabel("DNL (LSB)")
    dnl.set_title("histogram DNL (bars ramp, dots sine)")
    dnl.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def write_markdown(results, files, path, command, tree, note):
    rows = []
    for corner, result in results.items():
        ramp_dnl, ramp_inl, ramp_lsb = result["ramp"]
        sine_dnl, sine_inl, sine_lsb = result["sine"]
        rows.append(f"| {corner} | {ramp_lsb * 1e3:.3f} | {np.max(np.abs(ramp_dnl)):.3f} | {np.max(np.abs(ramp_inl)):.3f} "
                    f"| {np.max(np.abs(sine_dnl)):.3f} | {np.max(np.abs(sine_inl)):.3f} | {result['missing']} |")
    code_rows = []
    for k in range(1, CODES - 1):
        cells = " | ".join(f"{results[corner]['ramp'][0][k - 1]:+.3f}" for corner in results)
        code_rows.append(f"| {k} | {cells} |")
    sources = "\n".join(f"| {corner} | {header} |" for corner, header in files.items())
    text = f"""# Histogram linearity of the model

The real-number model (model/sw_model.sv) was run in Icarus Verilog at TRIM = 16 on two records of
{SAMPLES} samples each at 25 MS/s, with VIN driven through the model's 20 ohm source resistance. The
ramp rises linearly from {RAMP_LOW * 1e3:.0f} to {RAMP_HIGH * 1e3:.0f} mV, about {(RAMP_HIGH - RAMP_LOW) / SAMPLES * 1e6:.1f} uV a sample. The sine is
centred on VREF with an amplitude of {SINE_AMPLITUDE * 1e3:.0f} mV, slightly larger than the window, and makes
{SINE_CYCLES} cycles in the record. Transition levels come from the cumulative histogram, through the
arcsine law for the sine with its known centre and amplitude. DNL of codes 1 to 14 and INL of
transitions 1 to 15 are taken against the average LSB between transitions 1 and 15, with the
end points of INL at zero.

The model has no noise, so the ramp histogram reproduces its static thresholds to within one
ramp step, and the sine histogram to within the spacing of its samples near each transition.
These figures come from the model and its parameters at each corner, not from a transistor run.

## Results

| corner | LSB (mV) | ramp DNL (LSB) | ramp INL (LSB) | sine DNL (LSB) | sine INL (LSB) | missing codes |
|---|---|---|---|---|---|---|
{chr(10).join(rows)}

DNL columns give the largest absolute value over codes 1 to 14, INL columns over transitions 1 to 15.
The missing codes count both records. The specification's DNL limit is 0.75 LSB.

## DNL of each code, ramp record

| code | {' | '.join(results)} |
|---|{'---|' * len(results)}
{chr(10).join(code_rows)}

![Transfer function and DNL of the model at each corner](histogram.png)

## Run

Made by `{command}` on {time.strftime('%Y-%m-%d')} from {tree}. The parameter files in
model/parameters/ were {note}. Their first lines:

| corner | parameter file header |
|---|---|
{sources}
"""
    with open(path, "w") as handle:
        handle.write(text)


def first_comment(path):
    with open(path) as handle:
        for line in handle:
            if line.startswith("#"):
                return line[1:].strip()
    raise HistogramError(f"{path} has no header line")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", required=True, help="folder with CORNER.par for tt, ss and ff")
    parser.add_argument("--markdown", required=True)
    parser.add_argument("--plot", required=True)
    parser.add_argument("--work", default="build/histogram")
    parser.add_argument("--tree", default="an uncommitted tree")
    parser.add_argument("--parameters-note", default="written by make model-parameters")
    arguments = parser.parse_args()

    os.makedirs(arguments.work, exist_ok=True)
    vvp = icarus.compile_bench("sw_model_record", arguments.work)
    results, files = {}, {}
    for corner in CORNERS:
        path = os.path.join(arguments.parameters, f"{corner}.par")
        vref = parameters.read(path)["vref"][0]
        files[corner] = first_comment(path)
        results[corner] = corner_records(vvp, path, arguments.work, vref)
        ramp_dnl, ramp_inl, _ = results[corner]["ramp"]
        print(f"{corner}: ramp DNL {np.max(np.abs(ramp_dnl)):.3f} LSB, INL {np.max(np.abs(ramp_inl)):.3f} LSB")
    plot(results, arguments.plot)
    command = "make histogram"
    write_markdown(results, files, arguments.markdown, command, arguments.tree, arguments.parameters_note)


if __name__ == "__main__":
    try:
        main()
    except (HistogramError, icarus.ModelError, parameters.ParameterError, OSError) as error:
        print(f"histogram: {error}", file=sys.stderr)
        sys.exit(1)
