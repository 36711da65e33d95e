"""Timed path check: whole register-to-register paths of written cells, timed by OpenSTA from
our Liberty and a SPEF that we write, and by ngspice from the kit's netlists with the same
wiring. Every path of the fixed list, rising and falling data, must agree within 10%. Pins
held at a level sit on a constant port of the design, driven by a source in ngspice and set
by case analysis in OpenSTA. The clock is propagated, through a clock gate to a pair of
flip-flops, and OpenSTA's setup check on the gate's enable must use the written table.
"""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .kit import KitError, parse_liberty_file
from .measure import first_crossing
from .power import PowerError, when_holds, when_pins
from .spice import render
from .tables import TableError, lookup

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "paths.tcl"
BOUND = 0.10
# OpenSTA interpolates the written table as we do, but holds times in single precision
SETUP_MATCH_PS = 0.01
PICO = 1e12
FEMTO = 1e-15


@dataclass(frozen=True)
class Pins:
    clock: str
    data: str
    output: str
    ties: dict = field(default_factory=dict)


# clock pin, the data pin that a path ends on, output pin, and the level of each tied pin
PINS = {"DFFHQNx2": Pins("CLK", "D", "QN"), "DHLx1": Pins("CLK", "D", "Q"),
        "ICGx1": Pins("CLK", "ENA", "GCLK", {"SE": 0}),
        "SDFHx1": Pins("CLK", "SI", "QN", {"SE": 1, "D": 0})}

# the design: a four-stage shift register, a latch that drives a flip-flop, a scan chain of two
# that shifts the data input, and a clock gate that clocks a flip-flop into another
TOP = "shift_paths"
CLOCK = "clock"
DATA = "d"
TIES = {0: "tie_low", 1: "tie_high"}
# The clock gate's enable sits on a port that ngspice holds high. OpenSTA times that port as
# an input at the clock's rising edge instead of holding it by case analysis, because a
# constant pin carries no setup check.
ENABLE = "enable"
HELD = {ENABLE: 1}
INSTANCES = {"s1": ("DFFHQNx2", "d", "n1"), "s2": ("DFFHQNx2", "n1", "n2"),
             "s3": ("DFFHQNx2", "n2", "n3"), "s4": ("DFFHQNx2", "n3", "q"),
             "l1": ("DHLx1", "d", "nl"), "f1": ("DFFHQNx2", "nl", "ql"),
             "c1": ("SDFHx1", "d", "nc"), "c2": ("SDFHx1", "nc", "qc"),
             "g1": ("ICGx1", ENABLE, "gclk"), "h1": ("DFFHQNx2", "d", "nh"),
             "h2": ("DFFHQNx2", "nh", "qh")}
# instances on a gated clock, and its net
GATED = {"h1": "gclk", "h2": "gclk"}
NETS = {"n1": 2.0, "n2": 10.0, "n3": 40.0, "q": 2.0, "nl": 10.0, "ql": 2.0, "nc": 10.0,
        "qc": 2.0, "gclk": 10.0, "nh": 10.0, "qh": 2.0}
CELLS = sorted(PINS)

CLOCK_SLEW_PS = 20.0
PERIOD_PS = 600.0
CYCLES = 10
FIRST_JUDGED_CYCLE = 4
DATA_SLEW_PS = 20.0
# The data moves a quarter period after each falling clock edge, in the middle of the low
# phase, because the latch holds against the falling edge and the flip-flops against the rising.
DATA_AFTER_FALL = 0.25
MAX_STEP = 1e-12


class PathError(Exception):
    pass


@dataclass(frozen=True)
class TimedPath:
    start: str
    cell: str
    clock: str
    output: str
    end: str
    data: str
    net: str

    @property
    def source(self):
        return f"{self.start}/{self.clock}"

    @property
    def sink(self):
        return f"{self.end}/{self.data}"


def instance_pins(name):
    """{pin: net} of an instance; a tied pin is on the port of its level."""
    cell, into, out = INSTANCES[name]
    pins = PINS[cell]
    found = {pins.clock: GATED.get(name, CLOCK), pins.data: into, pins.output: out}
    if len(found) != 3:
        raise PathError(f"{cell} puts two of its clock, data and output on one pin")
    for pin, level in pins.ties.items():
        if pin in found:
            raise PathError(f"{pin} of {cell} is tied and wired at once")
        if level not in TIES:
            raise PathError(f"{pin} of {cell} is tied to {level!r}, not to 0 or 1")
        found[pin] = TIES[level]
    return found


