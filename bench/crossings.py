"""Tables of the corner-crossing runs of make crossings, written to doc/crossings.md."""

import datetime
import hashlib
import re
import sys
import tomllib
from pathlib import Path

CONFIGS = ("bench/crossings.toml", "bench/crossings_ladder.toml")

BLOCKS = (
    ("Comparator servo loop", "servo_loop",
     ("pm_deg", "lf_loop_gain", "ugf_mhz", "t8_error_mv"),
     "The servo_loop bench opens comparator 8's servo loop between VXO and VX, with CLK held low "
     "and VIN parked on its tap, and prints the loop's phase margin and its low-frequency gain. "
     "A negative low-frequency gain is positive feedback, and the bench then sets the phase margin "
     "to -180 degrees."),
    ("Reference buffer", "buffer_loop",
     ("pm_deg", "dc_loop_gain_db", "ugf_mhz"),
     "The buffer_loop bench opens the reference buffer's loop at its output, loaded by the ladder, "
     "the trim string and the comparator array, with TRIM at 0 unless the crossing says otherwise."),
    ("Bias", "bias_loop",
     ("pm_deg", "iref_ua", "ugf_mhz"),
     "The bias_loop bench opens the V-to-I converter's loop at PB, with the selector at TRIM 16."),
    ("Ladder and trim string", "ladder_taps",
     ("ladder_step_mv", "trim_step_mv", "ladder_spread_pct", "trim_spread_pct"),
     "The ladder_taps bench forces 400 uA through the drawn ladder and 20 uA through the trim string, "
     "extracted with capacitance only, so its spreads hold no wiring resistance. The ladder has no "
     "supply pin and no transistors, and only temperature and the resistor corner bear on it."),
    ("Comparator decision in the array", "thresholds",
     ("offset_mv", "dnl_lsb", "missing_codes", "window_error_lsb", "hysteresis_mv"),
     "The thresholds bench searches the trip point of each of the 15 comparators from below and "
     "from above, at TRIM 16, on their own inputs against the reference's taps. Its rows ask for "
     "20 mismatch samples, which --samples 0 leaves out, so signoff judges none of them here. "
     "The table holds the nominal figures against each row's limit, and offset_mv, whose row is a "
     "sigma over samples, is shown without a verdict."),
)

REASONS = {
    "ss_rc_typical": "the slow, cold transistors at the lowest supply alone, with typical resistors",
    "ff_rc_typical_low_supply": "the fast, hot transistors at the lowest supply, with typical resistors",
    "ff_rc_low_low_supply": "the fast corner of sign-off at the lowest supply instead of the highest",
    "ff_rc_high": "the fast, hot transistors with high resistors and capacitors, the lowest bias "
                  "current and the slowest passive poles",
    "ff_rc_high_low_supply": "as ff_rc_high, at the lowest supply",
    "ss_rc_low": "the slow, cold transistors with low resistors and capacitors, the highest bias "
                 "current through the weakest devices",
}


