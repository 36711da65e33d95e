import os
import shutil

import pytest

from pewter_arcs.kit import Kit


@pytest.fixture(scope="session")
def kit():
    return Kit("R", "tt")


@pytest.fixture(scope="session")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="session")
def simulator(kit, build):
    from pewter_arcs.spice import Simulator

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return Simulator(kit, build)


@pytest.fixture(scope="session")
def dff_plan(kit, build, simulator):
    """DFFHQNx2's discovery and measurement plan, shared by the tests that simulate it."""
    from pewter_arcs import characterise, discover
    from pewter_arcs.harness import Cell

    cell = Cell(kit, "DFFHQNx2", build)
    description = discover.discover(cell, simulator, build, workers=2)
    return characterise.Plan(cell, description, simulator, kit.header(),
                             kit.cell_tables(cell.name), characterise.Options(workers=2))


class MadeUpRunner:
    """A constraint runner whose probes are judged by a made-up boundary: run(job) gives the
    delay of a probe from (probe, skew, pin slew, clock slew)."""
    load = 1.44e-15

    class cell:
        vdd = 0.7
        slew_span = 0.8

    def __init__(self, plan, load):
        pass

    def job(self, probe, skew, pin_slew, clock_slew, name):
        return probe, skew, pin_slew, clock_slew


def stored_machine(description):
    """The discovery Machine that a stored description's transition table came from."""
    from pewter_arcs import discover

    stored = description["machine"]
    machine = discover.Machine(len(stored["inputs"]))
    machine.start = (tuple(stored["start"][0]), tuple(stored["start"][1]))
    for vector, outs, pin, next_vector, next_outs in stored["edges"]:
        machine.edges[((tuple(vector), tuple(outs)), stored["inputs"].index(pin))] = \
            (tuple(next_vector), tuple(next_outs))
    return machine


class StubKit:
    corner = "tt"


class StubCell:
    """A cell whose decks are kept as schedules and never simulated."""
    name = "FLOP"
    vdd = 0.7
    netlist = None
    kit = StubKit()
    thresholds = {}

    def __init__(self):
        self.decks = []

    def schedule(self, initial):
        from pewter_arcs.stimulus import Schedule

        return Schedule(dict(initial), self.vdd, 0.8)

    def deck(self, title, schedule, loads, stop, step, **options):
        self.decks.append(schedule)
        return title


def stored_case(name):
    """A stored discovery description of tests/cases."""
    import json
    from pathlib import Path

    return json.loads((Path(__file__).parent / "cases" / f"{name}_ASAP7_75t_R.json").read_text())


def pytest_configure(config):
    os.environ.setdefault("OMP_NUM_THREADS", "1")


def rising_flop_machine():
    """Transition table of a rising-edge flip-flop with QN = !D after the edge."""
    edges = []
    for clock in (0, 1):
        for data in (0, 1):
            for stored in (0, 1):
                vector = [clock, data]
                captured = 1 - data if clock == 0 else stored
                edges.append([vector, [stored], "CLK", [1 - clock, data], [captured]])
                edges.append([vector, [stored], "D", [clock, 1 - data], [stored]])
    return {"inputs": ["CLK", "D"], "outputs": ["QN"], "start": [[0, 0], [1]], "edges": edges}


@pytest.fixture
def flop_description():
    return {
        "cell": "FLOP",
        "machine": rising_flop_machine(),
        "pins": {"CLK": {"role": "clock"}, "D": {"role": "data"}, "QN": {"role": "output"}},
        "outputs": {"QN": {"clock": "CLK", "clock_kind": "edge", "active": 1, "data": ["D"],
                           "function": "IQN",
                           "group": {"type": "ff", "variables": ["IQN", "IQNN"],
                                     "clocked_on": "CLK", "next_state": "!D"}}},
        "arcs": [{"related_pin": "CLK", "pin": "QN", "timing_type": "rising_edge",
                  "timing_sense": "non_unate",
                  "edges": {"rise": {"rise": [{"D": 0, "QN": 0}], "fall": [{"D": 1, "QN": 1}]}}}],
    }


@pytest.fixture
def latch_description():
    """A high-transparent latch, Q = D while CLK is high, as discovery describes it."""
    edges = []
    for clock in (0, 1):
        for data in (0, 1):
            for stored in ((0, 1) if clock == 0 else (data,)):
                vector = [clock, data]
                edges.append([vector, [stored], "CLK", [1 - clock, data],
                              [data if clock == 0 else stored]])
                edges.append([vector, [stored], "D", [clock, 1 - data],
                              [1 - data if clock == 1 else stored]])
    return {"cell": "LATCH",
            "machine": {"inputs": ["CLK", "D"], "outputs": ["Q"], "start": [[0, 0], [0]],
                        "edges": edges},
            "pins": {"CLK": {"role": "enable"}, "D": {"role": "data"}, "Q": {"role": "output"}},
            "outputs": {"Q": {"clock": "CLK", "clock_kind": "latch", "active": 1, "data": ["D"],
                              "function": "IQ",
                              "group": {"type": "latch", "variables": ["IQ", "IQN"],
                                        "enable": "CLK", "data_in": "D"}}},
            "arcs": [
                {"related_pin": "CLK", "pin": "Q", "timing_type": "rising_edge",
                 "timing_sense": "non_unate",
                 "edges": {"rise": {"rise": [{"D": 1, "Q": 0}], "fall": [{"D": 0, "Q": 1}]}}},
                {"related_pin": "D", "pin": "Q", "timing_type": "combinational",
                 "timing_sense": "positive_unate",
                 "edges": {"rise": {"rise": [{"CLK": 1, "Q": 0}], "fall": []},
                           "fall": {"rise": [], "fall": [{"CLK": 1, "Q": 1}]}}}],
            "constraints": [
                {"pin": "D", "related_pin": "CLK", "timing_type": "setup_falling"},
                {"pin": "D", "related_pin": "CLK", "timing_type": "hold_falling"},
                {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width"}]}
