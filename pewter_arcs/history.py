"""Spread of hidden power over a fixed list of histories, and its report.

A hidden-power event leaves every output still, but nodes that no clock edge refreshes keep a
voltage set by whichever input moved last, so one logic state can draw a different energy
after a different lead-in. We measure each still edge of every hidden-power pin after each
history of a fixed list and report how far apart the energies lie, against the replay bound.
"""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .characterise import Options, Plan, state_text
from .replay import BOUND_FLOOR_FJ, BOUND_SHARE
from .sequence import SequenceError
from .spice import Failure, run_jobs

OWN = "own"
TEN_CYCLES = "ten cycles"
OTHER_LAST = "other last"
SETTLED = "settled"
NOT_APPLICABLE = "not applicable"
FAILED = "failed"
# the own lead-in holds one cycle, so nine more make the opposite edge ten cycles earlier
EXTRA_CYCLES = 9
# A settled state is held 20 ns, long against a clock cycle. Some states of SDFHx1 and ICGx1
# take 5 to 9 us to reach their leakage, which no edge-by-edge run can afford.
SETTLED_HOLD = 20e-9
KINDS = ("discovery", OWN, TEN_CYCLES, OTHER_LAST, SETTLED)
HIDDEN_ROLES = ("data", "select", "scan_data", "gate_enable", "test_enable", "enable", "set",
                "reset")


class HistoryError(Exception):
    pass


@dataclass(frozen=True)
class History:
    kind: str
    other: str = ""

    @property
    def name(self):
        return f"{self.other} last" if self.kind == OTHER_LAST else self.kind


@dataclass
class Row:
    """Energies in fJ of one still edge after each history, or a marker."""
    cell: str
    pin: str
    edge: str
    state: str
    values: dict


@dataclass
class Judged:
    row: Row
    own: float
    least: float
    least_by: str
    greatest: float
    greatest_by: str

    @property
    def spread(self):
        return self.greatest - self.least

    @property
    def bound(self):
        return max(BOUND_SHARE * abs(self.own), BOUND_FLOOR_FJ)

    @property
    def over(self):
        return self.spread > self.bound


@dataclass
class CellSpread:
    cell: str
    histories: dict
    rows: list
    slews: dict
    load: float
    runs: int = 0
    reused: int = 0
    cpu_seconds: float = 0.0
    cpu_by_kind: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


# lead-ins
def histories(navigator, pin, clock):
    others = [name for name in navigator.inputs if name not in (pin, clock)]
    return [History(OWN), History(TEN_CYCLES)] + [History(OTHER_LAST, other) for other in others] \
        + [History(SETTLED)]


def lead_in(navigator, history, target, pin, clock, returning=False, cost=None):
    """(entry node, toggles from it to target, hold before the measured edge) of a history, or
    None where the history does not apply to this state."""
    if history.kind == OWN:
        entry, toggles = navigator.history(target, pin, clock, returning)
        return entry, toggles, 0.0

    if history.kind == TEN_CYCLES:
        entry, toggles = navigator.history(target, pin, clock, returning)
        first = toggles.index(clock)
        # Where the opposite edge comes inside or after the cycle, a held cycle at the target
        # would write the stored value, so there is no earlier cycle to add.
        if toggles.index(pin) > first or toggles[first + 1] != clock:
            return None
        cut = first + 2
        return entry, toggles[:cut] + [clock, clock] * EXTRA_CYCLES + toggles[cut:], 0.0

    if history.kind == OTHER_LAST:
        try:
            entry, toggles = navigator.history(target, history.other, clock, returning)
        except SequenceError:
            return None
        # the other input's lead-in can need the pin moved after its cycle
        if [name for name in toggles if name != clock][-1] != history.other:
            return None
        return entry, toggles, 0.0

    if history.kind == SETTLED:
        try:
            entries = navigator.settled_entries(target, clock, returning)
        except SequenceError:
            return None
        node, after = min(entries, key=lambda entry: (cost(entry[0]) if cost else 0, str(entry)))
        return node, [clock, clock] + after, SETTLED_HOLD

    raise HistoryError(f"unknown history {history.kind!r}")


def walker(history, clock, skipped):
    """lead(sequencer, node, pin) for Plan.still_job. A state that the history does not apply
    to is walked by the library's own lead-in, so the run stays one deck, and goes in skipped."""

    def lead(sequencer, node, pin):
        found = lead_in(sequencer.navigator, history, node, pin, clock, sequencer.returning,
                        sequencer.cost)
        if found is None:
            skipped.add(node)
            sequencer.lead_in(node, pin, clock)
            return
        entry, toggles, hold = found
        sequencer.go(entry)
        for toggled in toggles:
            sequencer._toggle(toggled, sequencer.fast_slew)
        if hold:
            sequencer.schedule.wait(hold)
            sequencer.checks.append((sequencer.schedule.time, sequencer.node[1]))
        if sequencer.node != node:
            raise SequenceError(f"history {history.name} of {pin} ends at {sequencer.node}, "
                                f"not {node}")

    return lead


