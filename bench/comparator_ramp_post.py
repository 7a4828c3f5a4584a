"""Comparator ramp figures: decisions that go back against a slow ramp across the tap."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, codes_at, column, read_fields, read_table, reversals  # noqa: E402

# the decision of an edge is read before the next edge, well after the output stage has taken it
READ_DELAY = 0.75


def trips(levels, decisions, tap):
    """Inputs less the tap where the decisions first turn, on the way up and on the way down."""
    peak = int(np.argmax(levels))
    up = [level for level, decision in zip(levels[:peak + 1], decisions[:peak + 1]) if decision == 1]
    down = [level for level, decision in zip(levels[peak:], decisions[peak:]) if decision == 0]
    if not up or not down or decisions[0] != 0 or decisions[peak] != 1 or decisions[-1] != 0:
        raise MeasureError("the comparator did not turn both ways on the ramp")
    return (up[0] - tap) * 1e3, (down[0] - tap) * 1e3


def main(folder):
    wave = read_table(os.path.join(folder, "comparator_ramp_wave.txt"))
    schedule = read_fields(os.path.join(folder, "run.log"), "schedule")
    for name in ("t0", "period", "ramp_start", "ramp_edges", "vdd"):
        if name not in schedule:
            raise MeasureError(f"schedule line lacks {name}")

    time = column(wave, "time")
    period = schedule["period"]
    first = int(round((schedule["ramp_start"] - schedule["t0"]) / period))
    edges = [schedule["t0"] + (first + k) * period for k in range(int(2 * schedule["ramp_edges"]) + 2)]
    if edges[-1] + READ_DELAY * period > time[-1]:
        raise MeasureError("the run ended before the last decision")

    levels = np.interp(edges, time, column(wave, "v(vsource)"))
    tap = float(np.mean(np.interp(edges, time, column(wave, "v(vt)"))))
    decisions = codes_at(time, [column(wave, "v(q)")], [edge + READ_DELAY * period for edge in edges],
                         schedule["vdd"])
    print("decisions:", "".join("x" if decision is None else str(decision) for decision in decisions))
    up, down = trips(levels, decisions, tap)
    print(f"trip_up_mv = {up:.3f}")
    print(f"trip_down_mv = {down:.3f}")
    unknown = sum(1 for decision in decisions if decision is None)
    print(f"unknown decisions: {unknown}")
    print(f"decisions_back = {reversals(list(levels), decisions) + unknown}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"comparator_ramp_post: {error}", file=sys.stderr)
        sys.exit(1)
