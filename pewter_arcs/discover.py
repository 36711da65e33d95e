"""Pins, sequential group, arcs and side states of a cell, found by simulation.

The cell is treated as a machine whose observable state is its outputs. Short runs walk
the input hypercube one toggle at a time; the transition table they fill answers every
question that follows (memory, asynchronous pins, clocks, enables, captured function, arcs).
"""

import itertools
import json
import re
from pathlib import Path

import sympy

from . import decks as decksmodule
from . import pending
from .measure import settled_level
from .sequence import shortest_toggles
from .spice import Failure, Job, run_jobs

HOLD = 200e-12
EDGE_SLEW = 10e-12
MAX_ROUNDS = 8


class DiscoveryError(Exception):
    pass


def gray_code(count):
    return [tuple((index ^ (index >> 1)) >> bit & 1 for bit in reversed(range(count)))
            for index in range(1 << count)]


def euler_walk(count):
    """A closed walk from the zero vector through every directed single-input toggle."""
    remaining = {vector: list(range(count)) for vector in itertools.product((0, 1), repeat=count)}
    stack = [((0,) * count, None)]
    walk = []
    while stack:
        vector, pin = stack[-1]
        if remaining[vector]:
            toggle = remaining[vector].pop()
            following = tuple(level ^ (index == toggle) for index, level in enumerate(vector))
            stack.append((following, toggle))
        else:
            stack.pop()
            if pin is not None:
                walk.append(pin)
    return list(reversed(walk))


class Walker:
    """Simulates toggle sequences from the all-zero vector and reads the settled outputs."""

    def __init__(self, cell, simulator, workers=None, setting=None):
        self.cell = cell
        self.setting = setting or decksmodule.SETTINGS["discovery"]
        self.simulator = simulator
        self.workers = workers
        self.inputs = cell.inputs
        self.outputs = cell.outputs

    def job(self, name, toggles):
        cell = self.cell
        schedule = cell.schedule({pin: 0 for pin in self.inputs})
        schedule.wait(HOLD)
        marks = [schedule.time]
        for pin in toggles:
            name_of = self.inputs[pin]
            schedule.set(name_of, 1 - schedule.level(name_of), EDGE_SLEW)
            schedule.wait(HOLD)
            marks.append(schedule.time)
        loads = {pin: 0.0 for pin in ()}

        def make(step):
            return cell.deck(f"discovery walk {name}", schedule, loads, schedule.time, step,
                             template=self.setting.template)

        def measure(waves):
            outs = []
            for mark in marks:
                levels = []
                for pin in self.outputs:
                    level = settled_level(waves.time, waves[f"v({pin.lower()})"], cell.vdd,
                                          mark - 0.25 * HOLD, mark)
                    levels.append("x" if level is None else level)
                outs.append(tuple(levels))
            return outs

        return Job(name, cell.netlist, make, measure, self.setting.max_step)

    def run(self, sequences, label):
        jobs = [self.job(f"{label}{index}", toggles) for index, toggles in enumerate(sequences)]
        results = run_jobs(self.simulator, jobs, self.workers, label=f"discovery {label}")
        failed = [result for result in results if isinstance(result, Failure)]
        if failed:
            raise DiscoveryError(f"{self.cell.name}: {len(failed)} of {len(jobs)} discovery runs "
                                 f"failed, the first {failed[0].name}: {failed[0].reason}")
        return results


class Machine:
    """Transition table over nodes (input vector, output levels)."""

    def __init__(self, count):
        self.count = count
        self.edges = {}
        self.conflicts = []
        self.start = None

    def vector_after(self, vector, pin):
        return tuple(level ^ (index == pin) for index, level in enumerate(vector))

    def record(self, toggles, outs):
        vector = (0,) * self.count
        node = (vector, outs[0])
        if self.start is None:
            self.start = node
        elif self.start != node:
            self.conflicts.append(("start", self.start, node))
        for pin, out in zip(toggles, outs[1:]):
            vector = self.vector_after(vector, pin)
            following = (vector, out)
            known = self.edges.get((node, pin))
            if known is not None and known != following:
                self.conflicts.append((node, pin, known, following))
            self.edges[(node, pin)] = following
            node = following

    def nodes(self):
        found = {self.start}
        for (node, _), following in self.edges.items():
            found.add(node)
            found.add(following)
        return found

    def path_to(self, target):
        """Shortest known toggle sequence from the start node to target."""
        return shortest_toggles(self.edges, self.count, self.start, target)

    def frontier(self):
        return [(node, pin) for node in sorted(self.nodes(), key=str)
                for pin in range(self.count) if (node, pin) not in self.edges]


