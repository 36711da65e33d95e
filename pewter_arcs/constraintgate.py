"""The constraint gate: each written constraint table against direct searches at fixed points
that the table never saw, held to 5% or 2 ps of the direct value, whichever is larger.

A direct search starts every probe from time zero through a whole set-up cycle (no saved
state), runs its own reference probe and a wide bracket, and stops at 0.25 ps, so it shares
none of the shortcuts of the searches that made the table.
"""

import concurrent.futures
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, constraints, decks, discover
from .constraintreport import constraint_tables
from .harness import Cell
from .kit import KitError, parse_liberty_file
from .liberty import number
from .spice import Simulator, cores
from .tables import TableError, lookup

TOLERANCE_PS = 0.25
HALF_WIDTH_PS = 10.0
CHECKS = {"setup": "setup", "hold": "hold", "recovery": "recovery", "removal": "removal",
          "non_seq_setup": "non_seq_setup", "non_seq_hold": "non_seq_hold",
          "min_pulse_width": "pulse"}
# how far through the last interval the corner points sit
LATE = 0.95
STATED_LOAD = re.compile(r"constraint probe load ([0-9.eE+-]+) fF")
STATED_HEAVY = "also searched at each cell's max_capacitance"


class GateError(Exception):
    pass


@dataclass
class GatePoint:
    table: str
    pin_slew: float
    clock_slew: float
    written: float
    direct: float = None
    reason: str = None

    @property
    def error(self):
        return self.written - self.direct

    @property
    def bound(self):
        return constraints.bound(self.direct)

    @property
    def share(self):
        return abs(self.error) / self.bound

    @property
    def passed(self):
        return self.reason is None and abs(self.error) <= self.bound

    def text(self):
        at = f"{'' if self.pin_slew is None else f'{self.pin_slew:.4g} and '}{self.clock_slew:.4g} ps"
        if self.reason:
            return f"{self.table} at {at}: {self.reason}"
        return (f"{self.table} at {at}: written {self.written:.3f} ps, direct {self.direct:.3f} "
                f"ps, error {self.error:+.3f} ps against {self.bound:.3f} ps")


def between(axis, k):
    """A point inside interval k of an axis that no refinement adds: the geometric mean of
    its ends (refinement adds the arithmetic centre)."""
    low, high = axis[k], axis[k + 1]
    return math.sqrt(low * high) if low > 0 else low + (high - low) / 3.0


def near(axis, k, share):
    """The point share of the way through interval k of an axis."""
    return axis[k] + share * (axis[k + 1] - axis[k])


def gate_points(first, second):
    """(constrained-pin slew, related-pin slew) of the fixed points of a table, none on its
    grid: one inside the middle interval of both axes, where the table bends most between
    points, and one in the last interval of each axis, close to the last related-pin (or
    constrained-pin) slew and the first of the other, so that a wrong entry at a corner
    shows there at nine tenths of its size. A pulse table has one axis: one point in its
    middle interval and one close to its last point."""
    if len(second) < 2 or (first is not None and len(first) < 2):
        raise GateError(f"a table with axes {first} and {second} has no interval to gate")
    last, middle = len(second) - 2, (len(second) - 1) // 2
    if first is None:
        return [(None, between(second, middle)), (None, near(second, last, LATE))]
    first_last, first_middle = len(first) - 2, (len(first) - 1) // 2
    return [(between(first, first_middle), between(second, middle)),
            (near(first, 0, 1.0 - LATE), near(second, last, LATE)),
            (near(first, first_last, LATE), near(second, 0, 1.0 - LATE))]


def parse_when(text):
    state = {}
    for item in (text or "").replace("&", "*").split("*"):
        item = item.strip()
        if not item:
            continue
        if item.startswith("!"):
            state[item[1:].strip()] = 0
        else:
            state[item] = 1
    return state


def probe_name(pin, timing_type, when, table):
    check = next((name for prefix, name in CHECKS.items() if timing_type.startswith(prefix)),
                 None)
    if check is None:
        raise GateError(f"{timing_type} of {pin} is not gated yet")
    edge = table.split("_")[0]
    # a pulse class is a sum of states, named by its expression
    if when and "+" in when:
        return f"{constraints.label(check)} {pin} {edge} when {when}"
    state = " ".join(f"{name}={level}" for name, level in parse_when(when).items())
    return f"{constraints.label(check)} {pin} {edge}" + (f" when {state}" if state else "")


def read_name(name):
    """A table's name as the gate reads it from the file: a pulse class named by its product
    (CLK * SETN) becomes the state that the product holds in (CLK=1 SETN=1)."""
    head, found, when = name.partition(" when ")
    if not found or "=" in when or "+" in when:
        return name
    return f"{head} when " + " ".join(f"{pin}={level}" for pin, level in parse_when(when).items())


