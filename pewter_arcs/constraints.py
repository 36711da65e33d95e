"""Constraint arcs: setup and hold of each captured input against the clock edge that captures
it, recovery and removal of each set and reset pin against that edge, the non-sequential setup
and hold of one asynchronous pin against another, and the minimum pulse width of the clock and
of each asynchronous pin, each a boundary search of short ngspice runs.

Setup and hold: the criterion is a 10% growth of the clock-to-output delay over its value at
a long skew. A latch's setup against its closing edge grows the data-to-output delay instead,
and its hold has a still output: the stored value must stay and the output's excursion must
stay under a tenth of VDD, which the search reads as growth reaching 10% at that excursion.
A clock gate's enable that falls before the edge, or rises after it, must leave GCLK low in
the same way. Pulse width: the shortest pulse at which the cell still captures and the output
settles within 10% of a rail; an enabled clock gate's GCLK must follow a high pulse to within
a tenth of VDD of the rail. Recovery, removal and the non-sequential pair take whichever of the
two criteria their right order of release gives: growth of the delay from the edge that moves
the output, or a still output. Every search of a table row starts from its neighbour's result
with a narrow bracket; the first point of a row starts wider.
"""

import concurrent.futures
import math
import sys
import threading
from dataclasses import dataclass, field

from .measure import MeasureError, first_crossing, last_crossing, settled_level
from .search import CRITERION, SearchError, search
from .spice import Failure, Job, cores, execute
from .tables import lookup

PICO = 1e12
TOLERANCE_PS = 0.5
FIRST_HALF_WIDTH_PS = 20.0
SEED_HALF_WIDTH_PS = 4.0
LINE_HALF_WIDTH_PS = 1.0
PLANE_HALF_WIDTH_PS = 0.5
WIDENINGS = 5
LONG_SKEW_PS = 400.0
LONG_PULSE_PS = 600.0
LEAD = 30e-12
PROBE_SETTLE = 400e-12
FIRST_SEED_PS = {"setup": 20.0, "hold": 0.0, "recovery": 20.0, "removal": 0.0,
                 "non_seq_setup": 20.0, "non_seq_hold": 0.0, "pulse": 40.0}
# the constrained pin moves before the related one by the skew; in the others, after it
LEADING = ("setup", "recovery", "non_seq_setup")
RELEASES = ("recovery", "removal", "non_seq_setup", "non_seq_hold")
CHECKS = ("non_seq_setup", "non_seq_hold", "setup", "hold", "recovery", "removal")
PULSES = {"high": "rise", "low": "fall"}
BOUND_SHARE = 0.05
BOUND_PS = 2.0
ADDED_POINTS = 2
PASS_GROWTH = -1.0
STILL_SHARE = 0.10


class ConstraintError(Exception):
    pass


@dataclass
class Probe:
    """One constraint table: its kind, the pins and edges, and the node it starts from."""
    check: str           # setup, hold, recovery, removal, non_seq_setup, non_seq_hold or pulse
    pin: str             # constrained pin (the pulsed pin itself for a pulse)
    clock: str           # related pin
    edge: str            # constrained pin's edge; for a pulse, rise is a high pulse
    node: tuple
    output: str
    direction: int       # the output's move when the cell captures
    expected: int        # the output's level after it
    when: dict = field(default_factory=dict)
    capture: str = "rise"          # the related pin's edge that the check refers to
    origin: str = "clock"          # the delay runs from the related pin's crossing, or the pin's
    criterion: str = "delay"       # delay growth, or a still output (a latch's hold, removal)
    expression: str = None         # a worst-state table's Liberty when ("" for none)

    @property
    def name(self):
        if self.expression is not None:
            return f"{label(self.check)} {self.pin} {self.edge}" + \
                (f" when {self.expression}" if self.expression else "")
        when = " ".join(f"{pin}={level}" for pin, level in self.when.items())
        return f"{label(self.check)} {self.pin} {self.edge}" + (f" when {when}" if when else "")


def label(check):
    """A check as table names spell it: words apart, because --constraint-tables joins them
    with underscores."""
    return check.replace("_", " ")


def check_of(kind):
    """(check, related-pin edge) of a constraint timing type."""
    for check in CHECKS:
        if kind.startswith(check + "_") and kind[len(check) + 1:] in ("rising", "falling"):
            return check, clock_edge(kind)
    raise ConstraintError(f"{kind} is not searched yet")


def clock_edge(timing_type):
    return "rise" if timing_type.endswith("rising") else "fall"


def clock_kind(description, clock):
    kinds = {found["clock_kind"] for found in description["outputs"].values()
             if found.get("clock") == clock}
    if len(kinds) != 1:
        raise ConstraintError(f"outputs disagree on what {clock} is: {sorted(kinds)}")
    return kinds.pop()


def pulse_edges(description, clock, captured=None):
    """High and low pulses of an edge clock. A latch enable has only the pulse that opens it:
    a pulse that closes it and opens it again moves nothing. A disabled clock gate has only the
    low pulse, in which its latch takes the enable in; its output never follows a high one."""
    kind = clock_kind(description, clock)
    if kind == "gate" and captured == 0:
        return ("fall",)
    if kind != "latch":
        return ("rise", "fall")
    active = {found["active"] for found in description["outputs"].values()
              if found.get("clock") == clock}
    return ("rise",) if active == {1} else ("fall",)


