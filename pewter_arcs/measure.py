"""Crossings, delays, slews and integrals on sampled waveforms."""

import numpy as np


class MeasureError(Exception):
    pass


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1), interpolated linearly."""
    above = value >= level if direction > 0 else value <= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    span = np.where(v1 != v0, v1 - v0, 1.0)
    return t0 + (level - v0) / span * (t1 - t0)


def first_crossing(time, value, level, direction, start=-np.inf, stop=np.inf):
    found = crossings(time, value, level, direction)
    found = found[(found >= start) & (found <= stop)]
    return float(found[0]) if found.size else None


def last_crossing(time, value, level, direction, start=-np.inf, stop=np.inf):
    found = crossings(time, value, level, direction)
    found = found[(found >= start) & (found <= stop)]
    return float(found[-1]) if found.size else None


def edge_times(time, value, vdd, direction, thresholds, start, stop):
    """Threshold crossings of one output edge in the interval.

    The edge is the last passage through its delay threshold, so a glitch ahead of it is
    skipped; each slew threshold is the last passage before or the first after that point.
    Returns None where the edge is missing.
    """
    middle = last_crossing(time, value, thresholds["delay"] * vdd, direction, start, stop)
    if middle is None:
        return None
    lower = thresholds["slew_lower"] * vdd
    upper = thresholds["slew_upper"] * vdd
    if direction > 0:
        early = last_crossing(time, value, lower, +1, start, middle)
        late = first_crossing(time, value, upper, +1, middle, stop)
    else:
        early = last_crossing(time, value, upper, -1, start, middle)
        late = first_crossing(time, value, lower, -1, middle, stop)
    if early is None or late is None:
        return None
    return {"early": early, "middle": middle, "late": late}


def delay_and_slew(time, source, output, vdd, source_direction, output_direction,
                   thresholds, start, stop, name="output"):
    """Delay from the source's threshold crossing to the output's, and the output's slew."""
    at = first_crossing(time, source, thresholds["input"] * vdd, source_direction, start, stop)
    if at is None:
        raise MeasureError(f"input never crosses its threshold in {start:.4g}..{stop:.4g} s")
    edge = edge_times(time, output, vdd, output_direction,
                      {"delay": thresholds["output"], "slew_lower": thresholds["slew_lower"],
                       "slew_upper": thresholds["slew_upper"]}, at - 0.5 * (at - start), stop)
    if edge is None:
        raise MeasureError(f"{name} lacks its {'rising' if output_direction > 0 else 'falling'} "
                           f"edge after {at:.4g} s")
    return edge["middle"] - at, edge["late"] - edge["early"], edge


def integrate(time, value, start, stop):
    """Trapezoid integral over [start, stop], with the ends interpolated."""
    if stop <= start:
        raise MeasureError(f"empty interval {start:.4g}..{stop:.4g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"interval {start:.4g}..{stop:.4g} s outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.trapezoid(samples, points))


def average(time, value, start, stop):
    return integrate(time, value, start, stop) / (stop - start)


def settled_level(time, value, vdd, start, stop, fraction=0.1):
    """The logic level of a node held over [start, stop], or None where it sits between rails."""
    mean = average(time, value, start, stop)
    if mean <= fraction * vdd:
        return 0
    if mean >= (1 - fraction) * vdd:
        return 1
    return None
