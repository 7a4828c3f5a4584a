"""model_check: the real-number model built from block runs, against a ramp of the whole converter."""

import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

MODEL = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(MODEL)
sys.path.insert(0, MODEL)
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "tester"))

import icarus  # noqa: E402
import parameters  # noqa: E402
from measure import MeasureError, codes_at, column, read_table  # noqa: E402
from ngspice_session import NgspiceSession  # noqa: E402
from transitions import TransitionError, largest_difference, steps_down, transitions  # noqa: E402

COMPARATORS = 15
LSB = 20e-3
PERIOD = 40e-9
SOURCE_RESISTANCE = 20.0

# every run starts from 10 us of transient operating point, in which the bias filter (1.4 us) and
# the comparator servos settle with the clock stopped
OPERATING_POINT = "optran 0 0 0 50n 10u 0"
# the same step limit in the threshold run and the ramp, because the limit moves trips by up to
# about a millivolt
STEP_LIMIT = "5n"
CLOCK_START = 100e-9
APPLY_DELAY = 12e-9
READ_DELAY = 11e-9

# each comparator's own input comes from 20 mV below its tap and rises in steps across it, as VIN
# does in the ramp
STAIR_PARK = 20e-3
STAIR_BELOW = 5e-3
STAIR_ABOVE = 3.5e-3
STAIR_STEP = 0.5e-3

VIN_LEVELS = [0.74, 0.82, 0.90, 0.98, 1.06]
VIN_HOLD = 0.8e-6
TRIM_HOLD = 0.4e-6
# code 0 comes after a move of the whole ladder by about 80 mV, and T(8) undershoots
FIRST_TRIM_HOLD = 1.5e-6
AVERAGE_TIME = 0.15e-6

WINDOW_STEP = 1.25e-3
WINDOW_SAMPLES = 5
RUN_IN_SAMPLES = 3
RUN_IN_BELOW = 20e-3
MODEL_STEP = 0.02e-3

TAPS = " ".join(f"t{k}" for k in range(1, COMPARATORS + 1))
STRING = " ".join(f"s{k}" for k in range(33))
QS = " ".join(f"q{k}" for k in range(1, COMPARATORS + 1))


class CheckError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CheckError(f"{name} is not set; run this under signoff")
    return value


def nominal_tap(k, vref):
    return vref + (k - 8) * LSB


def trim_levels(code, vdd):
    return [vdd if code >> bit & 1 else 0.0 for bit in range(5)]


# the 15 comparators on their own inputs

THRESHOLDS_DECK = """* model check: comparators on their own inputs with the encoder, TRIM = 16
.include {header}
.include {netlist}
.include {root}/netlist/sw_reference.spice
.include {root}/netlist/sw_encoder_cosim.spice
.model sw_encoder_logic d_cosim simulation="{root}/build/cosim/sw_encoder_cosim.so"
.param period={period} t0={start}
vdd vdd 0 {{vdd}}
vref_source vref_source 0 {{vref}}
rvref vref_source vref 10k
vclock clock_source 0 pulse(0 {{vdd}} {{t0 - 0.1n}} 0.2n 0.2n {{0.5*period - 0.2n}} {{period}})
rclock clock_source clk 100
vreset rst_n 0 pwl(0 0 {{t0 - 40n}} 0 {{t0 - 39.8n}} {{vdd}})
xreference vref 0 0 0 0 vdd t1 t8 t15 {string} t8 vdd 0 sw_reference
xladder 0 {taps} {string} sw_ladder
xclock clk 0 0 vdd vdd clkd sky130_fd_sc_hd__clkbuf_8
* clock and tap wires as in the core
cclkd clkd 0 40f
{comparators}
xencoder vdd 0 clk rst_n {qs} dout0 dout1 dout2 dout3 sw_encoder
cdout0 dout0 0 20f
cdout1 dout1 0 20f
cdout2 dout2 0 20f
cdout3 dout3 0 20f
.end
"""

