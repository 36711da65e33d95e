"""A prepared cell with its supplies, and the transient decks that drive it."""

import threading
from pathlib import Path

from . import kit as kitmodule
from . import netlist as netlistmodule
from .spice import render
from .stimulus import Schedule


class Cell:
    def __init__(self, kit, name, build):
        self.kit = kit
        self.name = kit.confirm(name)
        self.build = Path(build)
        self.netlist = netlistmodule.prepare(kit, self.name, self.build)
        found = netlistmodule.structure(self.netlist.read_text(), self.name)
        self.ports = found["ports"]
        self.roles = found["roles"]
        self.gate_nodes = {f"v(xdut.{node})" for node in found["gate_nodes"]}
        self.inputs = [port for port in self.ports if self.roles[port] == "input"]
        self.outputs = [port for port in self.ports if self.roles[port] == "output"]
        self.power = [port for port in self.ports if self.roles[port] == "power"]
        self.ground = [port for port in self.ports if self.roles[port] == "ground"]
        if len(self.power) != 1 or len(self.ground) != 1:
            raise netlistmodule.NetlistError(f"{self.name}: expected one power and one ground port, "
                                             f"found {self.power} and {self.ground}")
        header = kit.header()
        self.header = header
        self.vdd = header["operating_conditions"]["voltage"]
        self.temperature = header["operating_conditions"]["temperature"]
        self.thresholds = kitmodule.thresholds(header)
        self.slew_span = self.thresholds["slew_upper"] - self.thresholds["slew_lower"]

    def schedule(self, initial):
        missing = set(self.inputs) - set(initial)
        if missing:
            raise ValueError(f"no initial level for {sorted(missing)}")
        return Schedule(dict(initial), self.vdd, self.slew_span)

    def deck(self, title, schedule, loads, stop, max_step, template="cell_transient.sp",
             extra_saves=(), ticks=None, options="", initial=None, save_all=False):
        nodes = {self.power[0]: "vdd", self.ground[0]: "vss"}
        ports = " ".join(nodes.get(port, port.lower()) for port in self.ports)
        load_lines = "\n".join(f"CLOAD_{pin} {pin.lower()} 0 {farads:.6g}"
                               for pin, farads in loads.items())
        saves = [f"v({port.lower()})" for port in self.inputs + self.outputs]
        saves += ["i(VDD)", "i(VSS)"] + [f"i(VIN_{pin})" for pin in self.inputs]
        saves += list(extra_saves)
        if save_all:
            saves = ["all"]
        sources = schedule.sources()
        if ticks:
            sources += "\n" + tick_source(ticks)
        # run folders sit two levels below build/, so a relative include keeps decks,
        # and with them the run hashes, the same in every checkout
        netlist = Path("..") / ".." / self.netlist.relative_to(self.build)
        return render(template, title=title, models=self.kit.models, netlist=netlist,
                      options=options, temperature=f"{self.temperature:g}", vdd=f"{self.vdd:g}",
                      sources=sources, ports=ports, cell=self.name,
                      loads=load_lines, saves=" ".join(saves),
                      step=f"{max_step if initial else min(max_step, 1e-12):.4g}",
                      initial="\n".join(f".ic {name}={value:.7g}"
                                        for name, value in sorted((initial or {}).items())),
                      stop=f"{stop + 1e-12:.9g}", max_step=f"{max_step:.4g}")


    def operating_point_deck(self, title, levels, voltages, template, options=""):
        """The DC operating point with the inputs held at levels, every node of voltages
        given as a nodeset."""
        nodes = {self.power[0]: "vdd", self.ground[0]: "vss"}
        ports = " ".join(nodes.get(port, port.lower()) for port in self.ports)
        netlist = Path("..") / ".." / self.netlist.relative_to(self.build)
        sources = "\n".join(f"VIN_{pin} {pin.lower()} 0 {level * self.vdd:g}"
                            for pin, level in sorted(levels.items()))
        return render(template, title=title, models=self.kit.models, netlist=netlist,
                      options=options, temperature=f"{self.temperature:g}", vdd=f"{self.vdd:g}",
                      sources=sources, ports=ports, cell=self.name,
                      nodesets="\n".join(f".nodeset {name}={value:.7g}"
                                          for name, value in sorted(voltages.items())))

class SavedState:
    """The node voltages that a set-up run leaves at its end, from which later runs start.

    Every job that starts from the same set-up renders the same set-up deck, so they share
    one run folder; the voltages are read once a step setting. Devices' internal nodes are
    left out, because the operating point of the later run solves them.
    """

    def __init__(self, cell, simulator, title, schedule, verify, setting):
        self.cell = cell
        self.simulator = simulator
        self.title = title
        self.schedule = Schedule(dict(schedule.initial), schedule.vdd, schedule.slew_span,
                                 list(schedule.edges), schedule.time)
        self.time = schedule.time
        self.verify = verify
        self.setting = setting
        self.found = {}
        self.lock = threading.Lock()

    def voltages(self, max_step):
        with self.lock:
            if max_step not in self.found:
                deck = self.cell.deck(self.title, self.schedule, {}, self.time, max_step,
                                      template=self.setting.template, save_all=True)
                waves = self.simulator.run(deck, self.cell.netlist)
                self.verify(waves)
                kept = {f"v({port.lower()})" for port in self.cell.outputs}
                self.found[max_step] = {
                    name: float(waves.data[-1, index]) for index, name in enumerate(waves.names)
                    if (name.startswith("v(xdut.") and "#" not in name) or name in kept}
            return self.found[max_step]


def tick_times(edges, stop, fine, span, growth, top):
    """Breakpoints that hold the step at fine over each edge and span after it, then let it
    grow by growth a point up to top.

    Long holds take large steps, but a step that grows straight after an edge can leave
    BSIM-CMG's gate nodes where Newton no longer converges, so the growth is paced.
    """
    times = set()
    for edge in edges:
        time = edge.start
        while time < min(edge.end + span, stop):
            times.add(round(time, 16))
            time += fine
        step = fine
        while time < stop and step < top:
            times.add(round(time, 16))
            step *= growth
            time += step
    return sorted(times)


def tick_source(times):
    """A source on its own node whose corners are the breakpoints; the cell never sees it."""
    points = " ".join(f"{time:.7g} {(index % 2) * 1e-3:g}" for index, time in enumerate(times))
    return f"VTICK tick 0 PWL({points})\nRTICK tick 0 1k"