def class_edges(description, arc, group=None):
    """The pulses of a pulse-width arc, for one of its classes where given. An asynchronous
    pin has the one pulse that discovery names, its active level; a clock has those of
    pulse_edges."""
    if "pulse" in arc:
        if arc["pulse"] not in PULSES:
            raise ConstraintError(f"pulse width of {arc['pin']} has a {arc['pulse']!r} pulse")
        return (PULSES[arc["pulse"]],)
    return pulse_edges(description, arc["pin"], None if group is None else class_value(arc, group))


def class_value(arc, group):
    """What a pulse class leaves stored: the value a clock pulse captures or the value an
    asynchronous pulse forces."""
    key = "forced" if "pulse" in arc else "captured"
    if key not in group:
        raise ConstraintError(f"pulse class {group.get('when')} of {arc['pin']} has no {key} value")
    return group[key]


def probes(plan):
    """Every constraint table of the cell, with the node each probe starts from."""
    navigator = plan.navigator
    inputs = navigator.inputs
    found = []
    for arc in plan.description["constraints"]:
        kind = arc.get("timing_type")
        if not kind:
            raise ConstraintError(f"constraint arc of {arc.get('pin')} has no timing type")
        if kind == "min_pulse_width":
            others = [pin for pin in inputs if pin != arc["pin"]]
            states = [dict(zip(others, levels)) for levels in
                      sorted({tuple(node[0][inputs.index(pin)] for pin in others)
                              for node in navigator.nodes})]
            groups = [(None, None, states)]
            if "classes" in arc:
                groups = [(group, class_value(arc, group), group["states"])
                          for group in arc["classes"]]
            for edge in ("rise", "fall"):
                for group, value, members in groups:
                    if edge not in class_edges(plan.description, arc, group):
                        continue
                    for state in members:
                        probe = pulse_probe(navigator, arc["pin"], edge, state)
                        if "pulse" in arc and group is not None and probe.expected != value:
                            raise ConstraintError(
                                f"{probe.name} leaves {probe.output} at {probe.expected}, its "
                                f"class {group['when']} at {value}")
                        found.append(probe)
            continue
        check, capture = check_of(kind)
        if check in ("setup", "hold"):
            latch = clock_kind(plan.description, arc["related_pin"]) == "latch"
            make = latch_probe if latch else setup_hold_probe
            for edge in ("rise", "fall"):
                for side in arc.get("when", [{}]):
                    found.append(make(navigator, check, arc["pin"], arc["related_pin"], edge,
                                      capture, side))
            continue
        active = plan.description.get("pins", {}).get(arc["pin"], {}).get("active_level")
        if active not in (0, 1):
            raise ConstraintError(f"{kind} of {arc['pin']}, which has no active level")
        for side in arc.get("when", [{}]):
            found.append(release_probe(navigator, check, arc["pin"], arc["related_pin"],
                                       "fall" if active else "rise", capture, side))
    return found


def worst_groups(plan, chosen):
    """{name: (worst-state probe, member probes)} of the tables that hold, at each point, the
    worst of several side states: setup and hold without `when` over the states discovery
    names, recovery, removal and the non-sequential pair without `when` over theirs (as the
    kit writes them, even of one state), and each pulse class over its states. A pulse class of
    one state is that state's table."""
    by_name = {probe.name: probe for probe in chosen}
    groups = {}
    for arc in plan.description["constraints"]:
        kind = arc.get("timing_type")
        if kind == "min_pulse_width":
            for group in arc.get("classes", []):
                if len(group["states"]) < 2:
                    continue
                for edge in class_edges(plan.description, arc, group):
                    members = [probe for probe in chosen if probe.check == "pulse" and
                               probe.pin == arc["pin"] and probe.edge == edge and
                               probe.when in group["states"]]
                    groups[f"pulse {arc['pin']} {edge} when {group['when']}"] = \
                        (members, group["when"])
            continue
        check, _ = check_of(kind)
        if check in ("setup", "hold") and len(arc.get("when", [{}])) < 2:
            continue
        if check not in ("setup", "hold") and not arc.get("when"):
            continue
        for edge in ("rise", "fall"):
            members = [probe for probe in chosen if probe.check == check and
                       probe.pin == arc["pin"] and probe.edge == edge and
                       probe.when in arc["when"]]
            if check in RELEASES and not members:
                continue
            groups[f"{label(check)} {arc['pin']} {edge}"] = members
    found = {}
    for name, members in groups.items():
        expression = ""
        if isinstance(members, tuple):
            members, expression = members
        if not members:
            raise ConstraintError(f"{name} has no member table")
        head = members[0]
        found[name] = (Probe(head.check, head.pin, head.clock, head.edge, head.node, head.output,
                             head.direction, head.expected, {}, head.capture, head.origin,
                             head.criterion, expression), members)
        if found[name][0].name != name:
            raise ConstraintError(f"worst-state table {name} is named {found[name][0].name}")
    unknown = [probe.name for _, members in found.values() for probe in members
               if probe.name not in by_name]
    if unknown:
        raise ConstraintError(f"worst-state members {unknown} are no tables")
    return found


def moved(before, after, outputs):
    changes = [(pin, b, a) for pin, b, a in zip(outputs, before[1], after[1]) if b != a]
    if len(changes) != 1:
        raise ConstraintError(f"{len(changes)} outputs move from {before} to {after}")
    pin, old, new = changes[0]
    return pin, (+1 if new > old else -1), new


def holds(node, inputs, when):
    return all(node[0][inputs.index(pin)] == level for pin, level in when.items())