COMPARATOR_LINES = """vin{k} source{k} 0 dc {park:.6f}
rin{k} source{k} in{k} {resistance}
xc{k} vdd 0 in{k} t{k} clkd q{k} x{k} x{k} sw_comparator
ctap{k} t{k} 0 6f
cq{k} q{k} 0 4f"""


class Session(NgspiceSession):
    """One interactive ngspice session, stepped with stop and resume."""

    failures = (r"^\s*error", "singular", "timestep too small", "aborted")
    flags = re.IGNORECASE | re.MULTILINE
    error = CheckError

    def __init__(self, folder, deck, log_name):
        super().__init__(folder, deck, log_name)
        self.running = False

    def run_to(self, when, stop_time, step_limit):
        lines = ["delete all", f"stop when time > {when:.12e}"]
        if self.running:
            lines.append("resume")
        else:
            lines.append(f"tran 0.05n {stop_time:.9e} 0 {step_limit}")
        self.command(*lines)
        self.running = True


def edge_time(index):
    return CLOCK_START + index * PERIOD


def crossings(time_values, signal, half, rising_only=False):
    """Times at which signal crosses half, interpolated between time points."""
    above = signal > half
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising_only:
        index = index[above[index + 1]]
    fraction = (half - signal[index]) / (signal[index + 1] - signal[index])
    return time_values[index] + fraction * (time_values[index + 1] - time_values[index])


def crossing_delays(time_values, clock, signal, half):
    """Delay of every crossing of signal through half after the last rising clock edge before it."""
    rises = crossings(time_values, clock, half, rising_only=True)
    delays = []
    for when in crossings(time_values, signal, half):
        before = rises[rises <= when]
        if len(before):
            delays.append(float(when - before[-1]))
    return delays