# measurement
def hidden_pins(plan):
    return [pin for pin in plan.navigator.inputs if pin != plan.clock
            and plan.description["pins"][pin].get("role") in HIDDEN_ROLES]


def edge_of(plan, node, pin):
    return "fall" if node[0][plan.navigator.inputs.index(pin)] else "rise"


def measure(plan, workers=None, stream=None):
    """CellSpread of one cell: every hidden-power pin at the first slew of its power index and
    the still tables' load, one run a pin and history."""
    stream = stream or sys.stderr
    cell = plan.cell
    output = cell.outputs[0]
    load = plan.arc_indices(plan.clock_arcs()[0])[0]["index_2"][0] * 1e-15
    pins = hidden_pins(plan)
    if not pins:
        raise HistoryError(f"{cell.name} has no hidden-power pin")

    # one run a pin and history
    work = []
    slews = {}
    names = {}
    for pin in pins:
        slew = plan.pin_power_index(pin)[0][0]
        slews[pin] = slew
        names[pin] = []
        for history in histories(plan.navigator, pin, plan.clock):
            names[pin].append(history.name)
            skipped = set()
            # the own history is the library's deck itself, so it comes from the run cache
            # wherever the library was built in the same folder
            if history.kind == OWN:
                job = plan.still_job(pin, slew * 1e-12, output, load, f"{slew:g}ps")
            else:
                job = plan.still_job(pin, slew * 1e-12, output, load,
                                     f"{slew:g}ps history {history.name}",
                                     lead=walker(history, plan.clock, skipped))
            work.append((pin, history, skipped, job))
    # each job's states side by side on the pool
    parts = [part for *_, job in work for part in job.parts]
    print(f"{cell.name}: {len(parts)} history runs", file=stream, flush=True)
    found = run_jobs(plan.simulator, parts, workers, label=f"{cell.name} histories",
                     stream=stream)
    results = []
    for *_, job in work:
        results.append(job.gather(found[:len(job.parts)]))
        found = found[len(job.parts):]

    # one row a still edge
    rows = {}
    failures = []
    for (pin, history, skipped, _), found in zip(work, results):
        if isinstance(found, Failure):
            failures.append(f"{found.name}: {found.reason}")
        else:
            found = {(event["edge"], state_text(event["state"])): event for event in found}
        for node, _ in plan.still_nodes(pin):
            key = (edge_of(plan, node, pin), state_text(plan.still_state(node, pin)))
            row = rows.setdefault((pin,) + key, Row(cell.name, pin, key[0], key[1], {}))
            if node in skipped:
                row.values[history.name] = NOT_APPLICABLE
            elif isinstance(found, Failure):
                row.values[history.name] = FAILED
            else:
                row.values[history.name] = found[key]["energy"].total
    return CellSpread(cell.name, names, [rows[key] for key in sorted(rows)], slews, load * 1e15,
                      failures=failures)


def run_kind(title):
    """Discovery or the history kind of a run, from its deck's title line."""
    if " still output " not in f" {title} ":
        return "discovery"
    if " history " not in title:
        return OWN
    name = title.split(" history ", 1)[1]
    return OTHER_LAST if name.endswith(" last") else name


def run(kit, cells, build, workers=None, stream=None):
    from . import discover as discovermodule
    from .harness import Cell
    from .spice import Simulator

    stream = stream or sys.stderr
    simulator = Simulator(kit, build)
    header = kit.header()
    found = []
    for name in cells:
        runs, reused, cpu = simulator.runs, simulator.reused, simulator.cpu_seconds
        logged = len(simulator.log)
        cell = Cell(kit, name, build)
        print(f"{cell.name}: discovery", file=stream, flush=True)
        description = discovermodule.discover(cell, simulator, build, workers)
        plan = Plan(cell, description, simulator, header, kit.cell_tables(cell.name),
                    Options(workers=workers))
        spread = measure(plan, workers, stream)
        spread.runs = simulator.runs - runs
        spread.reused = simulator.reused - reused
        spread.cpu_seconds = simulator.cpu_seconds - cpu
        for title, seconds in simulator.log[logged:]:
            kind = run_kind(title)
            spread.cpu_by_kind[kind] = spread.cpu_by_kind.get(kind, 0.0) + seconds
        found.append(spread)
    return found