def explore(walker):
    count = len(walker.inputs)
    machine = Machine(count)
    first = euler_walk(count)
    machine.record(first, walker.run([first], "euler")[0])
    for _ in range(MAX_ROUNDS):
        sequences = []
        for node, pin in machine.frontier():
            path = machine.path_to(node)
            if path is not None:
                sequences.append(path + [pin])
        if not sequences:
            break
        for toggles, outs in zip(sequences, walker.run(sequences, "explore")):
            machine.record(toggles, outs)
    else:
        raise DiscoveryError(f"transition table still open after {MAX_ROUNDS} rounds")
    if machine.conflicts:
        raise DiscoveryError(f"outputs alone do not hold the state: {machine.conflicts[:3]}")
    return machine


def leading_sequence(machine, output, value, held=None):
    """Toggles from the start that end where an output was just written to value, with
    the pins of held at their levels there."""
    held = held or {}
    best = None
    for (node, pin), following in machine.edges.items():
        if any(following[0][other] != level for other, level in held.items()):
            continue
        if node[1][output] != value and following[1][output] == value:
            path = machine.path_to(node)
            if path is not None and (best is None or len(path) + 1 < len(best)):
                best = path + [pin]
    return best


def memory_walks(walker, machine, inactive=None):
    """Gray walk after writing 0 and after writing 1; outputs that differ hold state.
    inactive gives, for each output, its asynchronous pins at their inactive levels, which
    the leading sequences end at and the walk keeps."""
    count = len(walker.inputs)
    holding = {}
    report = {}
    for output_index, output in enumerate(walker.outputs):
        held = (inactive or {}).get(output, {})
        free = [pin for pin in range(count) if pin not in held]
        gray = []
        for code in gray_code(len(free)) + [(0,) * len(free)]:
            levels = {**held, **dict(zip(free, code))}
            gray.append(tuple(levels[pin] for pin in range(count)))
        leads = {value: leading_sequence(machine, output_index, value, held)
                 for value in (0, 1)}
        if any(lead is None for lead in leads.values()):
            holding[output] = False
            report[output] = "never written both ways"
            continue
        sequences = []
        for value in (0, 1):
            vector = (0,) * count
            toggles = list(leads[value])
            for pin in toggles:
                vector = machine.vector_after(vector, pin)
            for target in gray:
                for pin in range(count):
                    if vector[pin] != target[pin]:
                        toggles.append(pin)
                        vector = machine.vector_after(vector, pin)
            sequences.append((toggles, len(leads[value])))
        results = walker.run([toggles for toggles, _ in sequences], f"memory {output} ")
        for (toggles, _), outs in zip(sequences, results):
            machine.record(toggles, outs)
        walks = [outs[lead:] for (toggles, lead), outs in zip(sequences, results)]
        differs = any(first[output_index] != second[output_index]
                      for first, second in zip(*walks))
        holding[output] = differs
        report[output] = {"after_writing_0": [outs[output_index] for outs in walks[0]],
                          "after_writing_1": [outs[output_index] for outs in walks[1]]}
    return holding, report


def _moves(machine, node, pin, output):
    following = machine.edges.get((node, pin))
    return following is not None and following[1][output] != node[1][output]


def find_clock(machine, nodes, count, output_index, asynchronous):
    """The clock, latch enable or clock gate's clock among the pins that are not
    asynchronous, as (kind, pin, level), or None."""
    quiet = [node for node in nodes
             if all(node[0][pin] != level for pin, (level, _) in asynchronous.items())]

    def toggles_move(pin, level_of=None, target=None, direction=None):
        found = False
        for node in quiet:
            if level_of is not None and node[0][level_of[0]] != level_of[1]:
                continue
            if direction is not None and node[0][pin] == (1 if direction > 0 else 0):
                continue
            if _moves(machine, node, pin, output_index):
                following = machine.edges[(node, pin)]
                if all(following[0][other] != level for other, (level, _) in asynchronous.items()):
                    found = True
        return found

    candidates = [pin for pin in range(count) if pin not in asynchronous]
    clock = None
    for pin in candidates:
        others = [other for other in candidates if other != pin]
        steady_moves = any(toggles_move(other, (pin, level)) for other in others for level in (0, 1))
        rising = toggles_move(pin, direction=+1)
        falling = toggles_move(pin, direction=-1)
        if not steady_moves and rising != falling:
            clock = ("edge", pin, +1 if rising else -1)
            break
    if clock is None:
        for pin in candidates:
            others = [other for other in candidates if other != pin]
            for level in (0, 1):
                open_moves = any(toggles_move(other, (pin, level)) for other in others)
                closed_moves = any(toggles_move(other, (pin, 1 - level)) for other in others)
                closing = toggles_move(pin, direction=-1 if level else +1)
                if open_moves and not closed_moves and not closing:
                    clock = ("latch", pin, level)
                    break
            if clock:
                break
    if clock is None:
        for pin in candidates:
            others = [other for other in candidates if other != pin]
            rising = toggles_move(pin, direction=+1)
            falling = toggles_move(pin, direction=-1)
            low_out = {node[1][output_index] for node in quiet if node[0][pin] == 0}
            high_steady = any(toggles_move(other, (pin, 1)) for other in others)
            if rising and falling and low_out == {0} and not high_steady:
                clock = ("gate", pin, +1)
                break
    return clock


