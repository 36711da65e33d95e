"""Measurement plan of one cell at one corner, and its tables."""

import math
import re
from dataclasses import dataclass, field

import numpy as np

from . import energy as energymodule
from .measure import MeasureError, delay_and_slew
from .harness import SavedState, tick_times
from .liberty import number as liberty_number
from .sequence import Navigator, Sequencer
from .spice import Failure, Job, run_jobs
from . import decks as decksmodule

FEMTO = 1e15
PICO = 1e12
FAST_SLEW = 10e-12
SHORT_WAIT = 150e-12
QUIET = 60e-12
STATIC_SPAN = 40e-12
CALIBRATION_SETTLE = 3e-9
SETTLE_BASE = 200e-12
SETTLE_SLEWS = 3.0
STILL_SETTLE = 400e-12
LEAKAGE_HOLD = 200e-9
LEAKAGE_SPAN = 20e-9
LEAKAGE_GROWTH = 1.25
LEAKAGE_SETTLE = 5e-9
# a node within this share of VDD of a rail holds the state
RAIL_SHARE = 0.1
# a restarted arc run begins this long before its first edge, so that the static span before
# the edge lies inside it
RESTART_LEAD = 60e-12
ASYNCHRONOUS = ("preset", "clear")


class CharacteriseError(Exception):
    pass


@dataclass
class Options:
    split_model: bool = False
    window: str = "full"
    workers: int = None
    constraint_grid: str = "full"
    constraint_tables: tuple = None
    heavy_load_constraints: bool = False


@dataclass
class Result:
    cell: str
    tables: dict = field(default_factory=dict)
    events: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    indices: dict = field(default_factory=dict)
    runs: dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)
    left_out: list = field(default_factory=list)


def state_text(state):
    return " ".join(f"{pin}={level}" for pin, level in state.items())


def kit_index(kit_tables, header, match, template):
    """Indices of the kit's table that matches; the header's template where the kit has none."""
    for key, indices in kit_tables.items():
        if all(key[position] == value for position, value in match.items()) and indices:
            return indices, "kit table"
    found = header["templates"][template]
    return {name: found[name] for name in ("index_1", "index_2") if name in found}, \
        f"template {template}"


class StillRuns(Job):
    """The still edges of one pin at one slew, one run a state. A pool takes the parts side by
    side and gathers them; run as one job, the parts run in turn at the job's step, and the
    result is every part's event, as one run of every state would give."""

    def __init__(self, name, simulator, parts):
        self.parts = parts
        done = []

        def make(step):
            done.clear()
            for part in parts[:-1]:
                done.extend(part.measure(simulator.run(part.make(step), part.netlist)))
            return parts[-1].make(step)

        def measure(waves):
            return done + parts[-1].measure(waves)

        super().__init__(name, parts[0].netlist, make, measure, parts[0].max_step)

    def gather(self, results):
        """Every part's event, or one Failure that names each part that failed."""
        failed = [found for found in results if isinstance(found, Failure)]
        if failed:
            return Failure(self.name, "; ".join(f"{found.name}: {found.reason}" for found in failed))
        return [event for found in results for event in found]


