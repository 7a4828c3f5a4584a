import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
CASES = os.path.join(ROOT, "tests", "cases")

import measure  # noqa: E402
import thresholds_post  # noqa: E402


def ideal_taps(vref=0.9):
    return [vref + (number - 8) * 20e-3 for number in range(1, 16)]


def write_log(folder, trips, taps, vref=0.9, span=32e-3, skip=(), above=None, directions=("below", "above"),
              probes=12, centres=None):
    """A thresholds log; the search from above finds the trips in above, or the same as from below."""
    found = {"below": trips, "above": trips if above is None else above}
    with open(os.path.join(folder, "run.log"), "w") as handle:
        for number, centre in enumerate(ideal_taps(vref) if centres is None else centres, start=1):
            handle.write(f"centre {number} = {centre:.7e}\n")
        for direction in directions:
            for number, (trip, tap) in enumerate(zip(found[direction], taps), start=1):
                if number not in skip:
                    handle.write(f"trip {number} = {trip:.7e} tap = {tap:.7e} from {direction}\n")
        handle.write(f"search probes = {probes} span = {span} vref = {vref}\n")


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and " " not in name:
            found[name] = float(value)
    return found


def run_post(folder, capsys):
    thresholds_post.main(str(folder))
    return figures(capsys.readouterr().out)


def test_offset_is_trip_minus_own_tap(tmp_path, capsys):
    taps = ideal_taps()
    taps[7] += 1.0e-3
    trips = list(taps)
    trips[7] += 3.0e-3
    write_log(tmp_path, trips, taps)
    assert run_post(tmp_path, capsys)["offset_mv"] == pytest.approx(3.0, abs=1e-3)


def test_offset_sign_follows_the_trip(tmp_path, capsys):
    taps = ideal_taps()
    trips = list(taps)
    trips[7] -= 2.5e-3
    write_log(tmp_path, trips, taps)
    assert run_post(tmp_path, capsys)["offset_mv"] == pytest.approx(-2.5, abs=1e-3)


def test_wide_code_gives_known_dnl(tmp_path, capsys):
    # code 5 one LSB wider: every later transition moves up 20 mV, so the average LSB is 300/14 mV
    trips = ideal_taps()
    for index in range(5, 15):
        trips[index] += 20e-3
    write_log(tmp_path, trips, ideal_taps())
    values = run_post(tmp_path, capsys)
    assert values["dnl_lsb"] == pytest.approx(40 / (300 / 14) - 1, abs=1e-3)
    assert values["missing_codes"] == 0


@pytest.mark.parametrize("first, second", [(4e-3, -6e-3), (-6e-3, 4e-3)])
def test_worst_dnl_and_window_error_in_both_orders(tmp_path, capsys, first, second):
    # comparators 4 and 11 moved by unequal amounts, in either order
    trips = ideal_taps()
    trips[3] += first
    trips[10] += second
    write_log(tmp_path, trips, ideal_taps())
    values = run_post(tmp_path, capsys)
    assert values["window_error_lsb"] == pytest.approx(0.3, abs=1e-4)
    assert values["dnl_lsb"] == pytest.approx(0.3, abs=1e-4)


def test_window_error_is_against_vref(tmp_path, capsys):
    # the whole window 5 mV high, with taps that follow it
    shifted = [tap + 5e-3 for tap in ideal_taps()]
    write_log(tmp_path, shifted, shifted)
    values = run_post(tmp_path, capsys)
    assert values["window_error_lsb"] == pytest.approx(0.25, abs=1e-4)
    assert values["offset_mv"] == pytest.approx(0.0, abs=1e-4)
    assert values["dnl_lsb"] == pytest.approx(0.0, abs=1e-4)


def test_swapped_transitions_count_a_missing_code(tmp_path, capsys):
    trips = ideal_taps()
    trips[5], trips[6] = trips[6] + 1e-3, trips[5]
    write_log(tmp_path, trips, ideal_taps())
    assert run_post(tmp_path, capsys)["missing_codes"] == 1