def tie_ports():
    """{port: level} of every tie level that the design uses."""
    found = {}
    for cell, _, _ in INSTANCES.values():
        for level in PINS[cell].ties.values():
            if level in TIES:
                found[TIES[level]] = level
    return dict(sorted(found.items()))


def port_order(name, ports, power, ground):
    """The nets of an instance in the order of the kit's ports; every port must be wired or
    tied, and every pin of the map must be a port."""
    cell = INSTANCES[name][0]
    pins = instance_pins(name)
    unknown = [pin for pin in pins if pin not in ports]
    if unknown:
        raise PathError(f"{cell} has no pin {', '.join(unknown)}")
    pins.update({power: "vdd", ground: "vss"})
    missing = [port for port in ports if port not in pins]
    if missing:
        raise PathError(f"{cell} has ports {missing} that are neither wired nor tied")
    return [pins[port] for port in ports]


def loads():
    """{net: (instance, data pin)} of every net that ends on a data pin inside the design."""
    found = {}
    for name, (cell, into, _) in INSTANCES.items():
        if into == DATA or into in HELD:
            continue
        if into in found:
            raise PathError(f"{into} drives both {found[into][0]} and {name}")
        found[into] = (name, PINS[cell].data)
    return found


def clock_loads():
    """{gated clock net: [(instance, clock pin)]}; each net must be driven in the design."""
    driven = {out for _, _, out in INSTANCES.values()}
    found = {}
    for name, net in GATED.items():
        if net not in driven:
            raise PathError(f"{net} clocks {name} but nothing in the design drives it")
        found.setdefault(net, []).append((name, PINS[INSTANCES[name][0]].clock))
    return found


def clock_gates():
    """(instance, enable pin) of every instance that drives a gated clock."""
    nets = clock_loads()
    return [(name, PINS[cell].data) for name, (cell, _, out) in INSTANCES.items()
            if out in nets]


def fixed_paths():
    """Every register-to-register path, in the order of INSTANCES."""
    ends = loads()
    found = []
    for name, (cell, _, out) in INSTANCES.items():
        if out not in NETS:
            raise PathError(f"{out} out of {name} has no capacitance")
        if out in ends:
            end, data = ends[out]
            found.append(TimedPath(name, cell, PINS[cell].clock, PINS[cell].output, end, data,
                                   out))
    return found


def outputs():
    ends, clocks = loads(), clock_loads()
    return [out for _, _, out in INSTANCES.values() if out not in ends and out not in clocks]


def verilog(names):
    """The design, with names mapping each cell of PINS to its kit name."""
    inside = [net for net in NETS if net not in outputs()]
    inputs = [CLOCK, DATA] + list(HELD) + list(tie_ports())
    lines = ["// Written by pewter-arcs check paths; the design of the path check.",
             f"module {TOP} ({', '.join(inputs + outputs())});",
             f"  input {', '.join(inputs)};", f"  output {', '.join(outputs())};",
             f"  wire {', '.join(inside)};"]
    for name, (cell, _, _) in INSTANCES.items():
        pins = ", ".join(f".{pin}({net})" for pin, net in instance_pins(name).items())
        lines.append(f"  {names[cell]} {name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spef(names):
    """Lumped capacitance of each net at its driving pin, in fF. A resistance of a milliohm
    joins the driving pin to each load pin, so that the loads' pin capacitance stays on the net
    that a parasitic reduction sees; its delay is nil."""
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{TOP}"', '*DATE "written by pewter-arcs"',
             '*VENDOR "pewter-arcs"', '*PROGRAM "pewter-arcs check paths"', '*VERSION "1"',
             '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"', "*DIVIDER /", "*DELIMITER :",
             "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", ""]
    ends, clocks = loads(), clock_loads()
    for name, (cell, _, net) in INSTANCES.items():
        driver = f"{name}:{PINS[cell].output}"
        sinks = ([ends[net]] if net in ends else []) + clocks.get(net, [])
        lines += [f"*D_NET {net} {NETS[net]:g}", "*CONN", f"*I {driver} O *D {names[cell]}"]
        lines += [f"*I {end}:{pin} I *D {names[INSTANCES[end][0]]}" for end, pin in sinks]
        if not sinks:
            lines.append(f"*P {net} O")
        lines += ["*CAP", f"1 {driver} {NETS[net]:g}"]
        if sinks:
            lines.append("*RES")
            lines += [f"{number} {driver} {end}:{pin} 0.001"
                      for number, (end, pin) in enumerate(sinks, start=1)]
        lines += ["*END", ""]
    return "\n".join(lines)


