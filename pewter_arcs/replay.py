"""Energy replay: single edges simulated directly and judged against the written library.

Each point is one edge (or one clock cycle) after a settled state. The measured supply energy
less the load's share and the library's leakage is the cell's part, and it must match what a
power engine adds up from the library for the same edge: the arc, the power of every pin that
moved, and the split model's switching term less the same load share.
"""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import power as powermodule
from .measure import MeasureError, first_crossing, integrate, settled_level
from .sequence import Navigator, SequenceError
from .spice import Failure, Job, render, run_jobs
from .stimulus import Schedule

FEMTO = 1e15
PICO = 1e12
SEED = 8
ARC_TYPES = ("rising_edge", "falling_edge", "combinational", "preset", "clear")
DRAWN_ARC_POINTS = 3
DRAWN_STILL_POINTS = 1
# a pin with more still states than this is replayed in one state of each class
STILL_STATES = 8
MAX_STEP = 0.5e-12
FAST_SLEW = 20e-12
HOLD = 300e-12
MOVE_HOLD = 500e-12
STILL_SETTLE = 400e-12
ARC_SETTLE = 300e-12
ARC_SETTLE_SLEWS = 5.0
TAIL = 0.1
TAIL_SHARE = 0.01
BOUND_SHARE = 0.05
BOUND_FLOOR_FJ = 0.05
GRID_CLEARANCE = 0.02
SETUP_STEP = 10e-12
RESTART_LEAD = 100e-12
# points of the fixed list past the lightest load: SDFHx1's rising SE at the two drawn points
# that missed under the earlier lead-in (design review after the fifth cell, finding M7)
NAMED_POINTS = {
    "SDFHx1_ASAP7_75t_R": [
        ("SE", {"CLK": 0, "SE": 0, "D": 1, "SI": 0, "QN": 0}, 70.31, 12.33),
        ("SE", {"CLK": 1, "SE": 0, "D": 1, "SI": 0, "QN": 0}, 7.19, 4.508)]}


class ReplayError(Exception):
    pass


@dataclass
class MeasuredEdge:
    pin: str
    edge: str
    before: tuple
    after: tuple


@dataclass
class Point:
    name: str
    origin: str
    edges: list
    slew: float
    load: float
    settles: list = field(default_factory=list)
    cell: str = ""


@dataclass
class Verdict:
    point: Point
    measured: float
    predicted: float
    terms: list

    @property
    def error(self):
        return self.predicted - self.measured

    @property
    def bound(self):
        return bound(self.measured)

    @property
    def passed(self):
        return abs(self.error) <= self.bound


def bound(measured):
    return max(BOUND_SHARE * abs(measured), BOUND_FLOOR_FJ)


def worst(verdicts):
    """The verdict whose error takes the largest share of its bound."""
    if not verdicts:
        raise ReplayError("no replay point to judge")
    return max(verdicts, key=lambda verdict: abs(verdict.error) / verdict.bound)


