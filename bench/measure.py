"""Measurements on speedwindow transient results: codes, ramp faults, latency, DNL."""

import re

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} has no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    return {name: data[:, index] for index, name in enumerate(header)}


def read_fields(path, tag):
    """Name = value pairs of the line in a log that starts with tag."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.startswith(tag)]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} has no line starting with '{tag}'")
    pairs = re.findall(r"(\w+)\s*=\s*(\S+)", lines[-1])
    try:
        return {name: float(value) for name, value in pairs}
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed '{tag}' line: {lines[-1].strip()}") from error


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name} (have {', '.join(table)})")


def codes_at(time, bits, times, vdd):
    """Output codes read at the given times; None where a bit is within 10% of neither rail."""
    levels = np.array([np.interp(times, time, bit) for bit in bits])
    high = levels > 0.9 * vdd
    low = levels < 0.1 * vdd
    codes = []
    for index in range(len(times)):
        if not np.all(high[:, index] | low[:, index]):
            codes.append(None)
        else:
            codes.append(int(sum(1 << weight for weight in range(len(bits)) if high[weight, index])))
    return codes


def ramp_faults(codes, bits=4):
    """Missing codes, steps down and unknown samples of a rising ramp."""
    known = [code for code in codes if code is not None]
    unknown = len(codes) - len(known)
    out_of_order = sum(1 for before, after in zip(known, known[1:]) if after < before)
    missing = sum(1 for code in range(1 << bits) if code not in known)
    return {"missing": missing, "out_of_order": out_of_order, "unknown": unknown}


def reversals(levels, codes):
    """Reads that move against the input: a lower code after a rise, a higher one after a fall.

    levels[i] is the input at the sampling edge of codes[i]; a pair with an unknown code or an
    unchanged input is not counted.
    """
    if len(levels) != len(codes):
        raise MeasureError(f"{len(levels)} input levels against {len(codes)} codes")
    count = 0
    for index in range(1, len(codes)):
        before, after = codes[index - 1], codes[index]
        if before is None or after is None:
            continue
        rise = levels[index] - levels[index - 1]
        if (rise > 0 and after < before) or (rise < 0 and after > before):
            count += 1
    return count


def latency(codes, expected):
    """Index of the first read from which the expected code holds to the end, else None.

    codes[0] is read after the second edge that follows a step, so a converter with one
    clock of latency gives 0.
    """
    for index in range(len(codes)):
        if all(code == expected for code in codes[index:]):
            return index
    return None


def tap_ripple(time, taps, groups):
    """Largest distance of any tap from its own mean over a group of sampling instants.

    taps maps a name to its waveform; each group lists instants at which the input was held.
    """
    if not groups or not all(len(group) >= 2 for group in groups):
        raise MeasureError("tap ripple needs groups of at least two instants")
    worst = 0.0
    for wave in taps.values():
        for group in groups:
            levels = np.interp(group, time, wave)
            worst = max(worst, float(np.max(np.abs(levels - np.mean(levels)))))
    return worst


def dnl(transitions):
    """DNL of the inner codes and their count with no width, from ordered transitions in volts."""
    levels = np.asarray(transitions, dtype=float)
    if levels.size < 3:
        raise MeasureError("DNL needs at least three transitions")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("a transition is missing")
    average = (levels[-1] - levels[0]) / (levels.size - 1)
    if average <= 0:
        raise MeasureError("transitions are not rising")
    widths = np.diff(levels)
    values = widths / average - 1.0
    missing = int(np.sum(widths <= 0))
    return values, missing