# OpenSTA
ROW = re.compile(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)$")
PLACED = [
    re.compile(r"^Startpoint: .*$"), re.compile(r"^Endpoint: .*$"),
    re.compile(r"^Path Group: \S+$"), re.compile(r"^Path Type: (max|min)$"),
    re.compile(r"^\s*Delay\s+Time\s+Description$"), re.compile(r"^-+$"),
    re.compile(r"^\s*-?[\d.]+\s+-?[\d.]+\s+clock \S+ \((rise|fall) edge\)$"),
    re.compile(r"^\s*-?[\d.]+\s+-?[\d.]+\s+clock network delay \((ideal|propagated)\)$"),
    re.compile(r"^\s*-?[\d.]+\s+-?[\d.]+\s+[\^v] input external delay$"),
    re.compile(r"^\s*-?[\d.]+\s+data (required|arrival) time$"),
    re.compile(r"^\s*-?[\d.]+\s+-?[\d.]+\s+(library|clock gating) (setup|hold) time$"),
    re.compile(r"^\s*-?[\d.]+\s+-?[\d.]+\s+clock reconvergence pessimism$"),
    re.compile(r"^\s*-?[\d.]+\s+[\^v]\s+\S+/\S+\s+\(\S+\)$"),
    re.compile(r"^\s*-?[\d.]+\s+slack \((MET|VIOLATED)\)$"),
    re.compile(r"^\(Path is unconstrained\)$"),
]
# the lines of a setup check on a clock gate's enable that the check reads, first seen first
SETUP_LINES = {
    "endpoint": re.compile(r"^Endpoint: \S+ \((.*)\)$"),
    "path_type": re.compile(r"^Path Type: (max|min)$"),
    "required": re.compile(r"^\s*(-?[\d.]+)\s+data required time$"),
    "setup": re.compile(r"^\s*(-?[\d.]+)\s+-?[\d.]+\s+((?:library|clock gating) setup time)$"),
    "slack": re.compile(r"^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)$"),
}
GATE_END = "clock gating-check end-point"


@dataclass(frozen=True)
class GateSetup:
    """OpenSTA's setup check on a clock gate's enable, in ps; setup is the check's own time."""
    pin: str
    edge: str
    arrival: float
    required: float
    setup: float
    slack: float
    endpoint: str
    check: str


def parse_report(text):
    """({(from pin, to pin, edge): arrival in ps}, {(enable pin, edge): GateSetup}) from the
    report that sta/paths.tcl prints."""
    sections = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        path = re.match(r"^path (\S+) (\S+) (rise|fall)$", line)
        gate = re.match(r"^gate (\S+) (rise|fall)$", line)
        if path or gate:
            kind, key = ("path", path.groups()) if path else ("gate", gate.groups())
            if any(section["kind"] == kind and section["key"] == key for section in sections):
                raise PathError(f"sta report line {number}: {line} comes twice")
            sections.append({"kind": kind, "key": key, "arrival": None})
            continue
        if not sections:
            raise PathError(f"sta report line {number} comes before any path: {line}")
        section = sections[-1]
        sink, asked = section["key"][-2:]
        row = ROW.match(line)
        if row:
            if row.group(4) == sink:
                edge = "rise" if row.group(3) == "^" else "fall"
                if edge != asked:
                    raise PathError(f"sta report line {number}: {sink} {edge}s, asked {asked}")
                section["arrival"] = float(row.group(2))
            continue
        if line.strip() == "No paths found.":
            continue
        if not any(pattern.match(line) for pattern in PLACED):
            raise PathError(f"sta report line {number} cannot be placed: {line}")
        if section["kind"] == "gate":
            for name, pattern in SETUP_LINES.items():
                found = pattern.match(line)
                if found and name not in section:
                    section[name] = found.groups()

    arrivals, gates = {}, {}
    for section in sections:
        if section["kind"] == "path":
            arrivals[section["key"]] = section["arrival"]
        else:
            gates[section["key"]] = gate_setup(section)
    missing = [key for key, value in arrivals.items() if value is None]
    if missing:
        raise PathError(f"sta reports no arrival for {missing}")
    return arrivals, gates