def setup_hold_probe(navigator, check, pin, clock, edge, capture, when=None):
    """The first node, in sorted order, from which the capturing edge takes the pin's new
    level (setup) or keeps its old one (hold), in the side state when names."""
    inputs = navigator.inputs
    when = dict(when or {})
    old = 0 if edge == "rise" else 1
    before = 0 if capture == "rise" else 1
    # A still output is the right result only where no state gives a move: a clock gate's
    # enable that falls before the edge, or rises after it, leaves GCLK low.
    for still in (False, True):
        for node in sorted(navigator.nodes):
            if node[0][inputs.index(pin)] != old or node[0][inputs.index(clock)] != before or \
                    not holds(node, inputs, when):
                continue
            # the capture must take the pin: its old and new level give unlike outputs
            flipped = navigator.edges.get((node, inputs.index(pin)))
            kept = navigator.edges.get((node, inputs.index(clock)))
            taken = None if flipped is None else navigator.edges.get((flipped, inputs.index(clock)))
            if kept is None or taken is None or kept[1] == taken[1]:
                continue
            if check == "setup":
                start = navigator.edges.get((node, inputs.index(pin)))
                if start is None or start[1] != node[1]:
                    continue
            else:
                start = node
            after = navigator.edges.get((start, inputs.index(clock)))
            if after is None or (after[1] == start[1]) != still:
                continue
            if not still:
                output, direction, expected = moved(start, after, navigator.outputs)
                return Probe(check, pin, clock, edge, node, output, direction, expected, when,
                             capture=capture)
            # the wrong capture would move the output that the right one holds
            wrong = kept if check == "setup" else taken
            output, direction, _ = moved(after, wrong, navigator.outputs)
            level = after[1][navigator.outputs.index(output)]
            return Probe(check, pin, clock, edge, node, output, direction, level, when,
                         capture=capture, criterion="still")
    raise ConstraintError(f"no state where the {capture} of {clock} captures {pin} {edge} "
                          f"({check}{', when ' + str(when) if when else ''})")


def latch_probe(navigator, check, pin, clock, edge, capture, when=None):
    """Setup: the pin's edge passes through the open latch and the closing edge keeps it; the
    delay runs from the pin's crossing. Hold: the pin moves after the closing edge and the
    output must stay at the value stored."""
    inputs = navigator.inputs
    when = dict(when or {})
    old = 0 if edge == "rise" else 1
    open_level = 1 if capture == "fall" else 0
    for node in sorted(navigator.nodes):
        if node[0][inputs.index(pin)] != old or node[0][inputs.index(clock)] != open_level or \
                not holds(node, inputs, when):
            continue
        if check == "setup":
            start = navigator.edges.get((node, inputs.index(pin)))
            if start is None or start[1] == node[1]:
                continue
            closed = navigator.edges.get((start, inputs.index(clock)))
            if closed is None or closed[1] != start[1]:
                continue
            output, direction, expected = moved(node, start, navigator.outputs)
            return Probe(check, pin, clock, edge, node, output, direction, expected, when,
                         capture=capture, origin="data")
        closed = navigator.edges.get((node, inputs.index(clock)))
        if closed is None or closed[1] != node[1]:
            continue
        after = navigator.edges.get((closed, inputs.index(pin)))
        passed = navigator.edges.get((node, inputs.index(pin)))
        if after is None or after[1] != closed[1] or passed is None or passed[1] == node[1]:
            continue
        # the output that the pin would move through the open latch must hold its level
        output, direction, _ = moved(node, passed, navigator.outputs)
        level = node[1][navigator.outputs.index(output)]
        return Probe(check, pin, clock, edge, node, output, direction, level, when,
                     capture=capture, criterion="still")
    raise ConstraintError(f"no state where the {capture} of {clock} closes on {pin} {edge} "
                          f"({check})")


def release_probe(navigator, check, pin, related, edge, capture, when=None):
    """Recovery, removal or the non-sequential pair: the pin releases (edge) before the related
    pin's edge (recovery, non_seq_setup) or after it, from a node where the pin is active. The
    right order ends in another state than the wrong one. Where the right order moves the output,
    the criterion is the growth of the delay from the edge that moves it (the related pin's for
    recovery, the pin's own where the pin's release alone moves it); where it moves nothing, the
    output must stay still."""
    inputs, outputs = navigator.inputs, navigator.outputs
    when = dict(when or {})
    active = 1 if edge == "fall" else 0
    before = 0 if capture == "rise" else 1
    first, second = (pin, related) if check in LEADING else (related, pin)
    for node in sorted(navigator.nodes):
        if node[0][inputs.index(pin)] != active or node[0][inputs.index(related)] != before or \
                not holds(node, inputs, when):
            continue
        middle = navigator.edges.get((node, inputs.index(first)))
        right = None if middle is None else navigator.edges.get((middle, inputs.index(second)))
        other = navigator.edges.get((node, inputs.index(second)))
        wrong = None if other is None else navigator.edges.get((other, inputs.index(first)))
        if right is None or wrong is None or right[1] == wrong[1]:
            continue
        if middle[1] == node[1] and right[1] == node[1]:
            # the wrong order would move the output that the right one holds
            output, direction, _ = moved(node, wrong, outputs)
            level = node[1][outputs.index(output)]
            return Probe(check, pin, related, edge, node, output, direction, level, when,
                         capture=capture, criterion="still")
        if middle[1] != node[1] and right[1] != middle[1]:
            continue
        mover = first if middle[1] != node[1] else second
        output, direction, expected = moved(node, right, outputs)
        return Probe(check, pin, related, edge, node, output, direction, expected, when,
                     capture=capture, origin="data" if mover == pin else "clock")
    raise ConstraintError(f"no state where the order of {pin} {edge} and the {capture} of "
                          f"{related} decides the output ({check}"
                          f"{', when ' + str(when) if when else ''})")