# points
class Plan:
    def __init__(self, cell, description, library_cell, vdd, simulator=None):
        self.cell = cell
        self.simulator = simulator
        self.description = description
        self.library_cell = library_cell
        self.vdd = vdd
        self.navigator = Navigator.of(description)
        self.asynchronous = self.navigator.asynchronous
        self.inputs = self.navigator.inputs
        self.outputs = self.navigator.outputs
        clocks = {found["clock"] for found in description["outputs"].values()}
        if len(clocks) != 1:
            raise ReplayError(f"{cell.name}: expected one clock, found {sorted(clocks)}")
        self.clock = clocks.pop()
        self.gate = any(found.get("clock_kind") == "gate"
                        for found in description["outputs"].values())

    def state(self, node, without=None):
        found = {pin: level for pin, level in zip(self.inputs, node[0]) if pin != without}
        found.update(zip(self.outputs, node[1]))
        return found

    def node(self, pin, edge, state):
        levels = {name: state[name] for name in self.inputs if name != pin}
        levels[pin] = 0 if edge == "rise" else 1
        return self.navigator.node(levels, {name: state[name] for name in self.outputs})

    def measured(self, pin, node):
        after = self.navigator.step(node, pin)
        edge = "rise" if after[0][self.inputs.index(pin)] else "fall"
        return MeasuredEdge(pin, edge, node, after)

    def arc_nodes(self):
        found = []
        for arc in self.description["arcs"]:
            if arc["timing_type"] not in ARC_TYPES:
                continue
            for edge, moves in sorted(arc["edges"].items()):
                for output_edge in ("rise", "fall"):
                    for state in moves.get(output_edge, []):
                        found.append((arc["related_pin"], self.node(arc["related_pin"], edge, state)))
        return found

    def still_nodes(self, pin=None):
        index = self.inputs.index(pin or self.clock)
        return [node for (node, toggled), following in sorted(self.navigator.edges.items(), key=str)
                if toggled == index and following[1] == node[1]]

    def deciding(self, pin, node):
        """Whether the node's side inputs are a state in which the pin decides the captured
        value, as discovery's setup arcs of the pin name them."""
        levels = dict(zip(self.inputs, node[0]))
        for arc in self.description.get("constraints", []):
            if arc["pin"] == pin and arc["timing_type"].startswith("setup"):
                return any(all(levels[name] == level for name, level in state.items())
                           for state in arc.get("when", [{}]))
        return False

    def classes(self, pin, nodes, keys):
        """Every node where a pin has at most STILL_STATES of them, else one node of each
        class that keys gives (the pin's edge, the clock's level, the stored outputs): the
        first in sorted order in which the pin decides the captured value, or the first."""
        if len(nodes) <= STILL_STATES:
            return nodes
        index = self.inputs.index(pin)
        chosen = {}
        for node in sorted(nodes, key=lambda node: (not self.deciding(pin, node), node)):
            key = tuple(part for part in (node[0][index], node[0][self.inputs.index(self.clock)]
                                          if "clock" in keys else None,
                                          node[1] if "stored" in keys else None)
                        if part is not None)
            chosen.setdefault(key, node)
        return [chosen[key] for key in sorted(chosen)]

    def data_pins(self):
        """Inputs other than the clock whose own internal_power the library writes."""
        return [pin for pin in self.inputs if pin != self.clock and any(
            group.rise is not None and group.rise.index_1 is not None
            for group in self.library_cell.internal.get(pin, []))]

    def approach(self, target, pin):
        """Toggles from the all-zero vector to target, ending with the lead-in of pin's
        measured edge that the library's own decks take (Navigator.history)."""
        zero = tuple(0 for _ in self.inputs)
        toggles, start = self.navigator.synchronising(zero)
        try:
            node, lead_in = self.navigator.history(target, pin, self.clock, self.gate)
        except SequenceError as error:
            raise ReplayError(f"{self.cell.name}: no lead-in of {pin} into {target}") from error
        return toggles + self.navigator.path(start, node) + lead_in

    def output_table(self, move_pin):
        for pin in self.outputs:
            for group in self.library_cell.internal.get(pin, []):
                if group.related_pin == move_pin and (group.rise or group.fall) is not None:
                    return group.rise or group.fall
        raise ReplayError(f"{self.library_cell.name}: no internal_power from {move_pin}")

    def pin_table(self, pin):
        for group in self.library_cell.internal.get(pin, []):
            if group.rise is not None and group.rise.index_1 is not None:
                return group.rise
        raise ReplayError(f"{self.library_cell.name}: no indexed internal_power on {pin}")

    def points(self):
        arcs = self.arc_nodes()
        stills = self.still_nodes()
        if not arcs or not stills:
            raise ReplayError(f"{self.cell.name}: no clock arc or no clock-only edge to replay")
        found = []
        random = np.random.default_rng(SEED)

        # fixed list
        for pin, node in arcs:
            table = self.output_table(pin)
            edge = self.measured(pin, node)
            found.append(Point(self.edge_name(edge), "fixed, lightest load", [edge],
                               table.index_1[0], table.index_2[0]))
        lightest = self.output_table(self.clock).index_2[0]
        for node in stills:
            edge = self.measured(self.clock, node)
            found.append(Point(self.edge_name(edge), "fixed", [edge],
                               self.pin_table(self.clock).index_1[0], lightest))
        for pin in self.data_pins():
            nodes = self.still_nodes(pin)
            if pin not in self.asynchronous:
                nodes = self.classes(pin, nodes, ("clock",))
            for node in nodes:
                edge = self.measured(pin, node)
                found.append(Point(self.edge_name(edge), "fixed", [edge],
                                   self.pin_table(pin).index_1[0], lightest))

        for pin, state, slew, load in NAMED_POINTS.get(self.cell.name, []):
            levels = {name: level for name, level in state.items() if name in self.inputs}
            node = self.navigator.node(levels, {name: state[name] for name in self.outputs})
            edge = self.measured(pin, node)
            found.append(Point(self.edge_name(edge), "fixed, named", [edge], slew, load))

        # every toggling edge with the clock edge after it, whose excess the arc carries
        for pin, node in arcs:
            first = self.measured(pin, node)
            second = self.measured(self.clock, first.after)
            table = self.output_table(pin)
            found.append(Point(f"cycle: {self.edge_name(first)}, then {self.edge_name(second)}",
                               "fixed, whole cycle", [first, second], table.index_1[0],
                               table.index_2[0]))

        # drawn off the grid: three a sensitising state where a related pin has at most two,
        # else one; clock-only edges one of each edge and stored value and data pins' one of
        # each edge where a pin has more than STILL_STATES still states, set and reset pins
        # one of each edge and stored value
        sensitising = max(sum(1 for other, _ in arcs if other == pin) for pin, _ in arcs)
        drawn = DRAWN_ARC_POINTS if sensitising <= 2 else 1
        for pin, node in arcs:
            table = self.output_table(pin)
            edge = self.measured(pin, node)
            for _ in range(drawn):
                found.append(Point(self.edge_name(edge), f"drawn, seed {SEED}", [edge],
                                   off_grid(random, table.index_1), off_grid(random, table.index_2)))
        for node in self.classes(self.clock, stills, ("stored",)):
            edge = self.measured(self.clock, node)
            slews = self.pin_table(self.clock).index_1
            for _ in range(DRAWN_STILL_POINTS):
                found.append(Point(self.edge_name(edge), f"drawn, seed {SEED}", [edge],
                                   off_grid(random, slews), lightest))
        for pin in self.data_pins():
            slews = self.pin_table(pin).index_1
            keys = ("stored",) if pin in self.asynchronous else ()
            for node in self.classes(pin, self.still_nodes(pin), keys):
                edge = self.measured(pin, node)
                for _ in range(DRAWN_STILL_POINTS):
                    found.append(Point(self.edge_name(edge), f"drawn, seed {SEED}", [edge],
                                       off_grid(random, slews), lightest))
        return found

    def edge_name(self, edge):
        moved = [f"{pin} {'rise' if after else 'fall'}"
                 for pin, before, after in zip(self.outputs, edge.before[1], edge.after[1])
                 if before != after]
        state = " ".join(f"{pin}={level}" for pin, level in
                         self.state(edge.before, without=edge.pin).items())
        return f"{edge.pin} {edge.edge}, {', '.join(moved) or 'outputs still'}, {state}"

    # prediction
    def output_moves(self, edge, slew, load):
        return [powermodule.OutputMove(pin, "rise" if after else "fall", edge.pin, slew, load)
                for pin, before, after in zip(self.outputs, edge.before[1], edge.after[1])
                if before != after]

    def predict(self, library, point):
        """Internal terms and the cell's part that the library gives for the point, in fJ."""
        cell = self.library_cell
        split = library.split_model
        if split is None:
            raise ReplayError(f"{library.path}: the comment does not state "
                              "switching_power_split_model")
        terms = []
        switching = 0.0
        for edge in point.edges:
            moves = self.output_moves(edge, point.slew, point.load)
            terms += powermodule.internal_terms(
                cell, self.state(edge.before, without=edge.pin),
                [powermodule.Edge(edge.pin, edge.edge, point.slew)], moves)
            for move in moves:
                switching += powermodule.switching_fj(split, move.edge, point.load * 1e-15, self.vdd)
        internal = sum(value for _, value in terms)
        return terms, internal + switching - self.load_share(point)

    def load_share(self, point):
        """C VDD^2 for every rising output: the load's charge drawn from VDD."""
        share = 0.0
        for edge in point.edges:
            for move in self.output_moves(edge, point.slew, point.load):
                if move.edge == "rise":
                    share += point.load * 1e-15 * self.vdd * self.vdd * FEMTO
        return share

    # runs
    def settle(self, point, edge):
        moves = self.output_moves(edge, point.slew, point.load)
        if not moves:
            return STILL_SETTLE
        slowest = 0.0
        for move in moves:
            tables = self.library_cell.transitions.get((move.pin, edge.pin))
            if not tables or f"{move.edge}_transition" not in tables:
                raise ReplayError(f"{self.library_cell.name}: no {move.edge}_transition of "
                                  f"{move.pin} from {edge.pin}")
            slowest = max(slowest, tables[f"{move.edge}_transition"].at(point.slew, point.load))
        return ARC_SETTLE + ARC_SETTLE_SLEWS * slowest / PICO

    def job(self, kit, point, title, whole=False):
        """The point's run, from the state a set-up run left shortly before its measured
        edge; whole makes it from time zero, against which the restart is tested."""
        thresholds = self.cell.thresholds
        schedule = Schedule({pin: 0 for pin in self.inputs}, self.vdd, self.cell.slew_span)
        schedule.wait(HOLD)
        checks = []
        for pin in self.approach(point.edges[0].before, point.edges[0].pin):
            schedule.set(pin, 1 - schedule.level(pin), FAST_SLEW)
            schedule.wait(schedule.ramp(FAST_SLEW) + MOVE_HOLD)
        checks.append((schedule.time, point.edges[0].before[1]))
        measured = []
        for edge in point.edges:
            made = schedule.set(edge.pin, 1 if edge.edge == "rise" else 0, point.slew * 1e-12)
            if made is None:
                raise ReplayError(f"{edge.pin} is already {edge.edge} before the measured edge")
            settle = self.settle(point, edge)
            schedule.wait(made.ramp + settle)
            measured.append(made)
            checks.append((schedule.time, edge.after[1]))
        stop = schedule.time
        schedule.wait(HOLD)
        cell = self.cell
        nodes = {cell.power[0]: "vdd", cell.ground[0]: "vss"}
        ports = " ".join(nodes.get(port, port.lower()) for port in cell.ports)
        saves = [f"v({pin.lower()})" for pin in self.inputs + self.outputs] + ["i(VSUPPLY)"]
        output = self.outputs[0].lower()
        netlist = Path("..") / ".." / cell.netlist.relative_to(cell.build)
        fields = dict(models=kit.models, netlist=netlist, temperature=f"{cell.temperature:g}",
                      vdd=f"{self.vdd:g}", ports=ports, cell=cell.name, output=output,
                      load=f"{point.load * 1e-15:.6g}")

        # the walk into the state runs once at SETUP_STEP, and the replay from RESTART_LEAD
        # before its measured edge
        cut = measured[0].start - RESTART_LEAD
        walk = Schedule(dict(schedule.initial), schedule.vdd, schedule.slew_span,
                        list(schedule.edges), cut)
        setup = render("replay_setup.sp", title=f"{cell.name} {point.edges[0].before}",
                       sources=walk.sources(), step=f"{SETUP_STEP:.4g}",
                       stop=f"{cut + 1e-12:.9g}", max_step=f"{SETUP_STEP:.4g}", **fields)
        part = schedule.after(cut)

        def make(step):
            if whole:
                return render("replay_edge.sp", title=title, sources=schedule.sources(),
                              saves=" ".join(saves), initial="",
                              step=f"{min(step, 1e-12):.4g}", stop=f"{schedule.time + 1e-12:.9g}",
                              max_step=f"{step:.4g}", **fields)
            waves = self.simulator.run(setup, cell.netlist)
            kept = {f"v({pin.lower()})" for pin in self.outputs}
            initial = "\n".join(
                f".ic {name}={float(waves.data[-1, index]):.7g}"
                for index, name in sorted(enumerate(waves.names), key=lambda item: item[1])
                if (name.startswith("v(xcell.") and "#" not in name) or name in kept)
            return render("replay_edge.sp", title=title, sources=part.sources(),
                          saves=" ".join(saves), initial=initial, step=f"{step:.4g}",
                          stop=f"{part.time + 1e-12:.9g}", max_step=f"{step:.4g}", **fields)

        def measure(waves):
            if not whole:
                waves = waves.shifted(cut)
            for time, outs in checks:
                for pin, expected in zip(self.outputs, outs):
                    seen = settled_level(waves.time, waves[f"v({pin.lower()})"], self.vdd,
                                         time - 20e-12, time)
                    if seen != expected:
                        raise MeasureError(f"{pin} at {time:.4g} s is {seen}, expected {expected}")
            middles = []
            for made in measured:
                crossing = first_crossing(waves.time, waves[f"v({made.pin.lower()})"],
                                          thresholds["input"] * self.vdd, made.direction,
                                          made.start, made.end)
                if crossing is None:
                    raise MeasureError(f"{made.pin} never crosses its threshold")
                middles.append(crossing)
            power = -self.vdd * waves["i(vsupply)"]
            start = measured[0].start
            return {"start": start, "stop": stop, "middles": middles,
                    "energy": integrate(waves.time, power, start, stop),
                    "tail": integrate(waves.time, power, stop - TAIL * (stop - start), stop),
                    "tail_span": TAIL * (stop - start)}

        return Job(title, cell.netlist, make, measure, MAX_STEP)


