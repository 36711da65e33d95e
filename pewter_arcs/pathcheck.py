"""Timed path check: whole register-to-register paths of written cells, timed by OpenSTA from
our Liberty and a SPEF that we write, and by ngspice from the kit's netlists with the same
wiring. Every path of the fixed list, rising and falling data, must agree within 10%. Pins
held at a level sit on a constant port of the design, driven by a source in ngspice and set
by case analysis in OpenSTA. The clock is propagated, through a clock gate to a pair of
flip-flops, and OpenSTA's setup check on the gate's enable must use the written table. A
flip-flop's QN asserts and releases the RESETN of DFFASRHQNx1 at chosen clock edges; the
reset is timed through its asynchronous arc, and OpenSTA's recovery and removal checks on
the release must use the written tables.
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
RELEASE_MATCH_PS = 0.01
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
        "SDFHx1": Pins("CLK", "SI", "QN", {"SE": 1, "D": 0}),
        "DFFASRHQNx1": Pins("CLK", "RESETN", "QN", {"SETN": 1, "D": 1})}

# the design: a four-stage shift register, a latch that drives a flip-flop, a scan chain of two
# that shifts the data input, a clock gate that clocks a flip-flop into another, and a
# flip-flop that resets a flip-flop into a third
TOP = "shift_paths"
CLOCK = "clock"
DATA = "d"
RESET = "reset"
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
             "h2": ("DFFHQNx2", "nh", "qh"), "r1": ("DFFHQNx2", RESET, "resetn"),
             "r2": ("DFFASRHQNx1", "resetn", "nr"), "r3": ("DFFHQNx2", "nr", "qr")}
# instances on a gated clock, and its net
GATED = {"h1": "gclk", "h2": "gclk"}
NETS = {"n1": 2.0, "n2": 10.0, "n3": 40.0, "q": 2.0, "nl": 10.0, "ql": 2.0, "nc": 10.0,
        "qc": 2.0, "gclk": 10.0, "nh": 10.0, "qh": 2.0, "resetn": 10.0, "nr": 10.0, "qr": 2.0}
CELLS = sorted(PINS)
# the cell whose supply, thresholds and temperature the bench takes
SUPPLY = "DFFHQNx2"

# The reset-release path: r1 captures the reset port and drives r2's RESETN, and r2's QN drives
# r3's D. It is left out of a library without r2's cell.
RELEASE = ("r1", "r2", "r3")
RELEASE_CELL = INSTANCES[RELEASE[1]][0]
# r1 captures a high reset at each of these clock edges and a low one otherwise, so RESETN
# falls after each, rises after the next edge and r2 captures its tied D at the edge after that
ASSERTED = (4, 7)
# The bench's operating point fails, through gmin and source stepping, once the reset path is
# in it. Its outputs start from .ic at the levels that its first edges leave, RESETN released,
# so that the operating point has one solution on that path.
RELEASE_START = {"r1": 1, "r2": 0, "r3": 1}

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


def bench_instances(held):
    """The instances of the design whose paths the held cells can time; only the
    reset-release path may go, with its cell."""
    if RELEASE_CELL in held:
        return dict(INSTANCES)
    return {name: value for name, value in INSTANCES.items() if name not in RELEASE}


def inputs(instances=INSTANCES):
    """The design's input ports that are not tie levels, in the order of the design."""
    used = {into for _, into, _ in instances.values()}
    return [CLOCK, DATA] + [port for port in [RESET, *HELD] if port in used]


def tie_ports(instances=INSTANCES):
    """{port: level} of every tie level that the design uses."""
    found = {}
    for cell, _, _ in instances.values():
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


def loads(instances=INSTANCES):
    """{net: (instance, data pin)} of every net that ends on a data pin inside the design."""
    found = {}
    ports = inputs(instances)
    for name, (cell, into, _) in instances.items():
        if into in ports:
            continue
        if into in found:
            raise PathError(f"{into} drives both {found[into][0]} and {name}")
        found[into] = (name, PINS[cell].data)
    return found


def clock_loads(instances=INSTANCES):
    """{gated clock net: [(instance, clock pin)]}; each net must be driven in the design."""
    driven = {out for _, _, out in instances.values()}
    found = {}
    for name, net in GATED.items():
        if name not in instances:
            continue
        if net not in driven:
            raise PathError(f"{net} clocks {name} but nothing in the design drives it")
        found.setdefault(net, []).append((name, PINS[INSTANCES[name][0]].clock))
    return found


def clock_gates(instances=INSTANCES):
    """(instance, enable pin) of every instance that drives a gated clock."""
    nets = clock_loads(instances)
    return [(name, PINS[cell].data) for name, (cell, _, out) in instances.items()
            if out in nets]