def forcing(nodes, count, output_index, chosen):
    """{pin: (active level, forced value)} when each pin of chosen, {pin: level}, forces the
    output to one value at its level while the other chosen pins are away from theirs, over
    every vector of the remaining inputs; None otherwise."""
    found = {}
    for pin, level in chosen.items():
        seen, vectors = set(), set()
        for vector, outs in nodes:
            if vector[pin] != level or any(vector[other] == chosen[other]
                                           for other in chosen if other != pin):
                continue
            seen.add(outs[output_index])
            vectors.add(vector)
        if len(seen) != 1 or "x" in seen or len(vectors) != 1 << (count - len(chosen)):
            return None
        if not any(vector[pin] != level for vector, _ in nodes):
            return None
        found[pin] = (level, seen.pop())
    return found


def written_while_quiet(machine, nodes, output_index, chosen):
    """Whether, with every chosen pin away from its level, the output takes both values at
    one vector and a toggle of another input moves it."""
    quiet = [node for node in nodes
             if all(node[0][pin] != level for pin, level in chosen.items())]
    seen = {}
    for vector, outs in quiet:
        seen.setdefault(vector, set()).add(outs[output_index])
    if not any({0, 1} <= found for found in seen.values()):
        return False
    return any(_moves(machine, node, pin, output_index)
               for node in quiet for pin in range(len(node[0])) if pin not in chosen)


def asynchronous_pins(machine, nodes, inputs, output_index):
    """The largest set of pins that each force the output while the others are inactive,
    and leave it to hold state and be written by the other inputs when all are inactive."""
    # A set and a reset each win only while the other is inactive, so no pin of such a pair
    # forces the output at every vector of the others, and every set of levels is tried.
    # Two sets pass the forcing test that are no asynchronous pins: every input chosen, where
    # each test shrinks to one vector, and a pair taken at its inactive levels, where each
    # pin's test finds the other pin active. Neither leaves an output that the remaining
    # inputs write.
    best = []
    for levels in itertools.product((None, 0, 1), repeat=len(inputs)):
        chosen = {pin: level for pin, level in enumerate(levels) if level is not None}
        if not chosen or (best and len(chosen) < len(best[0])):
            continue
        found = forcing(nodes, len(inputs), output_index, chosen)
        if found is None or not written_while_quiet(machine, nodes, output_index, chosen):
            continue
        if best and len(found) > len(best[0]):
            best = []
        best.append(found)
    if len(best) > 1:
        raise DiscoveryError("the output is forced by " + " or by ".join(
            ", ".join(f"{inputs[pin]} at {level}" for pin, (level, _) in sorted(found.items()))
            for found in best) + "; no one set of asynchronous pins fits")
    return best[0] if best else {}


def both_active(machine, nodes, output_index, asynchronous):
    """What the output does while a clear and a preset are both active, as Liberty's
    clear_preset_var1 writes it (L, H, N, T or X), or None without such a pair."""
    if {forced for _, forced in asynchronous.values()} != {0, 1}:
        return None

    def active(vector):
        return all(vector[pin] == level for pin, (level, _) in asynchronous.items())

    seen = {outs[output_index] for vector, outs in nodes if active(vector)}
    if seen == {0}:
        return "L"
    if seen == {1}:
        return "H"
    entries = {(node[1][output_index], following[1][output_index])
               for (node, pin), following in machine.edges.items()
               if pin in asynchronous and not active(node[0]) and active(following[0])}
    if not entries or any("x" in entry for entry in entries):
        return "X"
    if all(before == after for before, after in entries):
        return "N"
    if all(before != after for before, after in entries):
        return "T"
    return "X"


COMPLEMENT = {"L": "H", "H": "L", "N": "N", "T": "T", "X": "X"}


