"""Boundary search of a constraint: bracket from a seed, widen a counted number of times, then
Brent's method on the delay growth.

The probe gives the growth of the clock-to-output delay over its value at a long skew, or
infinity where the cell did not capture or captured the wrong value. A probe that does not
capture is a valid outcome with unbounded growth, never a failed point. Growth falls as the
skew grows, so the boundary is the skew where it crosses the criterion.
"""

import math
from dataclasses import dataclass, field

from scipy.optimize import brentq

CRITERION = 0.10
# a stand-in for unbounded growth that keeps Brent's arithmetic finite
CEILING = 10.0


class SearchError(Exception):
    pass


@dataclass
class Found:
    value: float
    runs: int
    widenings: int
    probes: dict = field(default_factory=dict)
    bracket: float = None


def search(probe, seed, half_width, widenings, tolerance, criterion=CRITERION):
    """The skew where probe(skew) crosses the criterion: the passing end of a final bracket
    narrower than tolerance (same units).

    Starts from [seed - half_width, seed + half_width]; each widening moves the side that
    holds no boundary out by the current width and doubles it. A bracket that holds no boundary
    after the counted widenings raises SearchError, naming the bracket.
    """
    if not half_width > 0 or not tolerance > 0 or widenings < 0:
        raise SearchError(f"bad search settings: half width {half_width}, tolerance "
                          f"{tolerance}, widenings {widenings}")
    probes = {}

    def excess(skew):
        skew = round(skew, 9)
        if skew not in probes:
            growth = probe(skew)
            if growth is None or (isinstance(growth, float) and math.isnan(growth)):
                raise SearchError(f"probe at {skew:g} gave no growth")
            probes[skew] = growth
        return min(probes[skew], CEILING) - criterion

    low, high = seed - half_width, seed + half_width
    width = 2 * half_width
    used = 0
    while True:
        low_excess, high_excess = excess(low), excess(high)
        if low_excess > 0 >= high_excess:
            break
        if used == widenings:
            raise SearchError(f"no boundary between {low:g} and {high:g} after {widenings} "
                              f"widenings")
        used += 1
        if low_excess <= 0:
            low -= width
        if high_excess > 0:
            high += width
        width *= 2
    if high_excess != 0:
        brentq(excess, low, high, xtol=tolerance)
    # the passing end of the final bracket, so the cell is known to work at the written value
    value = min(skew for skew, growth in probes.items() if min(growth, CEILING) <= criterion)
    failing = max(skew for skew, growth in probes.items() if min(growth, CEILING) > criterion)
    return Found(value, len(probes), used, dict(probes), value - failing)