def load(path, seen=()):
    """The entries of a configuration and of the files that it includes."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    included = table.get("include", [])
    entries = {"corner": list(table.get("corner", [])), "spec": list(table.get("spec", []))}
    for name in [included] if isinstance(included, str) else included:
        if name not in seen:
            more = load(name, seen + (path,))
            entries["corner"] += more["corner"]
            entries["spec"] += more["spec"]
    return entries


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = "reported"
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    return text + (", stretch" if row.get("stretch") else "")


def own_verdict(row, value):
    """Verdict of a nominal figure whose row signoff left out with its mismatch samples."""
    if row.get("statistic") or ("min" not in row and "max" not in row):
        return None
    met = row.get("min", value) <= value <= row.get("max", value)
    return "met" if met else "missed"


def read_run(folder, name):
    bench, corner, *rest = name.split(".")
    trim = rest[0].removeprefix("trim") if rest else None
    run = {"name": name, "bench": bench, "corner": corner, "trim": trim, "figures": {},
           "message": None, "rows": [], "cpu_s": None, "exit": 0, "schematics": None}
    for line in (folder / f"{name}.log").read_text(errors="replace").splitlines():
        found = re.match(r"^row (\w+), ([^:]+): (.*)$", line)
        if found:
            run["rows"].append(found.groups())
            continue
        found = re.match(r"^Not a sign-off\. (?:Schematic of (.*?)|Extracted netlists); runs in", line)
        if found:
            run["schematics"] = found[1] or "none"
            continue
        found = re.match(rf"^{bench} \S+(?: \w+=\S+)*: (.*)$", line)
        if found and not run["figures"] and not run["message"]:
            pairs = found[1].split(", ")
            if all(re.fullmatch(r"\w+=\S+", pair) for pair in pairs):
                run["figures"] = dict(pair.split("=", 1) for pair in pairs)
            else:
                run["message"] = found[1]
    times = folder / f"{name}.time"
    if times.exists():
        for line in times.read_text().splitlines():
            status = re.match(r"Command exited with non-zero status (\d+)", line)
            if status:
                run["exit"] = int(status[1])
            elif re.fullmatch(r"[\d.]+ [\d.]+", line.strip()):
                run["cpu_s"] = sum(float(word) for word in line.split())
    if not run["figures"] and not run["message"]:
        run["message"] = f"the log holds no figures, and signoff sim exited with {run['exit']}"
    run["versions"] = versions(folder, name)
    decks = list((folder / name / "spec").glob("*/*/run.sp"))
    run["started"] = min((deck.stat().st_mtime for deck in decks), default=0)
    return run


def versions(folder, name):
    """A digest of each cell's netlist and of the bench's deck, as the run used them."""
    found = {}
    for cells in (folder / name / "spec").glob("*/*/cells.spice"):
        for cell, body in re.findall(r"^\.subckt (\S+)(.*?)^\.ends", cells.read_text(), re.S | re.M):
            found[cell] = hashlib.md5(body.encode()).hexdigest()
    for deck in (folder / name / "spec").glob("*/*/run.sp"):
        body = re.search(r"^\.include cells\.spice$(.*?)^\.endc", deck.read_text(), re.S | re.M)
        if body:
            found["deck"] = hashlib.md5(body[1].encode()).hexdigest()
    return found


def source(folder):
    """The commit that make crossings ran on, as it recorded it before the first run."""
    record = folder / "commit.txt"
    if not record.exists():
        return "from a tree whose commit was not recorded"
    described = record.read_text().strip()
    if described.endswith("-dirty"):
        return f"on commit {described[:-len('-dirty')]} with uncommitted changes"
    return f"on commit {described}"


def changes(runs):
    """Sentences on each netlist or deck that differed between the runs."""
    notes = []
    cells = sorted({cell for run in runs for cell in run["versions"] if cell != "deck"})
    runs = sorted(runs, key=lambda run: run["started"])
    groups = [(f"netlist of {cell}", [run for run in runs if cell in run["versions"]], cell) for cell in cells]
    groups += [(f"deck of {bench}", [run for run in runs if run["bench"] == bench], "deck")
               for bench in dict.fromkeys(run["bench"] for run in runs)]
    for what, chosen, key in groups:
        seen = {}
        for run in chosen:
            seen.setdefault(run["versions"].get(key), []).append(run["name"])
        if len(seen) > 1:
            parts = [", ".join(names) for names in seen.values()]
            notes.append(f"The {what} changed while the runs went on, and they used {len(seen)} versions "
                         "of it, from the first to the last, in these groups of runs: " + "; ".join(parts) + ".")
    return notes


def verdicts(run, rows):
    """Each row on the run's figures: its name, verdict and whose verdict it is."""
    judged = [(row, status, "signoff") for row, status, _ in run["rows"]]
    if judged or run["message"]:
        return judged
    for row in rows:
        figure = row["figure"].split(".", 1)[1]
        if figure in run["figures"]:
            verdict = own_verdict(row, float(run["figures"][figure]))
            if verdict:
                judged.append((row["name"], verdict, "table"))
    return judged


def crossing_name(run):
    return run["corner"] + (f", TRIM {run['trim']}" if run["trim"] is not None else "")


def number(text):
    try:
        value = float(text)
    except ValueError:
        return text
    return f"{value:.4g}"


def block_table(runs, rows):
    figures = runs[0]["figures_shown"]
    header = []
    for figure in figures:
        limits = [limit_text(row) for row in rows if row["figure"].endswith("." + figure)]
        header.append(f"{figure} ({'; '.join(limits)})" if limits else figure)
    lines = ["| crossing | " + " | ".join(header) + " | result |",
             "|---" * (len(figures) + 2) + "|"]
    for run in runs:
        if run["message"]:
            cells = ["no figure"] * len(figures)
            result = "failed: no figures"
        else:
            cells = [number(run["figures"].get(figure, "none")) for figure in figures]
            missed = [f"{name} {status}" for name, status, _ in run["verdicts"] if not status.startswith("met")]
            result = "; ".join(missed) if missed else ("met" if run["verdicts"] else "no row")
        lines.append(f"| {crossing_name(run)} | " + " | ".join(cells) + f" | {result} |")
    return lines