class Plan:
    def __init__(self, cell, description, simulator, header, kit_tables, options, settings=None):
        self.cell = cell
        self.settings = settings or decksmodule.SETTINGS
        self.description = description
        self.simulator = simulator
        self.header = header
        self.kit_tables = kit_tables
        self.options = options
        self.navigator = Navigator.of(description)
        self.vdd = cell.vdd
        self.result = Result(cell.name)
        clocks = {found["clock"] for found in description["outputs"].values() if found.get("clock")}
        if len(clocks) != 1:
            raise CharacteriseError(f"{cell.name}: expected one clock, found {sorted(clocks)}")
        self.clock = clocks.pop()
        self.gate = any(found.get("clock_kind") == "gate"
                        for found in description["outputs"].values())
        self.still_starts = {}

    # indices
    def arc_indices(self, arc):
        edge = output_edges(arc)[0]
        match = {0: arc["pin"], 1: arc["related_pin"], 2: "timing", 3: arc["timing_type"],
                 6: f"cell_{edge}"}
        if arc["timing_type"] == "combinational" and not any(
                all(key[position] == value for position, value in match.items())
                for key in self.kit_tables):
            # the kit leaves out the default timing type
            match[3] = ""
        delay, source = kit_index(self.kit_tables, self.header, match, "delay_template_7x7")
        match = {0: arc["pin"], 1: arc["related_pin"], 2: "internal_power", 6: f"{edge}_power"}
        power, _ = kit_index(self.kit_tables, self.header, match, "power_template_7x7")
        if power != delay:
            raise CharacteriseError(f"{self.cell.name}: power and delay indices of "
                                    f"{arc['related_pin']} to {arc['pin']} differ")
        return delay, source

    def constraint_indices(self, probe):
        """The kit's constrained-pin and related-pin slews of a constraint table; a pulse
        table has only the related pin's, and [None] for the other axis."""
        timing_type = "min_pulse_width" if probe.check == "pulse" else next(
            arc["timing_type"] for arc in self.description["constraints"]
            if arc["pin"] == probe.pin and arc["timing_type"].startswith(probe.check))
        match = {0: probe.pin, 1: probe.clock, 2: "timing", 3: timing_type, 6: "rise_constraint"}
        template = "mpw_constraint_template_7x7" if probe.check == "pulse" else \
            "constraint_template_7x7"
        indices, _ = kit_index(self.kit_tables, self.header, match, template)
        if probe.check == "pulse":
            return [None], indices["index_1"]
        return indices["index_1"], indices["index_2"]

    def pin_power_index(self, pin):
        match = {0: pin, 2: "internal_power", 6: "fall_power"}
        indices, source = kit_index(self.kit_tables, self.header, match, "passive_power_template_7x1")
        return indices["index_1"], source

    # settling
    def settle(self, slew_out):
        return SETTLE_BASE + SETTLE_SLEWS * slew_out

    def sequencer(self, long_wait):
        return Sequencer(self.cell, self.navigator, FAST_SLEW, SHORT_WAIT, long_wait, self.gate)

    def clock_arcs(self):
        """Edge arcs of the clock, or a clock gate's clock to its output."""
        return [arc for arc in self.description["arcs"]
                if arc["timing_type"] in ("rising_edge", "falling_edge")
                or (self.gate and arc["related_pin"] == self.clock)]

    def timed_arcs(self):
        """Clock arcs first, then combinational arcs (a latch's data to output), then the arcs
        of set and reset pins."""
        clocked = self.clock_arcs()
        return clocked + [arc for arc in self.description["arcs"]
                          if arc["timing_type"] == "combinational" and arc not in clocked] + \
            [arc for arc in self.description["arcs"] if arc["timing_type"] in ASYNCHRONOUS]

    @staticmethod
    def arc_events(arc):
        """(input edge, output edge, side state) of each sensitising state of an edge arc."""
        found = []
        for edge, moves in arc["edges"].items():
            for output_edge in ("rise", "fall"):
                for state in moves.get(output_edge, []):
                    found.append((edge, output_edge, state))
        return found

    def pre_node(self, pin, edge, state):
        levels = {name: value for name, value in state.items() if name in self.navigator.inputs}
        levels[pin] = 0 if edge == "rise" else 1
        outs = {name: value for name, value in state.items() if name in self.navigator.outputs}
        return self.navigator.node(levels, outs)

    # arc runs
    def arc_job(self, arc, slew, load, slew_out, name, setup_slew=None):
        """The arc's edges in every sensitising state at one point. The walk up to the first
        event settles as if for setup_slew, which a table gives for its heaviest load, so the
        set-up run that a restarted deck starts from is the same at every point."""
        settle = self.settle(slew_out)
        sequencer = self.sequencer(self.settle(setup_slew if setup_slew is not None else slew_out))
        pin, output = arc["related_pin"], arc["pin"]
        planned = []
        events = sequencer.nearest_first(
            self.arc_events(arc), lambda item: self.pre_node(pin, item[0], item[2]),
            lambda item: self.navigator.step(self.pre_node(pin, item[0], item[2]), pin))
        start = None
        for edge, output_edge, state in events:
            sequencer.lead_in(self.pre_node(pin, edge, state), pin, self.clock)
            if start is None:
                start = self.saved_state(f"set-up arc {pin} to {output}", sequencer,
                                         sequencer.schedule.time - RESTART_LEAD)
                sequencer.long_wait = settle
            made, before, after = sequencer.event(pin, slew, settle + QUIET + STATIC_SPAN)
            following = self.navigator.edges.get((after, self.navigator.inputs.index(self.clock)))
            then = None
            if following is not None and following[1] == after[1]:
                # the first clock edge after the toggle, whose excess goes to this arc
                then, _, _ = sequencer.event(self.clock, slew, STILL_SETTLE + QUIET + STATIC_SPAN)
                then = (then, self.still_state(after, self.clock))
            planned.append((edge, output_edge, state, made, then))

        def measure(waves):
            power = energymodule.supply_power(waves, self.vdd)
            found = []
            for edge, output_edge, state, made, then in planned:
                stop = made.end + settle
                delay, transition, crossing = delay_and_slew(
                    waves.time, waves[f"v({pin.lower()})"], waves[f"v({output.lower()})"],
                    self.vdd, +1 if edge == "rise" else -1, +1 if output_edge == "rise" else -1,
                    self.cell.thresholds, made.start, stop, name=output)
                event = energymodule.event_energy(
                    waves.time, power, made.start, stop, crossing["middle"],
                    (made.start - STATIC_SPAN, made.start), (stop + QUIET, stop + QUIET + STATIC_SPAN))
                charge = energymodule.less_static(
                    waves.time, -waves[f"i(vin_{pin.lower()})"], made.start, stop, made.middle,
                    (made.start - STATIC_SPAN, made.start),
                    (stop + QUIET, stop + QUIET + STATIC_SPAN))[0]
                offsets = None
                if self.options.window == "10-90":
                    event = energymodule.windowed(waves.time, power, crossing["early"],
                                                  crossing["late"], crossing["middle"], event)
                    offsets = (event.start - made.middle, event.stop - made.middle)
                following = None
                if then is not None:
                    next_edge, next_state = then
                    next_stop = next_edge.end + STILL_SETTLE
                    following = {
                        "edge": "rise" if next_edge.direction > 0 else "fall", "state": next_state,
                        "energy": energymodule.event_energy(
                            waves.time, power, next_edge.start, next_stop, next_edge.middle,
                            (next_edge.start - STATIC_SPAN, next_edge.start),
                            (next_stop + QUIET, next_stop + QUIET + STATIC_SPAN))}
                found.append({"edge": edge, "output_edge": output_edge, "state": state,
                              "delay": delay, "transition": transition, "energy": event,
                              "offsets": offsets, "end_of_output": crossing["late"] - made.start,
                              "following": following, "charge": charge})
            return found

        return self.job(f"arc {pin} to {output} {name}", sequencer, {output: load}, measure, "arc",
                        start)

    def still_state(self, node, pin):
        """Side state of a still-output event of pin at node: the other inputs and the outputs."""
        state = {name: level for name, level in zip(self.navigator.inputs, node[0]) if name != pin}
        state.update(zip(self.navigator.outputs, node[1]))
        return state

    def saved_state(self, title, sequencer, cut):
        """The state at cut of the sequence so far, which a set-up run makes when a restarted
        deck first asks for it."""
        schedule = sequencer.schedule
        part = type(schedule)(dict(schedule.initial), schedule.vdd, schedule.slew_span,
                              list(schedule.edges), cut)
        return SavedState(self.cell, self.simulator, f"{title} {self.cell.name}", part,
                          lambda waves: sequencer.verify(waves, until=cut),
                          self.settings["setup"])

    def job(self, title, sequencer, loads, measure, kind, start=None, hold=SHORT_WAIT):
        """A run that ends the sequence with a hold and checks the outputs it expects.
        A deck kind that restarts begins at start, the state its set-up run left."""
        schedule = sequencer.schedule
        schedule.wait(hold)
        setting = self.settings[kind]
        if not setting.restart:
            start = None

        def make(step):
            if start is None:
                return self.cell.deck(title, schedule, loads, schedule.time, step,
                                      template=setting.template)
            part = schedule.after(start.time)
            return self.cell.deck(title, part, loads, part.time, step, template=setting.template,
                                  initial=start.voltages(step))

        def checked(waves):
            if start is not None:
                waves = waves.shifted(start.time)
                sequencer.verify(waves, after=start.time)
            else:
                sequencer.verify(waves)
            return measure(waves)

        return Job(title, self.cell.netlist, make, checked, setting.max_step)

    def calibrate(self, arc, delay_index):
        """Output slew at the lightest and heaviest load, fitted linearly in the load."""
        slew = delay_index["index_1"][0] * 1e-12
        loads = [delay_index["index_2"][0] * 1e-15, delay_index["index_2"][-1] * 1e-15]
        jobs = [self.arc_job(arc, slew, load, (CALIBRATION_SETTLE - SETTLE_BASE) / SETTLE_SLEWS,
                             f"calibration {index}") for index, load in enumerate(loads)]
        results = run_jobs(self.simulator, jobs, self.options.workers, label="calibration")
        failed = [result for result in results if isinstance(result, Failure)]
        if failed:
            raise CharacteriseError(f"calibration failed: {failed}")
        slews = [largest([event["transition"] for event in result], "calibration slew")
                 for result in results]
        gradient = (slews[1] - slews[0]) / (loads[1] - loads[0])
        return lambda load: slews[0] + gradient * max(0.0, load - loads[0])

    def arc_tables(self, arc):
        delay_index, source = self.arc_indices(arc)
        expected = self.calibrate(arc, delay_index)
        slews = delay_index["index_1"]
        loads = delay_index["index_2"]
        heaviest = expected(max(loads) * 1e-15)
        jobs = []
        for slew in slews:
            for load in loads:
                slew_out = expected(load * 1e-15)
                jobs.append(self.arc_job(arc, slew * 1e-12, load * 1e-15, slew_out,
                                         f"{slew:g}ps {load:g}fF", heaviest))
        label = f"{arc['related_pin']} to {arc['pin']}"
        results = run_jobs(self.simulator, jobs, self.options.workers, label=label)
        self.result.runs[label] = len(jobs)
        key = (arc["pin"], arc["related_pin"], arc["timing_type"])
        self.result.indices[key] = {"index_1": slews, "index_2": loads, "source": source}
        return slews, loads, results

    # still-output events: clock-only energy, hidden power and pin charge
    def still_nodes(self, pin):
        index = self.navigator.inputs.index(pin)
        found = []
        for (node, toggled), following in sorted(self.navigator.edges.items(), key=str):
            if toggled == index and following[1] == node[1]:
                found.append((node, following))
        return found

    def still_job(self, pin, slew, load_pin, load, name, when=None, lead=None):
        """The pin's edges that leave every output still, in every state, or in those where
        the levels that when names hold: one restarted run a state (StillRuns). Each state's
        set-up run walks from the synchronising walk along the pin's own lead-in, or the one
        that lead(sequencer, node, pin) walks, and is the same at every slew."""
        inputs, outputs = self.navigator.inputs, self.navigator.outputs
        nodes = [node for node, _ in self.still_nodes(pin)
                 if all(dict(zip(inputs + outputs, node[0] + node[1]))[other] == level
                        for other, level in (when or {}).items())]
        if not nodes:
            raise CharacteriseError(f"no edge of {pin} leaves the outputs still with {when}")
        parts = [self.still_part(pin, node, slew, load_pin, load, name, lead) for node in nodes]
        return StillRuns(f"still output {pin} {name}", self.simulator, parts)

    def still_part(self, pin, node, slew, load_pin, load, name, lead):
        """One still edge, restarted from the state its set-up run leaves shortly before it."""
        sequencer = self.sequencer(self.settle(0.0))
        if lead is None:
            sequencer.lead_in(node, pin, self.clock)
        else:
            lead(sequencer, node, pin)
        state = self.still_state(node, pin)
        # a set-up run serves every slew, so its title keeps what follows the slew (a history)
        _, _, history = name.partition(" ")
        title = " ".join(filter(None, [f"still output {pin} {state_text(state)} set-up",
                                       history]))
        start = self.shared_state(title, sequencer, sequencer.schedule.time - RESTART_LEAD)
        made, _, _ = sequencer.event(pin, slew, STILL_SETTLE + QUIET + STATIC_SPAN)
        edge = "rise" if made.direction > 0 else "fall"

        def measure(waves):
            power = energymodule.supply_power(waves, self.vdd)
            stop = made.end + STILL_SETTLE
            before = (made.start - STATIC_SPAN, made.start)
            after = (stop + QUIET, stop + QUIET + STATIC_SPAN)
            event = energymodule.event_energy(waves.time, power, made.start, stop, made.middle,
                                              before, after)
            charge = energymodule.less_static(waves.time, -waves[f"i(vin_{pin.lower()})"],
                                              made.start, stop, made.middle, before, after)[0]
            profile = None
            if self.options.window != "full":
                inside = (waves.time >= before[0]) & (waves.time <= after[1])
                profile = (waves.time[inside] - made.middle, power[inside])
            return [{"edge": edge, "state": state, "energy": event, "profile": profile,
                     "charge": charge}]

        # the static span after the edge ends the run, so no hold follows it
        job = self.job(f"still output {pin} {state_text(state)} {name}", sequencer,
                       {load_pin: load}, measure, "still", start, hold=0.0)
        job.start = start
        return job

    def shared_state(self, title, sequencer, cut):
        """The saved state of this walk up to cut, one object for every run that starts
        from it, so that its set-up run is made and read once."""
        schedule = sequencer.schedule
        key = (title, tuple(sorted(schedule.initial.items())),
               tuple((edge.pin, edge.start, edge.direction, edge.slew) for edge in schedule.edges),
               cut)
        if key not in self.still_starts:
            self.still_starts[key] = self.saved_state(title, sequencer, cut)
        return self.still_starts[key]

    def still_tables(self, pin, load_pin, load):
        slews, source = self.pin_power_index(pin)
        runs = [self.still_job(pin, slew * 1e-12, load_pin, load, f"{slew:g}ps") for slew in slews]

        # slew by slew, so that the pool starts every state's set-up run first
        parts = [part for run in runs for part in run.parts]
        label = f"{pin} still output"
        found = run_jobs(self.simulator, parts, self.options.workers, label=label)
        results = []
        for run in runs:
            results.append(run.gather(found[:len(run.parts)]))
            found = found[len(run.parts):]
        self.result.runs[label] = len(parts)
        self.result.indices[(pin, "", "internal_power")] = {"index_1": slews, "source": source}
        return slews, results

    # leakage
    def leakage_job(self, node, name, abstol):
        """Leakage of one state at the DC operating point, from the node voltages of a set-up
        run. A retry solves the same operating point with the sparse solver, because KLU gives
        NaN at every node in some states of SDFHx1 where Sparse 1.3 converges, and Sparse
        fails in a state of DFFHQNx2 where KLU converges."""
        sequencer = self.sequencer(self.settle(0.0))
        sequencer.go(node)
        sequencer.schedule.wait(LEAKAGE_SETTLE)
        start = self.saved_state(f"set-up leakage {name}", sequencer, sequencer.schedule.time)
        levels = sequencer.schedule.levels()
        setting = self.settings["leakage"]
        options = "" if abstol is None else f"abstol={abstol:.3g}"
        expected = dict(zip(self.navigator.outputs, node[1]))

        def make(step):
            solver = "klu " if step == setting.max_step else ""
            return self.cell.operating_point_deck(f"leakage {name}", levels,
                                                  start.voltages(setting.max_step),
                                                  setting.template, solver + options)

        def measure(waves):
            # a gate node that the set-up run left at a rail, or past it, must stay at that
            # rail; a node between two channels in series floats and settles elsewhere
            rails = {f"v({pin.lower()})": level * self.vdd for pin, level in expected.items()}
            for key, value in start.voltages(setting.max_step).items():
                if key not in self.cell.gate_nodes:
                    continue
                if value < RAIL_SHARE * self.vdd or value > (1 - RAIL_SHARE) * self.vdd:
                    rails.setdefault(key, 0.0 if value < self.vdd / 2 else self.vdd)
            moved = sorted(key for key, rail in rails.items()
                           if abs(waves[key][0] - rail) > RAIL_SHARE * self.vdd)
            if moved:
                raise MeasureError(f"{name}: the operating point left the state at "
                                   f"{', '.join(moved[:4])}")
            return energymodule.leakage_power(waves, levels, self.vdd)

        return Job(name, self.cell.netlist, make, measure, setting.max_step)

    def hold_job(self, node, name, abstol, hold):
        """Leakage of one state at the end of a transient hold, which only approaches the
        operating point: the reference of the step check and the leakage bench."""
        sequencer = self.sequencer(self.settle(0.0))
        sequencer.go(node)
        start = sequencer.schedule.time
        sequencer.schedule.wait(hold)
        sequencer.checks.append((sequencer.schedule.time, node[1]))
        schedule = sequencer.schedule
        cell = self.cell
        setting = self.settings["hold"]
        ticks = tick_times(schedule.edges, schedule.time, setting.fine, SHORT_WAIT, LEAKAGE_GROWTH,
                           setting.max_step)
        options = "" if abstol is None else f"abstol={abstol:.3g}"

        def make(step):
            return cell.deck(f"leakage hold {name}", schedule, {}, schedule.time, step,
                             ticks=ticks, template=setting.template, options=options)

        def measure(waves):
            sequencer.verify(waves)
            stop = start + hold
            span = LEAKAGE_SPAN * hold / LEAKAGE_HOLD
            inside = (waves.time >= stop - span) & (waves.time <= stop)
            return energymodule.leakage_power(waves, schedule.levels(), self.vdd, inside)

        return Job(name, cell.netlist, make, measure, setting.max_step)

    def leakage(self):
        nodes = sorted(node for node in self.navigator.nodes)
        abstol = decksmodule.abstol(self.cell.kit.corner)
        jobs = [self.leakage_job(node, self.node_name(node), abstol) for node in nodes]
        results = run_jobs(self.simulator, jobs, self.options.workers, label="leakage")
        self.result.runs["leakage"] = len(jobs)
        rows = []
        for node, value in zip(nodes, results):
            if isinstance(value, Failure):
                self.result.failures.append(value)
                continue
            state = dict(zip(self.navigator.inputs, node[0]))
            state.update(zip(self.navigator.outputs, node[1]))
            rows.append({"state": state, "power_pw": value["power"] * PICO,
                         "supply_pw": value["supply"] * PICO,
                         "residue_pa": value["residue"] * PICO})
        if rows:
            least = min(row["power_pw"] for row in rows) / PICO / self.vdd
            try:
                decksmodule.check_abstol(least, abstol)
            except decksmodule.DeckError as error:
                raise CharacteriseError(f"{self.cell.name} leakage: {error}") from error
        return rows

    def node_name(self, node):
        state = dict(zip(self.navigator.inputs, node[0]))
        state.update(zip(self.navigator.outputs, node[1]))
        return state_text(state).replace("=", "").replace(" ", "_")