# judgement
def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def judge(row, names):
    """Judged of a row, or None where its own history failed and nothing can be judged."""
    if row.edge not in ("rise", "fall"):
        raise HistoryError(f"{row.cell} {row.pin} {row.state}: edge {row.edge!r}")
    missing = [name for name in names if name not in row.values]
    unknown = [name for name in row.values if name not in names]
    if missing or unknown:
        raise HistoryError(f"{row.cell} {row.pin} {row.edge} {row.state}: "
                           f"{'no value of ' + ', '.join(missing) if missing else ''}"
                           f"{'; ' if missing and unknown else ''}"
                           f"{'unknown history ' + ', '.join(unknown) if unknown else ''}")
    for name, value in row.values.items():
        if not number(value) and value not in (NOT_APPLICABLE, FAILED):
            raise HistoryError(f"{row.cell} {row.pin} {row.edge} {row.state}: {name} holds "
                               f"{value!r}, not an energy")
    own = row.values[OWN]
    if own == NOT_APPLICABLE:
        raise HistoryError(f"{row.cell} {row.pin} {row.edge} {row.state}: the own history "
                           "always applies")
    if own == FAILED:
        return None
    measured = [(value, name) for name, value in row.values.items() if number(value)]
    least, least_by = min(measured)
    greatest, greatest_by = max(measured)
    return Judged(row, own, least, least_by, greatest, greatest_by)


# report
def shown(value):
    return f"{value:.4f}" if number(value) else value


def table(judged, names):
    lines = ["| edge | state | " + " | ".join(f"{name} fJ" for name in names) +
             " | spread fJ | bound fJ |", "|---" * (len(names) + 4) + "|"]
    for item in judged:
        row = item.row
        lines.append(f"| {row.edge} | {row.state} | " +
                     " | ".join(shown(row.values[name]) for name in names) +
                     f" | {item.spread:.4f} | {item.bound:.4f} |")
    return lines


def judged_rows(spread):
    """Judged rows of each pin, and the rows whose own history failed."""
    found, unjudged = {}, []
    for pin, names in spread.histories.items():
        if not names or names[0] != OWN:
            raise HistoryError(f"{spread.cell} {pin}: the own history must come first")
        found[pin] = []
    for row in spread.rows:
        if row.pin not in spread.histories:
            raise HistoryError(f"{spread.cell}: {row.pin} has no list of histories")
        item = judge(row, spread.histories[row.pin])
        if item is None:
            unjudged.append(row)
        else:
            found[row.pin].append(item)
    return found, unjudged


def worst(items):
    return max(items, key=lambda item: (item.spread, item.row.state, item.row.edge))


