"""Timed path check: whole register-to-register paths of written cells, timed by OpenSTA from
our Liberty and a SPEF that we write, and by ngspice from the kit's netlists with the same
wiring. Every path of the fixed list, rising and falling data, must agree within 10%. Pins
held at a level sit on a constant port of the design, driven by a source in ngspice and set
by case analysis in OpenSTA.
"""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .measure import first_crossing
from .spice import render

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "paths.tcl"
BOUND = 0.10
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
        "SDFHx1": Pins("CLK", "SI", "QN", {"SE": 1, "D": 0})}

# the design: a four-stage shift register, a latch that drives a flip-flop, and a scan chain
# of two that shifts the data input, on one clock
TOP = "shift_paths"
CLOCK = "clock"
DATA = "d"
TIES = {0: "tie_low", 1: "tie_high"}
INSTANCES = {"s1": ("DFFHQNx2", "d", "n1"), "s2": ("DFFHQNx2", "n1", "n2"),
             "s3": ("DFFHQNx2", "n2", "n3"), "s4": ("DFFHQNx2", "n3", "q"),
             "l1": ("DHLx1", "d", "nl"), "f1": ("DFFHQNx2", "nl", "ql"),
             "c1": ("SDFHx1", "d", "nc"), "c2": ("SDFHx1", "nc", "qc")}
NETS = {"n1": 2.0, "n2": 10.0, "n3": 40.0, "q": 2.0, "nl": 10.0, "ql": 2.0, "nc": 10.0,
        "qc": 2.0}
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
    found = {pins.clock: CLOCK, pins.data: into, pins.output: out}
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
        if into == DATA:
            continue
        if into in found:
            raise PathError(f"{into} drives both {found[into][0]} and {name}")
        found[into] = (name, PINS[cell].data)
    return found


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
    ends = loads()
    return [out for _, _, out in INSTANCES.values() if out not in ends]