def characterise(cell, description, simulator, header, kit_tables, options):
    plan = Plan(cell, description, simulator, header, kit_tables, options)
    result = plan.result
    vdd = cell.vdd

    # still-output events on every input
    still = {}
    charges = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    for pin in cell.inputs:
        output = cell.outputs[0]
        lightest = plan.arc_indices(plan.clock_arcs()[0])[0]["index_2"][0] * 1e-15
        slews, results = plan.still_tables(pin, output, lightest)
        still[pin] = {}
        for slew, found in zip(slews, results):
            if isinstance(found, Failure):
                result.failures.append(found)
                continue
            for event in found:
                key = (event["edge"], state_text(event["state"]))
                still[pin][(slew, key)] = event
                kind = "clock" if description["pins"][pin].get("role") in ("clock", "enable") \
                    else "hidden"
                row = event_row(cell.name, kind, pin, "", "", event["edge"], "still",
                                event["state"], slew, lightest, options.window, event["energy"],
                                0.0, None, vdd)
                row["Q_pin_fC"] = event["charge"] * FEMTO
                result.events.append(row)
                charges[pin][event["edge"]].append(event["charge"])

    # clock arcs, then a latch's data to output, then set and reset
    merged = {}
    for arc in plan.timed_arcs():
        pin, output = arc["related_pin"], arc["pin"]
        slews, loads, results = plan.arc_tables(arc)
        names = [f"{kind}_{edge}" if kind == "cell" else f"{edge}_{kind}"
                 for edge in output_edges(arc) for kind in ("cell", "transition", "power")]
        grids = {name: np.full((len(slews), len(loads)), np.nan) for name in names}
        energies = {}
        conditioned = {}
        conditions = arc.get("conditions", {})
        if arc["timing_type"] in ASYNCHRONOUS:
            conditions = asynchronous_conditions(arc, plan.navigator.inputs)
        for position, found in enumerate(results):
            row, column = divmod(position, len(loads))
            slew, load = slews[row], loads[column]
            if isinstance(found, Failure):
                result.failures.append(found)
                continue
            for output_edge in ("rise", "fall"):
                events = [event for event in found if event["output_edge"] == output_edge]
                if not events:
                    continue
                chosen_event = slowest(events)
                for event in events:
                    charges[pin][event["edge"]].append(event["charge"])
                    clock_state, clock_energy = None, None
                    # a clock gate's clock energy is its arc's own where the output follows
                    if pin == plan.clock and not plan.gate:
                        clock_state, clock_energy = plan_clock_energy(plan, still, pin, event,
                                                                      slew)
                    excess = toggle_excess(still, plan.clock, event, slew, options.window)
                    e_load = energymodule.load_energy(output_edge, load * 1e-15, vdd, options.window,
                                                      cell.thresholds)
                    row_data = event_row(cell.name, "arc", pin, output, arc["timing_type"], event["edge"],
                                         output_edge, event["state"], slew, load * 1e-15,
                                         options.window, event["energy"], e_load, clock_energy, vdd,
                                         excess)
                    row_data["clock_state"] = clock_state or ""
                    row_data["Q_pin_fC"] = event["charge"] * FEMTO
                    result.events.append(row_data)
                    key = (output_edge, side_state(event["state"], plan.navigator.inputs),
                           state_text(event["state"]))
                    grid = energies.setdefault(key, np.full((len(slews), len(loads)), np.nan))
                    grid[row, column] = row_data["method_b_fJ"] if options.split_model \
                        else row_data["method_a_fJ"]
                    for condition in conditions.get(output_edge, []):
                        if event is not slowest_in(events, condition["states"]):
                            continue
                        grid = conditioned.setdefault(condition["when"], {
                            "output_edge": output_edge, "states": condition["states"],
                            "timing_type": condition.get("timing_type"),
                            "values": {name: np.full((len(slews), len(loads)), np.nan)
                                       for name in (f"cell_{output_edge}",
                                                    f"{output_edge}_transition")}})
                        grid["values"][f"cell_{output_edge}"][row, column] = event["delay"] * PICO
                        grid["values"][f"{output_edge}_transition"][row, column] = \
                            event["transition"] * PICO
                    if event is chosen_event:
                        grids[f"cell_{output_edge}"][row, column] = event["delay"] * PICO
                        grids[f"{output_edge}_transition"][row, column] = event["transition"] * PICO
                        chosen = row_data["method_b_fJ"] if options.split_model else row_data["method_a_fJ"]
                        grids[f"{output_edge}_power"][row, column] = chosen
        table = {"index_1": slews, "index_2": loads, "values": grids, "arc": arc}
        if conditioned:
            table["conditions"] = conditioned
        result.tables[(output, pin, arc["timing_type"])] = table
        merged.setdefault((output, pin), []).append((arc, table, energies))

    # pin capacitance, the largest charge of any state, the output's own swing included
    for pin in cell.inputs:
        result.capacitance[pin] = pin_capacitance(pin, charges[pin], vdd)

    # output power groups of a related pin, over all its arcs (a reset pin's clear and the
    # preset of its release edge share them)
    for (output, pin), found in merged.items():
        arc = {"related_pin": pin, "pin": output, "edges": {}}
        energies = {}
        for part, _, held in found:
            for edge, moves in part["edges"].items():
                for output_edge, states in moves.items():
                    arc["edges"].setdefault(edge, {}).setdefault(output_edge, []).extend(states)
            energies.update(held)
        groups = output_groups(energies, output_group_keys(arc, plan.navigator.inputs))
        first = found[0][1]
        # a lone group holds in every state of the arc and is written from the values,
        # which hold the same energies, without a when
        if len(groups) > 1 or len(found) > 1:
            first["power_groups"] = groups
        for _, table, _ in found[1:]:
            table["power_groups"] = {}

    # pin power tables from still-output events
    for pin in cell.inputs:
        slews, _ = plan.pin_power_index(pin)
        role = description["pins"][pin].get("role")
        written = role in ("clock", "enable", "data", "select", "scan_data", "gate_enable",
                           "test_enable", "set", "reset")
        clocked = role in ("clock", "enable")
        keyed = when_key(description, pin) if clocked else (lambda state: state)
        states = sorted({key[1] for (slew, key) in still[pin]})
        groups = {}
        for state in states:
            group = {}
            for edge in ("rise", "fall"):
                values = [still[pin].get((slew, (edge, state))) for slew in slews]
                if all(value is not None for value in values):
                    group[f"{edge}_power"] = [value["energy"].total for value in values]
            add_group(groups, keyed(state), group, pin)
        result.tables[(pin, "", "internal_power")] = {"index_1": slews, "groups": groups,
                                                      "written": written}

    # clock pin energy in the states where its edge moves an output: the clock-only
    # energy that was taken off the arc, so arc and pin add up to the measured event
    for row in result.events:
        if row["kind"] != "arc" or row["related_pin"] != plan.clock or plan.gate:
            continue
        keyed = when_key(description, row["related_pin"])
        table = result.tables[(row["related_pin"], "", "internal_power")]
        group = table["groups"].setdefault(keyed(row["state"]), {})
        name = f"{row['edge']}_power"
        source = table["groups"][keyed(row["clock_state"])][name]
        if group.setdefault(name, source) != source:
            raise CharacteriseError(f"{row['related_pin']} {name} in {row['state']} is taken "
                                    "from two clock-only states")
        group.setdefault("filled_from", {})[name] = row["clock_state"]

    for pin in cell.inputs:
        table = result.tables[(pin, "", "internal_power")]
        if not table["written"]:
            continue
        clocked = description["pins"][pin].get("role") in ("clock", "enable")
        keyed = when_key(description, pin) if clocked else (lambda state: state)
        problems = missing_edges(plan.navigator, pin, table["groups"], keyed,
                                 clocked and not plan.gate)
        if problems:
            raise CharacteriseError(f"{pin} internal_power: {'; '.join(problems)}")

    result.leakage = plan.leakage()
    return result, plan