def pulse_probe(navigator, clock, edge, when):
    inputs = navigator.inputs
    before = 0 if edge == "rise" else 1
    for node in sorted(navigator.nodes):
        if node[0][inputs.index(clock)] != before or \
                any(node[0][inputs.index(pin)] != level for pin, level in when.items()):
            continue
        middle = navigator.edges.get((node, inputs.index(clock)))
        if middle is None:
            continue
        after = navigator.edges.get((middle, inputs.index(clock)))
        if after is None or after[1] == node[1]:
            continue
        output, direction, expected = moved(node, after, navigator.outputs)
        return Probe("pulse", clock, clock, edge, node, output, direction, expected, dict(when))
    # a clock gate's enabled output follows the pulse and comes back
    for node in sorted(navigator.nodes):
        if node[0][inputs.index(clock)] != before or \
                any(node[0][inputs.index(pin)] != level for pin, level in when.items()):
            continue
        middle = navigator.edges.get((node, inputs.index(clock)))
        if middle is None or middle[1] == node[1]:
            continue
        if navigator.edges.get((middle, inputs.index(clock))) != node:
            continue
        output, direction, _ = moved(node, middle, navigator.outputs)
        level = node[1][navigator.outputs.index(output)]
        return Probe("pulse", clock, clock, edge, node, output, direction, level, dict(when),
                     criterion="follow")
    raise ConstraintError(f"no state where a {edge} pulse of {clock} moves an output "
                          f"with {when}")


class Runner:
    """Probe runs of one cell: each builds a deck with the plan's sequencer and settings."""

    def __init__(self, plan, load, settle=PROBE_SETTLE):
        self.plan = plan
        self.cell = plan.cell
        self.load = load
        self.settle = settle
        self.starts = {}
        self.lock = threading.Lock()

    def start(self, probe, sequencer):
        """One set-up run a table: the settled cycle into the probe's node, the same for
        every skew and slew."""
        with self.lock:
            if probe.name not in self.starts:
                self.starts[probe.name] = self.plan.saved_state(
                    f"set-up constraint {probe.name}", sequencer, sequencer.schedule.time)
            return self.starts[probe.name]

    def job(self, probe, skew_ps, pin_slew_ps, clock_slew_ps, name):
        plan, cell = self.plan, self.cell
        # an output that moves into a heavy load needs the heavy wait on the way in as well
        sequencer = plan.sequencer(max(PROBE_SETTLE, self.settle))
        sequencer.lead_in(probe.node, probe.pin, plan.clock)
        start = self.start(probe, sequencer)
        schedule = sequencer.schedule
        base = schedule.time + LEAD
        skew = skew_ps * 1e-12
        clock_ramp = schedule.ramp(clock_slew_ps * 1e-12)
        into = +1 if probe.edge == "rise" else -1
        if probe.check == "pulse":
            # the ramps add where they overlap, so the width between the 50% crossings is
            # the skew for any pulse wider than half a ramp
            first = base + 0.5 * clock_ramp
            second = first + skew
            schedule.edge(probe.clock, into, clock_slew_ps * 1e-12, start=first - 0.5 * clock_ramp)
            schedule.edge(probe.clock, -into, clock_slew_ps * 1e-12,
                          start=second - 0.5 * clock_ramp, overlap=True)
            end = second + 0.5 * clock_ramp
            clock_middle = first
        else:
            pin_ramp = schedule.ramp(pin_slew_ps * 1e-12)
            offset = skew if probe.check in LEADING else -skew
            clock_middle = base + max(0.5 * clock_ramp, 0.5 * pin_ramp + offset)
            data_middle = clock_middle - offset
            capture = +1 if probe.capture == "rise" else -1
            schedule.edge(probe.pin, into, pin_slew_ps * 1e-12, start=data_middle - 0.5 * pin_ramp)
            schedule.edge(probe.clock, capture, clock_slew_ps * 1e-12,
                          start=clock_middle - 0.5 * clock_ramp)
            end = max(data_middle + 0.5 * pin_ramp, clock_middle + 0.5 * clock_ramp)
        schedule.time = end + self.settle
        stop = schedule.time
        setting = plan.settings["constraint"]
        loads = {probe.output: self.load}
        thresholds = cell.thresholds
        if not setting.restart:
            start = None

        def make(step):
            if start is None:
                return cell.deck(f"constraint {probe.name} {name}", schedule, loads, stop, step,
                                 template=setting.template)
            part = schedule.after(start.time)
            return cell.deck(f"constraint {probe.name} {name}", part, loads, part.time, step,
                             template=setting.template, initial=start.voltages(step))

        def measure(waves):
            if start is None:
                sequencer.verify(waves)
            else:
                waves = waves.shifted(start.time)
                sequencer.verify(waves, after=start.time)
            output = waves[f"v({probe.output.lower()})"]
            level = settled_level(waves.time, output, cell.vdd, stop - 50e-12, stop)
            if probe.check == "pulse" and probe.criterion == "follow":
                return 0.0 if level == probe.expected and followed(
                    waves.time, output, probe.direction, cell.vdd, first, end,
                    self.settle) else math.inf
            if probe.check == "pulse":
                return 0.0 if level == probe.expected else math.inf
            if level != probe.expected:
                return math.inf
            if probe.criterion == "still":
                return excursion(waves.time, output, probe.expected * cell.vdd, base)
            if probe.origin == "data":
                into_level = +1 if probe.edge == "rise" else -1
                origin = first_crossing(waves.time, waves[f"v({probe.pin.lower()})"],
                                        thresholds["input"] * cell.vdd, into_level,
                                        data_middle - pin_ramp, data_middle + pin_ramp)
                name = probe.pin
            else:
                origin = first_crossing(waves.time, waves[f"v({probe.clock.lower()})"],
                                        thresholds["input"] * cell.vdd, capture,
                                        clock_middle - clock_ramp, clock_middle + clock_ramp)
                name = probe.clock
            if origin is None:
                raise MeasureError(f"{name} never crosses its threshold")
            out = last_crossing(waves.time, output, thresholds["output"] * cell.vdd,
                                probe.direction, origin, stop)
            return math.inf if out is None else out - origin

        return Job(f"constraint {probe.name} {name}", cell.netlist, make, measure,
                   setting.max_step)

    def run(self, job):
        found = execute(self.plan.simulator, job)
        if isinstance(found, Failure):
            raise ConstraintError(f"{found.name}: {found.reason}")
        return found