def stair_thresholds(folder, header, netlist, vdd, vref):
    """Trip points at the pins, taps, pin currents and delays of the 15 comparators.

    Each comparator's own input rises in steps across its tap, one sample a clock, and its trip
    is the middle between the last level that it finds below and the first that it finds above.
    At ss a comparator's trip depends on its recent decisions, so the steps give each the history
    that VIN gives it on the ramp: a long run of low decisions before the first high one.
    """
    comparators = "\n".join(COMPARATOR_LINES.format(k=k, park=nominal_tap(k, vref) - STAIR_PARK,
                                                    resistance=SOURCE_RESISTANCE)
                            for k in range(1, COMPARATORS + 1))
    deck = os.path.join(folder, "thresholds.sp")
    with open(deck, "w") as handle:
        handle.write(THRESHOLDS_DECK.format(header=header, netlist=netlist, root=ROOT, period=PERIOD,
                                            start=CLOCK_START, taps=TAPS, string=STRING, qs=QS,
                                            comparators=comparators))
    steps = int(round((STAIR_BELOW + STAIR_ABOVE) / STAIR_STEP)) + 1
    first_edge = 2
    stop_time = edge_time(first_edge + steps + 1)
    session = Session(folder, deck, "thresholds.log")
    try:
        saved = ["v(clk)", "v(dout0)", "v(dout1)", "v(dout2)", "v(dout3)"]
        saved += [f"v(q{k})" for k in range(1, COMPARATORS + 1)]
        saved += [f"v(t{k})" for k in range(1, COMPARATORS + 1)]
        saved += [f"i(vin{k})" for k in range(1, COMPARATORS + 1)]
        session.command("set xtrtol=7", OPERATING_POINT, "save " + " ".join(saved))

        # the steps start below each comparator's own tap, read two clocks after the clock starts
        session.run_to(edge_time(first_edge) + APPLY_DELAY, stop_time, STEP_LIMIT)
        centres = session.last_values(*[f"v(t{k})" for k in range(1, COMPARATORS + 1)])
        levels = [[centre - STAIR_BELOW + index * STAIR_STEP for index in range(steps)] for centre in centres]
        decisions = [[] for _ in range(COMPARATORS)]
        for index in range(steps):
            edge = first_edge + index
            if index:
                session.run_to(edge_time(edge) + APPLY_DELAY, stop_time, STEP_LIMIT)
            session.command(*[f"alter vin{k} dc = {levels[k - 1][index]:.7f}" for k in range(1, COMPARATORS + 1)])
            session.run_to(edge_time(edge + 1) + READ_DELAY, stop_time, STEP_LIMIT)
            for k, level in enumerate(session.last_values(*[f"v(q{k})" for k in range(1, COMPARATORS + 1)])):
                if 0.1 * vdd < level < 0.9 * vdd:
                    raise CheckError(f"comparator {k + 1} undecided at {levels[k][index]:.5f} V")
                decisions[k].append(1 if level > 0.5 * vdd else 0)
        session.run_to(stop_time, stop_time, STEP_LIMIT)
        session.command("set wr_singlescale", "set wr_vecnames", "wrdata thresholds_wave.txt " + " ".join(saved))
    finally:
        session.close()
    search_start = edge_time(first_edge)

    trips = []
    for k in range(COMPARATORS):
        first = next((index for index, decision in enumerate(decisions[k]) if decision), None)
        if first is None or first == 0:
            raise CheckError(f"comparator {k + 1} does not trip within its steps around {centres[k]:.5f} V")
        trips.append(0.5 * (levels[k][first - 1] + levels[k][first]))

    wave = read_table(os.path.join(folder, "thresholds_wave.txt"))
    time_values = column(wave, "time")
    if time_values[-1] < stop_time - PERIOD:
        raise CheckError("the threshold run ended early")
    probes = time_values >= search_start
    taps, currents = [], []
    for k in range(1, COMPARATORS + 1):
        tap = column(wave, f"v(t{k})")
        taps.append(float(np.trapezoid(tap[probes], time_values[probes]) / np.ptp(time_values[probes])))
        current = column(wave, f"i(vin{k})")
        # the current into the comparator's pin, which flows out of its source
        currents.append(-float(np.trapezoid(current[probes], time_values[probes]) / np.ptp(time_values[probes])))
    clock = column(wave, "v(clk)")
    decision = [delay for k in range(1, COMPARATORS + 1)
                for delay in crossing_delays(time_values, clock, column(wave, f"v(q{k})"), 0.5 * vdd)]
    output = [delay for bit in range(4)
              for delay in crossing_delays(time_values, clock, column(wave, f"v(dout{bit})"), 0.5 * vdd)]
    if not decision or not output:
        raise CheckError("no comparator or encoder output moved in the threshold run")
    pins = [trip - SOURCE_RESISTANCE * current for trip, current in zip(trips, currents)]
    return {"trips": trips, "pins": pins, "taps": taps, "currents": currents,
            "decision_delay": max(decision), "output_delay": max(output)}


# the core with the clock stopped

CORE_DECK = """* model check: the core with the clock stopped, VIN table and T(8) at every trim code
.include {header}
.include {netlist}
.include {root}/netlist/sw_core.spice
.include {root}/netlist/sw_reference.spice
.include {root}/netlist/sw_array.spice
vdd vdd 0 {{vdd}}
vref_source vref_source 0 {{vref}}
rvref vref_source vref 10k
vinput vsource 0 dc {first_level}
rsource vsource vin {resistance}
csource vin 0 2p
* clock held low, so the comparators' tap currents are static and the servos run
vclock clock_source 0 dc 0
rclock clock_source clk 100
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc {{vdd}}
xcore vin vref clk trim0 trim1 trim2 trim3 trim4 {qs} vdd 0 sw_core
.control
* gear, because trapezoidal integration rings on the 20 ohm source after each VIN step
option method=gear
{operating_point}
save {saved}
{schedule}
set wr_singlescale
set wr_vecnames
wrdata core_wave.txt {saved}
.endc
.end
"""