def classify(machine, inputs, outputs, output_index):
    """Roles of the inputs for one output."""
    nodes = machine.nodes()
    count = len(inputs)
    roles = {}

    asynchronous = asynchronous_pins(machine, nodes, inputs, output_index)
    clock = find_clock(machine, nodes, count, output_index, asynchronous)
    if clock is None:
        # A clock gate's clock forces GCLK low at one level, as a reset would. It is the clock
        # where the gate form fits once it is no longer taken as asynchronous.
        for pin, (level, forced) in sorted(asynchronous.items()):
            others = {other: found for other, found in asynchronous.items() if other != pin}
            found = find_clock(machine, nodes, count, output_index, others)
            if (level, forced) == (0, 0) and found is not None and found[:2] == ("gate", pin):
                asynchronous, clock = others, found
                break
    roles["asynchronous"] = asynchronous
    roles["clock"] = clock
    roles["both_active"] = both_active(machine, nodes, output_index, asynchronous)
    return roles


def captured_function(machine, inputs, output_index, roles):
    """Value the output takes after the capturing event, as a function of the data inputs."""
    kind, clock, level = roles["clock"]
    asynchronous = roles["asynchronous"]
    data = [pin for pin in range(len(inputs)) if pin != clock and pin not in asynchronous]
    table = {}
    for (node, pin), following in machine.edges.items():
        vector = node[0]
        if any(vector[other] == active for other, (active, _) in asynchronous.items()):
            continue
        if kind == "edge" and pin == clock and vector[clock] == (0 if level > 0 else 1):
            pass
        elif kind == "latch" and pin != clock and vector[clock] == level:
            vector = following[0]
        elif kind == "gate" and pin == clock and vector[clock] == 0:
            pass
        else:
            continue
        key = tuple(vector[pin] for pin in data)
        value = following[1][output_index]
        if table.setdefault(key, value) != value:
            raise DiscoveryError(f"captured value of {key} depends on the stored value")
    if len(table) != 1 << len(data):
        raise DiscoveryError(f"captured value known for {len(table)} of {1 << len(data)} "
                             "data vectors")
    symbols = [sympy.Symbol(inputs[pin]) for pin in data]
    ones = [list(key) for key, value in table.items() if value == 1]
    return liberty_expression(minimised(symbols, ones)), [inputs[pin] for pin in data], table


def minimised(symbols, ones):
    return sympy.simplify_logic(sympy.SOPform(symbols, ones), form="dnf") if ones else sympy.false


def cofactor(table, index, level):
    return {key[:index] + key[index + 1:]: value for key, value in table.items()
            if key[index] == level}


def turned(key, index):
    return key[:index] + (1 - key[index],) + key[index + 1:]


def support(table):
    """Positions of the inputs that a full table's value depends on."""
    count = len(next(iter(table)))
    return [index for index in range(count)
            if any(value != table[turned(key, index)] for key, value in table.items())]


def unate(table, index):
    """+1 where the value only rises with input index, -1 where it only falls, else 0."""
    changes = {(value, table[turned(key, index)]) for key, value in table.items()
               if key[index] == 0}
    rises, falls = (0, 1) in changes, (1, 0) in changes
    return int(rises and not falls) - int(falls and not rises)


def select_roles(table, data):
    """Roles of the data inputs when the captured value is S ? A : B over them: S is the
    select, A (taken while S is high) the scan data and B the data. Empty for any other
    function."""
    for index, name in enumerate(data):
        others = data[:index] + data[index + 1:]
        high = [others[position] for position in support(cofactor(table, index, 1))]
        low = [others[position] for position in support(cofactor(table, index, 0))]
        if len(high) == 1 and len(low) == 1 and high != low:
            return {name: "select", high[0]: "scan_data", low[0]: "data"}
    return {}


def side_states(table, data, pin):
    """Levels of the other data inputs in which a toggle of pin changes the captured value."""
    index = data.index(pin)
    others = data[:index] + data[index + 1:]
    found = sorted(key[:index] + key[index + 1:] for key, value in table.items()
                   if key[index] == 0 and value != table[turned(key, index)])
    return [dict(zip(others, levels)) for levels in found]


def pulse_classes(table, data, held=None):
    """Data states grouped by the level the cell takes in, 1 first. Pins of held, {name:
    level}, keep that level in every state."""
    # An output that falls with every data input it follows (QN) shows the complement of
    # the level taken in, so its table is turned over before grouping.
    senses = {unate(table, index) for index in support(table)}
    flip = int(-1 in senses and +1 not in senses)
    symbols = [sympy.Symbol(name) for name in data]
    classes = []
    for level in (1, 0):
        keys = sorted(key for key, value in table.items()
                      if value in (0, 1) and value ^ flip == level)
        when = minimised(symbols, [list(key) for key in keys])
        if held:
            when = sympy.And(when, *held_literals(held))
        classes.append({"captured": level, "when": liberty_expression(when),
                        "states": [dict(zip(data, key), **(held or {})) for key in keys]})
    return classes