def off_grid(random, axis):
    """A value drawn evenly in log scale between the ends of the axis, clear of its points."""
    low, high = np.log(axis[0]), np.log(axis[-1])
    for _ in range(100):
        value = float(np.exp(random.uniform(low, high)))
        if all(abs(value - point) > GRID_CLEARANCE * point for point in axis):
            return round(value, 3)
    raise ReplayError(f"no value off the grid {axis}")


def measured_cell_part(plan, library, point, found):
    """Supply energy less the load's share and the library's leakage over the window, in fJ."""
    states = [plan.state(point.edges[0].before)] + [plan.state(edge.after) for edge in point.edges]
    marks = [found["start"]] + list(found["middles"]) + [found["stop"]]
    leakage = 0.0
    for index, state in enumerate(states):
        watts = powermodule.leakage_watts(library, plan.library_cell, state)
        leakage += watts * (marks[index + 1] - marks[index])
    after = powermodule.leakage_watts(library, plan.library_cell, states[-1])
    tail = (found["tail"] - after * found["tail_span"]) * FEMTO
    total = found["energy"] * FEMTO
    cell_part = total - plan.load_share(point) - leakage * FEMTO
    if abs(tail) >= TAIL_SHARE * max(abs(cell_part), BOUND_FLOOR_FJ):
        raise ReplayError(f"{point.name}: window not settled, its last tenth holds {tail:.4g} fJ")
    return cell_part