def class_names(composites):
    """{name as the gate reads it from the file: name} of the worst-state tables of pulse
    classes, whose `when` is a product that the file gives as written (CLK * SETN), while the
    gate reads a product as a state (CLK=1 SETN=1)."""
    found = {}
    for name, (probe, _) in composites.items():
        if probe.check != "pulse" or not probe.expression or "+" in probe.expression:
            continue
        found[read_name(name)] = name
    return found


def written_tables(path):
    """{(cell, probe name): (first axis or None, second axis, values)} of a library."""
    try:
        found = constraint_tables(str(path))
    except KitError as error:
        raise GateError(str(error)) from error
    tables = {}
    for (cell, pin, related, timing_type, when, table), (index_1, index_2, values) in \
            found.items():
        name = probe_name(pin, timing_type, when, table)
        if index_1 is None:
            raise GateError(f"{cell} {name} has no index")
        if index_2 is None:
            tables[(cell, name)] = (None, index_1, values.reshape(-1))
        else:
            tables[(cell, name)] = (index_1, index_2, values)
    if not tables:
        raise GateError(f"{path}: no constraint table to gate")
    return tables


def library_loads(path):
    """(probe load in F, heavy-load search stated) of a library. The load is the smallest input
    capacitance written in it, as characterisation chose it; a comment that states another
    load means the file no longer holds the cells it was made with."""
    try:
        library = parse_liberty_file(str(path))
    except KitError as error:
        raise GateError(str(error)) from error
    figures = [float(pin[key]) for cell in library.get_groups("cell")
               for pin in cell.get_groups("pin")
               for key in ("rise_capacitance", "fall_capacitance") if pin[key] is not None]
    if not figures:
        raise GateError(f"{path}: no input capacitance to load the probes with")
    load = min(figures) * 1e-15
    comment = str(library["comment"] or "")
    stated = STATED_LOAD.search(comment)
    if stated and stated.group(1) != number(load * 1e15):
        raise GateError(f"{path}: the comment gives a probe load of {stated.group(1)} fF, but "
                        f"the smallest input capacitance in it is {number(load * 1e15)} fF; "
                        "characterise its cells again")
    return load, STATED_HEAVY in comment


def written_settle(path, cell, plan, load):
    """A probe's wait at load, by the characterisation's rule, from the slowest output
    transition that the library holds for the cell at that load."""
    femto = load * 1e15
    slews = []
    for found in parse_liberty_file(str(path)).get_groups("cell"):
        if str(found.args[0]) != cell:
            continue
        for pin in found.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for table in timing.groups:
                    if table.group_name not in ("rise_transition", "fall_transition"):
                        continue
                    loads = np.array(table.get_array("index_2"), dtype=float).reshape(-1)
                    values = np.array(table.get_array("values"), dtype=float)
                    slews += [float(value) for column, point in enumerate(loads)
                              if abs(point - femto) < 1e-6 for value in values[:, column]]
    if not slews:
        raise GateError(f"{path}: {cell} has no output transition at {femto:g} fF")
    return plan.settle(max(slews) * 1e-12)


def interpolated(first, second, values, pin_slew, clock_slew):
    try:
        if first is None:
            return float(lookup(second, None, values, clock_slew))
        return float(lookup(first, second, values, pin_slew, clock_slew))
    except TableError as error:
        raise GateError(str(error)) from error


def run_gate(kit, library, build, workers=None, required=(), select=None):
    """Every gate point of every constraint table of a library, searched directly; select,
    where given, names the (cell, table) pairs to search."""
    tables = written_tables(library)
    held = {f"{cell}:{name}" for cell, name in tables}
    missing = sorted(name for name in required if read_name(name) not in held)
    if missing:
        raise GateError(f"{library} lacks {', '.join(missing)}")
    load, heavy = library_loads(library)
    simulator = Simulator(kit, build)
    runners = {}
    work = []
    for (cell_name, name), (first, second, values) in sorted(tables.items()):
        if select is not None and (cell_name, name) not in select:
            continue
        if cell_name not in runners:
            cell = Cell(kit, cell_name, build)
            description = discover.discover(cell, simulator, build, workers)
            plan = characterise.Plan(cell, description, simulator, kit.header(),
                                     kit.cell_tables(cell.name),
                                     characterise.Options(workers=workers), decks.WHOLE)
            runner = constraints.Runner(plan, load)
            heavy_runner = None
            if heavy:
                heaviest = characterise.heaviest_load(plan)
                heavy_runner = constraints.Runner(
                    plan, heaviest, written_settle(library, cell_name, plan, heaviest))
            chosen = constraints.probes(plan)
            # a worst-state table is searched in each of its states
            probes = {probe.name: [probe] for probe in chosen}
            composites = constraints.worst_groups(plan, chosen)
            probes.update({name: members for name, (_, members) in composites.items()})
            runners[cell_name] = (runner, heavy_runner, probes, class_names(composites))
        runner, heavy_runner, probes, aliases = runners[cell_name]
        if name not in probes and name in aliases:
            name = aliases[name]
        if name not in probes:
            raise GateError(f"{cell_name} has no constraint table {name} to search")
        for pin_slew, clock_slew in gate_points(first, second):
            point = GatePoint(f"{cell_name} {name}", pin_slew, clock_slew,
                              interpolated(first, second, values, pin_slew, clock_slew))
            work.append((runner, probes[name], point, heavy_runner))

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or cores()) as pool:
        return list(pool.map(lambda item: direct(*item), work))