def followed(time, values, direction, vdd, start, stop, settle=PROBE_SETTLE):
    """The output reached within a tenth of VDD of the rail it moved to, between start and
    the settling time after stop."""
    inside = (time >= start) & (time <= stop + settle)
    if not inside.any():
        raise ConstraintError(f"no time point between {start:.4g} and {stop:.4g} s")
    if direction > 0:
        return float(values[inside].max()) >= (1.0 - STILL_SHARE) * vdd
    return float(values[inside].min()) <= STILL_SHARE * vdd


def excursion(time, values, level, start):
    """Largest distance of a waveform from its held level after start, in V."""
    inside = time >= start
    if not inside.any():
        raise ConstraintError(f"no time point after {start:.4g} s")
    return float(abs(values[inside] - level).max())


def still_growth(excursion, vdd):
    """A still output's excursion read as growth: the criterion exactly at STILL_SHARE of VDD."""
    if not math.isfinite(excursion):
        return math.inf
    if excursion < 0:
        raise ConstraintError(f"negative excursion {excursion}")
    return CRITERION * excursion / (STILL_SHARE * vdd)


@dataclass
class Point:
    value: float = None
    runs: int = 0
    reason: str = None
    heavy: float = None


def heavy_criterion(probe):
    """Pulse widths and still outputs, whose criterion is not relative to a delay, so a heavy
    load can need more than the probe load."""
    return probe.check == "pulse" or probe.criterion == "still"


def reference_key(probe, load, clock_slew, pin_slew):
    """What the long-skew reference depends on: the constraint kind, the output edge that the
    probe expects (the captured value), the load, the side state and the related-pin slew.
    A delay measured from the constrained pin's crossing depends on its slew too."""
    when = " ".join(f"{pin}={level}" for pin, level in probe.when.items())
    return (probe.check, probe.pin, probe.edge, probe.output, probe.direction, probe.expected,
            load, when, clock_slew, pin_slew if probe.origin == "data" else None)


def seed(values, row, column, first, second):
    """Seed and half width of a point's search from points that the fixed order has already
    found. Inside a table: the plane through the three neighbours before it, moved by the mean
    of the plane's own misses at the two neighbours that have one. Along the first row or
    column: the mean of two lines through the two points before it, one in the slew and one in
    the index, because the boundary bends between the two on the kit's doubling axes. Next to
    the first point: that point. None where a named neighbour has no value."""
    def at(i, j):
        return values[i][j]

    def plane(i, j):
        return at(i - 1, j) + at(i, j - 1) - at(i - 1, j - 1)

    if row > 0 and column > 0:
        named = [(row - 1, column), (row, column - 1), (row - 1, column - 1)]
        if any(at(*point) is None for point in named):
            return None
        misses = [at(i, j) - plane(i, j) for i, j in named[:2]
                  if i > 0 and j > 0 and None not in (at(i - 1, j), at(i, j - 1), at(i - 1, j - 1))]
        return plane(row, column) + (sum(misses) / len(misses) if misses else 0.0), \
            PLANE_HALF_WIDTH_PS * max(spread(first, row), spread(second, column))
    if row == 0 and column == 0:
        return None
    axis, position = (second, column) if row == 0 else (first, row)

    def along(step):
        return at(row, column - step) if row == 0 else at(row - step, column)

    if position >= 2 and along(1) is not None and along(2) is not None:
        ratio = (axis[position] - axis[position - 1]) / (axis[position - 1] - axis[position - 2])
        return along(1) + 0.5 * (ratio + 1.0) * (along(1) - along(2)), \
            LINE_HALF_WIDTH_PS * spread(axis, position)
    if along(1) is not None:
        return along(1), SEED_HALF_WIDTH_PS
    return None


def spread(axis, position):
    """How much wider than the kit's doubling steps an axis steps into a position: the step
    over the one before it, over two, and never below one. The kit's 7-point axes give one,
    the 3 by 3 sample's 5, 40, 320 ps gives four at its last point."""
    if position < 2:
        return 1.0
    ratio = (axis[position] - axis[position - 1]) / (axis[position - 1] - axis[position - 2])
    return max(1.0, ratio / 2.0)