def replay(kit, simulator, libraries, build, workers=None, stream=None):
    """Judge every library; returns {library path: [Verdict]} and the failures by point."""
    from .harness import Cell

    build = Path(build)
    results = {}
    for library in libraries:
        header_vdd = kit.header()["operating_conditions"]["voltage"]
        verdicts = []
        for name, library_cell in sorted(library.cells.items()):
            path = build / "discover" / f"{name}.json"
            if not path.is_file():
                raise ReplayError(f"{name}: no discovery result at {path}; characterise it first")
            try:
                description = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise ReplayError(f"{path} does not parse: {error}") from error
            cell = Cell(kit, name, build)
            plan = Plan(cell, description, library_cell, header_vdd, simulator)
            points = plan.points()
            for point in points:
                point.cell = name
            jobs = [plan.job(kit, point, f"{name} {index} {point.name}")
                    for index, point in enumerate(points)]
            found = run_jobs(simulator, jobs, workers, label=f"replay {name}", stream=stream)
            for point, run in zip(points, found):
                if isinstance(run, Failure):
                    raise ReplayError(f"replay point {point.name} failed: {run.reason}")
                measured = measured_cell_part(plan, library, point, run)
                terms, predicted = plan.predict(library, point)
                verdicts.append(Verdict(point, measured, predicted, terms))
        results[library.path] = verdicts
    return results


