"""Trim testbench: the production trim on the transistor-level macro in one ngspice session.

Trims at 1.8 V and 27 C at the corner's process and mismatch sample, then holds the code at
1.62 and 1.98 V by -40 and 125 C and prints the worst error of the 7-to-8 transition.
"""

import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import trim  # noqa: E402
from ngspice_converter import NgspiceConverter, SimulationError  # noqa: E402

LSB = 20e-3
STEP = 5.0e-3
RESOLUTION = 0.5e-3
SETTLE_CYCLES = 2
# the holds only report an error against a 10 mV limit, so they search a wider range more coarsely
HOLD_SPAN = 8.0e-3
HOLD_RESOLUTION = 1.0e-3
TRIM_SPAN = 16.0e-3
TRIM_SETTING = (1.8, 27.0)
HOLD_SETTINGS = [(1.62, -40.0), (1.62, 125.0), (1.98, -40.0), (1.98, 125.0)]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this under signoff")
    return value


def main():
    folder = environment("SIGNOFF_DIR")
    vref = float(environment("SIGNOFF_VREF"))
    converter = NgspiceConverter(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                                 vdd=TRIM_SETTING[0], temp=TRIM_SETTING[1], vin=vref)
    try:
        kept, untrimmed, found = trim.trim(converter, vref, STEP, span=TRIM_SPAN, settle_cycles=SETTLE_CYCLES,
                                           resolution=RESOLUTION)
        for code in sorted(found):
            print(f"trim {code}: transition {found[code] * 1e3:.2f} mV")
        print(f"kept code = {kept}")
        errors = trim.hold_errors(converter, vref, found[kept], HOLD_SETTINGS, span=HOLD_SPAN,
                                   resolution=HOLD_RESOLUTION)
        for (vdd, temp), error in errors.items():
            print(f"at {vdd} V, {temp:g} C: error {error * 1e3:.2f} mV")
        worst = max(abs(error) for error in errors.values())
        print(f"trimmed_error_at_trim_mv = {(found[kept] - vref) * 1e3:.3f}")
        print(f"untrimmed_error_lsb = {(untrimmed - vref) / LSB:.4f}")
        print(f"centre_error_lsb = {worst / LSB:.4f}")
        print(f"session_cycles = {converter.cycles}")
        print(f"session_operating_point_retries = {converter.operating_point_retries}")
    finally:
        converter.close()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"session_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, OSError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        sys.exit(1)
