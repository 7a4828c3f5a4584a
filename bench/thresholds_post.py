"""Threshold testbench figures from the trip points and taps that the deck printed."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, dnl, read_fields  # noqa: E402

LSB = 20e-3


DIRECTIONS = ("below", "above")


def read_log(log_path):
    try:
        with open(log_path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {log_path}: {error}") from error


def read_trips(text):
    """Trip points and taps of the 15 comparators, found from below and from above."""
    found = {direction: ({}, {}) for direction in DIRECTIONS}
    pattern = r"^trip (\d+) = (\S+) tap = (\S+) from (below|above)"
    for number, trip, tap, direction in re.findall(pattern, text, re.MULTILINE):
        trips, taps = found[direction]
        try:
            trips[int(number)] = float(trip)
            taps[int(number)] = float(tap)
        except ValueError as error:
            raise MeasureError(f"unparsed trip line for comparator {number}") from error
    result = {}
    for direction, (trips, taps) in found.items():
        missing = [number for number in range(1, 16) if number not in trips]
        if missing:
            raise MeasureError(f"no trip point from {direction} for comparators {missing}")
        result[direction] = (np.array([trips[n] for n in range(1, 16)]),
                             np.array([taps[n] for n in range(1, 16)]))
    return result


def read_centres(text):
    """Centre of each comparator's search, its tap before the first probe."""
    centres = {}
    for number, value in re.findall(r"^centre (\d+) = (\S+)", text, re.MULTILINE):
        try:
            centres[int(number)] = float(value)
        except ValueError as error:
            raise MeasureError(f"unparsed search centre for comparator {number}") from error
    missing = [number for number in range(1, 16) if number not in centres]
    if missing:
        raise MeasureError(f"no search centre for comparators {missing}")
    return np.array([centres[n] for n in range(1, 16)])


def edge_hits(trips, centres, span, probes):
    """Comparators whose search ended in the last interval at an edge of its range.

    After the probes the trip is the middle of an interval 2 span / 2^probes wide, so a search
    that never turned lands half an interval from the edge.
    """
    limit = span - span / 2 ** probes - 1e-9
    return [n + 1 for n in range(15) if abs(trips[n] - centres[n]) >= limit]


def main(folder):
    log = os.path.join(folder, "run.log")
    text = read_log(log)
    searches = read_trips(text)
    centres = read_centres(text)
    search = read_fields(log, "search")
    ideal = search["vref"] + LSB * (np.arange(15) - 7)
    offsets, dnls, missing, window = [], [], [], []
    for direction in DIRECTIONS:
        trips, taps = searches[direction]
        hits = edge_hits(trips, centres, search["span"], int(search["probes"]))
        if hits:
            raise MeasureError(f"comparators {hits} trip outside the search range from {direction}")
        values, count = dnl(trips)
        offsets.append(trips[7] - taps[7])
        dnls.append(np.max(np.abs(values)))
        missing.append(count)
        window.append(np.max(np.abs(trips - ideal)))
        for number in range(15):
            print(f"comparator {number + 1} from {direction}: trip {trips[number] * 1e3:.3f} mV, "
                  f"tap {taps[number] * 1e3:.3f} mV")
    below, above = searches["below"][0], searches["above"][0]
    print(f"offset_mv = {max(offsets, key=abs) * 1e3:.4f}")
    print(f"dnl_lsb = {max(dnls):.4f}")
    print(f"missing_codes = {max(missing)}")
    print(f"window_error_lsb = {max(window) / LSB:.4f}")
    print(f"hysteresis_mv = {np.max(np.abs(below - above)) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"thresholds_post: {error}", file=sys.stderr)
        sys.exit(1)
