import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
CASES = os.path.join(ROOT, "tests", "cases")

import measure  # noqa: E402
import ramp_post  # noqa: E402


def bit_waves(codes, period=40e-9, vdd=1.8):
    """Four output bits that hold codes[i] from i*period to (i+1)*period."""
    time = []
    bits = [[] for _ in range(4)]
    for index, code in enumerate(codes):
        for when in (index * period + 1e-12, (index + 1) * period - 1e-12):
            time.append(when)
            for bit in range(4):
                bits[bit].append(vdd if code >> bit & 1 else 0.0)
    return np.array(time), [np.array(bit) for bit in bits]


def test_codes_read_with_bit_weights():
    time, bits = bit_waves([1, 2, 8, 13])
    reads = measure.codes_at(time, bits, [20e-9, 60e-9, 100e-9, 140e-9], 1.8)
    assert reads == [1, 2, 8, 13]


def test_code_between_rails_is_unknown():
    time, bits = bit_waves([5, 5])
    bits[2] = bits[2] * 0.5
    assert measure.codes_at(time, bits, [20e-9], 1.8) == [None]


def test_clean_ramp_has_no_faults():
    codes = [0, 0] + [code for code in range(16) for _ in range(3)] + [15]
    assert measure.ramp_faults(codes) == {"missing": 0, "out_of_order": 0, "unknown": 0}


def test_ramp_faults_counted_each_kind():
    codes = [0, 1, 2, 4, 3, 5, None] + list(range(6, 16))
    assert measure.ramp_faults(codes) == {"missing": 0, "out_of_order": 1, "unknown": 1}
    skipped = [code for code in range(16) if code != 9]
    assert measure.ramp_faults(skipped)["missing"] == 1


def test_falling_ramp_is_all_out_of_order():
    assert measure.ramp_faults(list(range(15, -1, -1)))["out_of_order"] == 15


def test_latency_first_held_read():
    assert measure.latency([15, 15, 15], 15) == 0
    assert measure.latency([14, 15, 15], 15) == 1
    assert measure.latency([15, 14, 15], 15) == 2
    assert measure.latency([14, 14, 14], 15) is None


def test_dnl_of_one_wide_code():
    transitions = 0.76 + 0.02 * np.arange(15)
    transitions[8:] += 0.01
    values, missing = measure.dnl(transitions)
    average = (transitions[-1] - transitions[0]) / 14
    assert values[7] == pytest.approx(0.03 / average - 1, abs=1e-9)
    assert values[0] == pytest.approx(0.02 / average - 1, abs=1e-9)
    assert values[7] > 0.4 and values[0] < 0
    assert missing == 0


def test_dnl_counts_a_code_with_no_width():
    transitions = 0.76 + 0.02 * np.arange(15)
    transitions[5] = transitions[6] + 0.001
    values, missing = measure.dnl(transitions)
    assert missing == 1
    assert values.min() < -1


def test_dnl_refuses_missing_transition():
    transitions = 0.76 + 0.02 * np.arange(15)
    transitions[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.dnl(transitions)


def test_dnl_refuses_falling_transitions():
    with pytest.raises(measure.MeasureError):
        measure.dnl(1.04 - 0.02 * np.arange(15))


def test_missing_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "no_such_file.txt"))


@pytest.mark.parametrize("name", ["garbled_wave.txt", "short_row_wave.txt"])
def test_garbled_table_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, name))


def test_garbled_schedule_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_fields(os.path.join(CASES, "garbled_schedule.log"), "schedule")


def write_ramp_run(folder, codes, steps, period=40e-9, t0=20e-9, ramp_first=2, bump=0.0, bump_edge=None):
    """A run folder as the ramp deck leaves it: DOUT after edge k holds codes[k].

    T(8) is bump higher at edge bump_edge alone, the other taps are still.
    """
    time, bits = bit_waves([0] + list(codes), period)
    time = time + t0 - period
    with open(os.path.join(folder, "ramp_wave.txt"), "w") as handle:
        handle.write("time v(vsource) v(dout0) v(dout1) v(dout2) v(dout3) "
                     "v(xdut.xcore.t1) v(xdut.xcore.t8) v(xdut.xcore.t15)\n")
        for index, when in enumerate(time):
            levels = " ".join(f"{bit[index]:.3f}" for bit in bits)
            centre = 0.9 + (bump if abs(when - t0 - (bump_edge or -1) * period) < period / 2 else 0.0)
            handle.write(f"{when:.6e} 0.9 {levels} 0.76 {centre:.6f} 1.04\n")
    ramp_last = ramp_first + 32
    with open(os.path.join(folder, "run.log"), "w") as handle:
        for index, (edge, code) in enumerate(steps):
            handle.write(f"step {index} time = {t0 + edge * period + 1e-9:.6e} expected = {code}\n")
        handle.write(f"schedule t0 = {t0} period = {period} ramp_first = {ramp_first} "
                     f"ramp_last = {ramp_last} vdd = 1.8\n")