def core_schedule(vdd):
    """Control lines of the core run, and the ends of its VIN and trim-code holds."""
    lines = [f"stop when time > {VIN_HOLD:.9e}", f"tran 1n {core_stop_time():.9e} 0 50n"]
    ends = {"levels": [VIN_HOLD], "codes": {}}
    when = VIN_HOLD
    for level in VIN_LEVELS[1:]:
        when += VIN_HOLD
        lines += [f"alter vinput dc = {level}", "delete all", f"stop when time > {when:.9e}", "resume"]
        ends["levels"].append(when)
    for code in range(parameters.TRIM_CODES):
        when += FIRST_TRIM_HOLD if code == 0 else TRIM_HOLD
        lines += [f"alter vtrim{bit} dc = {value}" for bit, value in enumerate(trim_levels(code, vdd))]
        lines += ["delete all", f"stop when time > {when:.9e}", "resume"]
        ends["codes"][code] = when
    return lines, ends


def core_stop_time():
    return len(VIN_LEVELS) * VIN_HOLD + FIRST_TRIM_HOLD + (parameters.TRIM_CODES - 1) * TRIM_HOLD + 10e-9


def sweep_core(folder, header, netlist, vdd):
    """Taps and VIN current at each VIN level, and T(8) and VIN current at each trim code."""
    taps = [f"v(xcore.t{k})" for k in range(1, COMPARATORS + 1)]
    saved = ["i(vinput)", "v(vin)"] + taps
    schedule, ends = core_schedule(vdd)
    deck = os.path.join(folder, "core.sp")
    with open(deck, "w") as handle:
        handle.write(CORE_DECK.format(header=header, netlist=netlist, root=ROOT, first_level=VIN_LEVELS[0],
                                      resistance=SOURCE_RESISTANCE, qs=QS, operating_point=OPERATING_POINT,
                                      saved=" ".join(saved), schedule="\n".join(schedule)))
    run_batch(folder, "core")
    wave = read_table(os.path.join(folder, "core_wave.txt"))
    time_values = column(wave, "time")
    if time_values[-1] < core_stop_time() - 20e-9:
        raise CheckError("the core run ended early")

    def average(name, end):
        window = (time_values >= end - AVERAGE_TIME) & (time_values <= end)
        values = column(wave, name)
        return float(np.trapezoid(values[window], time_values[window]) / np.ptp(time_values[window]))

    # the current into the VIN pin flows out of the source
    levels = {"current": [], "taps": []}
    for end in ends["levels"]:
        levels["current"].append(-average("i(vinput)", end))
        levels["taps"].append([average(tap, end) for tap in taps])
    codes = {"centre": [], "current": []}
    for code in range(parameters.TRIM_CODES):
        codes["centre"].append(average("v(xcore.t8)", ends["codes"][code]))
        codes["current"].append(-average("i(vinput)", ends["codes"][code]))
    return levels, codes


def run_batch(folder, name):
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise CheckError(f"ngspice exited with {result.returncode} on {name}.sp")
    for pattern in Session.failures:
        if re.search(pattern, text, Session.flags):
            raise CheckError(f"ngspice reported '{pattern}' in {name}.log")


# the whole converter on a ramp

RAMP_DECK = """* model check: the whole converter on a rising ramp at TRIM = 16, encoder in d_cosim
.include {header}
.include {netlist}
.include {root}/netlist/speedwindow.spice
.include {root}/netlist/sw_core.spice
.include {root}/netlist/sw_reference.spice
.include {root}/netlist/sw_array.spice
.include {root}/netlist/sw_encoder_cosim.spice
.model sw_encoder_logic d_cosim simulation="{root}/build/cosim/sw_encoder_cosim.so"
.param period={period} t0={start}
vdd vdd 0 {{vdd}}
vref_source vref_source 0 {{vref}}
rvref vref_source vref 10k
vramp vsource 0 pwl({ramp})
rsource vsource vin {resistance}
csource vin 0 2p
vclock clock_source 0 pulse(0 {{vdd}} {{t0 - 0.1n}} 0.2n 0.2n {{0.5*period - 0.2n}} {{period}})
rclock clock_source clk 100
vreset rst_n 0 pwl(0 0 {{t0 - 40n}} 0 {{t0 - 39.8n}} {{vdd}})
vtrim4 trim4 0 {{vdd}}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xdut vin vref clk rst_n trim0 trim1 trim2 trim3 trim4 dout0 dout1 dout2 dout3 vdd 0 speedwindow
cdout0 dout0 0 20f
cdout1 dout1 0 20f
cdout2 dout2 0 20f
cdout3 dout3 0 20f
.control
* the encoder's d_cosim instance would cut trtol to 1 and double the time points of the array
set xtrtol=7
{operating_point}
save {saved}
tran 0.05n {stop:.9e} 0 {step_limit}
set wr_singlescale
set wr_vecnames
wrdata ramp_wave.txt {saved}
.endc
.end
"""