def held_literals(held):
    return [sympy.Symbol(name) if level else sympy.Not(sympy.Symbol(name))
            for name, level in held.items()]


# ENA and SE of a clock gate enter the enable only as an OR, so no function tells them apart
TEST_NAMES = re.compile(r"^(SE|TE|SCAN_?EN(ABLE)?|TEST_?EN(ABLE)?)$", re.IGNORECASE)
ENABLE_NAMES = re.compile(r"^(ENA?|E|GATE|CLK_?EN(ABLE)?|ENABLE)$", re.IGNORECASE)


def gate_roles(data):
    """Roles of a clock gate's enable inputs by name: one gate_enable, at most one
    test_enable."""
    roles = {}
    for name in data:
        tests, enables = bool(TEST_NAMES.match(name)), bool(ENABLE_NAMES.match(name))
        if tests == enables:
            raise DiscoveryError(f"clock gate input {name}: its name tells neither the enable "
                                 "nor the test enable")
        roles[name] = "test_enable" if tests else "gate_enable"
    if list(roles.values()).count("gate_enable") != 1 or \
            list(roles.values()).count("test_enable") > 1:
        raise DiscoveryError(f"clock gate inputs {', '.join(data)} name "
                             f"{list(roles.values()).count('gate_enable')} enables and "
                             f"{list(roles.values()).count('test_enable')} test enables by name")
    return roles


def enable_conditions(arc, table, data):
    """A clock gate's output edges grouped by the enable's value in the state before the
    edge: {output edge: [{when, states}]}, for an edge whose states fall in both groups."""
    symbols = [sympy.Symbol(name) for name in data]
    found = {}
    for edge, moves in arc["edges"].items():
        for output_edge, states in moves.items():
            classes = {}
            for state in states:
                key = tuple(state[name] for name in data)
                classes.setdefault(table[key], []).append(state)
            if len(classes) < 2:
                continue
            for level in (1, 0):
                keys = sorted(key for key, value in table.items() if value == level)
                found.setdefault(output_edge, []).append({
                    "enable": level,
                    "when": liberty_expression(minimised(symbols, [list(key) for key in keys])),
                    "states": classes.get(level, [])})
    return found


def liberty_expression(expression):
    if expression is sympy.true:
        return "1"
    if expression is sympy.false:
        return "0"
    if isinstance(expression, sympy.Symbol):
        return expression.name
    if isinstance(expression, sympy.Not):
        return "!" + liberty_expression(expression.args[0])
    if isinstance(expression, sympy.And):
        return " * ".join(_wrap(argument) for argument in sorted(expression.args, key=str))
    if isinstance(expression, sympy.Or):
        return " + ".join(liberty_expression(argument)
                          for argument in sorted(expression.args, key=str))
    raise DiscoveryError(f"cannot write {expression} in Liberty")


def _wrap(expression):
    text = liberty_expression(expression)
    return f"({text})" if isinstance(expression, sympy.Or) else text