def neighbours(row, column):
    """The points whose values a point's seed is made from, which it waits for."""
    if row > 0 and column > 0:
        return [(row - 1, column), (row, column - 1), (row - 1, column - 1)]
    if row == 0 and column > 0:
        return [(0, column - step) for step in (1, 2) if column - step >= 0]
    if column == 0 and row > 0:
        return [(row - step, 0) for step in (1, 2) if row - step >= 0]
    return []


class References:
    """Long-skew reference probes, one a key, shared by every search with that key."""

    def __init__(self, runner):
        self.runner = runner
        self.found = {}
        self.locks = {}
        self.lock = threading.Lock()

    def get(self, probe, clock_slew, pin_slew):
        key = reference_key(probe, self.runner.load, clock_slew, pin_slew)
        with self.lock:
            gate = self.locks.setdefault(key, threading.Lock())
        with gate:
            if key not in self.found:
                skew = LONG_PULSE_PS if probe.check == "pulse" else LONG_SKEW_PS
                row = f"{pin_slew:g}ps " if pin_slew is not None else ""
                value = self.runner.run(self.runner.job(
                    probe, skew, pin_slew, clock_slew, f"{row}{clock_slew:g}ps reference"))
                self.found[key] = (value, skew, True)
                return value, skew, True
            value, skew, _ = self.found[key]
            return value, skew, False


def search_point(runner, references, probe, pin_slew, clock_slew, start, half,
                 reference_pin_slew=None, tolerance=TOLERANCE_PS):
    """One point's boundary, searched from a seed. The reference run counts to the first
    search that needs it; where the delay runs from the clock, every row shares the reference
    made at the table's first constrained-pin slew."""
    point = Point()
    row = f"{pin_slew:g}ps " if pin_slew is not None else ""
    if probe.origin == "data" or reference_pin_slew is None:
        reference_pin_slew = pin_slew
    try:
        reference, reference_skew, made = references.get(probe, clock_slew, reference_pin_slew)
        point.runs += made
        if not math.isfinite(reference):
            raise SearchError(f"the cell does not capture at {reference_skew:g} ps")
        if probe.criterion == "still" and still_growth(reference, runner.cell.vdd) >= CRITERION:
            raise SearchError(f"the output moves {reference:.3g} V at {reference_skew:g} ps")

        def probe_at(skew):
            if probe.check == "pulse" and skew < 0.5 * clock_slew / runner.cell.slew_span:
                # narrower than half a ramp, the pulse never reaches its threshold
                return math.inf
            point.runs += 1
            value = runner.run(runner.job(probe, skew, pin_slew, clock_slew,
                                          f"{row}{clock_slew:g}ps {skew:.4f}"))
            if probe.check == "pulse":
                return PASS_GROWTH if value == 0.0 else math.inf
            if probe.criterion == "still":
                return still_growth(value, runner.cell.vdd)
            return value / reference - 1.0

        point.value = search(probe_at, start, half, WIDENINGS, tolerance).value
    except (SearchError, ConstraintError) as error:
        point.reason = f"{probe.name} at {row}{clock_slew:g}ps: {error}"
    return point


def passes_at(runner, probe, pin_slew, clock_slew, skew):
    """Whether one run at skew captures the pulse or keeps the output still; a failed run
    counts as no."""
    row = f"{pin_slew:g}ps " if pin_slew is not None else ""
    try:
        value = runner.run(runner.job(probe, skew, pin_slew, clock_slew,
                                      f"{row}{clock_slew:g}ps {skew:.4f}"))
    except ConstraintError:
        return False
    if probe.check == "pulse":
        return value == 0.0
    return still_growth(value, runner.cell.vdd) <= CRITERION


def worse_point(runner, references, probe, pin_slew, clock_slew, start, half,
                reference_pin_slew=None, heavy=None):
    """One point at the probe load and, where heavy gives a runner and its references and the
    criterion allows, at that heavier load too; the worse of the two. The heavy load is
    searched only where one run at the first value fails there, because otherwise the first
    value holds at both loads."""
    point = search_point(runner, references, probe, pin_slew, clock_slew, start, half,
                         reference_pin_slew)
    if heavy is None or not heavy_criterion(probe) or point.reason:
        return point
    heavy_runner, heavy_references, width = heavy
    point.runs += 1
    if passes_at(heavy_runner, probe, pin_slew, clock_slew, point.value):
        return point
    # the bracket opens by the output's slowest transition at the heavy load, because a clock
    # gate's output there needs a pulse of about that width to reach the rail
    found = search_point(heavy_runner, heavy_references, probe, pin_slew, clock_slew,
                         point.value + width, width, reference_pin_slew)
    point.runs += found.runs
    if found.reason:
        point.reason = f"{found.reason} at {heavy_runner.load * 1e15:g} fF"
        point.value = None
        return point
    point.heavy = found.value
    point.value = max(point.value, found.value)
    return point