def guided_levels(model_transitions):
    """Rising levels: a run-in below the window, then 1 mV steps across each model transition."""
    levels = [model_transitions[0] - RUN_IN_BELOW] * RUN_IN_SAMPLES
    for centre in model_transitions:
        for index in range(WINDOW_SAMPLES):
            level = round(centre + (index - 0.5 * (WINDOW_SAMPLES - 1)) * WINDOW_STEP, 6)
            if level > levels[-1]:
                levels.append(level)
    return levels


def ramp_converter(folder, header, netlist, vdd, levels):
    """Codes of the whole converter, one sample a clock at each level."""
    points = [f"0 {levels[0]:.6f}"]
    for index in range(1, len(levels)):
        change = edge_time(index - 1) + APPLY_DELAY
        points.append(f"{change:.9e} {levels[index - 1]:.6f} {change + 1e-9:.9e} {levels[index]:.6f}")
    ramp = "\n+ ".join(points)
    saved = ["v(clk)", "v(vsource)", "v(dout0)", "v(dout1)", "v(dout2)", "v(dout3)",
             "v(xdut.xcore.t1)", "v(xdut.xcore.t8)", "v(xdut.xcore.t15)"]
    stop = edge_time(len(levels)) + 25e-9
    with open(os.path.join(folder, "ramp.sp"), "w") as handle:
        handle.write(RAMP_DECK.format(header=header, netlist=netlist, root=ROOT, period=PERIOD, start=CLOCK_START,
                                      ramp=ramp, resistance=SOURCE_RESISTANCE, operating_point=OPERATING_POINT,
                                      saved=" ".join(saved), stop=stop, step_limit=STEP_LIMIT))
    run_batch(folder, "ramp")
    wave = read_table(os.path.join(folder, "ramp_wave.txt"))
    time_values = column(wave, "time")
    if time_values[-1] < stop - 5e-9:
        raise CheckError("the ramp run ended early")
    bits = [column(wave, f"v(dout{bit})") for bit in range(4)]
    # the code of the sample taken at edge n is read after edge n + 1
    return codes_at(time_values, bits, [edge_time(index + 1) + 20e-9 for index in range(len(levels))], vdd)