def verilog(names):
    """The design, with names mapping each cell of PINS to its kit name."""
    inside = [net for net in NETS if net not in outputs()]
    inputs = [CLOCK, DATA] + list(tie_ports())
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
    joins the driving pin to the load pin, so that the load's pin capacitance stays on the net
    that a parasitic reduction sees; its delay is nil."""
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{TOP}"', '*DATE "written by pewter-arcs"',
             '*VENDOR "pewter-arcs"', '*PROGRAM "pewter-arcs check paths"', '*VERSION "1"',
             '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"', "*DIVIDER /", "*DELIMITER :",
             "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", ""]
    ends = loads()
    for name, (cell, _, net) in INSTANCES.items():
        driver = f"{name}:{PINS[cell].output}"
        lines += [f"*D_NET {net} {NETS[net]:g}", "*CONN", f"*I {driver} O *D {names[cell]}"]
        if net in ends:
            end, data = ends[net]
            lines.append(f"*I {end}:{data} I *D {names[INSTANCES[end][0]]}")
        else:
            lines.append(f"*P {net} O")
        lines += ["*CAP", f"1 {driver} {NETS[net]:g}"]
        if net in ends:
            lines += ["*RES", f"1 {driver} {ends[net][0]}:{ends[net][1]} 0.001"]
        lines += ["*END", ""]
    return "\n".join(lines)


# OpenSTA
ROW = re.compile(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)$")
PLACED = [
    re.compile(r"^Startpoint: .*$"), re.compile(r"^Endpoint: .*$"),
    re.compile(r"^Path Group: \S+$"), re.compile(r"^Path Type: (max|min)$"),
    re.compile(r"^\s*Delay\s+Time\s+Description$"), re.compile(r"^-+$"),
    re.compile(r"^\s*-?[\d.]+\s+-?[\d.]+\s+clock \S+ \((rise|fall) edge\)$"),
    re.compile(r"^\s*-?[\d.]+\s+-?[\d.]+\s+clock network delay \(ideal\)$"),
    re.compile(r"^\s*-?[\d.]+\s+data (required|arrival) time$"),
    re.compile(r"^\s*-?[\d.]+\s+-?[\d.]+\s+library (setup|hold) time$"),
    re.compile(r"^\s*-?[\d.]+\s+-?[\d.]+\s+clock reconvergence pessimism$"),
    re.compile(r"^\s*-?[\d.]+\s+[\^v]\s+\S+/\S+\s+\(\S+\)$"),
    re.compile(r"^\s*-?[\d.]+\s+slack \((MET|VIOLATED)\)$"),
    re.compile(r"^\(Path is unconstrained\)$"),
]


def parse_sta(text):
    """{(from pin, to pin, edge): arrival in ps} from the report that sta/paths.tcl prints."""
    found = {}
    current = None
    arrival = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        marker = re.match(r"^path (\S+) (\S+) (rise|fall)$", line)
        if marker:
            if current is not None:
                found[current] = arrival
            current = marker.groups()
            if current in found:
                raise PathError(f"sta report line {number}: {line} comes twice")
            arrival = None
            continue
        if current is None:
            raise PathError(f"sta report line {number} comes before any path: {line}")
        row = ROW.match(line)
        if row:
            if row.group(4) == current[1]:
                edge = "rise" if row.group(3) == "^" else "fall"
                if edge != current[2]:
                    raise PathError(f"sta report line {number}: {current[1]} {edge}s, "
                                    f"asked {current[2]}")
                arrival = float(row.group(2))
            continue
        if line.strip() == "No paths found.":
            continue
        if not any(pattern.match(line) for pattern in PLACED):
            raise PathError(f"sta report line {number} cannot be placed: {line}")
    if current is not None:
        found[current] = arrival
    missing = [key for key, value in found.items() if value is None]
    if missing:
        raise PathError(f"sta reports no arrival for {missing}")
    return found


def sta_environment(library, folder, names):
    """The design and its parasitics written into folder, and the variables of sta/paths.tcl."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist, parasitics = folder / f"{TOP}.v", folder / f"{TOP}.spef"
    netlist.write_text(verilog(names))
    parasitics.write_text(spef(names))
    paths = ";".join(f"{path.source} {path.sink}" for path in fixed_paths())
    ties = ";".join(f"{port} {level}" for port, level in tie_ports().items())
    return dict(os.environ, PEWTER_LIBERTY=str(Path(library).resolve()),
                PEWTER_VERILOG=str(netlist), PEWTER_SPEF=str(parasitics), PEWTER_TOP=TOP,
                PEWTER_CLOCK=CLOCK, PEWTER_PERIOD=f"{PERIOD_PS:g}",
                PEWTER_SLEW=f"{CLOCK_SLEW_PS:g}", PEWTER_TIES=ties, PEWTER_PATHS=paths)


def run_sta(library, folder, names, sta="sta"):
    """Arrivals of every fixed path; names maps each cell of PINS to its kit name."""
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
    return parse_sta(done.stdout)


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
                for port, level in tie_ports().items()]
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


def check_paths(library, kit, build, simulator):
    from .harness import Cell

    cells = {cell: Cell(kit, cell, build) for cell in CELLS}

    # the deck first, so that a pin the map gets wrong stops the check before either tool runs
    netlist = bench_netlist(cells, build)
    deck, rises = bench_deck(kit, cells, netlist)
    sta = run_sta(library, Path(build) / "paths", {cell: cells[cell].name for cell in CELLS})
    waves = simulator.run(deck, netlist)
    first = cells[CELLS[0]]
    spice = spice_arrivals(waves, rises, first.vdd, first.thresholds["input"])
    return compare(sta, spice)


def paths_command(library, kit, build):
    from .spice import SimulationError, Simulator

    simulator = Simulator(kit, build)
    try:
        comparisons = check_paths(library, kit, build, simulator)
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
    passed = all(item.passed for item in comparisons)
    print(f"paths: {'PASS' if passed else 'FAIL'}, {len(comparisons)} arrivals within "
          f"{100 * BOUND:g}%")
    return 0 if passed else 1
