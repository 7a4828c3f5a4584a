"""Centre ramp figures: codes that step back against a slow ramp across the 7-to-8 transition."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, codes_at, column, read_fields, read_table, reversals  # noqa: E402


def main(folder):
    wave = read_table(os.path.join(folder, "centre_ramp_wave.txt"))
    schedule = read_fields(os.path.join(folder, "run.log"), "schedule")
    for name in ("t0", "period", "ramp_start", "ramp_edges", "vdd"):
        if name not in schedule:
            raise MeasureError(f"schedule line lacks {name}")

    # the code of edge k is read after edge k + 1, halfway to the next
    time = column(wave, "time")
    period, t0 = schedule["period"], schedule["t0"]
    first = int(round((schedule["ramp_start"] - t0) / period))
    count = int(schedule["ramp_edges"]) + 1
    if t0 + (first + count + 0.5) * period > time[-1]:
        raise MeasureError("the run ended before the ramp's last code")
    edges = [t0 + (first + k) * period for k in range(count)]
    bits = [column(wave, f"v(dout{bit})") for bit in range(4)]
    codes = codes_at(time, bits, [edge + 1.5 * period for edge in edges], schedule["vdd"])
    levels = np.interp(edges, time, column(wave, "v(vsource)"))

    print("centre ramp codes:", " ".join("x" if code is None else str(code) for code in codes))
    if 7 not in codes or 8 not in codes:
        raise MeasureError("the ramp did not cross the 7-to-8 transition")
    unknown = sum(1 for code in codes if code is None)
    print(f"unknown codes: {unknown}")
    print(f"centre_steps_back = {reversals(list(levels), codes) + unknown}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"centre_ramp_post: {error}", file=sys.stderr)
        sys.exit(1)
