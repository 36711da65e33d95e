"""What a power engine adds up from a Liberty file for one event.

Each event is a set of input edges in a known state, with the outputs that they move. Every
internal_power group of every pg pin that applies is summed, as OpenSTA does.
"""

import re
from dataclasses import dataclass, field

from .kit import KitError, parse_liberty_file
from .tables import TableError, lookup

FEMTO = 1e15
AXES = {
    "input_transition_time": "slew",
    "input_net_transition": "slew",
    "total_output_net_capacitance": "load",
}


class PowerError(Exception):
    pass


# when expressions
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    found = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        position = match.end()
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("constant", int(constant)))
        elif symbol and symbol.strip():
            if symbol not in "!*&+|^()'":
                raise PowerError(f"when {text!r}: unknown symbol {symbol!r}")
            found.append(("symbol", symbol))
    return found


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self, symbol=None):
        token = self.peek()
        if symbol is not None and token != ("symbol", symbol):
            raise PowerError(f"when {self.text!r}: expected {symbol!r}")
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise PowerError("empty when expression")
        tree = self.either()
        if self.position != len(self.tokens):
            raise PowerError(f"when {self.text!r}: unread text after {self.position} tokens")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in (("symbol", "+"), ("symbol", "|")):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == ("symbol", "^"):
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.unary()
        while True:
            token = self.peek()
            if token in (("symbol", "*"), ("symbol", "&")):
                self.take()
            elif not (token[0] in ("name", "constant") or token in (("symbol", "!"), ("symbol", "("))):
                return tree
            tree = ("and", tree, self.unary())

    def unary(self):
        if self.peek() == ("symbol", "!"):
            self.take()
            return ("not", self.unary())
        tree = self.primary()
        while self.peek() == ("symbol", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def primary(self):
        kind, value = self.peek()
        if kind == "name":
            self.take()
            return ("pin", value)
        if kind == "constant":
            self.take()
            return ("constant", value)
        if (kind, value) == ("symbol", "("):
            self.take()
            tree = self.either()
            self.take(")")
            return tree
        raise PowerError(f"when {self.text!r}: expected a pin, a constant or '('")


def _evaluate(tree, state, text):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in state:
            raise PowerError(f"when {text!r} names {tree[1]}, which the state {state} lacks")
        return bool(state[tree[1]])
    if kind == "constant":
        return bool(tree[1])
    if kind == "not":
        return not _evaluate(tree[1], state, text)
    first = _evaluate(tree[1], state, text)
    second = _evaluate(tree[2], state, text)
    return {"and": first and second, "or": first or second, "xor": first != second}[kind]


def when_holds(text, state):
    """Whether a Liberty boolean expression is true in a state {pin: 0 or 1}."""
    return _evaluate(_Parser(text).parse(), state, text)


def when_pins(text):
    def walk(tree):
        if tree[0] == "pin":
            return {tree[1]}
        if tree[0] == "constant":
            return set()
        return set().union(*(walk(branch) for branch in tree[1:]))

    return walk(_Parser(text).parse())


# library contents
@dataclass
class Table:
    variables: list
    index_1: list = None
    index_2: list = None
    values: list = None

    def at(self, slew, load=None):
        coordinates = {"slew": slew, "load": load}
        if self.index_1 is None:
            return lookup(None, None, self.values, 0.0)
        axes = [AXES.get(name) for name in self.variables]
        if None in axes or len(axes) != (2 if self.index_2 is not None else 1):
            raise PowerError(f"table variables {self.variables} are not ones this reader takes")
        first = coordinates[axes[0]]
        second = coordinates[axes[1]] if len(axes) > 1 else None
        if first is None or (len(axes) > 1 and second is None):
            raise PowerError(f"table on {self.variables} needs a load")
        try:
            return lookup(self.index_1, self.index_2, self.values, first, second)
        except TableError as error:
            raise PowerError(str(error)) from error


@dataclass
class PowerGroup:
    pg_pin: str
    when: str = None
    related_pin: str = None
    rise: Table = None
    fall: Table = None


@dataclass
class CellPower:
    name: str
    directions: dict = field(default_factory=dict)
    internal: dict = field(default_factory=dict)
    transitions: dict = field(default_factory=dict)
    delays: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    cell_leakage: float = None


@dataclass
class LibraryPower:
    path: str
    name: str
    comment: str
    leakage_scale: float
    cells: dict

    @property
    def split_model(self):
        """switching_power_split_model as our comment states it; None where it is not stated."""
        found = re.search(r"switching_power_split_model (true|false)", self.comment or "")
        return None if found is None else found.group(1) == "true"

    def cell(self, name):
        if name not in self.cells:
            raise PowerError(f"{self.path}: no cell {name}")
        return self.cells[name]


LEAKAGE_UNITS = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3}


def _table(group, templates, path):
    template = str(group.args[0]) if group.args else "scalar"
    variables = templates.get(template, {}).get("variables", [])
    found = {}
    for key in ("index_1", "index_2", "values"):
        if group[key] is None:
            found[key] = templates.get(template, {}).get(key) if key != "values" else None
            continue
        try:
            array = group.get_array(key)
        except Exception as error:
            raise PowerError(f"{path}: {group.group_name} has a garbled {key}") from error
        found[key] = array.reshape(-1).tolist() if key != "values" else array.tolist()
    if found["values"] is None:
        raise PowerError(f"{path}: {group.group_name} has no values")
    if template != "scalar" and found["index_1"] is None:
        raise PowerError(f"{path}: {group.group_name} ({template}) has no index_1")
    return Table(variables, found["index_1"], found["index_2"], found["values"])


def _text(value):
    return None if value is None else str(value).strip().strip('"')


