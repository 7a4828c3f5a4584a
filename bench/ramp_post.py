"""Ramp testbench figures: bad_codes on the slow ramp and latency_cycles on the steps."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, codes_at, column, latency, ramp_faults, read_fields, read_table, tap_ripple


def read_steps(log_path):
    """Step times and expected codes from the 'step N time = T expected = C' lines of the log."""
    try:
        with open(log_path) as handle:
            found = re.findall(r"^step (\d+) time = (\S+) expected = (\S+)", handle.read(), re.MULTILINE)
    except OSError as error:
        raise MeasureError(f"cannot read {log_path}: {error}") from error
    if not found:
        raise MeasureError(f"{log_path} has no step lines")
    try:
        rows = sorted((int(index), float(when), float(code)) for index, when, code in found)
    except ValueError as error:
        raise MeasureError(f"unparsed step line in {log_path}") from error
    return [when for _, when, _ in rows], [code for _, _, code in rows]


def main(folder):
    wave = read_table(os.path.join(folder, "ramp_wave.txt"))
    steps = read_steps(os.path.join(folder, "run.log"))
    schedule = read_fields(os.path.join(folder, "run.log"), "schedule")
    for name in ("t0", "period", "ramp_first", "ramp_last", "vdd"):
        if name not in schedule:
            raise MeasureError(f"schedule line lacks {name}")

    time = column(wave, "time")
    bits = [column(wave, f"v(dout{bit})") for bit in range(4)]
    period = schedule["period"]
    t0 = schedule["t0"]

    def read_after(edges):
        return codes_at(time, bits, [t0 + (edge + 0.5) * period for edge in edges], schedule["vdd"])

    # slow ramp, the code of edge k is read after edge k + 1
    first, last = int(schedule["ramp_first"]), int(schedule["ramp_last"])
    ramp = read_after(range(first + 1, last + 2))
    faults = ramp_faults(ramp)
    print("ramp codes:", " ".join("x" if code is None else str(code) for code in ramp))
    print(f"ramp faults: missing {faults['missing']}, out of order {faults['out_of_order']}, "
          f"unknown {faults['unknown']}")
    print(f"bad_codes = {sum(faults.values())}")

    # steps, each 1 ns after a rising edge and held until the next step; the steps between mid-code 4
    # and 11 give the latency, the steps to 5 mV past the outer transitions the full-window latency
    step_times, expected = steps
    worst = {"mid": 0, "outer": 0}
    for index, (when, code) in enumerate(zip(step_times, expected)):
        if code < 0:
            continue
        edge = int(round((when - 1e-9 - t0) / period))
        following = step_times[index + 1] if index + 1 < len(step_times) else time[-1] + 1e-9
        hold = int(round((following - 1e-9 - t0) / period)) - edge
        read = read_after(range(edge + 2, edge + hold + 1))
        cycles = latency(read, int(code))
        shown = " ".join("x" if value is None else str(value) for value in read)
        if cycles is None:
            print(f"step to code {int(code)} at {when * 1e9:.1f} ns: never held ({shown})")
            cycles = hold
        else:
            cycles += 1
            print(f"step to code {int(code)} at {when * 1e9:.1f} ns: {cycles} cycles ({shown})")
        kind = "outer" if int(code) in (0, 15) else "mid"
        worst[kind] = max(worst[kind], cycles)
    print(f"latency_cycles = {worst['mid']}")
    print(f"full_step_latency_cycles = {worst['outer']}")

    # taps at the sampling edges while vin is held: the end of the settling run-in and each step's hold
    edges = [list(range(5, first))] if first > 6 else []
    for index, when in enumerate(step_times):
        edge = int(round((when - 1e-9 - t0) / period))
        following = step_times[index + 1] if index + 1 < len(step_times) else time[-1] + 1e-9
        hold = int(round((following - 1e-9 - t0) / period)) - edge
        edges.append(list(range(edge + 2, edge + hold + 1)))
    groups = [[t0 + k * period for k in group] for group in edges]
    taps = {name: column(wave, f"v(xdut.xcore.{name})") for name in ("t1", "t8", "t15")}
    print(f"tap_ripple_mv = {tap_ripple(time, taps, groups) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"ramp_post: {error}", file=sys.stderr)
        sys.exit(1)
