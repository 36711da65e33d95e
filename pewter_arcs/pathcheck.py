"""Timed path check: whole register-to-register paths of written cells, timed by OpenSTA from
our Liberty and a SPEF that we write, and by ngspice from the kit's netlists with the same
wiring. Every path of the fixed list, rising and falling data, must agree within 10%.
"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import first_crossing
from .spice import render

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "paths.tcl"
BOUND = 0.10
PICO = 1e12
FEMTO = 1e-15

# the shift register: stages in order, each driving the next through a net of its own length
TOP = "shift_paths"
CELL = "DFFHQNx2"
STAGES = ["s1", "s2", "s3", "s4"]
NETS = {"n1": 2.0, "n2": 10.0, "n3": 40.0, "q": 2.0}
CLOCK_SLEW_PS = 20.0
PERIOD_PS = 600.0
CYCLES = 10
FIRST_JUDGED_CYCLE = 4
DATA_SLEW_PS = 20.0
MAX_STEP = 1e-12


class PathError(Exception):
    pass


def stage_nets():
    """(stage, net into D, net out of QN) for each stage."""
    inputs = ["d"] + list(NETS)[:len(STAGES) - 1]
    return list(zip(STAGES, inputs, NETS))


def fixed_paths():
    """(launching stage, capturing stage, net) of every register-to-register path."""
    found = []
    for (stage, _, net), (following, into, _) in zip(stage_nets(), stage_nets()[1:]):
        if into != net:
            raise PathError(f"{following} is not driven by {stage}")
        found.append((stage, following, net))
    return found


def verilog(cell):
    lines = [f"// Written by pewter-arcs check paths; the shift register of the path check.",
             f"module {TOP} (clock, d, q);", "  input clock, d;", "  output q;",
             f"  wire {', '.join(net for net in NETS if net != 'q')};"]
    for stage, into, out in stage_nets():
        lines.append(f"  {cell} {stage} (.CLK(clock), .D({into}), .QN({out}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spef(cell):
    """Lumped capacitance of each net at its driving pin, in fF. A resistance of a milliohm
    joins the driving pin to the load pin, so that the load's pin capacitance stays on the net
    that a parasitic reduction sees; its delay is nil."""
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{TOP}"', '*DATE "written by pewter-arcs"',
             '*VENDOR "pewter-arcs"', '*PROGRAM "pewter-arcs check paths"', '*VERSION "1"',
             '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"', "*DIVIDER /", "*DELIMITER :",
             "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", ""]
    loads = {into: stage for stage, into, _ in stage_nets()}
    for stage, _, net in stage_nets():
        lines += [f"*D_NET {net} {NETS[net]:g}", "*CONN", f"*I {stage}:QN O *D {cell}"]
        if net in loads:
            lines.append(f"*I {loads[net]}:D I *D {cell}")
        else:
            lines.append(f"*P {net} O")
        lines += ["*CAP", f"1 {stage}:QN {NETS[net]:g}"]
        if net in loads:
            lines += ["*RES", f"1 {stage}:QN {loads[net]}:D 0.001"]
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


def run_sta(library, folder, cell, sta="sta"):
    folder.mkdir(parents=True, exist_ok=True)
    netlist, parasitics = folder / f"{TOP}.v", folder / f"{TOP}.spef"
    netlist.write_text(verilog(cell))
    parasitics.write_text(spef(cell))
    paths = ";".join(f"{start}/CLK {end}/D" for start, end, _ in fixed_paths())
    environment = dict(os.environ, PEWTER_LIBERTY=str(Path(library).resolve()),
                       PEWTER_VERILOG=str(netlist), PEWTER_SPEF=str(parasitics),
                       PEWTER_TOP=TOP, PEWTER_CLOCK="clock", PEWTER_PERIOD=f"{PERIOD_PS:g}",
                       PEWTER_SLEW=f"{CLOCK_SLEW_PS:g}", PEWTER_PATHS=paths)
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
    """PWL text of the clock and the data input: data toggles at every falling clock edge."""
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
        data += [(fall, level * vdd), (fall + data_ramp, (1 - level) * vdd)]
        level = 1 - level
    stop = (CYCLES + 0.5) * period
    return clock, data, rises, stop


def pwl(points):
    return "PWL(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def bench_deck(kit, cell):
    clock, data, rises, stop = bench_schedule(cell.vdd, cell.slew_span)
    nodes = {cell.power[0]: "vdd", cell.ground[0]: "vss"}
    instances = []
    for stage, into, out in stage_nets():
        pins = dict(nodes, CLK="clock", D=into, QN=out)
        missing = [port for port in cell.ports if port not in pins]
        if missing:
            raise PathError(f"{cell.name} has ports {missing} that the bench does not drive")
        instances.append(f"X{stage.upper()} {' '.join(pins[port] for port in cell.ports)} "
                         f"{cell.name}")
    capacitors = [f"C{net.upper()} {net} 0 {farads * FEMTO:.6g}" for net, farads in NETS.items()]
    saves = " ".join(f"v({node})" for node in ["clock", "d"] + list(NETS))
    netlist = Path("..") / ".." / cell.netlist.relative_to(cell.build)
    deck = render("path_bench.sp", title=TOP, models=kit.models, netlist=netlist,
                  temperature=f"{cell.temperature:g}", vdd=f"{cell.vdd:g}",
                  sources=f"VCLOCK clock 0 {pwl(clock)}\nVDATA d 0 {pwl(data)}",
                  instances="\n".join(instances), capacitors="\n".join(capacitors),
                  saves=saves, step=f"{MAX_STEP:.4g}", stop=f"{stop:.9g}",
                  max_step=f"{MAX_STEP:.4g}")
    return deck, rises


def spice_arrivals(waves, rises, vdd, threshold=0.5):
    """{(net, edge): [arrival in ps, one per judged cycle]}, measured from the clock's crossing."""
    found = {}
    period = PERIOD_PS * 1e-12
    for cycle, nominal in enumerate(rises):
        clock = first_crossing(waves.time, waves["v(clock)"], threshold * vdd, +1,
                               nominal - 0.25 * period, nominal + 0.25 * period)
        if clock is None:
            raise PathError(f"the clock does not rise in cycle {cycle}")
        if cycle < FIRST_JUDGED_CYCLE:
            continue
        for _, _, net in fixed_paths():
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
    for start, end, net in fixed_paths():
        for edge in ("rise", "fall"):
            key = (f"{start}/CLK", f"{end}/D", edge)
            if key not in sta:
                raise PathError(f"OpenSTA reports no {edge} path from {key[0]} to {key[1]}")
            if not spice.get((net, edge)):
                raise PathError(f"ngspice shows no {edge} of {net} from {start} to {end}")
            found += [Comparison(start, end, net, edge, sta[key], value)
                      for value in spice[(net, edge)]]
    return found