def output_edges(arc):
    """Output edges that an arc's sensitising states give, rise first."""
    return [edge for edge in ("rise", "fall")
            if any(moves.get(edge) for moves in arc["edges"].values())]


def asynchronous_conditions(arc, inputs):
    """One conditional table of a set or reset arc a sensitising state, as the kit writes them,
    with the arc's own timing type."""
    found = {}
    for edge, output_edge, state in Plan.arc_events(arc):
        side = {name: state[name] for name in inputs if name in state}
        when = " * ".join(name if level else f"!{name}" for name, level in side.items())
        found.setdefault(output_edge, []).append(
            {"when": when, "states": [state], "timing_type": arc["timing_type"]})
    return found


def side_state(state, inputs):
    """State text of the inputs of a state, in the machine's order."""
    return state_text({name: state[name] for name in inputs if name in state})


def output_group_keys(arc, inputs):
    """The `when` state of each sensitising state of an arc, as {(output edge, side state):
    state text}, empty where no pin is left.

    A pin decides the output edge in a state where flipping it alone gives a state of the other
    edge, and the when names the other side inputs. Each state is paired with one such
    neighbour, because a state can have two deciding pins (SE on SDFHx1 where D and SI differ)
    and a when that left out both would overlap its neighbours' groups. A state that
    sensitises both edges is decided by the related pin's edge (a clock gate) and pairs with
    itself. A state without a partner keeps a group of one edge.
    """
    pins = None
    sides = {"rise": set(), "fall": set()}
    for moves in arc["edges"].values():
        for edge in sides:
            for state in moves.get(edge, []):
                named = [name for name in inputs if name in state]
                if pins is not None and named != pins:
                    raise CharacteriseError(f"{arc['related_pin']} to {arc['pin']}: sensitising "
                                            f"states name {pins} and {named}")
                pins = named
                sides[edge].add(tuple(state[name] for name in pins))

    def text(levels, left_out=None):
        return state_text({name: level for position, (name, level)
                           in enumerate(zip(pins, levels)) if position != left_out})

    keys = {}
    for levels in sides["rise"] & sides["fall"]:
        keys[("rise", text(levels))] = keys[("fall", text(levels))] = text(levels)

    # pair the rest across one deciding pin, by augmenting paths
    rising = sorted(sides["rise"] - sides["fall"])
    falling = sides["fall"] - sides["rise"]
    neighbours = {}
    for levels in rising:
        neighbours[levels] = []
        for position in range(len(levels)):
            flipped = levels[:position] + (1 - levels[position],) + levels[position + 1:]
            if flipped in falling:
                neighbours[levels].append(flipped)
    partner = {}

    def place(levels, seen):
        for other in neighbours[levels]:
            if other in seen:
                continue
            seen.add(other)
            if other not in partner or place(partner[other], seen):
                partner[other] = levels
                return True
        return False

    for levels in rising:
        place(levels, set())
    for fall, rise in partner.items():
        deciding = next(position for position, (first, second) in enumerate(zip(rise, fall))
                        if first != second)
        keys[("rise", text(rise))] = keys[("fall", text(fall))] = text(rise, deciding)
    for edge, found in (("rise", rising), ("fall", falling)):
        for levels in found:
            keys.setdefault((edge, text(levels)), text(levels))
    return keys