def read_library(path):
    try:
        library = parse_liberty_file(str(path))
    except KitError as error:
        raise PowerError(str(error)) from error
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            variables = [str(group[key]) for key in ("variable_1", "variable_2")
                         if group[key] is not None]
            entry = {"variables": variables}
            for key in ("index_1", "index_2"):
                if group[key] is not None:
                    entry[key] = group.get_array(key).reshape(-1).tolist()
            templates[str(group.args[0])] = entry
    unit = _text(library["leakage_power_unit"])
    if unit not in LEAKAGE_UNITS:
        raise PowerError(f"{path}: leakage_power_unit {unit!r} is not one this reader takes")
    cells = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0])
        found = CellPower(name)
        if cell["cell_leakage_power"] is not None:
            found.cell_leakage = float(cell["cell_leakage_power"])
        for group in cell.get_groups("leakage_power"):
            found.leakage.append((_text(group["when"]), _text(group["related_pg_pin"]),
                                  float(group["value"])))
        for pin in cell.get_groups("pin"):
            pin_name = str(pin.args[0])
            found.directions[pin_name] = _text(pin["direction"])
            groups = []
            for group in pin.get_groups("internal_power"):
                entry = PowerGroup(_text(group["related_pg_pin"]) or "", _text(group["when"]),
                                   _text(group["related_pin"]))
                for table in group.groups:
                    if table.group_name == "rise_power":
                        entry.rise = _table(table, templates, path)
                    elif table.group_name == "fall_power":
                        entry.fall = _table(table, templates, path)
                groups.append(entry)
            found.internal[pin_name] = groups
            for timing in pin.get_groups("timing"):
                related = _text(timing["related_pin"])
                for table in timing.groups:
                    if table.group_name in ("rise_transition", "fall_transition"):
                        found.transitions.setdefault((pin_name, related), {})[
                            table.group_name] = _table(table, templates, path)
                    elif table.group_name in ("cell_rise", "cell_fall"):
                        found.delays.setdefault((pin_name, related), {})[
                            table.group_name] = _table(table, templates, path)
        cells[name] = found
    if not cells:
        raise PowerError(f"{path}: no cell")
    return LibraryPower(str(path), str(library.args[0]), _text(library["comment"]),
                        LEAKAGE_UNITS[unit], cells)


# prediction
@dataclass
class Edge:
    pin: str
    edge: str
    slew: float


@dataclass
class OutputMove:
    pin: str
    edge: str
    related_pin: str
    slew: float
    load: float


def _pick(table_of, edge, where):
    table = table_of.rise if edge == "rise" else table_of.fall
    if table is None:
        raise PowerError(f"{where} has no {edge}_power")
    return table


def _applies(group, state, pin):
    if group.when is None:
        return True
    if pin in when_pins(group.when):
        raise PowerError(f"when {group.when!r} of {pin} names the pin itself")
    return when_holds(group.when, state)


def internal_terms(cell, state, inputs, outputs):
    """Every internal_power entry that a power engine adds for the event, as (label, fJ).

    state holds every pin's level before the edges; inputs are the input edges and outputs
    the output moves, each with the input edge that caused it.
    """
    if not any(cell.internal.values()):
        raise PowerError(f"{cell.name} has no internal_power")
    terms = []
    for move in inputs:
        if move.pin not in cell.directions:
            raise PowerError(f"{cell.name} has no pin {move.pin}")
        for group in cell.internal.get(move.pin, []):
            if group.related_pin not in (None, move.pin) or not _applies(group, state, move.pin):
                continue
            where = f"{cell.name} {move.pin} internal_power when {group.when} ({group.pg_pin})"
            # a clock gate's clock has no entry of its own where the edge moves the output,
            # whose arc carries the energy
            if (group.rise if move.edge == "rise" else group.fall) is None and any(
                    output.related_pin == move.pin for output in outputs):
                continue
            value = _pick(group, move.edge, where).at(move.slew)
            terms.append((f"{move.pin} {move.edge}_power, when {group.when or '1'}, "
                          f"{group.pg_pin}", value))
    for move in outputs:
        matched = False
        for group in cell.internal.get(move.pin, []):
            if group.related_pin != move.related_pin or not _applies(group, state, move.pin):
                continue
            where = f"{cell.name} {move.pin} internal_power from {move.related_pin}"
            value = _pick(group, move.edge, where).at(move.slew, move.load)
            terms.append((f"{move.pin} {move.edge}_power from {move.related_pin}, "
                          f"{group.pg_pin}", value))
            matched = True
        if not matched:
            raise PowerError(f"{cell.name} has no internal_power of {move.pin} from "
                             f"{move.related_pin} in {state}")
    return terms


def leakage_watts(library, cell, state):
    """Leakage of every pg pin in the state: the groups whose when holds, else the default."""
    matching = [value for when, _, value in cell.leakage
                if when is not None and when_holds(when, state)]
    if not matching:
        matching = [value for when, _, value in cell.leakage if when is None]
    if not matching:
        if cell.cell_leakage is None:
            raise PowerError(f"{cell.name} has no leakage for {state}")
        matching = [cell.cell_leakage]
    return sum(matching) * library.leakage_scale


def switching_fj(split_model, output_edge, load_farads, vdd):
    """The switching term that a power engine adds for one output move under each setting.

    Method A adds C VDD^2 on a rising output and nothing on a falling one; method B adds
    half of C VDD^2 for every toggle.
    """
    full = load_farads * vdd * vdd * FEMTO
    if output_edge not in ("rise", "fall"):
        raise PowerError(f"unknown output edge {output_edge!r}")
    if split_model:
        return 0.5 * full
    return full if output_edge == "rise" else 0.0