def worst(comparisons):
    if not comparisons:
        raise PathError("no path to judge")
    return max(comparisons, key=lambda item: abs(item.error))


def check_paths(library, kit, build, simulator):
    from .harness import Cell

    cell = Cell(kit, CELL, build)
    folder = Path(build) / "paths"
    sta = run_sta(library, folder, cell.name)
    deck, rises = bench_deck(kit, cell)
    waves = simulator.run(deck, cell.netlist)
    spice = spice_arrivals(waves, rises, cell.vdd, cell.thresholds["input"])
    return compare(sta, spice)


def paths_command(library, kit, build):
    from .spice import SimulationError, Simulator

    simulator = Simulator(kit, build)
    try:
        comparisons = check_paths(library, kit, build, simulator)
    except SimulationError as error:
        raise PathError(f"path bench: {error}") from error
    for start, end, net, edge in sorted({(item.start, item.end, item.net, item.edge)
                                         for item in comparisons}):
        group = [item for item in comparisons
                 if (item.start, item.end, item.net, item.edge) == (start, end, net, edge)]
        item = worst(group)
        print(f"  {'pass' if all(one.passed for one in group) else 'MISS'} {start} to {end} over "
              f"{net} ({NETS[net]:g} fF), D {edge}: OpenSTA {item.sta:.2f} ps, ngspice "
              f"{item.spice:.2f} ps (worst of {len(group)} cycles), error {100 * item.error:+.2f}%")
    found = worst(comparisons)
    print(f"  worst: {found.start} to {found.end}, D {found.edge}: OpenSTA {found.sta:.2f} ps, "
          f"ngspice {found.spice:.2f} ps, error {100 * found.error:+.2f}%")
    passed = all(item.passed for item in comparisons)
    print(f"paths: {'PASS' if passed else 'FAIL'}, {len(comparisons)} arrivals within "
          f"{100 * BOUND:g}%")
    return 0 if passed else 1
