import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tester"))

import trim  # noqa: E402

STEP = 5.0e-3
VREF = 0.9


class LinearConverter:
    """A converter whose 7-to-8 transition is offset + (16 - code) x -step from vref."""

    def __init__(self, offset, step=STEP, drift=None):
        self.offset = offset
        self.step = step
        self.code = trim.TRIM_UNTRIMMED
        self.drift = drift or {}
        self.setting = None
        self.probes = 0
        self.settled = []

    def transition(self):
        shift = self.drift.get(self.setting, 0.0)
        return VREF + self.offset + (self.code - trim.TRIM_UNTRIMMED) * self.step + shift

    def set_trim(self, code):
        self.code = code

    def settle(self, cycles):
        self.settled.append((self.code, cycles))

    def code_at(self, vin):
        self.probes += 1
        return 8 if vin >= self.transition() else 7

    def conditions(self, vdd, temp):
        self.setting = (vdd, temp)


def test_search_finds_transition_to_resolution():
    converter = LinearConverter(3.3e-3)
    found = trim.find_transition(converter, VREF - 32e-3, VREF + 32e-3)
    assert abs(found - (VREF + 3.3e-3)) <= 0.125e-3
    assert converter.probes == 8


def test_search_direction_is_not_swapped():
    high = trim.find_transition(LinearConverter(20e-3), VREF - 32e-3, VREF + 32e-3)
    low = trim.find_transition(LinearConverter(-20e-3), VREF - 32e-3, VREF + 32e-3)
    assert high == pytest.approx(VREF + 20e-3, abs=0.13e-3)
    assert low == pytest.approx(VREF - 20e-3, abs=0.13e-3)


def test_nearest_code_moves_the_right_way():
    assert trim.nearest_code(VREF + 10e-3, VREF, STEP) == 14
    assert trim.nearest_code(VREF - 10e-3, VREF, STEP) == 18
    assert trim.nearest_code(VREF + 1.0, VREF, STEP) == 0
    assert trim.nearest_code(VREF - 1.0, VREF, STEP) == 31


@pytest.mark.parametrize("fraction", [0.4, -0.4, 0.6, -0.6])
def test_crossing_between_two_codes_keeps_the_nearer(fraction):
    # the untrimmed crossing sits a fraction of a code from a trim probe
    offset = (3 + fraction) * STEP
    converter = LinearConverter(offset)
    kept, untrimmed, found = trim.trim(converter, VREF, STEP)
    assert untrimmed == pytest.approx(VREF + offset, abs=0.13e-3)
    assert abs(found[kept] - VREF) <= 0.5 * STEP + 0.13e-3
    best = min(range(32), key=lambda code: abs(offset + (code - 16) * STEP))
    assert kept == best
    assert converter.code == kept


def test_wrong_design_step_still_lands_on_the_nearer_code():
    # the part's step is 20% larger than the design value used to predict
    converter = LinearConverter(12.3e-3, step=6.0e-3)
    kept, _, found = trim.trim(converter, VREF, STEP)
    assert abs(found[kept] - VREF) <= 0.5 * 6.0e-3 + 0.13e-3


def test_every_code_change_is_followed_by_settling():
    converter = LinearConverter(8.4e-3)
    trim.trim(converter, VREF, STEP, settle_cycles=8)
    codes = [code for code, cycles in converter.settled if cycles == 8]
    assert codes[0] == 16 and len(codes) >= 3


def test_hold_errors_each_setting():
    drift = {(1.62, -40): 2e-3, (1.98, 125): -3e-3}
    converter = LinearConverter(0.0, drift=drift)
    errors = trim.hold_errors(converter, VREF, VREF, [(1.62, -40), (1.98, 125)])
    assert errors[(1.62, -40)] == pytest.approx(2e-3, abs=0.13e-3)
    assert errors[(1.98, 125)] == pytest.approx(-3e-3, abs=0.13e-3)


def test_search_outside_its_range_moves_the_range():
    converter = LinearConverter(-45e-3)
    found = trim.find_transition(converter, VREF - 16e-3, VREF + 16e-3)
    assert found == pytest.approx(VREF - 45e-3, abs=0.13e-3)
    converter = LinearConverter(50e-3)
    found = trim.find_transition(converter, VREF - 16e-3, VREF + 16e-3)
    assert found == pytest.approx(VREF + 50e-3, abs=0.13e-3)


def test_search_gives_up_far_from_its_range():
    with pytest.raises(trim.TrimError):
        trim.find_transition(LinearConverter(0.5), VREF - 16e-3, VREF + 16e-3, widen=2)


def test_unknown_code_fails():
    class Dead(LinearConverter):
        def code_at(self, vin):
            return None

    with pytest.raises(trim.TrimError):
        trim.find_transition(Dead(0.0), VREF - 32e-3, VREF + 32e-3)


def test_empty_range_fails():
    with pytest.raises(trim.TrimError):
        trim.find_transition(LinearConverter(0.0), VREF, VREF - 1e-3)


def test_session_settles_only_after_a_code_change():
    from ngspice_converter import NgspiceConverter

    session = object.__new__(NgspiceConverter)
    session.trim_code = session.settled_code = trim.TRIM_UNTRIMMED
    session.owed = None
    session.vdd, session.temp = 1.8, 27.0
    calls = []
    session.advance = lambda cycles: calls.append(("advance", cycles))

    def conditions(vdd, temp):
        calls.append(("operating point", vdd, temp))
        session.settled_code = session.trim_code

    session.conditions = conditions

    session.settle(2)
    session.pay_settle()
    session.trim_code = 19
    session.settle(2)
    session.settle(3)
    session.pay_settle()
    session.pay_settle()
    session.settle(2)
    session.pay_settle()
    assert calls == [("advance", 2), ("operating point", 1.8, 27.0), ("advance", 3), ("advance", 2)]
    assert session.settled_code == 19