def arcs_for(machine, inputs, outputs, output_index, roles):
    """Every input edge that moves the output, with its sensitising states."""
    output = outputs[output_index]
    kind, clock, level = roles["clock"] or (None, None, None)
    asynchronous = roles["asynchronous"]
    found = []
    for pin in range(len(inputs)):
        for direction in (+1, -1):
            moves = {"rise": [], "fall": []}
            for node in sorted(machine.nodes(), key=str):
                vector, outs = node
                if vector[pin] == (1 if direction > 0 else 0):
                    continue
                if pin not in asynchronous and any(vector[other] == active for other, (active, _)
                                                   in asynchronous.items()):
                    continue
                following = machine.edges.get((node, pin))
                if following is None or following[1][output_index] == outs[output_index]:
                    continue
                state = {inputs[other]: vector[other] for other in range(len(inputs))
                         if other != pin}
                state[output] = outs[output_index]
                moves["rise" if following[1][output_index] == 1 else "fall"].append(state)
            if not moves["rise"] and not moves["fall"]:
                continue
            if pin in asynchronous:
                # The output's direction gives the type, so a release edge that hands the
                # output to another active pin is an arc of that pin's kind.
                for output_edge, states in moves.items():
                    if states:
                        found.append({"related_pin": inputs[pin], "pin": output,
                                      "edge": "rise" if direction > 0 else "fall",
                                      "timing_type": "preset" if output_edge == "rise" else "clear",
                                      "moves": {edge: states if edge == output_edge else []
                                                for edge in moves}})
                continue
            if pin == clock and kind == "edge":
                timing_type = "rising_edge" if direction > 0 else "falling_edge"
            elif pin == clock and kind == "latch":
                timing_type = "rising_edge" if direction > 0 else "falling_edge"
            elif pin == clock and kind == "gate":
                timing_type = "combinational"
            else:
                timing_type = "combinational"
            found.append({"related_pin": inputs[pin], "pin": output,
                          "edge": "rise" if direction > 0 else "fall",
                          "timing_type": timing_type, "moves": moves})
    merged = {}
    for arc in found:
        key = (arc["related_pin"], arc["timing_type"])
        entry = merged.setdefault(key, {"related_pin": arc["related_pin"], "pin": output,
                                        "timing_type": arc["timing_type"], "edges": {}})
        entry["edges"][arc["edge"]] = arc["moves"]
    arcs = []
    for entry in merged.values():
        senses = set()
        for edge, moves in entry["edges"].items():
            for out_edge, states in moves.items():
                if states:
                    senses.add("positive" if edge == out_edge else "negative")
        if entry["timing_type"] in ("rising_edge", "falling_edge"):
            entry["timing_sense"] = "non_unate"
        elif senses == {"positive"}:
            entry["timing_sense"] = "positive_unate"
        elif senses == {"negative"}:
            entry["timing_sense"] = "negative_unate"
        else:
            entry["timing_sense"] = "non_unate"
        arcs.append(entry)
    return arcs


def stateless(machine, inputs, output_index, output):
    """What an output that holds no state did in the walks, in one line."""
    moves = {}
    for (node, pin), following in sorted(machine.edges.items(), key=str):
        before, after = node[1][output_index], following[1][output_index]
        if before == after or "x" in (before, after):
            continue
        edge = f"{inputs[pin]} {'rise' if node[0][pin] == 0 else 'fall'}"
        state = " ".join(f"{inputs[other]}={level}" for other, level in enumerate(node[0])
                         if other != pin)
        moves.setdefault((f"{'rose' if after == 1 else 'fell'}", edge), []).append(state)
    levels = {node[1][output_index] for node in machine.nodes()}
    if not moves:
        return f"{output} never moved, at {'/'.join(str(level) for level in sorted(levels, key=str))} " \
            f"in all {len(machine.nodes())} states reached"
    said = [f"{output} {direction} at {edge} ({', '.join(states[:3])}"
            f"{f' and {len(states) - 3} more' if len(states) > 3 else ''})"
            for (direction, edge), states in sorted(moves.items())]
    directions = {direction for direction, _ in moves}
    if len(directions) == 1:
        said.append(f"it never {'fell' if directions == {'rose'} else 'rose'}")
        return "; ".join(said)
    by_vector = {}
    for vector, outs in machine.nodes():
        by_vector.setdefault(vector, set()).add(outs[output_index])
    if all(len(found) == 1 for found in by_vector.values()):
        symbols = [sympy.Symbol(name) for name in inputs]
        ones = [list(vector) for vector, found in by_vector.items() if found == {1}]
        expression = minimised(symbols, ones)
        said.append(f"it takes one value at each input vector, {output} = "
                    f"{liberty_expression(expression)}, so it holds no state")
    return "; ".join(said)


def constraint_arcs(inputs, roles, data, table, machine=None, output_index=0):
    """Constraint arcs of one output with their side states. Side states hold every
    asynchronous pin that is not the one checked at its inactive level; the machine is
    needed only where there are asynchronous pins."""
    kind, clock, level = roles["clock"]
    asynchronous = roles["asynchronous"]
    held = {inputs[pin]: 1 - active for pin, (active, _) in sorted(asynchronous.items())}
    found = []
    if kind == "edge":
        suffix = "rising" if level > 0 else "falling"
    elif kind == "latch":
        suffix = "falling" if level == 1 else "rising"
    else:
        suffix = "rising"
    for pin in data:
        for check in ("setup", "hold"):
            found.append({"pin": pin, "related_pin": inputs[clock],
                          "timing_type": f"{check}_{suffix}",
                          "when": [dict(state, **held) for state in side_states(table, data, pin)]})
    for pin, (active, forced) in sorted(asynchronous.items()):
        edge = "rising" if level > 0 else "falling"
        others = {name: value for name, value in held.items() if name != inputs[pin]}
        # data that the next capture would take against the forced value
        states = [dict(zip(data, key), **others) for key, value in sorted(table.items())
                  if value in (0, 1) and value != forced]
        for check in ("recovery", "removal"):
            found.append({"pin": inputs[pin], "related_pin": inputs[clock],
                          "timing_type": f"{check}_{edge}", "when": states})
    found.append({"pin": inputs[clock], "related_pin": inputs[clock],
                  "timing_type": "min_pulse_width", "classes": pulse_classes(table, data, held)})
    if asynchronous:
        found += asynchronous_pulses(machine, inputs, output_index, asynchronous, clock)
        found += release_races(machine, inputs, output_index, asynchronous)
    return found


