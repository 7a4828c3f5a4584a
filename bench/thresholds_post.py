"""Threshold testbench figures from the trip points and taps that the deck printed."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, dnl, read_fields  # noqa: E402

LSB = 20e-3


def read_trips(log_path):
    try:
        with open(log_path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {log_path}: {error}") from error
    trips, taps = {}, {}
    for number, trip, tap in re.findall(r"^trip (\d+) = (\S+) tap = (\S+)", text, re.MULTILINE):
        try:
            trips[int(number)] = float(trip)
            taps[int(number)] = float(tap)
        except ValueError as error:
            raise MeasureError(f"unparsed trip line for comparator {number}") from error
    missing = [number for number in range(1, 16) if number not in trips]
    if missing:
        raise MeasureError(f"no trip point for comparators {missing}")
    return np.array([trips[n] for n in range(1, 16)]), np.array([taps[n] for n in range(1, 16)])


def edge_hits(trips, vref, span, margin=0.1e-3):
    """Comparators whose search ended at an edge of its range, so the trip lies outside it."""
    centres = vref + LSB * (np.arange(15) - 7)
    return [n + 1 for n in range(15) if abs(trips[n] - centres[n]) > span - margin]


def main(folder):
    log = os.path.join(folder, "run.log")
    trips, taps = read_trips(log)
    search = read_fields(log, "search")
    hits = edge_hits(trips, search["vref"], search["span"])
    if hits:
        raise MeasureError(f"comparators {hits} trip outside the search range")
    values, missing = dnl(trips)
    for number in range(15):
        print(f"comparator {number + 1}: trip {trips[number] * 1e3:.3f} mV, tap {taps[number] * 1e3:.3f} mV")
    print(f"offset_mv = {(trips[7] - taps[7]) * 1e3:.4f}")
    print(f"dnl_lsb = {np.max(np.abs(values)):.4f}")
    print(f"missing_codes = {missing}")
    ideal = search["vref"] + LSB * (np.arange(15) - 7)
    print(f"window_error_lsb = {np.max(np.abs(trips - ideal)) / LSB:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"thresholds_post: {error}", file=sys.stderr)
        sys.exit(1)