def fixed_paths(instances=INSTANCES):
    """Every register-to-register path whose data toggles every cycle, in the order of
    INSTANCES."""
    ends = loads(instances)
    found = []
    for name, (cell, _, out) in instances.items():
        if out not in NETS:
            raise PathError(f"{out} out of {name} has no capacitance")
        if out in ends and name not in RELEASE:
            end, data = ends[out]
            found.append(TimedPath(name, cell, PINS[cell].clock, PINS[cell].output, end, data,
                                   out))
    return found


@dataclass(frozen=True)
class ReleasePath:
    """One judged arrival of the reset-release path, measured on net after the clock edge that
    lies after edges past each asserting edge. OpenSTA reports it as the end of a path ("to"),
    at a pin that a path runs through ("through"), or as the arrival of the recovery check."""
    source: str
    sink: str
    edge: str
    net: str
    after: int
    report: str = "to"


def release_timed(instances):
    return all(name in instances for name in RELEASE)


def release_pins():
    """(reset pin, its clock pin, the releasing edge) of the reset-release path."""
    name = RELEASE[1]
    pins = PINS[INSTANCES[name][0]]
    return f"{name}/{pins.data}", f"{name}/{pins.clock}", "rise"


def release_paths():
    """Every judged arrival of the reset-release path: RESETN falling and rising, r3's D
    rising through the asynchronous arc, and r3's D falling from r2's clock after the release.
    OpenSTA ends a path at RESETN only in a check, so its falling arrival is read on the path
    through it and its rising one from the recovery check."""
    start, reset, capture = RELEASE
    clock = f"{start}/{PINS[INSTANCES[start][0]].clock}"
    pin, own, _ = release_pins()
    sink = f"{capture}/{PINS[INSTANCES[capture][0]].data}"
    resetn, net = INSTANCES[start][2], INSTANCES[reset][2]
    return [ReleasePath(clock, pin, "fall", resetn, 0, "through"),
            ReleasePath(clock, pin, "rise", resetn, 1, "recovery"),
            ReleasePath(clock, sink, "rise", net, 0), ReleasePath(own, sink, "fall", net, 2)]


def release_arc():
    """(reset pin, output pin, output edge) of the asynchronous arc that the path runs
    through."""
    name = RELEASE[1]
    return release_pins()[0], f"{name}/{PINS[INSTANCES[name][0]].output}", "rise"


def release_events():
    """{(net, clock edge): edge} of every move of the reset-release path's nets."""
    found = {}
    for asserted in ASSERTED:
        for path in release_paths():
            cycle = asserted + path.after
            if not FIRST_JUDGED_CYCLE <= cycle < CYCLES:
                raise PathError(f"reset asserted at clock edge {asserted} moves {path.net} at "
                                f"edge {cycle}, outside the judged edges")
            if found.get((path.net, cycle), path.edge) != path.edge:
                raise PathError(f"{path.net} would rise and fall after clock edge {cycle}")
            found[(path.net, cycle)] = path.edge
    return found


def outputs(instances=INSTANCES):
    ends, clocks = loads(instances), clock_loads(instances)
    return [out for _, _, out in instances.values() if out not in ends and out not in clocks]