def direct(runner, members, point, heavy=None):
    """The direct value at a gate point: the worst (greatest) of the members' searches, each
    with its own reference; a failed member fails the point. Where heavy gives a runner at the
    heavy load, pulse widths and still outputs are searched there too, as the table was."""
    searches = [(runner, probe) for probe in members]
    if heavy is not None:
        searches += [(heavy, probe) for probe in members if constraints.heavy_criterion(probe)]
    found = [constraints.search_point(at, constraints.References(at), probe,
                                      point.pin_slew, point.clock_slew, point.written,
                                      HALF_WIDTH_PS, point.pin_slew, TOLERANCE_PS)
             for at, probe in searches]
    point.reason = next((item.reason for item in found if item.reason), None)
    point.direct = None if point.reason else max(item.value for item in found)
    return point


def worst(points):
    """The point whose error takes the largest share of its bound; a point with no direct
    value comes first."""
    if not points:
        raise GateError("no gate point to judge")
    failed = [point for point in points if point.reason]
    if failed:
        return failed[0]
    return max(points, key=lambda point: point.share)


def added_points(tables, templates):
    """Per table, the slews of its axes that the header's template lacks, which refinement
    added: rows of (table, constrained-pin slews added, related-pin slews added)."""
    template = templates["constraint_template_7x7"]
    pulse = templates["mpw_constraint_template_7x7"]
    rows = []
    for (cell, name), (first, second, _) in sorted(tables.items()):
        if first is None:
            rows.append((f"{cell} {name}", [],
                         [x for x in second if not any(abs(x - y) < 1e-9
                                                       for y in pulse["index_1"])]))
            continue
        rows.append((f"{cell} {name}",
                     [x for x in first if not any(abs(x - y) < 1e-9 for y in template["index_1"])],
                     [x for x in second if not any(abs(x - y) < 1e-9
                                                   for y in template["index_2"])]))
    return rows


def load_text(load, heavy):
    text = f"Every probe drives {number(load * 1e15)} fF, the smallest input capacitance in the " \
        "library."
    if heavy:
        text += " Pulse widths and still outputs are also searched at each cell's " \
            "max_capacitance, and the direct value is the worse of the two, as in the table."
    return text


def report(points, library, command, commit, added=(), loads=None):
    lines = ["# Constraint gate", "",
             f"Made by `{command}` at commit {commit}, on `{Path(library).name}`. Each point is a "
             "direct search (whole runs, its own reference probe, a 10 ps bracket, 0.25 ps) at a "
             "point the table never saw; the written value is the table's bilinear value there. "
             "The bound is 5% or 2 ps of the direct value, whichever is larger." +
             ("" if loads is None else " " + load_text(*loads)), "",
             "| table | constrained-pin slew, ps | related-pin slew, ps | written, ps | direct, "
             "ps | error, ps | bound, ps | verdict |", "|---|---|---|---|---|---|---|---|"]
    for point in points:
        pin = "" if point.pin_slew is None else f"{point.pin_slew:.4g}"
        if point.reason:
            lines.append(f"| {point.table} | {pin} | {point.clock_slew:.4g} | {point.written:.3f}"
                         f" | | | | failed: {point.reason} |")
            continue
        lines.append(f"| {point.table} | {pin} | {point.clock_slew:.4g} | {point.written:.3f} | "
                     f"{point.direct:.3f} | {point.error:+.3f} | {point.bound:.3f} | "
                     f"{'pass' if point.passed else 'MISS'} |")
    if added:
        lines += ["", "Slews that refinement added to each table, beyond the header's template:",
                  "", "| table | constrained-pin slews added, ps | related-pin slews added, ps |",
                  "|---|---|---|"]
        for table, first, second in added:
            lines.append(f"| {table} | {', '.join(f'{x:g}' for x in first) or 'none'} | "
                         f"{', '.join(f'{x:g}' for x in second) or 'none'} |")
    return "\n".join(lines) + "\n"


def gate_command(kit, library, build, workers, required, report_path, command, commit):
    loads = library_loads(library)
    print(f"  {load_text(*loads)}")
    points = run_gate(kit, library, build, workers, required)
    for point in points:
        print(f"  {'pass' if point.passed else 'MISS'} {point.text()}")
    if report_path:
        added = added_points(written_tables(library), kit.header()["templates"])
        Path(report_path).write_text(report(points, library, command, commit, added, loads))
    print(f"  worst: {worst(points).text()}")
    if all(point.passed for point in points):
        print(f"constraints: PASS, {len(points)} points within 5% or 2 ps")
        return 0
    print(f"constraints: FAIL, {sum(not point.passed for point in points)} of {len(points)} "
          "points outside 5% or 2 ps")
    return 1