def asynchronous_pulses(machine, inputs, output_index, asynchronous, clock):
    """Pulse width of each asynchronous pin at its active level, over the states of the other
    inputs in which the pulse leaves the forced value, one class per clock level."""
    found = []
    for pin, (active, forced) in sorted(asynchronous.items()):
        others = [other for other in range(len(inputs)) if other != pin]
        keys = set()
        for node in machine.nodes():
            vector, outs = node
            if vector[pin] == active or outs[output_index] == forced or \
                    any(vector[other] == level for other, (level, _) in asynchronous.items()
                        if other != pin):
                continue
            middle = machine.edges.get((node, pin))
            after = machine.edges.get((middle, pin)) if middle else None
            if after is not None and after[1][output_index] == forced:
                keys.add(tuple(vector[other] for other in others))
        symbols = [sympy.Symbol(inputs[other]) for other in others]
        position = others.index(clock)
        # The clock's level decides which latch the pulse has to overwrite, so each level
        # gets its own table.
        classes = []
        for level in (1, 0):
            chosen = sorted(key for key in keys if key[position] == level)
            if chosen:
                classes.append({"forced": forced,
                                "when": liberty_expression(minimised(symbols, [list(key) for key
                                                                               in chosen])),
                                "states": [dict(zip([inputs[other] for other in others], key))
                                           for key in chosen]})
        found.append({"pin": inputs[pin], "related_pin": inputs[pin],
                      "timing_type": "min_pulse_width", "pulse": "high" if active else "low",
                      "classes": classes})
    return found


def release_races(machine, inputs, output_index, asynchronous):
    """Non-sequential setup and hold between two asynchronous pins released from both
    active, in the states of the other inputs where the order of release decides the
    stored value. The constrained pin is released against the related pin's release."""
    side = [pin for pin in range(len(inputs)) if pin not in asynchronous]
    found = []
    for first, second in itertools.permutations(sorted(asynchronous), 2):
        keys = set()
        for node in machine.nodes():
            vector = node[0]
            if any((vector[pin] == level) != (pin in (first, second))
                   for pin, (level, _) in asynchronous.items()):
                continue
            ends = []
            for order in ((first, second), (second, first)):
                reached = node
                for pin in order:
                    reached = machine.edges.get((reached, pin)) if reached else None
                ends.append(reached[1][output_index] if reached else None)
            if None not in ends and ends[0] != ends[1]:
                keys.add(tuple(vector[pin] for pin in side))
        if not keys:
            continue
        edge = "rising" if asynchronous[second][0] == 0 else "falling"
        states = [dict(zip([inputs[pin] for pin in side], key)) for key in sorted(keys)]
        for check in ("setup", "hold"):
            found.append({"pin": inputs[first], "related_pin": inputs[second],
                          "timing_type": f"non_seq_{check}_{edge}", "when": states})
    return found


def discover(cell, simulator, build, workers=None, setting=None):
    """The cell's description, written to build/discover/<cell>.json. A failure names the
    cell and, for a cell that is not built yet, its row of signoff/pending."""
    try:
        return describe(cell, simulator, build, workers, setting)
    except DiscoveryError as error:
        text = str(error)
        if not text.startswith(cell.name):
            text = f"{cell.name}: {text}"
        row = pending.cell_row(cell.name)
        if row:
            text += f"; the cell is not built yet (signoff/pending: {row})"
        raise DiscoveryError(text) from error