# command
def verdict_row(verdict):
    point = verdict.point
    return (f"| {point.cell} | {point.name} | {point.origin} | {point.slew:g} | {point.load:g} | "
            f"{verdict.measured:.4f} | {verdict.predicted:.4f} | {verdict.error:+.4f} | "
            f"{verdict.bound:.4f} | {'pass' if verdict.passed else 'MISS'} |")


def worst_text(verdict):
    point = verdict.point
    return (f"{point.cell}, {point.name}, slew {point.slew:g} ps, load {point.load:g} fF: "
            f"measured {verdict.measured:.4f} fJ, library {verdict.predicted:.4f} fJ, "
            f"error {verdict.error:+.4f} fJ against a bound of {verdict.bound:.4f} fJ")


def replay_command(kit, libraries, arguments, command, commit, stream=None):
    import sys

    from .spice import Simulator

    stream = stream or sys.stdout
    simulator = Simulator(kit, arguments.build)
    results = replay(kit, simulator, libraries, arguments.build, arguments.workers)
    lines = [f"Made by `{command}` at commit {commit}.", ""]
    failed = 0
    for library in libraries:
        verdicts = results[library.path]
        cells = sorted(library.cells)
        setting = "true (method B)" if library.split_model else "false (method A)"
        chosen = worst(verdicts)
        misses = [verdict for verdict in verdicts if not verdict.passed]
        failed += len(misses)
        lines += [f"## {Path(library.path).name}", "",
                  f"switching_power_split_model {setting}, {len(verdicts)} points, cells "
                  f"{', '.join(cells)}. Worst point: {worst_text(chosen)}.", "",
                  "| cell | edge and state before it | origin | slew ps | load fF | measured fJ | "
                  "library fJ | error fJ | bound fJ | result |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        lines += [verdict_row(verdict) for verdict in verdicts]
        lines.append("")
        print(f"energy replay of {library.path} (switching_power_split_model {setting})",
              file=stream)
        for verdict in verdicts:
            point = verdict.point
            print(f"  {'pass' if verdict.passed else 'MISS'} {point.cell}: {point.name} "
                  f"[{point.origin}] "
                  f"slew {point.slew:g} ps load {point.load:g} fF: measured {verdict.measured:.4f} "
                  f"library {verdict.predicted:.4f} error {verdict.error:+.4f} "
                  f"bound {verdict.bound:.4f} fJ", file=stream)
        print(f"  worst: {worst_text(chosen)}", file=stream)
    if arguments.report:
        text = "# Energy replay\n\n" + REPORT_INTRODUCTION + "\n" + "\n".join(lines)
        Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.report).write_text(text)
    total = sum(len(verdicts) for verdicts in results.values())
    print(f"energy replay: {simulator.runs} ngspice runs, {simulator.cpu_seconds:.1f} CPU s; "
          f"{simulator.reused} more read from finished run folders (the same deck for another "
          "library, or a run of an earlier command)", file=stream)
    if failed:
        print(f"energy replay: FAIL, {failed} of {total} points miss max(5%, 0.05 fJ)", file=stream)
        return 1
    print(f"energy replay: PASS, {total} points within max(5%, 0.05 fJ)", file=stream)
    return 0


REPORT_INTRODUCTION = """\
Each point is a single edge, or a whole clock cycle (an edge that toggles the output and the
clock edge after it), simulated directly after a clock cycle that held the outputs, with its own
deck template (`decks/replay_edge.sp`, 0.5 ps step cap, default tolerances but abstol
1e-11 A). The
measured part of the cell is the VDD energy over the window less the load's C VDD² on a rising
output and less the library's leakage. The library's part is what a power engine adds for the
same edges: the arc's internal power, the internal power of every pin that moved in that
state, and the split model's switching term (method A: C VDD² on a rising output, method B:
half of C VDD² a toggle), less the same load share, interpolated as OpenSTA does. Every point
must be within max(5%, 0.05 fJ) of the measured part. The library books to each arc the
excess that the first clock edge after the toggle costs, so a single toggling edge reads that
excess high, and the whole cycle judges the booking.
"""