def constraint_tables(plan, grid, load, workers=None, only=None, heavy=None):
    """{probe name: (probe, index_1, index_2, points)}, refined between points, with the
    intervals that refinement could not bring within the bound.

    grid(probe) gives (constrained-pin slews, related-pin slews); a pulse table has one axis.
    Every point's search is seeded from the neighbours that the fixed order names and waits
    for them, so no value depends on which run of the pool ends first. only, where given,
    names the tables to search. heavy, where given, is (load, settle) of a second output load at
    which pulse widths and still outputs are searched too, each of their points holding the
    worse of the two.
    """
    runner = Runner(plan, load)
    references = References(runner)
    if heavy is not None:
        heavy_load, heavy_wait, *transition = heavy
        heavy_runner = Runner(plan, heavy_load, heavy_wait)
        heavy = (heavy_runner, References(heavy_runner),
                 max([SEED_HALF_WIDTH_PS] + [value * 1e12 for value in transition]))
    tables = {}
    waiting = {}
    chosen = probes(plan)
    composites = worst_groups(plan, chosen)
    if only is not None:
        known = {probe.name for probe in chosen} | set(composites)
        unknown = sorted(set(only) - known)
        if unknown:
            raise ConstraintError(f"no constraint table {', '.join(unknown)}; the cell has "
                                  f"{', '.join(sorted(known))}")
        wanted = set(only)
        for name in only:
            wanted |= {probe.name for probe in composites.get(name, (None, []))[1]}
        chosen = [probe for probe in chosen if probe.name in wanted]
        composites = {name: found for name, found in composites.items() if name in only}
    for probe in chosen:
        first, second = grid(probe)
        tables[probe.name] = (probe, first, second,
                              [[None] * len(second) for _ in first])
        for row in range(len(first)):
            for column in range(len(second)):
                waiting[(probe.name, row, column)] = set(
                    (probe.name, *point) for point in neighbours(row, column))
    workers = workers or plan.options.workers or cores()
    done = set()
    counts = {name: 0 for name in tables}

    def submit(pool, key):
        name, row, column = key
        probe, first, second, points = tables[name]
        values = [[None if found is None else found.value for found in line] for line in points]
        seeded = seed(values, row, column, first, second)
        if seeded is None:
            seeded = FIRST_SEED_PS[probe.check], FIRST_HALF_WIDTH_PS
        return pool.submit(worse_point, runner, references, probe, first[row], second[column],
                           *seeded, first[0], heavy)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for key in sorted(waiting, key=lambda item: (item[1] + item[2], item)):
            if not waiting[key]:
                futures[submit(pool, key)] = key
        for key in futures.values():
            del waiting[key]
        while futures:
            finished, _ = concurrent.futures.wait(futures, return_when="FIRST_COMPLETED")
            for future in sorted(finished, key=lambda item: futures[item]):
                name, row, column = futures.pop(future)
                tables[name][3][row][column] = future.result()
                done.add((name, row, column))
                counts[name] += 1
                probe, first, second, points = tables[name]
                if counts[name] == len(first) * len(second):
                    failed = sum(point.reason is not None for line in points for point in line)
                    heavier = sum(point.heavy is not None and point.heavy >= point.value
                                  for line in points for point in line)
                    print(f"constraint tables: {name} done, {failed} failed searches"
                          + (f", {heavier} points from the heavy load"
                             if heavy is not None and heavy_criterion(probe) else ""),
                          file=sys.stderr, flush=True)
            ready = sorted((key for key, needs in waiting.items() if needs <= done),
                           key=lambda item: (item[1] + item[2], item))
            for key in ready:
                del waiting[key]
                futures[submit(pool, key)] = key
    if waiting:
        raise ConstraintError(f"{len(waiting)} constraint points never became ready")
    refined = {name: Table(probe, list(first), list(second), points)
               for name, (probe, first, second, points) in tables.items()}
    refine(runner, references, refined, workers, heavy)
    found = {name: (table.probe, table.first, table.second, table.points, table.misses(),
                    dict(table.added))
             for name, table in refined.items()}
    for name, (probe, members) in sorted(composites.items()):
        found[name] = worst_table(runner, references, probe,
                                  [refined[member.name] for member in members], workers, heavy)
    return found


def worst_table(runner, references, probe, members, workers, heavy=None):
    """The table that holds the worst member at each point, on the union of the members'
    axes. A member lacking a point of the union is searched there, seeded from its own
    bilinear value; a failed search or a member's miss leaves the table out with it."""
    pulse = members[0].first == [None]
    first = [None] if pulse else sorted(set().union(*(member.first for member in members)))
    second = sorted(set().union(*(member.second for member in members)))
    work = []
    for member in members:
        for row, pin_slew in enumerate(first):
            for column, clock_slew in enumerate(second):
                if (pulse or pin_slew in member.first) and clock_slew in member.second:
                    continue
                values = member.values()
                if any(value is None for line in values for value in line):
                    continue
                if pulse:
                    guess = lookup(member.second, None, values[0], clock_slew)
                else:
                    guess = lookup(member.first, member.second, values, pin_slew, clock_slew)
                work.append((member, row, column, pin_slew, clock_slew, guess))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(worse_point, runner, references, member.probe, pin_slew,
                            clock_slew, guess, SEED_HALF_WIDTH_PS, member.first[0], heavy)
                for member, row, column, pin_slew, clock_slew, guess in work]
        filled = {(id(member), row, column): job.result()
                  for (member, row, column, *_), job in zip(work, jobs)}
    points = []
    for row, pin_slew in enumerate(first):
        line = []
        for column, clock_slew in enumerate(second):
            point = Point()
            found = []
            for member in members:
                if (pulse or pin_slew in member.first) and clock_slew in member.second:
                    at = member.points[0 if pulse else member.first.index(pin_slew)][
                        member.second.index(clock_slew)]
                else:
                    at = filled.get((id(member), row, column),
                                    Point(reason=f"{member.probe.name} has a failed search"))
                    point.runs += at.runs
                found.append(at)
            reasons = [at.reason for at in found if at.reason]
            if reasons:
                point.reason = reasons[0]
            else:
                point.value = max(at.value for at in found)
            line.append(point)
        points.append(line)
    misses = [miss for member in members for miss in member.misses()]
    return probe, first, second, points, misses, {"first": 0, "second": 0}