def main(folder, output):
    folder = Path(folder)
    entries = [load(config) for config in CONFIGS]
    corners = {corner["name"]: corner for entry in entries for corner in entry["corner"]}
    order = list(corners)
    rows = [row for entry in entries for row in entry["spec"]]
    names = sorted(path.stem for path in folder.glob("*.log"))
    runs = [read_run(folder, name) for name in names]
    if not runs:
        raise SystemExit(f"crossings: no run logs in {folder}")
    made = max((folder / f"{name}.log").stat().st_mtime for name in names)
    made = datetime.date.fromtimestamp(made).isoformat()
    cpu = sum(run["cpu_s"] or 0 for run in runs)

    text = ["# Corner crossings", "",
            "This file is generated by bench/crossings.py from the run logs that `make crossings` "
            "leaves in build/crossings. Change the generator or the runs, not this file.", "",
            "The sign-off corners pair slow transistors with the lowest supply, -40 C and high "
            "resistors and capacitors, and fast transistors with the highest supply, 125 C and low "
            "ones. The specification's ranges allow other pairings, in which a block can fail while "
            "the three corners pass. Each block's shortest bench is run once at each of them, "
            "nominal, without mismatch samples. These runs are not part of CI.", "",
            f"The figures come from `make crossings` on {made} {source(folder)}, which ran each "
            "bench with `signoff sim ... --corner CROSSING --samples 0 -j 1`, two runs at a time. "
            f"Its {len(runs)} runs took {cpu:.0f} CPU seconds in all, which leaves out the netlists "
            "and layouts that make builds first.", ""]
    notes = changes(runs)
    if notes:
        text += ["The figures are not of one design. " + " ".join(notes), ""]
    else:
        text += ["Every run used the same netlist of each cell and the same deck of its bench.", ""]
    text += ["## Crossings", "",
             "| crossing | transistors | supply | temperature | resistors and capacitors | why |",
             "|---|---|---|---|---|---|"]
    for name in [name for name in order if any(run["corner"] == name and run["trim"] is None for run in runs)]:
        corner = corners[name]
        passives = corner.get("res", "typical")
        text.append(f"| {name} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C "
                    f"| {passives} | {REASONS.get(name, '')} |")
    trimmed = [name for name in order if any(run["corner"] == name and run["trim"] is not None for run in runs)]
    codes = sorted({int(run["trim"]) for run in runs if run["trim"] is not None})
    if trimmed:
        text += ["", f"The trim crossings put TRIM at {' and '.join(map(str, codes))} at the sign-off "
                 f"corners {', '.join(trimmed)}, in the benches that take TRIM as a parameter. "
                 "The ends of the trim range move T(8) by up to about 80 mV from VREF and set the selector's "
                 "paths, which moves the operating points of the buffer and of every servo."]

    failures = []
    for title, bench, figures, about in BLOCKS:
        chosen = [run for run in runs if run["bench"] == bench]
        if not chosen:
            continue
        bench_rows = [row for row in rows if row["figure"].startswith(bench + ".")]
        for run in chosen:
            run["figures_shown"] = figures
            run["verdicts"] = verdicts(run, bench_rows)
            if run["message"]:
                failures.append(f"{bench} at {crossing_name(run)} gave no figures: {run['message']}")
                continue
            for name, status, who in run["verdicts"]:
                if not status.startswith("met"):
                    figure = next(row["figure"] for row in bench_rows if row["name"] == name).split(".", 1)[1]
                    value = number(run["figures"].get(figure, "none"))
                    limit = next(limit_text(row) for row in bench_rows if row["name"] == name)
                    failures.append(f"{bench} at {crossing_name(run)}: {name} {status}, "
                                    f"{figure} = {value} against {limit}"
                                    + (" (nominal figure against the row's limit)" if who == "table" else ""))
        chosen.sort(key=lambda run: (run["trim"] is not None, order.index(run["corner"]), int(run["trim"] or 0)))
        text += ["", f"## {title}", "", about, ""] + block_table(chosen, bench_rows)

    text += ["", "## Failures", ""]
    if failures:
        text += ["Every run that missed a row or gave no figure:", ""]
        text += [f"- {failure}" for failure in failures]
    else:
        text.append("No run missed a row or failed.")
    text += ["", "## Netlists", "",
             "Each run took a cell from its extracted layout where the configuration named one, and "
             "otherwise from its schematic, as signoff reported at the end of the run.", "",
             "| cells from their schematics | runs |", "|---|---|"]
    kinds = {}
    for run in runs:
        kinds.setdefault(run["schematics"] or "not reported", []).append(run["bench"])
    for cells, benches in kinds.items():
        counted = ", ".join(f"{bench} ({benches.count(bench)})" for bench in dict.fromkeys(benches))
        text.append(f"| {cells} | {counted} |")
    text += ["", "## Not run", "",
             "The thresholds bench holds TRIM at 16 and the bias_loop bench ties its selector to 16, "
             "so neither runs at the trim crossings, and the ladder has no trim input. "
             "No crossing runs mismatch samples."]
    Path(output).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: crossings.py RUN_FOLDER OUTPUT")
    main(*sys.argv[1:])
