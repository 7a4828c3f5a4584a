import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import centre_ramp_post  # noqa: E402
import comparator_ramp_post  # noqa: E402
import measure  # noqa: E402


def test_reversals_of_a_clean_ramp_up_and_down():
    levels = [0, 1, 2, 3, 2, 1, 0]
    assert measure.reversals(levels, [0, 0, 1, 1, 1, 0, 0]) == 0


def test_reversals_count_each_direction():
    levels = [0, 1, 2, 3, 2, 1, 0]
    assert measure.reversals(levels, [0, 1, 0, 1, 1, 0, 0]) == 1
    assert measure.reversals(levels, [0, 0, 1, 1, 0, 1, 0]) == 1
    assert measure.reversals(levels, [7, 8, 7, 8, 7, 8, 7]) == 2


def test_reversals_skip_unknown_codes_and_still_inputs():
    assert measure.reversals([0, 1, 2, 3], [1, None, 0, 1]) == 0
    assert measure.reversals([1, 1, 1], [1, 0, 1]) == 0


def test_reversals_refuse_unequal_lengths():
    with pytest.raises(measure.MeasureError):
        measure.reversals([0, 1, 2], [0, 1])


def write_run(folder, decisions, tap=0.9, step=0.25e-3, span=10e-3, period=40e-9, t0=20e-9, first=5):
    """A run folder as the comparator ramp deck leaves it, with the ramp starting at edge first.

    q after edge first + k holds decisions[k], the decision on the input at that edge.
    """
    edges = int(round(2 * span / step))
    assert len(decisions) == 2 * edges + 2
    ramp_start = t0 + first * period
    rows = []
    for index in range(first + len(decisions) + 2):
        for when in (t0 + index * period + 1e-12, t0 + (index + 1) * period - 1e-12):
            k = min(max((when - ramp_start) / period, 0.0), 2.0 * edges)
            source = tap - span + step * (k if k <= edges else 2 * edges - k)
            position = min(max(index - first, 0), len(decisions) - 1)
            decision = decisions[position]
            q = 0.9 if decision is None else 1.8 * decision
            rows.append(f"{when:.6e} {q} {source:.7f} {tap}")
    with open(os.path.join(folder, "comparator_ramp_wave.txt"), "w") as handle:
        handle.write("time v(q) v(vsource) v(vt)\n" + "\n".join(rows) + "\n")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(f"schedule t0 = {t0} period = {period} ramp_start = {ramp_start} "
                     f"ramp_edges = {edges} vdd = 1.8\n")


# 80 edges up from 10 mV below the tap and 80 back down; the clean comparator turns at +1.25 mV on
# the way up (edge 45) and at +0.75 mV on the way down (edge 117)
CLEAN = [0] * 45 + [1] * 72 + [0] * 45


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_clean_ramp_gives_no_decision_back(tmp_path, capsys):
    write_run(str(tmp_path), CLEAN)
    comparator_ramp_post.main(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["decisions_back"] == "0"
    assert float(values["trip_up_mv"]) == pytest.approx(1.25, abs=1e-6)
    assert float(values["trip_down_mv"]) == pytest.approx(0.75, abs=1e-6)


def test_alternating_decisions_are_counted(tmp_path, capsys):
    decisions = [0] * 40 + [1, 0, 1, 0, 1] + [1] * 72 + [0, 1, 0] + [0] * 42
    write_run(str(tmp_path), decisions)
    comparator_ramp_post.main(str(tmp_path))
    assert figures(capsys.readouterr().out)["decisions_back"] == "3"


def test_decision_between_the_rails_is_counted(tmp_path, capsys):
    decisions = [0] * 45 + [1] * 10 + [None] + [1] * 61 + [0] * 45
    write_run(str(tmp_path), decisions)
    comparator_ramp_post.main(str(tmp_path))
    assert figures(capsys.readouterr().out)["decisions_back"] == "1"


def test_comparator_that_never_turns_fails(tmp_path):
    write_run(str(tmp_path), [0] * 162)
    with pytest.raises(measure.MeasureError):
        comparator_ramp_post.main(str(tmp_path))


def test_missing_wave_fails(tmp_path):
    write_run(str(tmp_path), CLEAN)
    os.remove(os.path.join(str(tmp_path), "comparator_ramp_wave.txt"))
    with pytest.raises(measure.MeasureError):
        comparator_ramp_post.main(str(tmp_path))


def test_schedule_without_ramp_fails(tmp_path):
    write_run(str(tmp_path), CLEAN)
    with open(os.path.join(str(tmp_path), "run.log"), "w") as handle:
        handle.write("schedule t0 = 2e-08 period = 4e-08 vdd = 1.8\n")
    with pytest.raises(measure.MeasureError):
        comparator_ramp_post.main(str(tmp_path))


def write_centre_run(folder, codes, step=0.25e-3, period=40e-9, t0=20e-9, first=12):
    """A run folder as the centre ramp deck leaves it: DOUT after edge first + k + 1 holds codes[k].

    Before the ramp DOUT holds 3, a code that no read of the ramp may return.
    """
    edges = len(codes) - 1
    ramp_start = t0 + first * period + 1e-9
    rows = []
    for index in range(first + len(codes) + 3):
        for when in (t0 + index * period + 1e-12, t0 + (index + 1) * period - 1e-12):
            k = min(max((when - ramp_start) / period, 0.0), float(edges))
            source = 0.895 + step * k
            position = index - first - 1
            code = 3 if position < 0 else codes[min(position, len(codes) - 1)]
            bits = " ".join("0.9" if code is None else f"{1.8 * (code >> bit & 1):.1f}" for bit in range(4))
            rows.append(f"{when:.6e} {source:.7f} {bits}")
    with open(os.path.join(folder, "centre_ramp_wave.txt"), "w") as handle:
        handle.write("time v(vsource) v(dout0) v(dout1) v(dout2) v(dout3)\n" + "\n".join(rows) + "\n")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(f"schedule t0 = {t0} period = {period} ramp_start = {ramp_start} "
                     f"ramp_edges = {edges} vdd = 1.8\n")


def test_centre_ramp_in_order(tmp_path, capsys):
    write_centre_run(str(tmp_path), [7] * 20 + [8] * 17)
    centre_ramp_post.main(str(tmp_path))
    assert figures(capsys.readouterr().out)["centre_steps_back"] == "0"


def test_centre_ramp_counts_steps_back_and_unknown_codes(tmp_path, capsys):
    write_centre_run(str(tmp_path), [7] * 18 + [8, 7, 8, 7, 8, None] + [8] * 13)
    centre_ramp_post.main(str(tmp_path))
    assert figures(capsys.readouterr().out)["centre_steps_back"] == "3"


def test_centre_ramp_reads_each_code_after_the_next_edge(tmp_path, capsys):
    codes = [6] + [7] * 18 + [8] * 18
    write_centre_run(str(tmp_path), codes)
    centre_ramp_post.main(str(tmp_path))
    assert "centre ramp codes: " + " ".join(str(code) for code in codes) + "\n" in capsys.readouterr().out


def test_centre_ramp_that_misses_the_transition_fails(tmp_path):
    write_centre_run(str(tmp_path), [8] * 37)
    with pytest.raises(measure.MeasureError):
        centre_ramp_post.main(str(tmp_path))


def test_centre_ramp_cut_short_fails(tmp_path):
    write_centre_run(str(tmp_path), [7] * 20 + [8] * 17)
    path = os.path.join(str(tmp_path), "centre_ramp_wave.txt")
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[:len(lines) // 2])
    with pytest.raises(measure.MeasureError):
        centre_ramp_post.main(str(tmp_path))