# refinement between grid points
def bound(value):
    """The bound of a constraint between points: 5% or 2 ps, whichever is larger."""
    return max(BOUND_SHARE * abs(value), BOUND_PS)


def quadratic_at(xs, ys, x):
    """The parabola through three points, at x."""
    total = 0.0
    for i in range(3):
        term = ys[i]
        for j in range(3):
            if j != i:
                term *= (x - xs[j]) / (xs[i] - xs[j])
        total += term
    return total


def interval_estimates(axis, line):
    """(estimate, parabola value) at the centre of each interval of one line of a table: the
    distance between the line's own interpolation there and the parabola through the three
    nearest grid values, which stands in for the boundary between points."""
    found = []
    for k in range(len(axis) - 1):
        centre = 0.5 * (axis[k] + axis[k + 1])
        triples = [triple for triple in ((k - 1, k, k + 1), (k, k + 1, k + 2))
                   if triple[0] >= 0 and triple[2] < len(axis)]
        if not triples:
            found.append((0.0, 0.5 * (line[k] + line[k + 1])))
            continue
        outer = lambda triple: abs(axis[triple[0] if triple[0] < k else triple[2]] - centre)
        triple = min(triples, key=lambda item: (outer(item), item))
        value = quadratic_at([axis[i] for i in triple], [line[i] for i in triple], centre)
        found.append((abs(value - 0.5 * (line[k] + line[k + 1])), value))
    return found


def worst_intervals(axis, lines):
    """Per interval of an axis, over every line along it: (share of the bound, estimate,
    parabola value) of the line where the estimate takes the largest share of its bound."""
    worst = []
    for k in range(len(axis) - 1):
        found = [interval_estimates(axis, line)[k] for line in lines]
        estimate, value = max(found, key=lambda item: (item[0] / bound(item[1]), item[0]))
        worst.append((estimate / bound(value), estimate, value))
    return worst


@dataclass
class Table:
    """One constraint table while it is refined: its axes and its points by position."""
    probe: Probe
    first: list
    second: list
    points: list
    added: dict = field(default_factory=lambda: {"first": 0, "second": 0})
    left_out: list = field(default_factory=list)

    def values(self):
        return [[point.value for point in row] for row in self.points]

    def lines(self, axis):
        values = self.values()
        if axis == "second":
            return values
        return [list(column) for column in zip(*values)]

    def candidate(self):
        """The axis and interval whose estimate takes the largest share of its bound, where
        that share is over a half and the axis has room for another point; or None."""
        best = None
        for axis in ("first", "second"):
            index = getattr(self, axis)
            if index == [None] or self.added[axis] >= ADDED_POINTS:
                continue
            for k, (share, estimate, value) in enumerate(worst_intervals(index,
                                                                         self.lines(axis))):
                if share > 0.5 and (best is None or share > best[0]):
                    best = (share, axis, k, estimate)
        return best

    def misses(self):
        """Intervals whose estimate is still over the bound, as text; a table with a failed
        search has none to give, because it is left out for that search."""
        if any(point.value is None for row in self.points for point in row):
            return []
        found = []
        for axis in ("first", "second"):
            index = getattr(self, axis)
            if index == [None]:
                continue
            for k, (share, estimate, value) in enumerate(worst_intervals(index,
                                                                         self.lines(axis))):
                if share > 1.0:
                    name = "constrained-pin slew" if axis == "first" else "related-pin slew"
                    found.append(f"{self.probe.name}: {name} {index[k]:g} to {index[k + 1]:g} ps, "
                                 f"estimate {estimate:.2f} ps against a bound of "
                                 f"{bound(value):.2f} ps")
        return found


def refine(runner, references, tables, workers, heavy=None):
    """Adds the centre of the interval that most needs it to each table, up to two points an
    axis, while an estimate is over half the bound; each added line is searched from the
    parabola's values. Rounds run over every table at once, in a fixed order."""
    for _ in range(2 * ADDED_POINTS):
        work = []
        for name, table in sorted(tables.items()):
            if any(point.reason for row in table.points for point in row):
                continue
            found = table.candidate()
            if found is None:
                continue
            _, axis, k, _ = found
            index = getattr(table, axis)
            centre = 0.5 * (index[k] + index[k + 1])
            seeds = [value for _, value in (interval_estimates(index, line)[k]
                                            for line in table.lines(axis))]
            work.append((name, axis, k, centre, seeds))
        if not work:
            return
        jobs = []
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            for name, axis, k, centre, seeds in work:
                table = tables[name]
                other = table.second if axis == "first" else table.first
                for position, value in enumerate(seeds):
                    pin_slew = centre if axis == "first" else other[position]
                    clock_slew = other[position] if axis == "first" else centre
                    jobs.append(pool.submit(worse_point, runner, references, table.probe,
                                            pin_slew, clock_slew, value, LINE_HALF_WIDTH_PS,
                                            table.first[0], heavy))
            found = iter([job.result() for job in jobs])
        for name, axis, k, centre, seeds in work:
            table = tables[name]
            line = [next(found) for _ in seeds]
            table.added[axis] += 1
            if axis == "first":
                table.first.insert(k + 1, centre)
                table.points.insert(k + 1, line)
            else:
                table.second.insert(k + 1, centre)
                for row, point in zip(table.points, line):
                    row.insert(k + 1, point)
            print(f"constraint tables: {name} gains {'constrained' if axis == 'first' else 'related'}"
                  f"-pin slew {centre:g} ps", file=sys.stderr, flush=True)