def ramp_codes():
    return [0, 0, 0] + [code for code in range(16) for _ in range(2)] + [15, 15]


def test_ramp_post_on_a_good_run(tmp_path, capsys):
    # steps at edges 40 and 45: the code after edge 42 holds the sample of edge 41
    codes = (ramp_codes() + [15] * 3)[:40] + [4, 4, 11, 11, 11, 11]
    write_ramp_run(str(tmp_path), codes, [(37, -1), (40, 11)])
    ramp_post.main(str(tmp_path))
    out = capsys.readouterr().out
    assert "bad_codes = 0" in out
    assert "latency_cycles = 1" in out


def test_ramp_post_sees_a_late_step(tmp_path, capsys):
    codes = ramp_codes() + [15] * 3
    codes = codes[:40] + [4, 4, 10, 11, 11, 11]
    write_ramp_run(str(tmp_path), codes, [(37, -1), (40, 11)])
    ramp_post.main(str(tmp_path))
    assert "latency_cycles = 2" in capsys.readouterr().out


def test_ramp_post_keeps_outer_steps_apart(tmp_path, capsys):
    codes = ramp_codes() + [15] * 3
    codes = codes[:40] + [4, 4, 11, 11, 11, 11, 11, 11, 14, 15, 15, 15]
    write_ramp_run(str(tmp_path), codes, [(37, -1), (40, 11), (46, 15)])
    ramp_post.main(str(tmp_path))
    out = capsys.readouterr().out
    assert "latency_cycles = 1" in out
    assert "full_step_latency_cycles = 2" in out


def test_ramp_post_counts_a_missing_code(tmp_path, capsys):
    codes = [code for code in ramp_codes() if code != 7] + [15, 15]
    codes = codes + [11] * 10
    write_ramp_run(str(tmp_path), codes, [(40, 11)])
    ramp_post.main(str(tmp_path))
    assert "bad_codes = 1" in capsys.readouterr().out


def test_ramp_post_tap_ripple(tmp_path, capsys):
    codes = (ramp_codes() + [15] * 3)[:40] + [4, 4, 11, 11, 11, 11]
    # the hold after the step at edge 37 is sampled at edges 39 and 40, so a bump at 39 is half off the mean
    write_ramp_run(str(tmp_path), codes, [(37, -1), (40, 11)], bump=0.8e-3, bump_edge=39)
    ramp_post.main(str(tmp_path))
    assert "tap_ripple_mv = 0.4000" in capsys.readouterr().out


@pytest.mark.parametrize("first, second", [(0.2e-3, 0.5e-3), (0.5e-3, 0.2e-3)])
def test_tap_ripple_worst_tap_in_both_orders(first, second):
    time = np.arange(8) * 40e-9
    taps = {"a": 0.9 + first * (-1.0) ** np.arange(8), "b": 1.0 + second * (-1.0) ** np.arange(8)}
    assert measure.tap_ripple(time, taps, [list(time[1:7])]) == pytest.approx(5e-4)


def test_tap_ripple_of_a_still_tap_is_zero():
    time = np.arange(4) * 40e-9
    assert measure.tap_ripple(time, {"a": np.full(4, 0.9)}, [list(time)]) == 0.0


def test_tap_ripple_without_instants_fails():
    with pytest.raises(measure.MeasureError):
        measure.tap_ripple(np.arange(4), {"a": np.zeros(4)}, [[1.0]])


def test_ramp_post_without_tap_columns_fails(tmp_path):
    codes = (ramp_codes() + [15] * 3)[:40] + [4, 4, 11, 11, 11, 11]
    write_ramp_run(str(tmp_path), codes, [(37, -1), (40, 11)])
    path = os.path.join(str(tmp_path), "ramp_wave.txt")
    with open(path) as handle:
        rows = [line.split()[:6] for line in handle]
    with open(path, "w") as handle:
        handle.write("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(measure.MeasureError):
        ramp_post.main(str(tmp_path))


def test_ramp_post_without_schedule_fails(tmp_path):
    write_ramp_run(str(tmp_path), ramp_codes() + [11] * 10, [(40, 11)])
    os.remove(os.path.join(str(tmp_path), "run.log"))
    with pytest.raises(measure.MeasureError):
        ramp_post.main(str(tmp_path))
