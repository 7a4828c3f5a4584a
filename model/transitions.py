"""Code transitions of a rising record and their comparison."""


class TransitionError(Exception):
    pass


def transitions(levels, codes, count=15):
    """Transition k (1 to count) as (estimate, below, above) from a record of levels that never falls.

    Transition k lies between the last level whose code is below k and the first level whose
    code reaches k; the estimate is the middle of that bracket, whose width is the resolution.
    """
    if len(levels) != len(codes):
        raise TransitionError(f"{len(levels)} levels against {len(codes)} codes")
    if any(after < before for before, after in zip(levels, levels[1:])):
        raise TransitionError("the levels fall")
    unknown = [index for index, code in enumerate(codes) if code is None]
    if unknown:
        raise TransitionError(f"{len(unknown)} unknown codes, the first at sample {unknown[0]}")
    found = []
    for k in range(1, count + 1):
        first = next((index for index, code in enumerate(codes) if code >= k), None)
        if first is None:
            raise TransitionError(f"code {k} is never reached")
        if first == 0:
            raise TransitionError(f"code {k} is already reached at the first level")
        below, above = levels[first - 1], levels[first]
        found.append((0.5 * (below + above), below, above))
    return found


def steps_down(codes):
    """Samples of a rising record whose code is below the one before."""
    return sum(1 for before, after in zip(codes, codes[1:]) if after < before)


def largest_difference(first, second):
    """Index and value of the largest absolute difference of two equal-length lists."""
    if len(first) != len(second) or not first:
        raise TransitionError(f"cannot compare {len(first)} with {len(second)} transitions")
    differences = [abs(a - b) for a, b in zip(first, second)]
    index = max(range(len(differences)), key=differences.__getitem__)
    return index, differences[index]