def build_parameters(found, levels, codes, vref):
    level_index = VIN_LEVELS.index(0.90)
    taps = levels["taps"][level_index]
    shifts = [value - base for row in levels["taps"] for value, base in zip(row, taps)]
    centre = codes["centre"][parameters.TRIM_UNTRIMMED]
    current = codes["current"][parameters.TRIM_UNTRIMMED]
    return {
        "vref": [vref],
        "source_resistance": [SOURCE_RESISTANCE],
        "decision_delay": [found["decision_delay"] * 1e9],
        "output_delay": [found["output_delay"] * 1e9],
        "tap": taps,
        "offset": [pin - tap for pin, tap in zip(found["pins"], found["taps"])],
        "trim_shift": [value - centre for value in codes["centre"]],
        "trim_current": [value - current for value in codes["current"]],
        "vin_level": VIN_LEVELS,
        "vin_current": levels["current"],
        "tap_shift": shifts,
    }


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    vref = float(environment("SIGNOFF_VREF"))
    corner = environment("SIGNOFF_CORNER")

    found = stair_thresholds(folder, header, netlist, vdd, vref)
    stages = {"thresholds": cpu_seconds()}
    for k in range(COMPARATORS):
        print(f"comparator {k + 1}: trip {found['pins'][k] * 1e3:.2f} mV at the pin, "
              f"tap {found['taps'][k] * 1e3:.2f} mV, input current {found['currents'][k] * 1e6:.2f} uA")
    levels, codes = sweep_core(folder, header, netlist, vdd)
    stages["core"] = cpu_seconds() - stages["thresholds"]
    for level, current in zip(VIN_LEVELS, levels["current"]):
        print(f"VIN {level:.2f} V: input current {current * 1e6:.2f} uA")

    values = build_parameters(found, levels, codes, vref)
    steps = np.diff(values["trim_shift"]) * 1e3
    print(f"trim steps from {steps.min():.3f} to {steps.max():.3f} mV")
    print(f"decision delay {values['decision_delay'][0]:.3f} ns, output delay {values['output_delay'][0]:.3f} ns")
    path = os.path.join(folder, "sw_model.par")
    parameters.write(path, values, [
        f"sw_model parameters at corner {corner} ({os.environ.get('SIGNOFF_PROCESS', corner)}, {vdd} V, "
        f"{os.environ.get('SIGNOFF_TEMP', '?')} C), written by model/model_check.py",
        f"from transistor runs of the blocks on {time.strftime('%Y-%m-%d')}; volts, amperes, ohms and nanoseconds"])

    # the model on a fine ramp
    vvp = icarus.compile_bench("sw_model_record", folder)
    low = values["tap"][0] - 30e-3
    high = values["tap"][-1] + 30e-3
    fine = list(np.arange(low, high, MODEL_STEP))
    model_codes = icarus.record(vvp, path, fine, folder, "model_ramp", vref=vref)
    model = [estimate for estimate, _, _ in transitions(fine, model_codes)]

    # the whole converter on levels around the model's transitions
    ramp_levels = guided_levels(model)
    before = cpu_seconds()
    ramp_codes = ramp_converter(folder, header, netlist, vdd, ramp_levels)
    stages["ramp"] = cpu_seconds() - before
    print("ramp codes:", " ".join("x" if code is None else str(code) for code in ramp_codes))
    # at ss the codes toggle between neighbours above a transition, which the first crossing ignores
    print(f"the ramp's codes step down {steps_down([code for code in ramp_codes if code is not None])} times")
    measured = transitions(ramp_levels, ramp_codes)

    outside = 0
    for k, (estimate, below, above) in enumerate(measured, start=1):
        width = above - below
        note = "" if width <= 1.5 * WINDOW_STEP else ", outside the model's window"
        outside += bool(note)
        print(f"transition {k}: model {model[k - 1] * 1e3:.2f} mV, transistors {estimate * 1e3:.2f} mV "
              f"+- {0.5 * width * 1e3:.2f}, difference {(model[k - 1] - estimate) * 1e3:+.2f} mV{note}")
    worst, error = largest_difference(model, [estimate for estimate, _, _ in measured])
    print(f"largest difference at transition {worst + 1}")
    print(f"transitions_outside_window = {outside}")
    print(f"vin_current_at_vref_ua = {np.interp(vref, VIN_LEVELS, levels['current']) * 1e6:.3f}")
    print(f"transition_resolution_mv = {WINDOW_STEP * 1e3:.2f}")
    print(f"transition_error_mv = {error * 1e3:.3f}")
    print(f"ramp of {len(ramp_levels)} samples; CPU seconds: thresholds {stages['thresholds']:.1f}, "
          f"core {stages['core']:.1f}, ramp {stages['ramp']:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (CheckError, MeasureError, TransitionError, parameters.ParameterError, icarus.ModelError, OSError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        sys.exit(1)