def output_groups(energies, keys):
    """Output power groups of an arc, {when state: {"rise_power": grid, "fall_power": grid}},
    from energies {(output edge, side state, state): grid}. States under one when and edge
    must hold the same grid, because a group has one table an edge."""
    groups = {}
    held = {}
    for (edge, side, state), grid in sorted(energies.items()):
        if (edge, side) not in keys:
            raise CharacteriseError(f"{state} is no sensitising state of the arc")
        key = keys[(edge, side)]
        name = f"{edge}_power"
        if (key, name) in held and not np.array_equal(groups[key][name], grid, equal_nan=True):
            raise CharacteriseError(f"{held[(key, name)]} and {state} fall under when "
                                    f"{key or '1'} with unlike {name}")
        groups.setdefault(key, {})[name] = grid
        held.setdefault((key, name), state)
    return groups


def missing_edges(navigator, pin, groups, keyed, moving):
    """Problems of a pin's power groups: each must hold a table for every edge of the pin that
    the transition table has in its state, and none other. Still edges count, and moving edges
    too where the pin carries the energy taken off its arc (a clock). A latch enable has no
    closing edge where its opening edge moved the output, so that group holds rise_power only."""
    index = navigator.inputs.index(pin)
    expected = {}
    for (node, toggled), following in navigator.edges.items():
        if toggled != index or (not moving and following[1] != node[1]):
            continue
        state = {name: level for name, level in zip(navigator.inputs, node[0]) if name != pin}
        state.update(zip(navigator.outputs, node[1]))
        edge = "fall" if node[0][index] else "rise"
        expected.setdefault(keyed(state_text(state)), set()).add(f"{edge}_power")
    problems = []
    for key in sorted(set(expected) | set(groups)):
        held = {name for name in groups.get(key, {}) if name.endswith("_power")}
        wanted = expected.get(key, set())
        if held != wanted:
            problems.append(f"when {key} holds {sorted(held)}, the transition table gives "
                            f"{sorted(wanted)}")
    return problems