def describe(cell, simulator, build, workers=None, setting=None):
    walker = Walker(cell, simulator, workers, setting)
    machine = explore(walker)

    # roles before memory, whose walks keep the asynchronous pins inactive
    found_roles, inactive = {}, {}
    for index, output in enumerate(cell.outputs):
        try:
            found_roles[output] = classify(machine, cell.inputs, cell.outputs, index)
        except DiscoveryError as error:
            found_roles[output] = error
            continue
        inactive[output] = {pin: 1 - active for pin, (active, _)
                            in found_roles[output]["asynchronous"].items()}
    holding, memory = memory_walks(walker, machine, inactive)
    if machine.conflicts:
        raise DiscoveryError(f"outputs alone do not hold the state: {machine.conflicts[:3]}")
    description = {"cell": cell.name, "ports": cell.ports,
                   "pins": {port: {"direction": {"input": "input", "output": "output"}.get(role, role),
                                   "structure": role} for port, role in cell.roles.items()},
                   "memory": memory, "outputs": {}, "arcs": [], "constraints": [],
                   "nodes": len(machine.nodes()), "edges": len(machine.edges)}
    for index, output in enumerate(cell.outputs):
        if not holding[output]:
            raise DiscoveryError(f"{cell.name}: no sequential cell fits what discovery found: "
                                 f"{stateless(machine, cell.inputs, index, output)}; "
                                 "combinational cells are not handled")
        roles = found_roles[output]
        if isinstance(roles, DiscoveryError):
            raise roles
        if roles["clock"] is None:
            raise DiscoveryError(f"{output} holds state but no clock or enable was recognised")
        kind, clock, level = roles["clock"]
        function, data, table = captured_function(machine, cell.inputs, index, roles)
        clock_name = cell.inputs[clock]
        pins = description["pins"]
        for pin, (active, forced) in roles["asynchronous"].items():
            pins[cell.inputs[pin]]["role"] = "set" if forced == 1 else "reset"
            pins[cell.inputs[pin]]["active_level"] = active
            pins[cell.inputs[pin]].setdefault("forces", {})[output] = forced
            pins[cell.inputs[pin]]["role_source"] = "function"
        pins[clock_name]["role"] = {"edge": "clock", "latch": "enable", "gate": "clock"}[kind]
        pins[clock_name]["role_source"] = "function"
        if kind == "gate":
            for name, role in gate_roles(data).items():
                pins[name]["role"] = role
                pins[name]["role_source"] = "name"
        else:
            selecting = select_roles(table, data)
            for name in data:
                pins[name].setdefault("role", selecting.get(name, "data"))
                pins[name]["role_source"] = "function"
        description["pins"][output]["role"] = "output"
        state = f"I{output}"
        if kind == "edge":
            group = {"type": "ff", "variables": [state, f"{state}N"],
                     "clocked_on": clock_name if level > 0 else f"!{clock_name}",
                     "next_state": function}
        elif kind == "latch":
            group = {"type": "latch", "variables": [state, f"{state}N"],
                     "enable": clock_name if level == 1 else f"!{clock_name}",
                     "data_in": function}
        else:
            # the enable latched while the clock is low, ANDed with the clock
            state = "IQ"
            group = {"type": "statetable", "clock_gating_integrated_cell": "latch_posedge_precontrol",
                     "variables": [state], "clock": clock_name, "enable_function": function,
                     "inputs": data, "table": [[list(key), value]
                                               for key, value in sorted(table.items())]}
        for pin, (active, forced) in sorted(roles["asynchronous"].items()):
            name = cell.inputs[pin]
            key = "preset" if forced == 1 else "clear"
            group[key] = " + ".join(filter(None, [group.get(key),
                                                  name if active else f"!{name}"]))
        if roles["both_active"]:
            # Only the first variable is seen at an output; the second is its complement.
            group["clear_preset_var1"] = roles["both_active"]
            group["clear_preset_var2"] = COMPLEMENT[roles["both_active"]]
        function_text = f"{clock_name} * {state}" if kind == "gate" else state
        description["outputs"][output] = {"function": function_text, "group": group,
                                          "clock": clock_name, "clock_kind": kind,
                                          "active": level, "data": data}
        arcs = arcs_for(machine, cell.inputs, cell.outputs, index, roles)
        if kind == "gate":
            for arc in arcs:
                if arc["related_pin"] == clock_name:
                    arc["conditions"] = enable_conditions(arc, table, data)
        description["arcs"] += arcs
        description["constraints"] += constraint_arcs(cell.inputs, roles, data, table,
                                                      machine, index)
    description["machine"] = {
        "inputs": cell.inputs, "outputs": cell.outputs,
        "start": [list(machine.start[0]), list(machine.start[1])],
        "edges": [[list(node[0]), list(node[1]), cell.inputs[pin], list(following[0]),
                   list(following[1])]
                  for (node, pin), following in sorted(machine.edges.items(), key=str)]}
    path = Path(build) / "discover" / f"{cell.name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(description, indent=1, sort_keys=True) + "\n")
    return description