@pytest.mark.parametrize("shift_below, shift_above", [(1.0e-3, 4.0e-3), (4.0e-3, 1.0e-3)])
def test_worse_direction_and_hysteresis_in_both_orders(tmp_path, capsys, shift_below, shift_above):
    taps = ideal_taps()
    below, above = list(taps), list(taps)
    below[7] += shift_below
    above[7] += shift_above
    found = run_post_with(tmp_path, capsys, below, taps, above)
    assert found["offset_mv"] == pytest.approx(4.0, abs=1e-3)
    assert found["hysteresis_mv"] == pytest.approx(3.0, abs=1e-3)


def test_hysteresis_sign_of_the_band_is_ignored(tmp_path, capsys):
    taps = ideal_taps()
    above = list(taps)
    above[3] -= 2.0e-3
    assert run_post_with(tmp_path, capsys, taps, taps, above)["hysteresis_mv"] == pytest.approx(2.0, abs=1e-3)


def run_post_with(folder, capsys, below, taps, above):
    write_log(folder, below, taps, above=above)
    return run_post(folder, capsys)


@pytest.mark.parametrize("sign", [1, -1])
def test_search_that_never_turned_fails(tmp_path, sign):
    # seven probes over +-20 mV end 20/128 mV inside the range when every probe went one way
    trips = ideal_taps()
    trips[0] += sign * (20e-3 - 20e-3 / 128)
    write_log(tmp_path, trips, ideal_taps(), span=20e-3, probes=7)
    with pytest.raises(measure.MeasureError, match="outside the search range"):
        thresholds_post.main(str(tmp_path))


def test_search_one_interval_inside_the_edge_passes(tmp_path, capsys):
    trips = ideal_taps()
    trips[0] += 20e-3 - 3 * 20e-3 / 128
    write_log(tmp_path, trips, ideal_taps(), span=20e-3, probes=7)
    assert "dnl_lsb" in run_post(tmp_path, capsys)


def test_search_edge_follows_the_centre(tmp_path, capsys):
    # a tap 15 mV low moves its search down with it
    centres = ideal_taps()
    centres[14] -= 15e-3
    trips = list(centres)
    trips[14] -= 10e-3
    write_log(tmp_path, trips, centres, span=20e-3, probes=7, centres=centres)
    assert "dnl_lsb" in run_post(tmp_path, capsys)
    trips[14] = centres[14] + 20e-3 - 20e-3 / 128
    write_log(tmp_path, trips, centres, span=20e-3, probes=7, centres=centres)
    with pytest.raises(measure.MeasureError, match=r"\[15\] trip outside"):
        thresholds_post.main(str(tmp_path))


def test_missing_centre_fails(tmp_path):
    write_log(tmp_path, ideal_taps(), ideal_taps(), centres=ideal_taps()[:14])
    with pytest.raises(measure.MeasureError, match=r"no search centre for comparators \[15\]"):
        thresholds_post.main(str(tmp_path))


def test_search_from_one_side_only_fails(tmp_path):
    write_log(tmp_path, ideal_taps(), ideal_taps(), directions=("below",))
    with pytest.raises(measure.MeasureError, match="from above"):
        thresholds_post.main(str(tmp_path))


def test_trip_at_the_edge_of_the_search_fails(tmp_path):
    trips = ideal_taps()
    trips[14] += 32e-3
    write_log(tmp_path, trips, ideal_taps())
    with pytest.raises(measure.MeasureError, match="outside the search range"):
        thresholds_post.main(str(tmp_path))


def test_missing_comparator_fails(tmp_path):
    write_log(tmp_path, ideal_taps(), ideal_taps(), skip=(9,))
    with pytest.raises(measure.MeasureError, match=r"\[9\]"):
        thresholds_post.main(str(tmp_path))


def test_garbled_trip_fails(tmp_path):
    with open(os.path.join(CASES, "thresholds_garbled.log")) as source:
        text = source.read()
    with open(os.path.join(str(tmp_path), "run.log"), "w") as handle:
        handle.write(text)
    with pytest.raises(measure.MeasureError, match="unparsed trip line for comparator 3"):
        thresholds_post.main(str(tmp_path))


def test_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        thresholds_post.main(str(tmp_path))