def sampled(axis, grid):
    """The kit's axis, or its first, middle and last points on the 3 by 3 grid."""
    if grid == "full":
        return list(axis)
    if grid == "3x3":
        return list(axis) if len(axis) <= 3 else [axis[0], axis[len(axis) // 2], axis[-1]]
    raise CharacteriseError(f"unknown constraint grid {grid!r}")


def probe_load(results):
    """Output load of every constraint probe, in F: one fanout and no wire, the smallest input
    capacitance (rise or fall) of the cells written into the library. The figures are rounded
    as the file holds them, so the gate reads the same load back from the file."""
    figures = [float(liberty_number(figure)) for result in results
               for found in result.capacitance.values() for figure in found.values()]
    if not figures:
        raise CharacteriseError("no input capacitance to load the constraint probes with")
    return min(figures) * 1e-15


def heaviest_load(plan):
    """The heaviest load of the cell's delay tables, in F, which max_capacitance gives."""
    return max(max(plan.arc_indices(arc)[0]["index_2"]) for arc in plan.timed_arcs()) * 1e-15


def heavy_settle(plan, result, load):
    """(how long a probe at load waits for its output, the slowest output transition in the
    cell's delay tables at that load), in s: the wait is the arc runs' rule applied to it."""
    femto = load * FEMTO
    slews = [value for table in result.tables.values() if "values" in table
             for column, point in enumerate(table["index_2"]) if abs(point - femto) < 1e-6
             for name in ("rise_transition", "fall_transition") if name in table["values"]
             for value in table["values"][name][:, column] if np.isfinite(value)]
    if not slews:
        raise CharacteriseError(f"{plan.cell.name}: no output transition at {femto:g} fF")
    return plan.settle(max(slews) / PICO), max(slews) / PICO


def constraint_arcs(plan, result, load, heavy=None):
    """Setup, hold and pulse-width tables at the probe load, in F; where heavy is given, pulse
    widths and still outputs are also searched at that load. A table with a failed search
    leaves its arc out."""
    from . import constraints as constraintmodule

    grid = plan.options.constraint_grid

    def axes(probe):
        first, second = plan.constraint_indices(probe)
        return (first if first == [None] else sampled(first, grid)), sampled(second, grid)

    only = None
    if plan.options.constraint_tables is not None:
        only = set()
        for name in plan.options.constraint_tables:
            cell, _, table = name.partition(":")
            if plan.cell.name in (cell, plan.cell.kit.full_name(cell)):
                only.add(table.replace("_", " "))
    try:
        tables = constraintmodule.constraint_tables(
            plan, axes, load, only=only,
            heavy=None if heavy is None else (heavy, *heavy_settle(plan, result, heavy)))
    except constraintmodule.ConstraintError as error:
        raise CharacteriseError(f"{plan.cell.name}: {error}") from error
    # a pulse class of several states is written as its worst-state table alone
    hidden = {member.name for name, (probe, members) in constraintmodule.worst_groups(
        plan, constraintmodule.probes(plan)).items() if probe.check == "pulse"
        for member in members}
    for name, (probe, first, second, rows, misses, added) in sorted(tables.items()):
        if name in hidden:
            result.runs[name] = sum(point.runs for row in rows for point in row)
            continue
        timing_type = "min_pulse_width" if probe.check == "pulse" else next(
            arc["timing_type"] for arc in plan.description["constraints"]
            if arc["pin"] == probe.pin and arc["timing_type"].startswith(probe.check))
        when = probe.expression if probe.expression is not None else state_text(probe.when)
        key = (probe.pin, probe.clock, timing_type, when)
        entry = result.constraints.setdefault(key, {
            "index_1": second if probe.check == "pulse" else first,
            "index_2": None if probe.check == "pulse" else second,
            "template": "mpw_constraint_template_7x7" if probe.check == "pulse"
            else "constraint_template_7x7", "failed": [], "runs": {}})
        points = [point for row in rows for point in row]
        entry["failed"] += [point.reason for point in points if point.reason]
        if not any(point.reason for point in points):
            entry["failed"] += misses
        entry["runs"][probe.edge] = [point.runs for point in points]
        entry.setdefault("added", {})[probe.edge] = added
        values = [[point.value for point in row] for row in rows]
        entry[f"{probe.edge}_constraint"] = values[0] if probe.check == "pulse" else values
        entry[f"{probe.edge}_index_1"] = second if probe.check == "pulse" else first
        entry[f"{probe.edge}_index_2"] = None if probe.check == "pulse" else second
        result.runs[name] = sum(point.runs for point in points)
    for key, entry in sorted(result.constraints.items()):
        if entry["failed"]:
            result.left_out.append((key, entry["failed"]))


def clock_when_pins(description, pin):
    """Pins that the clock pin's `when` names: every input of next_state (of data_in on a
    latch, of the enable function on a clock gate), every asynchronous pin and the stored
    value, so that a state that holds the output and one that moves it are never merged."""
    machine = description["machine"]
    inputs, outputs = machine["inputs"], machine["outputs"]
    named = set()
    for output, found in description["outputs"].items():
        if found.get("clock") != pin:
            continue
        group = found["group"]
        variables = set(group.get("variables", []))
        for key in ("next_state", "data_in", "enable_function", "clear", "preset"):
            for name in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", group.get(key, "")):
                if name in variables:
                    continue
                if name not in inputs:
                    raise CharacteriseError(f"{output}: {key} names {name}, which is no input")
                named.add(name)
        named.add(output)
    if not named:
        raise CharacteriseError(f"{pin} clocks no output")
    named |= {name for name in inputs
              if description["pins"].get(name, {}).get("role") in ("set", "reset")}
    named.discard(pin)
    return [name for name in inputs if name in named] + [name for name in outputs if name in named]


def add_group(groups, key, group, pin):
    """One power group a when; two states with unlike energy under one when fail."""
    if groups.setdefault(key, group) != group:
        raise CharacteriseError(f"{pin}: two states with unlike energy fall under one when, {key}")


def when_key(description, pin):
    """State text of an event reduced to the pins of the clock pin's `when`."""
    pins = clock_when_pins(description, pin)

    def keyed(text):
        levels = dict(item.split("=") for item in text.split())
        missing = [name for name in pins if name not in levels]
        if missing:
            raise CharacteriseError(f"state {text!r} lacks {', '.join(missing)}")
        return " ".join(f"{name}={levels[name]}" for name in pins)

    return keyed


def slowest(events):
    """The sensitising state with the longest delay at one table point."""
    if not events:
        raise CharacteriseError("no event to pick the slowest from")
    return max(events, key=lambda event: event["delay"])


def slowest_in(events, states):
    """The slowest of the events whose sensitising state is one of states, or None."""
    members = [event for event in events if event["state"] in states]
    return slowest(members) if members else None


def largest(values, what):
    if not values:
        raise CharacteriseError(f"no measurement of {what}")
    return max(values)


def pin_capacitance(pin, charges, vdd):
    """{edge: fF} of an input, the largest charge over VDD of its edges (C) in any state."""
    found = {}
    for edge in ("rise", "fall"):
        if not all(math.isfinite(charge) for charge in charges[edge]):
            raise CharacteriseError(f"{pin} {edge} capacitance: a charge is not a number")
        found[edge] = largest([abs(charge) / vdd for charge in charges[edge]],
                              f"{pin} {edge} capacitance") * FEMTO
    return found


def plan_clock_energy(plan, still, pin, event, slew):
    """Clock-only energy to take off an arc event: same edge and slew, the same stored
    outputs, and the other inputs as close to the arc's state as the output allows to hold."""
    outputs = plan.navigator.outputs
    candidates = []
    for (index_slew, (edge, state_key)), found in still[pin].items():
        if index_slew != slew or edge != event["edge"]:
            continue
        state = found["state"]
        if any(state[name] != event["state"][name] for name in outputs):
            continue
        distance = sum(state[name] != event["state"].get(name) for name in state)
        candidates.append((distance, state_key, found))
    if not candidates:
        raise CharacteriseError(f"no clock-only event of {pin} {event['edge']} at {slew} ps "
                                f"for {state_text(event['state'])}")
    candidates.sort(key=lambda item: (item[0], item[1]))
    _, state_key, found = candidates[0]
    if event.get("offsets") is None:
        return state_key, found["energy"].total
    return state_key, clock_energy_between(found, *event["offsets"])


def clock_energy_between(found, first, last):
    """Clock-only energy between two times measured from the clock's middle, in fJ: the same
    interval as the switching event it is taken off."""
    time, power = found["profile"]
    if first < time[0] or first >= time[-1]:
        raise CharacteriseError(f"interval {first:.4g}..{last:.4g} s from the clock edge starts "
                                f"outside the clock-only run ({time[0]:.4g}..{time[-1]:.4g} s)")
    # A heavy load's 90% crossing can come after the end of the clock-only profile, where the
    # next event of that run begins. The clock-only event passed its settling test well
    # before, so its energy less the held level is nil there and the interval is cut.
    last = min(last, time[-1])
    held = found["energy"]
    return energymodule.interval_energy(time, power, first, last, 0.0, held.static_before,
                                        held.static_after) * FEMTO


def toggle_excess(still, clock, event, slew, window):
    """What the first clock edge after the output toggle costs over the same edge after a
    settled cycle, in fJ. The toggle causes it, so it is booked to the arc, whether the clock
    or a latch's data moved the output. The 10 to 90% window ends before that edge, so it
    books none."""
    following = event.get("following")
    if following is None or window != "full":
        return None
    key = (following["edge"], state_text(following["state"]))
    settled = still[clock].get((slew, key))
    if settled is None:
        raise CharacteriseError(f"no settled clock-only event of {clock} {key[0]} at {slew} ps "
                                f"for {key[1]}")
    return following["energy"].total - settled["energy"].total


def event_row(cell, kind, pin, output, timing_type, edge, output_edge, state, slew, load, window,
              event, e_load, clock_energy, vdd, excess=None):
    e_clock = clock_energy or 0.0
    e_cell = event.total - e_load
    arc_energy = e_cell - e_clock + (excess or 0.0)
    method_a, method_b = energymodule.split_results(arc_energy, output_edge, load, vdd)
    return {"cell": cell, "related_pin": pin, "pin": output or pin,
            "kind": kind,
            "timing_type": timing_type, "edge": edge, "output_edge": output_edge,
            "state": state_text(state), "slew_ps": slew, "load_fF": load * FEMTO,
            "window": window, "window_start_ps": event.start * PICO,
            "window_stop_ps": event.stop * PICO, "E_static_fJ": event.static,
            "E_total_fJ": event.total, "E_load_fJ": e_load,
            "E_clock_fJ": clock_energy if clock_energy is not None else "",
            "E_excess_fJ": excess if excess is not None else "",
            "E_cell_fJ": e_cell, "method_a_fJ": method_a, "method_b_fJ": method_b}
