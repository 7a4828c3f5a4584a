import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
sys.path.insert(0, MODEL)

import histogram  # noqa: E402
import icarus  # noqa: E402
import model_check  # noqa: E402
import parameters  # noqa: E402
from transitions import TransitionError, largest_difference, transitions  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def ideal_codes(levels, edges):
    return [int(np.searchsorted(edges, level, side="right")) for level in levels]


def test_transitions_of_a_known_staircase():
    edges = [0.76 + 0.02 * k + 0.0003 * k for k in range(15)]
    levels = list(np.arange(0.7400, 1.0700, 0.001))
    found = transitions(levels, ideal_codes(levels, edges))
    for (estimate, below, above), edge in zip(found, edges):
        assert below < edge <= above
        assert abs(estimate - edge) <= 0.5e-3 + 1e-12


def test_transitions_keep_their_order_and_sign():
    edges = [0.76 + 0.02 * k for k in range(15)]
    levels = list(np.arange(0.7400, 1.0700, 0.001))
    found = transitions(levels, ideal_codes(levels, [edge + 0.0053 for edge in edges]))
    assert found[0][0] == pytest.approx(0.7655, abs=1e-9)
    assert found[14][0] == pytest.approx(1.0455, abs=1e-9)


def test_transitions_fail_on_unknown_or_unreached_codes():
    levels = [0.7, 0.8, 0.9]
    with pytest.raises(TransitionError):
        transitions(levels, [0, None, 15])
    with pytest.raises(TransitionError):
        transitions(levels, [0, 3, 7])
    with pytest.raises(TransitionError):
        transitions(levels, [1, 15, 15])
    with pytest.raises(TransitionError):
        transitions([0.9, 0.8, 0.7], [0, 8, 15])


def test_largest_difference_in_both_orders():
    assert largest_difference([0.0, 0.0, 0.0], [1e-3, -3e-3, 2e-3]) == (1, pytest.approx(3e-3))
    assert largest_difference([1e-3, -3e-3, 2e-3], [0.0, 0.0, 0.0]) == (1, pytest.approx(3e-3))
    assert largest_difference([0.0, 0.0], [-2e-3, 1e-3]) == (0, pytest.approx(2e-3))
    with pytest.raises(TransitionError):
        largest_difference([0.0], [0.0, 1.0])


def test_crossing_delays_of_a_known_edge():
    time = np.linspace(0, 100e-9, 10001)
    clock = np.where((time % 40e-9) >= 20e-9, 0.0, 1.8)
    clock[time < 10e-9] = 0.0
    signal = np.where(time > 41.5e-9, 1.8, 0.0)
    assert model_check.crossing_delays(time, clock, signal, 0.9) == [pytest.approx(1.5e-9, abs=0.02e-9)]
    assert model_check.crossing_delays(time, clock, 1.8 - signal, 0.9) == [pytest.approx(1.5e-9, abs=0.02e-9)]


def test_histogram_linearity_of_a_known_ramp():
    edges = np.array([0.76 + 0.02 * k for k in range(15)])
    edges[7] += 0.004
    step = 1e-5
    levels = 0.72 + step * np.arange(36000)
    counts = histogram.counts_of(ideal_codes(levels, edges))
    dnl, inl, lsb = histogram.linearity(histogram.ramp_edges(counts, 0.72, step))
    assert lsb == pytest.approx(0.02, abs=2e-5)
    assert dnl[6] == pytest.approx(0.2, abs=0.002)
    assert dnl[7] == pytest.approx(-0.2, abs=0.002)
    assert inl[7] == pytest.approx(0.2, abs=0.002)


def test_histogram_of_a_known_sine():
    edges = np.array([0.76 + 0.02 * k for k in range(15)])
    edges[3] -= 0.006
    samples = 1 << 16
    sine = 0.9 + 0.16 * np.sin(2 * np.pi * 2053 * np.arange(samples) / samples + 0.1234)
    counts = histogram.counts_of(ideal_codes(sine, edges))
    dnl, _, _ = histogram.linearity(histogram.sine_edges(counts, 0.9, 0.16))
    assert dnl[2] == pytest.approx(-0.3, abs=0.01)
    assert dnl[3] == pytest.approx(0.3, abs=0.01)


def test_histogram_fails_on_unknown_codes():
    with pytest.raises(histogram.HistogramError):
        histogram.counts_of([0, 1, None])


def example_values():
    return {
        "vref": [0.9], "source_resistance": [20.0], "decision_delay": [1.5], "output_delay": [1.5],
        "tap": [0.9 + 0.02 * (k - 8) for k in range(1, 16)], "offset": [0.0] * 15,
        "trim_shift": [0.00525 * (code - 16) for code in range(32)], "trim_current": [0.0] * 32,
        "vin_level": [0.74, 0.9, 1.06], "vin_current": [-50e-6, 0.0, 50e-6], "tap_shift": [0.0] * 45,
    }


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "example.par"
    parameters.write(path, example_values(), ["example"])
    assert parameters.read(path)["tap"][7] == pytest.approx(0.9)


def test_garbled_parameters_fail():
    with pytest.raises(parameters.ParameterError):
        parameters.read(os.path.join(CASES, "sw_model_garbled.par"))
    values = example_values()
    values["offset"] = values["offset"][:14]
    with pytest.raises(parameters.ParameterError):
        parameters.check(values)


def test_model_moves_the_centre_with_source_current(tmp_path):
    vvp = icarus.compile_bench("sw_model_record", str(tmp_path))
    values = example_values()
    path = tmp_path / "example.par"
    parameters.write(path, values)
    levels = list(np.arange(0.75, 1.05, 0.0001))
    plain = transitions(levels, icarus.record(vvp, str(path), levels, str(tmp_path)))
    values["vin_current"] = [100e-6, 100e-6, 100e-6]
    parameters.write(path, values)
    loaded = transitions(levels, icarus.record(vvp, str(path), levels, str(tmp_path)))
    assert plain[7][0] == pytest.approx(0.9, abs=0.1e-3)
    assert loaded[7][0] - plain[7][0] == pytest.approx(2e-3, abs=0.1e-3)


def test_model_fails_on_a_garbled_parameter_file(tmp_path):
    vvp = icarus.compile_bench("sw_model_record", str(tmp_path))
    with pytest.raises(icarus.ModelError):
        icarus.record(vvp, os.path.join(CASES, "sw_model_garbled.par"), [0.9, 0.91], str(tmp_path))