def gate_setup(section):
    pin, edge = section["key"]
    missing = [name for name in ("arrival", *SETUP_LINES) if section.get(name) is None]
    if missing:
        raise PathError(f"sta reports no {', '.join(missing)} for the setup of {pin} {edge}")
    if section["path_type"][0] != "max":
        raise PathError(f"sta reports a {section['path_type'][0]} path for the setup of {pin}")
    if GATE_END not in section["endpoint"][0]:
        raise PathError(f"OpenSTA does not take {pin.split('/')[0]} as a clock gate: its "
                        f"endpoint reads {section['endpoint'][0]!r}")
    delay, check = section["setup"]
    return GateSetup(pin, edge, section["arrival"], float(section["required"][0]), -float(delay),
                     float(section["slack"][0]), section["endpoint"][0], check)


def parse_sta(text):
    """{(from pin, to pin, edge): arrival in ps} from the report that sta/paths.tcl prints."""
    return parse_report(text)[0]


def sta_environment(library, folder, names):
    """The design and its parasitics written into folder, and the variables of sta/paths.tcl."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist, parasitics = folder / f"{TOP}.v", folder / f"{TOP}.spef"
    netlist.write_text(verilog(names))
    parasitics.write_text(spef(names))
    paths = ";".join(f"{path.source} {path.sink}" for path in fixed_paths())
    ties = ";".join(f"{port} {level}" for port, level in tie_ports().items())
    gates = ";".join(f"{name}/{pin}" for name, pin in clock_gates())
    return dict(os.environ, PEWTER_LIBERTY=str(Path(library).resolve()),
                PEWTER_VERILOG=str(netlist), PEWTER_SPEF=str(parasitics), PEWTER_TOP=TOP,
                PEWTER_CLOCK=CLOCK, PEWTER_PERIOD=f"{PERIOD_PS:g}",
                PEWTER_SLEW=f"{CLOCK_SLEW_PS:g}", PEWTER_TIES=ties, PEWTER_PATHS=paths,
                PEWTER_HELD=";".join(HELD), PEWTER_HELD_SLEW=f"{DATA_SLEW_PS:g}",
                PEWTER_GATES=gates)


def run_sta(library, folder, names, sta="sta"):
    """(arrivals of every fixed path, setup checks of every clock gate's enable); names maps
    each cell of PINS to its kit name."""
    environment = sta_environment(library, folder, names)
    try:
        done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                              env=environment, capture_output=True, text=True)
    except OSError as error:
        raise PathError(f"sta cannot run: {error}") from error
    (folder / "sta.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PathError(f"sta exited {done.returncode}: {done.stderr.strip()[:300]}")
    if done.stderr.strip():
        raise PathError(f"sta wrote to stderr: {done.stderr.strip()[:300]}")
    return parse_report(done.stdout)


# written setup of a clock gate's enable
def table_value(group, templates, coordinates, where):
    """A constraint table's value at {template variable: slew in ps}."""
    template = str(group.args[0]) if group.args else "scalar"
    variables, axes = templates.get(template, ([], {}))
    try:
        found = {key: group.get_array(key).reshape(-1).tolist() if group[key] is not None
                 else axes.get(key) for key in ("index_1", "index_2")}
        values = group.get_array("values").tolist()
    except Exception as error:
        raise PathError(f"{where}: a garbled table") from error
    unknown = [name for name in variables if name not in coordinates]
    if unknown or len(variables) != sum(found[key] is not None for key in found):
        raise PathError(f"{where}: table on {variables} is not one this check reads")
    points = [coordinates[name] for name in variables]
    try:
        return lookup(found["index_1"], found["index_2"], values, *(points or [0.0]))
    except TableError as error:
        raise PathError(f"{where}: {error}") from error


def missing_cells(library, kit):
    """Every cell of the bench that the library lacks, read before anything is written."""
    try:
        parsed = parse_liberty_file(library)
    except KitError as error:
        raise PathError(str(error)) from error
    held = {str(cell.args[0]) for cell in parsed.get_groups("cell")}
    return [kit.full_name(cell) for cell in CELLS if kit.full_name(cell) not in held]


def written_setups(library, names, pin_slew=DATA_SLEW_PS, clock_slew=CLOCK_SLEW_PS):
    """{(enable pin, edge): {when: setup in ps}} of each clock gate's setup_rising tables that
    apply with its tied pins at their levels, without when or with a when that holds there."""
    try:
        parsed = parse_liberty_file(library)
    except KitError as error:
        raise PathError(str(error)) from error
    templates = {}
    for group in parsed.get_groups("lu_table_template"):
        variables = [str(group[key]) for key in ("variable_1", "variable_2")
                     if group[key] is not None]
        axes = {key: group.get_array(key).reshape(-1).tolist() for key in ("index_1", "index_2")
                if group[key] is not None}
        templates[str(group.args[0])] = (variables, axes)
    cells = {str(cell.args[0]): cell for cell in parsed.get_groups("cell")}

    found = {}
    for name, pin in clock_gates():
        cell = INSTANCES[name][0]
        pins, ties = PINS[cell], PINS[cell].ties
        if names[cell] not in cells:
            raise PathError(f"{Path(library).name} has no cell {names[cell]}")
        groups = [group for group in cells[names[cell]].get_groups("pin")
                  if str(group.args[0]) == pin]
        if not groups:
            raise PathError(f"{names[cell]} has no pin {pin}")
        coordinates = {"constrained_pin_transition": pin_slew,
                       "related_pin_transition": clock_slew}
        for timing in groups[0].get_groups("timing"):
            if (str(timing["timing_type"] or "").strip('"') != "setup_rising"
                    or str(timing["related_pin"] or "").strip('"') != pins.clock):
                continue
            when = str(timing["when"]).strip().strip('"') if timing["when"] is not None else ""
            try:
                if when and (not when_pins(when) <= set(ties) or not when_holds(when, ties)):
                    continue
            except PowerError as error:
                raise PathError(f"{names[cell]} {pin}: {error}") from error
            for table in timing.groups:
                edge = {"rise_constraint": "rise", "fall_constraint": "fall"}.get(
                    table.group_name)
                if edge is None:
                    continue
                where = f"{names[cell]} setup_rising of {pin}" + (f" when {when}" if when else "")
                setups = found.setdefault((f"{name}/{pin}", edge), {})
                if when in setups:
                    raise PathError(f"{where}: two {table.group_name} tables")
                setups[when] = table_value(table, templates, coordinates, where)
        for edge in ("rise", "fall"):
            if not found.get((f"{name}/{pin}", edge)):
                levels = " ".join(f"{tie}={level}" for tie, level in ties.items())
                raise PathError(f"{names[cell]} has no {edge}_constraint of setup_rising on {pin} "
                                f"against {pins.clock}, without when or with {levels}")
    return found


# ngspice
def bench_schedule(vdd, slew_span):
    """Points of the clock and the data input, the clock's nominal rises and the stop time."""
    period = PERIOD_PS * 1e-12
    ramp = CLOCK_SLEW_PS * 1e-12 / slew_span
    data_ramp = DATA_SLEW_PS * 1e-12 / slew_span
    clock = [(0.0, 0.0)]
    data = [(0.0, 0.0)]
    rises = []
    level = 0
    for cycle in range(CYCLES):
        start = (cycle + 0.5) * period
        clock += [(start, 0.0), (start + ramp, vdd)]
        rises.append(start + 0.5 * ramp)
        fall = start + 0.5 * period
        clock += [(fall, vdd), (fall + ramp, 0.0)]
        toggle = fall + DATA_AFTER_FALL * period
        data += [(toggle, level * vdd), (toggle + data_ramp, (1 - level) * vdd)]
        level = 1 - level
    stop = (CYCLES + 0.5) * period
    return clock, data, rises, stop


def pwl(points):
    return "PWL(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def bench_netlist(cells, build):
    """One file that holds the prepared netlist of every cell, for the deck to include and
    the simulator to hash."""
    path = Path(build) / "paths" / "cells.sp"
    text = "".join(cells[cell].netlist.read_text() for cell in CELLS)
    if not path.is_file() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return path


def bench_deck(kit, cells, netlist):
    """The deck and the clock's nominal rises; cells maps each cell of PINS to its Cell."""
    first = cells[CELLS[0]]
    clock, data, rises, stop = bench_schedule(first.vdd, first.slew_span)
    instances = []
    for name, (cell, _, _) in INSTANCES.items():
        prepared = cells[cell]
        nets = port_order(name, prepared.ports, prepared.power[0], prepared.ground[0])
        instances.append(f"X{name.upper()} {' '.join(nets)} {prepared.name}")
    sources = [f"VCLOCK {CLOCK} 0 {pwl(clock)}", f"VDATA {DATA} 0 {pwl(data)}"]
    sources += [f"V{port.upper()} {port} 0 {level * first.vdd:g}"
                for port, level in {**HELD, **tie_ports()}.items()]
    capacitors = [f"C{net.upper()} {net} 0 {farads * FEMTO:.6g}" for net, farads in NETS.items()]
    saves = " ".join(f"v({node})" for node in [CLOCK, DATA] + list(NETS))

    # run folders sit two levels below build/, as the cells' own decks do
    include = Path("..") / ".." / netlist.relative_to(first.build)
    deck = render("path_bench.sp", title=TOP, models=kit.models, netlist=include,
                  temperature=f"{first.temperature:g}", vdd=f"{first.vdd:g}",
                  sources="\n".join(sources),
                  instances="\n".join(instances), capacitors="\n".join(capacitors),
                  saves=saves, step=f"{MAX_STEP:.4g}", stop=f"{stop:.9g}",
                  max_step=f"{MAX_STEP:.4g}")
    return deck, rises


def spice_arrivals(waves, rises, vdd, threshold=0.5):
    """{(net, edge): [arrival in ps, one per judged cycle]}, measured from the clock's crossing."""
    found = {}
    period = PERIOD_PS * 1e-12
    for cycle, nominal in enumerate(rises):
        clock = first_crossing(waves.time, waves[f"v({CLOCK})"], threshold * vdd, +1,
                               nominal - 0.25 * period, nominal + 0.25 * period)
        if clock is None:
            raise PathError(f"the clock does not rise in cycle {cycle}")
        if cycle < FIRST_JUDGED_CYCLE:
            continue
        for net in [path.net for path in fixed_paths()]:
            moved = []
            for direction, edge in ((+1, "rise"), (-1, "fall")):
                crossing = first_crossing(waves.time, waves[f"v({net})"], threshold * vdd,
                                          direction, clock, clock + 0.5 * period)
                if crossing is not None:
                    moved.append((crossing, edge))
            if len(moved) != 1:
                raise PathError(f"{net} crosses {len(moved)} times after clock edge {cycle}")
            crossing, edge = moved[0]
            found.setdefault((net, edge), []).append((crossing - clock) * PICO)
    return found


# judgement
@dataclass
class Comparison:
    start: str
    end: str
    data: str
    net: str
    edge: str
    sta: float
    spice: float

    @property
    def error(self):
        return (self.sta - self.spice) / self.spice

    @property
    def passed(self):
        return abs(self.error) <= BOUND


def compare(sta, spice):
    """One comparison a path, edge and judged cycle; a path missing from either side fails."""
    found = []
    for path in fixed_paths():
        for edge in ("rise", "fall"):
            key = (path.source, path.sink, edge)
            if key not in sta:
                raise PathError(f"OpenSTA reports no {edge} path from {key[0]} to {key[1]}")
            if not spice.get((path.net, edge)):
                raise PathError(f"ngspice shows no {edge} of {path.net} from {path.start} "
                                f"to {path.end}")
            found += [Comparison(path.start, path.end, path.data, path.net, edge, sta[key],
                                 value)
                      for value in spice[(path.net, edge)]]
    return found


def worst(comparisons):
    if not comparisons:
        raise PathError("no path to judge")
    return max(comparisons, key=lambda item: abs(item.error))


@dataclass
class GateComparison:
    """OpenSTA's setup on a clock gate's enable against the written tables, {when: ps}."""
    sta: GateSetup
    written: dict

    @property
    def table(self):
        """The when of the table that OpenSTA takes. With the tied pins held by case analysis,
        OpenSTA 3.1.0 takes the table whose when holds there over the one without when,
        whichever is larger."""
        conditional = sorted(when for when in self.written if when)
        if len(conditional) > 1:
            raise PathError(f"{self.sta.pin} {self.sta.edge}: tables when "
                            f"{' and '.join(conditional)} both hold")
        if conditional:
            return conditional[0]
        if "" not in self.written:
            raise PathError(f"{self.sta.pin} {self.sta.edge}: no written setup")
        return ""

    @property
    def error(self):
        return self.sta.setup - self.written[self.table]

    @property
    def passed(self):
        return abs(self.error) <= SETUP_MATCH_PS


def compare_gates(gates, written):
    """One comparison an enable pin and edge; one missing from either side fails."""
    found = []
    for name, pin in clock_gates():
        for edge in ("rise", "fall"):
            key = (f"{name}/{pin}", edge)
            if key not in gates:
                raise PathError(f"OpenSTA reports no setup check on {key[0]} {edge}")
            if not written.get(key):
                raise PathError(f"the library has no setup of {key[0]} {edge}")
            found.append(GateComparison(gates[key], written[key]))
    return found


def check_paths(library, kit, build, simulator):
    from .harness import Cell

    cells = {cell: Cell(kit, cell, build) for cell in CELLS}
    names = {cell: cells[cell].name for cell in CELLS}

    # the deck and the written tables first, so that a pin the map gets wrong or a table the
    # library lacks stops the check before either tool runs
    netlist = bench_netlist(cells, build)
    deck, rises = bench_deck(kit, cells, netlist)
    written = written_setups(library, names)
    sta, gates = run_sta(library, Path(build) / "paths", names)
    setups = compare_gates(gates, written)
    waves = simulator.run(deck, netlist)
    first = cells[CELLS[0]]
    spice = spice_arrivals(waves, rises, first.vdd, first.thresholds["input"])
    return compare(sta, spice), setups


def when_label(when):
    return f"when {when}" if when else "without when"


def paths_command(library, kit, build):
    from .spice import SimulationError, Simulator

    simulator = Simulator(kit, build)
    try:
        comparisons, setups = check_paths(library, kit, build, simulator)
    except SimulationError as error:
        raise PathError(f"path bench: {error}") from error
    order = [(path.start, path.end, path.data, path.net, edge) for path in fixed_paths()
             for edge in ("rise", "fall")]
    for start, end, data, net, edge in order:
        group = [item for item in comparisons
                 if (item.start, item.end, item.net, item.edge) == (start, end, net, edge)]
        item = worst(group)
        print(f"  {'pass' if all(one.passed for one in group) else 'MISS'} {start} to {end} over "
              f"{net} ({NETS[net]:g} fF), {data} {edge}: OpenSTA {item.sta:.2f} ps, ngspice "
              f"{item.spice:.2f} ps (worst of {len(group)} cycles), error {100 * item.error:+.2f}%")
    found = worst(comparisons)
    print(f"  worst: {found.start} to {found.end}, {found.data} {found.edge}: OpenSTA "
          f"{found.sta:.2f} ps, ngspice {found.spice:.2f} ps, error {100 * found.error:+.2f}%")
    for item in setups:
        check = item.sta
        written = ", ".join(f"{value:.2f} ps {when_label(when)}"
                            for when, value in sorted(item.written.items(), reverse=True))
        print(f"  {'pass' if item.passed else 'MISS'} setup of {check.pin} {check.edge} "
              f"({check.check}, {check.endpoint}): arrival {check.arrival:.2f} ps, required "
              f"{check.required:.2f} ps, slack {check.slack:.2f} ps, OpenSTA setup "
              f"{check.setup:.2f} ps, written {written}, taken {when_label(item.table)}")
    passed = all(item.passed for item in comparisons + setups)
    print(f"paths: {'PASS' if passed else 'FAIL'}, {len(comparisons)} arrivals within "
          f"{100 * BOUND:g}%, {len(setups)} enable setups within {SETUP_MATCH_PS:g} ps of the "
          f"written table")
    return 0 if passed else 1
