"""Production trim of the speedwindow window centre.

The procedure talks to a converter through four calls, so the same code trims the
transistor-level macro in ngspice, the real-number model and a part on the tester:

    set_trim(code)     apply TRIM[4:0]
    settle(cycles)     wait with the input unchanged
    code_at(vin)       apply VIN, return the output code that the converter gives for it
    conditions(vdd, temp)   move the supply and temperature, keeping the trim
"""

TRIM_UNTRIMMED = 16
TRIM_CODES = 32
CENTRE_CODE = 8


class TrimError(Exception):
    pass


def find_transition(converter, low, high, resolution=0.25e-3, code=CENTRE_CODE, widen=4):
    """Binary search for the input at which the output reaches code, starting in [low, high].

    A search that ends at an edge of its range has not bracketed the transition, so the
    range is moved outward by its own width and searched again, at most widen times.
    """
    if not high > low:
        raise TrimError(f"empty search range {low} to {high}")
    width = high - low
    found = _bisect(converter, low, high, resolution, code)
    for _ in range(widen):
        if found - low < resolution:
            low, high = low - width, low + resolution
        elif high - found < resolution:
            low, high = high - resolution, high + width
        else:
            return found
        found = _bisect(converter, low, high, resolution, code)
    raise TrimError(f"no transition to code {code} found near {found:.4f} V")


def _bisect(converter, low, high, resolution, code):
    while high - low > resolution:
        middle = 0.5 * (low + high)
        result = converter.code_at(middle)
        if result is None:
            raise TrimError(f"unknown output code at VIN = {middle:.5f} V")
        if result >= code:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def nearest_code(transition, vref, step):
    """Trim code that moves the transition nearest to vref, a higher code moving it up."""
    code = TRIM_UNTRIMMED + round((vref - transition) / step)
    return min(max(code, 0), TRIM_CODES - 1)


def trim(converter, vref, step, span=32e-3, settle_cycles=8, resolution=0.25e-3):
    """Trim the 7-to-8 transition onto vref.

    Returns the kept code, the untrimmed transition and the transition of every code tried.
    """
    converter.set_trim(TRIM_UNTRIMMED)
    converter.settle(settle_cycles)
    untrimmed = find_transition(converter, vref - span, vref + span, resolution)
    found = {TRIM_UNTRIMMED: untrimmed}

    first = nearest_code(untrimmed, vref, step)
    predicted = untrimmed + (first - TRIM_UNTRIMMED) * step
    window = 1.5 * step
    if first not in found:
        converter.set_trim(first)
        converter.settle(settle_cycles)
        found[first] = find_transition(converter, predicted - window, predicted + window, resolution)

    # the neighbour on the far side of vref
    other = first - 1 if found[first] > vref else first + 1
    if 0 <= other < TRIM_CODES and other not in found:
        converter.set_trim(other)
        converter.settle(settle_cycles)
        expected = found[first] + (other - first) * step
        found[other] = find_transition(converter, expected - window, expected + window, resolution)

    candidates = [code for code in (first, other) if code in found]
    kept = min(candidates, key=lambda code: abs(found[code] - vref))
    converter.set_trim(kept)
    converter.settle(settle_cycles)
    return kept, untrimmed, found


def hold_errors(converter, vref, kept_transition, settings, span=8e-3, resolution=0.25e-3):
    """Transition error from vref at each (vdd, temp) setting, with the trim kept."""
    errors = {}
    for vdd, temp in settings:
        converter.conditions(vdd, temp)
        transition = find_transition(converter, kept_transition - span, kept_transition + span,
                                     resolution)
        errors[(vdd, temp)] = transition - vref
    return errors