def report(cells, command, commit):
    """Markdown text of the spread report, and whether every run was measured."""
    judged = {}
    unjudged = []
    for spread in cells:
        judged[spread.cell], missing = judged_rows(spread)
        unjudged += missing

    lines = ["# Hidden power over histories", "", INTRODUCTION.format(
        share=BOUND_SHARE, floor=BOUND_FLOOR_FJ, cycles=EXTRA_CYCLES + 1,
        hold=SETTLED_HOLD * 1e9), "", f"Made by `{command}` at commit {commit}.", ""]

    # worst of each pin
    lines += ["## Worst spread of each pin", "",
              "| cell | pin | slew ps | load fF | edge | state | least fJ | greatest fJ | "
              "spread fJ | bound fJ | edges over the bound |", "|---" * 11 + "|"]
    for spread in cells:
        for pin, items in judged[spread.cell].items():
            head = f"| {spread.cell} | {pin} | {spread.slews[pin]:g} | {spread.load:g} |"
            if not items:
                lines.append(head + " | | | | | | no edge judged |")
                continue
            item = worst(items)
            lines.append(f"{head} {item.row.edge} | {item.row.state} | {item.least:.4f} "
                         f"({item.least_by}) | {item.greatest:.4f} ({item.greatest_by}) | "
                         f"{item.spread:.4f} | {item.bound:.4f} | "
                         f"{sum(entry.over for entry in items)} of {len(items)} |")

    # over the bound
    lines += ["", "## Edges whose spread exceeds the bound", ""]
    overs = [(spread, pin, [item for item in items if item.over])
             for spread in cells for pin, items in judged[spread.cell].items()]
    if not any(items for _, _, items in overs):
        lines += ["No edge of any pin exceeds the bound.", ""]
    for spread, pin, items in overs:
        if items:
            lines += [f"### {spread.cell} {pin}", ""] + \
                table(items, spread.histories[pin]) + [""]

    # the run
    lines += ["## The run", "", RUN_TEXT, "",
              "| cell | runs simulated | reused from the run cache | CPU s | " +
              " | ".join(f"{kind} CPU s" for kind in KINDS) + " |", "|---" * (len(KINDS) + 4) + "|"]
    total = CellSpread("all", {}, [], {}, 0.0, sum(item.runs for item in cells),
                       sum(item.reused for item in cells), sum(item.cpu_seconds for item in cells),
                       {kind: sum(item.cpu_by_kind.get(kind, 0.0) for item in cells)
                        for kind in KINDS})
    for spread in list(cells) + [total]:
        lines.append(f"| {spread.cell} | {spread.runs} | {spread.reused} | "
                     f"{spread.cpu_seconds:.0f} | " +
                     " | ".join(f"{spread.cpu_by_kind.get(kind, 0.0):.0f}" for kind in KINDS) +
                     " |")
    lines += ["", "Still edges that each history applies to:", "",
              "| cell | pin | history | applies | not applicable | failed |",
              "|---|---|---|---|---|---|"]
    for spread in cells:
        for pin, names in spread.histories.items():
            for name in names:
                values = [row.values[name] for row in spread.rows if row.pin == pin]
                lines.append(f"| {spread.cell} | {pin} | {name} | "
                             f"{sum(number(value) for value in values)} | "
                             f"{values.count(NOT_APPLICABLE)} | {values.count(FAILED)} |")
    failures = [(spread.cell, text) for spread in cells for text in spread.failures]
    if failures or unjudged:
        lines += ["", "Runs that failed, whose edges carry no value for that history:", ""]
        lines += [f"- {cell}: {text}" for cell, text in failures]
        lines += [f"- {row.cell} {row.pin} {row.edge} {row.state}: own history failed, "
                  "not judged" for row in unjudged]

    # every edge
    lines += ["", "## Every still edge", ""]
    for spread in cells:
        for pin, items in judged[spread.cell].items():
            lines += [f"### {spread.cell} {pin}", ""] + \
                table(items, spread.histories[pin]) + [""]
    return "\n".join(lines).rstrip() + "\n", not failures and not unjudged


def history_command(kit, cells, build, workers, path, command, commit, stream=None):
    stream = stream or sys.stdout
    found = run(kit, cells, Path(build), workers)
    text, complete = report(found, command, commit)
    if path:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
        print(f"wrote {path}", file=stream)
    for spread in found:
        for pin, items in judged_rows(spread)[0].items():
            if items:
                item = worst(items)
                print(f"{spread.cell} {pin}: worst spread {item.spread:.4f} fJ "
                      f"({item.row.edge} {item.row.state}), "
                      f"{sum(entry.over for entry in items)} of {len(items)} over the bound",
                      file=stream)
    print(f"history spread: {'every run measured' if complete else 'runs failed'}", file=stream)
    return 0 if complete else 1


INTRODUCTION = """\
Every hidden-power entry of the library is measured after one history: the pin's own opposite
edge one held clock cycle earlier, or after the last capturing edge where a held cycle at the
opposite level would write the stored value. Nodes that no clock edge refreshes keep the
voltage of the input that moved last, so the same edge in the same logic state draws a
different energy after another history. Each still edge of every hidden-power pin is measured
here after each history of a fixed list, at the first slew of the pin's power index and the
lightest load of the still tables, and its spread is the greatest less the least energy over
the histories that apply. The spread is judged against the replay bound, max({share:.0%} of the
own history's energy, {floor:g} fJ). It is reported and not gated, because one Liberty entry
holds one history.

| history | lead-in of the measured edge | applies |
|---|---|---|
| own | the library's own, as above | always |
| ten cycles | the own lead-in with {cycles} held cycles between the opposite edge and the measured edge instead of one | where the own lead-in's cycle comes whole after the opposite edge; elsewhere a held cycle would write the stored value |
| X last | the lead-in that the edge of another input X into the same state takes, so X is the last input other than the clock to move | where that lead-in ends with X's own edge |
| settled | a clock cycle that held the outputs, then the fewest toggles of other inputs into the state, then {hold:g} ns without an edge | where such a cycle exists |

A state that a history does not apply to is walked by the own lead-in in the same run, and its
value is left out."""

RUN_TEXT = """\
Each pin and history is one ngspice run holding every still edge of the pin, with the still
deck kind's settings. The own history's run is the library's own deck at that slew and load, so
a build folder that holds the library gives it from the run cache. CPU time is the ngspice
processes' user and system time."""
