"""Event energy from the VDD source, with the bookkeeping of the reference thread.

Energies are in fJ (V x fF x V), the internal power unit of the kit's header.
"""

from dataclasses import dataclass

from .measure import MeasureError, average, integrate

FEMTO = 1e15
SETTLE_TAIL = 0.1
SETTLE_SHARE = 0.01
SETTLE_FLOOR_FJ = 0.05
WINDOWS = ("full", "10-90")


class SettlingError(MeasureError):
    pass


def load_factor(window, thresholds=None):
    """Share of C VDD^2 that VDD delivers to a rising load within the window.

    Between the output's slew thresholds the load charges from lower to upper times VDD, all
    of it drawn from VDD, so the share is upper less lower (0.8 for 10 and 90%).
    """
    if window == "full":
        return 1.0
    if window == "10-90":
        if thresholds is None:
            raise ValueError("the 10-90 window needs the slew thresholds")
        share = thresholds["slew_upper"] - thresholds["slew_lower"]
        if not 0 < share < 1:
            raise ValueError(f"slew thresholds give a load share of {share}")
        return share
    raise ValueError(f"unknown integration window {window!r}")


@dataclass
class EventEnergy:
    start: float
    stop: float
    split: float
    static_before: float
    static_after: float
    static: float
    total: float
    tail: float


def supply_power(waves, vdd, source="i(vdd)"):
    """Power delivered by the VDD source; ngspice's branch current flows into its + node."""
    return -vdd * waves[source]


def event_energy(time, power, start, stop, split, before, after):
    """Supply energy of one event with its static part removed.

    before and after are (start, stop) intervals where the state before and after the
    edge is held still; the static power of the first counts up to split (the output's
    delay threshold crossing, or the input's for a still output), that of the second after.
    The last tenth of the window must carry less than 1% of max(|E|, 0.05 fJ) once the
    static part is removed, or the window did not hold the whole event.
    """
    total, static, static_before, static_after = less_static(time, power, start, stop, split,
                                                             before, after)
    tail_start = stop - SETTLE_TAIL * (stop - start)
    tail = integrate(time, power, tail_start, stop) - static_after * (stop - tail_start)
    limit = SETTLE_SHARE * max(abs(total) * FEMTO, SETTLE_FLOOR_FJ)
    if abs(tail) * FEMTO >= limit:
        raise SettlingError(f"window {start:.4g}..{stop:.4g} s not settled: last tenth holds "
                            f"{tail * FEMTO:.4g} fJ of {total * FEMTO:.4g} fJ")
    return EventEnergy(start, stop, split, static_before, static_after, static * FEMTO,
                       total * FEMTO, tail * FEMTO)


def less_static(time, value, start, stop, split, before, after):
    """Integral over the window less the held levels: before's up to split, after's beyond."""
    if not before[0] < before[1] <= start < split < stop <= after[0] < after[1]:
        raise MeasureError(f"intervals out of order: before {before}, window "
                           f"{start}..{stop}, split {split}, after {after}")
    level_before = average(time, value, *before)
    level_after = average(time, value, *after)
    static = level_before * (split - start) + level_after * (stop - split)
    return integrate(time, value, start, stop) - static, static, level_before, level_after


def held_energy(start, stop, split, level_before, level_after):
    """Energy of the held levels over [start, stop], before's up to split, after's beyond."""
    return level_before * max(0.0, min(stop, split) - start) + \
        level_after * max(0.0, stop - max(start, split))


def interval_energy(time, power, start, stop, split, level_before, level_after):
    """Integral over [start, stop] less the held levels."""
    return integrate(time, power, start, stop) - held_energy(start, stop, split, level_before,
                                                             level_after)


def windowed(time, power, early, late, split, full):
    """The event between the output's slew crossings, taken in time order, with the static
    levels of the full-window event. No settling test: the window ends mid-event by design."""
    start, stop = min(early, late), max(early, late)
    static = held_energy(start, stop, split, full.static_before, full.static_after)
    total = integrate(time, power, start, stop) - static
    return EventEnergy(start, stop, split, full.static_before, full.static_after, static * FEMTO,
                       total * FEMTO, 0.0)


def load_energy(output_edge, load_farads, vdd, window="full", thresholds=None):
    """The load's share of the supply energy: k C VDD^2 on a rising output, else 0."""
    if output_edge == "rise":
        return load_factor(window, thresholds) * load_farads * vdd * vdd * FEMTO
    if output_edge in ("fall", "still"):
        return 0.0
    raise ValueError(f"unknown output edge {output_edge!r}")


def split_results(cell_energy, output_edge, load_farads, vdd):
    """rise_power or fall_power under both switching_power_split_model settings.

    Method A (false) keeps the cell's own energy; method B (true) moves half of
    C VDD^2 onto the rising edge and takes it off the falling one.
    """
    half = 0.5 * load_farads * vdd * vdd * FEMTO
    if output_edge == "rise":
        return cell_energy, cell_energy + half
    if output_edge == "fall":
        return cell_energy, cell_energy - half
    if output_edge == "still":
        return cell_energy, cell_energy
    raise ValueError(f"unknown output edge {output_edge!r}")


def leakage_power(waves, levels, vdd, inside=None):
    """Leakage of a held state in W (at the operating point, or averaged where inside), with
    the power all sources deliver and the sum of their currents.

    Near 0.7 V the netlist's 10 uOhm resistors and the model's 1 mOhm clamp leave a node's
    current known only to about 11 pA, so leakage is read where the current returns, at VSS
    and at the inputs held low, whose terminals sit at 0 V.
    """
    def current(name):
        values = waves[name] if inside is None else waves[name][inside]
        if len(values) == 0:
            raise MeasureError(f"no time point to read {name} at")
        return float(values.mean()) if inside is not None else float(values[0])

    returned = current("i(vss)")
    delivered = -vdd * current("i(vdd)")
    residue = current("i(vdd)") + returned
    for pin, level in levels.items():
        flowing = current(f"i(vin_{pin.lower()})")
        residue += flowing
        if level:
            delivered -= vdd * flowing
        else:
            returned += flowing
    return {"power": vdd * returned, "supply": delivered, "residue": residue}