def verilog(names, instances=INSTANCES):
    """The design, with names mapping each cell of PINS to its kit name."""
    ports = outputs(instances)
    inside = [out for _, _, out in instances.values() if out not in ports]
    given = inputs(instances) + list(tie_ports(instances))
    lines = ["// Written by pewter-arcs check paths; the design of the path check.",
             f"module {TOP} ({', '.join(given + ports)});",
             f"  input {', '.join(given)};", f"  output {', '.join(ports)};",
             f"  wire {', '.join(inside)};"]
    for name, (cell, _, _) in instances.items():
        pins = ", ".join(f".{pin}({net})" for pin, net in instance_pins(name).items())
        lines.append(f"  {names[cell]} {name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spef(names, instances=INSTANCES):
    """Lumped capacitance of each net at its driving pin, in fF. A resistance of a milliohm
    joins the driving pin to each load pin, so that the loads' pin capacitance stays on the net
    that a parasitic reduction sees; its delay is nil."""
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{TOP}"', '*DATE "written by pewter-arcs"',
             '*VENDOR "pewter-arcs"', '*PROGRAM "pewter-arcs check paths"', '*VERSION "1"',
             '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"', "*DIVIDER /", "*DELIMITER :",
             "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", ""]
    ends, clocks = loads(instances), clock_loads(instances)
    for name, (cell, _, net) in instances.items():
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
CLOCK_ROW = re.compile(r"^\s*(-?[\d.]+)\s+([\^v])\s+(\S+/\S+)\s+\(\S+\)$")
PLACED = [
    re.compile(r"^Startpoint: .*$"), re.compile(r"^Endpoint: .*$"),
    re.compile(r"^Path Group: \S+$"), re.compile(r"^Path Type: (max|min)$"),
    re.compile(r"^\s*Delay\s+Time\s+Description$"), re.compile(r"^-+$"),
    re.compile(r"^\s*-?[\d.]+\s+-?[\d.]+\s+clock \S+ \((rise|fall) edge\)$"),
    re.compile(r"^\s*-?[\d.]+\s+-?[\d.]+\s+clock network delay \((ideal|propagated)\)$"),
    re.compile(r"^\s*-?[\d.]+\s+-?[\d.]+\s+[\^v] input external delay$"),
    re.compile(r"^\s*-?[\d.]+\s+data (required|arrival) time$"),
    re.compile(r"^\s*-?[\d.]+\s+-?[\d.]+\s+(library|clock gating) "
               r"(setup|hold|recovery|removal) time$"),
    re.compile(r"^\s*-?[\d.]+\s+-?[\d.]+\s+clock reconvergence pessimism$"),
    CLOCK_ROW,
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
# the same of a recovery or removal check, and the slews that sta/paths.tcl prints after it
RELEASE_LINES = {
    "endpoint": SETUP_LINES["endpoint"], "path_type": SETUP_LINES["path_type"],
    "required": SETUP_LINES["required"],
    "check": re.compile(r"^\s*(-?[\d.]+)\s+-?[\d.]+\s+library (recovery|removal) time$"),
    "slack": SETUP_LINES["slack"],
}
SLEW = re.compile(r"^slew (\S+) (rise|fall) (-?[\d.]+)$")
# recovery is a late check against the next capturing edge, removal an early one against the
# same edge
RELEASE_CHECKS = {"recovery": "max", "removal": "min"}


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


@dataclass(frozen=True)
class ReleaseCheck:
    """OpenSTA's recovery or removal check on a reset pin's release, in ps. clock is the
    capturing clock pin's time, check the library's time as its table holds it, and the slews
    are OpenSTA's at the reset pin and at the clock pin."""
    kind: str
    pin: str
    edge: str
    arrival: float
    clock: float
    required: float
    check: float
    slack: float
    pin_slew: float
    clock_slew: float
    endpoint: str

    def expected_slack(self, value):
        """The slack that a written time of value gives this check's arrival and clock."""
        if self.kind == "recovery":
            return self.clock - value - self.arrival
        return self.arrival - self.clock - value


def parse_report(text):
    """({(from pin, to pin, edge): arrival in ps}, {(enable pin, edge): GateSetup},
    {(kind, reset pin, edge): ReleaseCheck, or None where OpenSTA found no check}) from the
    report that sta/paths.tcl prints."""
    sections = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        path = re.match(r"^path (\S+) (\S+) (rise|fall)$", line)
        gate = re.match(r"^gate (\S+) (rise|fall)$", line)
        release = re.match(r"^(recovery|removal) (\S+) (\S+) (rise|fall)$", line)
        if path or gate or release:
            if release:
                kind, key = release.group(1), (release.group(2), release.group(4))
            else:
                kind, key = ("path", path.groups()) if path else ("gate", gate.groups())
            if any(section["kind"] == kind and section["key"] == key for section in sections):
                raise PathError(f"sta report line {number}: {line} comes twice")
            sections.append({"kind": kind, "key": key, "arrival": None,
                             "clock_pin": release.group(3) if release else None, "slews": {}})
            continue
        if not sections:
            raise PathError(f"sta report line {number} comes before any path: {line}")
        section = sections[-1]
        sink, asked = section["key"][-2:]
        slew = SLEW.match(line)
        if slew and section["kind"] in RELEASE_CHECKS:
            pin, edge, value = slew.groups()
            if pin in section["slews"]:
                raise PathError(f"sta report line {number}: a second slew of {pin}")
            section["slews"][pin] = (edge, float(value))
            continue
        row = ROW.match(line)
        if row:
            if row.group(4) == sink:
                edge = "rise" if row.group(3) == "^" else "fall"
                if edge != asked:
                    raise PathError(f"sta report line {number}: {sink} {edge}s, asked {asked}")
                section["arrival"] = float(row.group(2))
            continue
        if line.strip() == "No paths found.":
            section["empty"] = True
            continue
        if not any(pattern.match(line) for pattern in PLACED):
            raise PathError(f"sta report line {number} cannot be placed: {line}")
        clock = CLOCK_ROW.match(line)
        if clock and clock.group(3) == section["clock_pin"]:
            section["clock"] = (float(clock.group(1)), clock.group(2))
        lines = {"gate": SETUP_LINES}.get(section["kind"], RELEASE_LINES)
        if section["kind"] != "path":
            for name, pattern in lines.items():
                found = pattern.match(line)
                if found and name not in section:
                    section[name] = found.groups()

    arrivals, gates, releases = {}, {}, {}
    for section in sections:
        if section["kind"] == "path":
            arrivals[section["key"]] = section["arrival"]
        elif section["kind"] == "gate":
            gates[section["key"]] = gate_setup(section)
        else:
            releases[(section["kind"], *section["key"])] = release_check(section)
    missing = [key for key, value in arrivals.items() if value is None]
    if missing:
        raise PathError(f"sta reports no arrival for {missing}")
    return arrivals, gates, releases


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


def release_check(section):
    """A ReleaseCheck, or None from a section in which OpenSTA found no check at all (a
    library without the table); a check with any line missing fails."""
    kind, (pin, edge), clock_pin = section["kind"], section["key"], section["clock_pin"]
    where = f"the {kind} of {pin} {edge}"
    if section.get("empty") and section["arrival"] is None:
        return None
    missing = [name for name in ("arrival", "clock", *RELEASE_LINES) if section.get(name) is None]
    missing += [f"slew of {name}" for name in (pin, clock_pin) if name not in section["slews"]]
    if missing:
        raise PathError(f"sta reports no {', '.join(missing)} for {where}")
    if section["path_type"][0] != RELEASE_CHECKS[kind]:
        raise PathError(f"sta reports a {section['path_type'][0]} path for {where}")
    if f"{kind} check against" not in section["endpoint"][0]:
        raise PathError(f"OpenSTA's endpoint for {where} reads {section['endpoint'][0]!r}")
    if section["check"][1] != kind:
        raise PathError(f"sta reports a library {section['check'][1]} time for {where}")
    if section["clock"][1] != "^" or section["slews"][clock_pin][0] != "rise":
        raise PathError(f"{where} is not against the rising edge of {clock_pin}")
    if section["slews"][pin][0] != edge:
        raise PathError(f"sta reports the slew of another edge of {pin} for {where}")
    delay = float(section["check"][0])
    return ReleaseCheck(kind, pin, edge, section["arrival"], section["clock"][0],
                        float(section["required"][0]), -delay if kind == "recovery" else delay,
                        float(section["slack"][0]), section["slews"][pin][1],
                        section["slews"][clock_pin][1], section["endpoint"][0])


def parse_sta(text):
    """{(from pin, to pin, edge): arrival in ps} from the report that sta/paths.tcl prints."""
    return parse_report(text)[0]


def sta_environment(library, folder, names, instances=INSTANCES):
    """The design and its parasitics written into folder, and the variables of sta/paths.tcl."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist, parasitics = folder / f"{TOP}.v", folder / f"{TOP}.spef"
    netlist.write_text(verilog(names, instances))
    parasitics.write_text(spef(names, instances))
    arrivals = [(path.source, path.sink, edge) for path in fixed_paths(instances)
                for edge in ("rise", "fall")]
    releases = []
    if release_timed(instances):
        arrivals += [(path.source, path.sink, path.edge) + (("through",) if path.report ==
                                                            "through" else ())
                     for path in release_paths() if path.report != "recovery"]
        releases = [" ".join(release_pins())]
    ties = ";".join(f"{port} {level}" for port, level in tie_ports(instances).items())
    gates = ";".join(f"{name}/{pin}" for name, pin in clock_gates(instances))
    return dict(os.environ, PEWTER_LIBERTY=str(Path(library).resolve()),
                PEWTER_VERILOG=str(netlist), PEWTER_SPEF=str(parasitics), PEWTER_TOP=TOP,
                PEWTER_CLOCK=CLOCK, PEWTER_PERIOD=f"{PERIOD_PS:g}",
                PEWTER_SLEW=f"{CLOCK_SLEW_PS:g}", PEWTER_TIES=ties,
                PEWTER_PATHS=";".join(" ".join(path) for path in arrivals),
                PEWTER_HELD=";".join(HELD), PEWTER_HELD_SLEW=f"{DATA_SLEW_PS:g}",
                PEWTER_GATES=gates, PEWTER_RELEASES=";".join(releases))


def run_sta(library, folder, names, sta="sta", instances=INSTANCES):
    """(arrivals of every path, setup checks of every clock gate's enable, recovery and removal
    checks of the reset's release); names maps each cell of instances to its kit name."""
    environment = sta_environment(library, folder, names, instances)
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


# written constraints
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


def held_cells(library):
    try:
        parsed = parse_liberty_file(library)
    except KitError as error:
        raise PathError(str(error)) from error
    return {str(cell.args[0]) for cell in parsed.get_groups("cell")}


def missing_cells(library, kit):
    """Every cell that the bench cannot go without and the library lacks, read before
    anything is written. The reset-release path's cell is not one: without it that path is
    listed as not timed."""
    held = held_cells(library)
    return [kit.full_name(cell) for cell in CELLS
            if cell != RELEASE_CELL and kit.full_name(cell) not in held]


def read_constraints(library):
    """(templates {name: (variables, axes)}, cells {name: group}) of a Liberty file."""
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
    return templates, {str(cell.args[0]): cell for cell in parsed.get_groups("cell")}


def constraint_tables(library, cell, name, pin, timing_type, coordinates):
    """{edge: {when: value in ps}} of a cell's timing_type tables on pin against its clock
    that apply with its tied pins at their levels, without when or with a when that holds
    there. library is what read_constraints gives; name is the cell's kit name."""
    templates, cells = library
    pins, ties = PINS[cell], PINS[cell].ties
    if name not in cells:
        raise PathError(f"the library has no cell {name}")
    groups = [group for group in cells[name].get_groups("pin") if str(group.args[0]) == pin]
    if not groups:
        raise PathError(f"{name} has no pin {pin}")

    found = {}
    for timing in groups[0].get_groups("timing"):
        if (str(timing["timing_type"] or "").strip('"') != timing_type
                or str(timing["related_pin"] or "").strip('"') != pins.clock):
            continue
        when = str(timing["when"]).strip().strip('"') if timing["when"] is not None else ""
        try:
            if when and (not when_pins(when) <= set(ties) or not when_holds(when, ties)):
                continue
        except PowerError as error:
            raise PathError(f"{name} {pin}: {error}") from error
        for table in timing.groups:
            edge = {"rise_constraint": "rise", "fall_constraint": "fall"}.get(table.group_name)
            if edge is None:
                continue
            where = f"{name} {timing_type} of {pin}" + (f" when {when}" if when else "")
            values = found.setdefault(edge, {})
            if when in values:
                raise PathError(f"{where}: two {table.group_name} tables")
            values[when] = table_value(table, templates, coordinates, where)
    return found


def lacking(name, cell, pin, timing_type, edge):
    levels = " ".join(f"{tie}={level}" for tie, level in PINS[cell].ties.items())
    return (f"{name} has no {edge}_constraint of {timing_type} on {pin} against "
            f"{PINS[cell].clock}, without when or with {levels}")


def written_setups(library, names, pin_slew=DATA_SLEW_PS, clock_slew=CLOCK_SLEW_PS):
    """{(enable pin, edge): {when: setup in ps}} of each clock gate's setup_rising tables that
    apply with its tied pins at their levels, without when or with a when that holds there."""
    read = read_constraints(library)
    coordinates = {"constrained_pin_transition": pin_slew, "related_pin_transition": clock_slew}
    found = {}
    for name, pin in clock_gates():
        cell = INSTANCES[name][0]
        if names[cell] not in read[1]:
            raise PathError(f"{Path(library).name} has no cell {names[cell]}")
        tables = constraint_tables(read, cell, names[cell], pin, "setup_rising", coordinates)
        for edge in ("rise", "fall"):
            if not tables.get(edge):
                raise PathError(lacking(names[cell], cell, pin, "setup_rising", edge))
            found[(f"{name}/{pin}", edge)] = tables[edge]
    return found


def written_releases(library, names, checks):
    """{(kind, reset pin, edge): {when: time in ps}} of the reset cell's recovery_rising and
    removal_rising tables that apply with its tied pins at their levels, each read at the slews
    of OpenSTA's check of that kind, or at the bench's slews where OpenSTA made none; a kind
    without a table holds {}."""
    read = read_constraints(library)
    pin, _, edge = release_pins()
    name, data = pin.split("/")
    cell = INSTANCES[name][0]
    found = {}
    for kind in RELEASE_CHECKS:
        check = checks.get((kind, pin, edge))
        coordinates = {"constrained_pin_transition": check.pin_slew if check else DATA_SLEW_PS,
                       "related_pin_transition": check.clock_slew if check else CLOCK_SLEW_PS}
        tables = constraint_tables(read, cell, names[cell], data, f"{kind}_rising", coordinates)
        found[(kind, pin, edge)] = tables.get(edge, {})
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


def reset_schedule(vdd, slew_span):
    """Points of the reset input: high before each asserting clock edge and low before the
    others, moving when the data input does."""
    period = PERIOD_PS * 1e-12
    data_ramp = DATA_SLEW_PS * 1e-12 / slew_span
    level = int(0 in ASSERTED)
    points = [(0.0, level * vdd)]
    for cycle in range(1, CYCLES):
        wanted = int(cycle in ASSERTED)
        if wanted != level:
            toggle = (cycle + DATA_AFTER_FALL) * period
            points += [(toggle, level * vdd), (toggle + data_ramp, wanted * vdd)]
            level = wanted
    return points


def pwl(points):
    return "PWL(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def bench_netlist(cells, build):
    """One file that holds the prepared netlist of every cell of cells, for the deck to
    include and the simulator to hash."""
    path = Path(build) / "paths" / "cells.sp"
    text = "".join(cells[cell].netlist.read_text() for cell in sorted(cells))
    if not path.is_file() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return path


def bench_deck(kit, cells, netlist, instances=INSTANCES):
    """The deck and the clock's nominal rises; cells maps each cell of instances to its
    Cell."""
    first = cells[SUPPLY]
    clock, data, rises, stop = bench_schedule(first.vdd, first.slew_span)
    lines = []
    for name, (cell, _, _) in instances.items():
        prepared = cells[cell]
        nets = port_order(name, prepared.ports, prepared.power[0], prepared.ground[0])
        lines.append(f"X{name.upper()} {' '.join(nets)} {prepared.name}")
    sources = [f"VCLOCK {CLOCK} 0 {pwl(clock)}", f"VDATA {DATA} 0 {pwl(data)}"]
    if RESET in inputs(instances):
        sources.append(f"V{RESET.upper()} {RESET} 0 "
                       f"{pwl(reset_schedule(first.vdd, first.slew_span))}")
    sources += [f"V{port.upper()} {port} 0 {level * first.vdd:g}"
                for port, level in {**HELD, **tie_ports(instances)}.items()]
    if release_timed(instances):
        sources.append(".ic " + " ".join(f"v({instances[name][2]})={level * first.vdd:g}"
                                         for name, level in RELEASE_START.items()))
    nets = [out for _, _, out in instances.values()]
    capacitors = [f"C{net.upper()} {net} 0 {NETS[net] * FEMTO:.6g}" for net in nets]
    saves = " ".join(f"v({node})" for node in [CLOCK, DATA] + nets)

    # run folders sit two levels below build/, as the cells' own decks do
    include = Path("..") / ".." / netlist.relative_to(first.build)
    deck = render("path_bench.sp", title=TOP, models=kit.models, netlist=include,
                  temperature=f"{first.temperature:g}", vdd=f"{first.vdd:g}",
                  sources="\n".join(sources),
                  instances="\n".join(lines), capacitors="\n".join(capacitors),
                  saves=saves, step=f"{MAX_STEP:.4g}", stop=f"{stop:.9g}",
                  max_step=f"{MAX_STEP:.4g}")
    return deck, rises


def clock_rises(waves, rises, vdd, threshold):
    """The clock's crossing at each of its nominal rises."""
    period = PERIOD_PS * 1e-12
    found = []
    for cycle, nominal in enumerate(rises):
        clock = first_crossing(waves.time, waves[f"v({CLOCK})"], threshold * vdd, +1,
                               nominal - 0.25 * period, nominal + 0.25 * period)
        if clock is None:
            raise PathError(f"the clock does not rise in cycle {cycle}")
        found.append(clock)
    return found


def moves(waves, net, clock, vdd, threshold):
    """[(crossing, edge)] of a net in the half period after a clock crossing."""
    period = PERIOD_PS * 1e-12
    found = []
    for direction, edge in ((+1, "rise"), (-1, "fall")):
        crossing = first_crossing(waves.time, waves[f"v({net})"], threshold * vdd, direction,
                                  clock, clock + 0.5 * period)
        if crossing is not None:
            found.append((crossing, edge))
    return found


def spice_arrivals(waves, rises, vdd, threshold=0.5):
    """{(net, edge): [arrival in ps, one per judged cycle]}, measured from the clock's crossing."""
    found = {}
    for cycle, clock in enumerate(clock_rises(waves, rises, vdd, threshold)):
        if cycle < FIRST_JUDGED_CYCLE:
            continue
        for net in [path.net for path in fixed_paths()]:
            moved = moves(waves, net, clock, vdd, threshold)
            if len(moved) != 1:
                raise PathError(f"{net} crosses {len(moved)} times after clock edge {cycle}")
            crossing, edge = moved[0]
            found.setdefault((net, edge), []).append((crossing - clock) * PICO)
    return found


def release_arrivals(waves, rises, vdd, threshold=0.5):
    """{(from pin, to pin, edge): [arrival in ps, one per asserting edge]} of the reset-release
    path, from the clock's crossing, and the same of its asynchronous arc, from the reset
    pin's crossing. Each of its nets must move at its events only, in every judged cycle."""
    events = release_events()
    nets = sorted({net for net, _ in events})
    clocks = clock_rises(waves, rises, vdd, threshold)
    crossings = {}
    for cycle, clock in enumerate(clocks):
        if cycle < FIRST_JUDGED_CYCLE:
            continue
        for net in nets:
            moved = moves(waves, net, clock, vdd, threshold)
            wanted = [events[(net, cycle)]] if (net, cycle) in events else []
            if [edge for _, edge in moved] != wanted:
                seen = " and ".join(edge for _, edge in moved) or "no move"
                raise PathError(f"{net} shows {seen} after clock edge {cycle}, where the reset "
                                f"schedule has {' '.join(wanted) or 'none'}")
            if moved:
                crossings[(net, cycle)] = moved[0][0]

    found = {}
    for path in release_paths():
        for asserted in ASSERTED:
            cycle = asserted + path.after
            found.setdefault((path.source, path.sink, path.edge), []).append(
                (crossings[(path.net, cycle)] - clocks[cycle]) * PICO)
    pin, output, edge = release_arc()
    resetn, net = INSTANCES[RELEASE[0]][2], INSTANCES[RELEASE[1]][2]
    found[(pin, output, edge)] = [(crossings[(net, cycle)] - crossings[(resetn, cycle)]) * PICO
                                  for cycle in ASSERTED]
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
    # "" for a path of the fixed list, "reset" for the reset-release path, "arc" for its
    # asynchronous arc alone
    kind: str = ""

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


def compare_release(sta, checks, spice):
    """One comparison an arrival of the reset-release path and asserting edge, and one of its
    asynchronous arc, OpenSTA's from the two arrivals of the asserting edge; a path missing from
    either side fails. The rising RESETN goes unjudged where OpenSTA made no recovery check,
    which fails on its own."""
    found = []
    for path in release_paths():
        key = (path.source, path.sink, path.edge)
        if path.report == "recovery":
            check = checks.get(("recovery", path.sink, path.edge))
            if check is None:
                continue
            arrival = check.arrival
        elif key not in sta:
            raise PathError(f"OpenSTA reports no {path.edge} path from {key[0]} to {key[1]}")
        else:
            arrival = sta[key]
        if not spice.get(key):
            raise PathError(f"ngspice shows no {path.edge} of {path.net} from {key[0]} to "
                            f"{key[1]}")
        found += [Comparison(path.source, path.sink, path.sink.split("/")[1], path.net,
                             path.edge, arrival, value, "reset") for value in spice[key]]
    pin, output, edge = release_arc()
    reset, through = [(path.source, path.sink, path.edge) for path in release_paths()
                      if path.after == 0]
    key = (pin, output, edge)
    if not spice.get(key):
        raise PathError(f"ngspice shows no {edge} of {output} from {pin}")
    found += [Comparison(pin, output, output.split("/")[1], INSTANCES[RELEASE[1]][2], edge,
                         sta[through] - sta[reset], value, "arc") for value in spice[key]]
    return found


def worst(comparisons):
    if not comparisons:
        raise PathError("no path to judge")
    return max(comparisons, key=lambda item: abs(item.error))


def taken_table(written, where, what):
    """The when of the table that OpenSTA takes. With the tied pins held by case analysis,
    OpenSTA 3.1.0 takes the table whose when holds there over the one without when, whichever
    is larger."""
    conditional = sorted(when for when in written if when)
    if len(conditional) > 1:
        raise PathError(f"{where}: tables when {' and '.join(conditional)} both hold")
    if conditional:
        return conditional[0]
    if "" not in written:
        raise PathError(f"{where}: no written {what}")
    return ""


@dataclass
class GateComparison:
    """OpenSTA's setup on a clock gate's enable against the written tables, {when: ps}."""
    sta: GateSetup
    written: dict

    @property
    def table(self):
        return taken_table(self.written, f"{self.sta.pin} {self.sta.edge}", "setup")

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


@dataclass
class ReleaseComparison:
    """OpenSTA's recovery or removal check on the reset's release against the written tables,
    {when: ps}. A check or table that either side lacks is named in missing, and fails."""
    kind: str
    pin: str
    edge: str
    sta: ReleaseCheck
    written: dict
    missing: list

    @property
    def table(self):
        return taken_table(self.written, f"{self.kind} of {self.pin} {self.edge}", self.kind)

    @property
    def expected(self):
        """The slack that the written table gives OpenSTA's arrival and clock."""
        return self.sta.expected_slack(self.written[self.table])

    @property
    def error(self):
        return self.sta.slack - self.expected

    @property
    def passed(self):
        # the reset schedule is built to meet both checks, so a violated one fails too
        return (not self.missing and abs(self.error) <= RELEASE_MATCH_PS
                and self.sta.slack > 0)


def compare_releases(checks, written, name):
    """One comparison a recovery and removal check of the reset's release; name is the reset
    cell's kit name."""
    pin, _, edge = release_pins()
    found = []
    for kind in RELEASE_CHECKS:
        key = (kind, pin, edge)
        missing = []
        if checks.get(key) is None:
            missing.append(f"OpenSTA reports no {kind} check on {pin} {edge}")
        if not written.get(key):
            missing.append(lacking(name, RELEASE_CELL, pin.split("/")[1], f"{kind}_rising",
                                   edge))
        found.append(ReleaseComparison(kind, pin, edge, checks.get(key), written.get(key, {}),
                                       missing))
    return found


def timed_design(library, kit):
    """(the instances that the library's cells can time, a line for each path that they
    cannot)."""
    held = held_cells(library)
    instances = bench_instances({cell for cell in CELLS if kit.full_name(cell) in held})
    untimed = []
    if not release_timed(instances):
        untimed.append(f"reset release {' to '.join(RELEASE)}: {Path(library).name} has no "
                       f"{kit.full_name(RELEASE_CELL)}")
    return instances, untimed


def check_paths(library, kit, build, simulator):
    from .harness import Cell

    instances, untimed = timed_design(library, kit)
    cells = {cell: Cell(kit, cell, build) for cell in sorted({cell for cell, _, _ in
                                                               instances.values()})}
    names = {cell: prepared.name for cell, prepared in cells.items()}
    timed = not untimed

    # the deck and the written tables first, so that a pin the map gets wrong or a table the
    # library lacks stops the check before either tool runs
    netlist = bench_netlist(cells, build)
    deck, rises = bench_deck(kit, cells, netlist, instances)
    written = written_setups(library, names)
    sta, gates, checks = run_sta(library, Path(build) / "paths", names, instances=instances)
    setups = compare_gates(gates, written)

    # The reset's tables are read at OpenSTA's slews, and one that is missing fails the check
    # after the arrivals are judged, not before.
    releases = []
    if timed:
        releases = compare_releases(checks, written_releases(library, names, checks),
                                    names[RELEASE_CELL])

    waves = simulator.run(deck, netlist)
    first = cells[SUPPLY]
    threshold = first.thresholds["input"]
    comparisons = compare(sta, spice_arrivals(waves, rises, first.vdd, threshold))
    if timed:
        comparisons += compare_release(sta, checks,
                                       release_arrivals(waves, rises, first.vdd, threshold))
    return comparisons, setups, releases, untimed


def when_label(when):
    return f"when {when}" if when else "without when"


def written_label(written):
    """Each written table's value at the path's slews, the largest when first."""
    return ", ".join(f"{value:.2f} ps {when_label(when)}"
                     for when, value in sorted(written.items(), reverse=True))


def arrival_line(group):
    item = worst(group)
    mark = "pass" if all(one.passed for one in group) else "MISS"
    over = f"over {item.net} ({NETS[item.net]:g} fF)"
    if item.kind == "arc":
        over = "through the asynchronous arc alone"
    counted = "cycles" if item.kind == "" else "resets"
    return (f"  {mark} {item.start} to {item.end} {over}, {item.data} {item.edge}: OpenSTA "
            f"{item.sta:.2f} ps, ngspice {item.spice:.2f} ps (worst of {len(group)} {counted}), "
            f"error {100 * item.error:+.2f}%")


def release_line(item):
    if item.missing:
        return f"  MISS {item.kind} of {item.pin} {item.edge}: {'; '.join(item.missing)}"
    check = item.sta
    written = written_label(item.written)
    return (f"  {'pass' if item.passed else 'MISS'} {item.kind} of {check.pin} {check.edge} "
            f"({check.endpoint}): arrival {check.arrival:.2f} ps, clock {check.clock:.2f} ps, "
            f"required {check.required:.2f} ps, slack {check.slack:.3f} ps, OpenSTA "
            f"{item.kind} {check.check:.3f} ps at slews {check.pin_slew:.2f} and "
            f"{check.clock_slew:.2f} ps, written {written}, taken {when_label(item.table)}, "
            f"slack by the written table {item.expected:.3f} ps, error {item.error:+.4f} ps")


def paths_command(library, kit, build):
    from .spice import SimulationError, Simulator

    simulator = Simulator(kit, build)
    try:
        comparisons, setups, releases, untimed = check_paths(library, kit, build, simulator)
    except SimulationError as error:
        raise PathError(f"path bench: {error}") from error
    groups = {}
    for item in comparisons:
        groups.setdefault((item.kind, item.start, item.end, item.net, item.edge), []).append(item)
    for group in groups.values():
        print(arrival_line(group))
    found = worst(comparisons)
    print(f"  worst: {found.start} to {found.end}, {found.data} {found.edge}: OpenSTA "
          f"{found.sta:.2f} ps, ngspice {found.spice:.2f} ps, error {100 * found.error:+.2f}%")
    for item in setups:
        check = item.sta
        written = written_label(item.written)
        print(f"  {'pass' if item.passed else 'MISS'} setup of {check.pin} {check.edge} "
              f"({check.check}, {check.endpoint}): arrival {check.arrival:.2f} ps, required "
              f"{check.required:.2f} ps, slack {check.slack:.2f} ps, OpenSTA setup "
              f"{check.setup:.2f} ps, written {written}, taken {when_label(item.table)}")
    for item in releases:
        print(release_line(item))
    for line in untimed:
        print(f"  not timed: {line}")
    passed = all(item.passed for item in comparisons + setups + releases)
    counts = [f"{len(comparisons)} arrivals within {100 * BOUND:g}%",
              f"{len(setups)} enable setups within {SETUP_MATCH_PS:g} ps of the written table"]
    if releases:
        counts.append(f"{len(releases)} recovery and removal slacks within "
                      f"{RELEASE_MATCH_PS:g} ps of the written tables")
    if untimed:
        counts.append(f"{len(untimed)} path not timed")
    print(f"paths: {'PASS' if passed else 'FAIL'}, {', '.join(counts)}")
    return 0 if passed else 1
