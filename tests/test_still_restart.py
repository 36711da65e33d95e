"""Still-output runs restarted from a saved state: the stored-value check and the shared set-up."""

import numpy as np

from pewter_arcs import characterise, decks
from pewter_arcs.raw import Waveforms
from pewter_arcs.sequence import Navigator
from pewter_arcs.spice import Failure, execute
from conftest import StubCell

# CLK rising with D=1 and QN=0, which captures the stored value
WHEN = {"CLK": 0, "D": 1, "QN": 0}


class RecordingCell(StubCell):
    outputs = ["QN"]

    def deck(self, title, schedule, loads, stop, step, **options):
        self.decks.append((schedule, options.get("initial")))
        return str(len(self.decks) - 1)


class TableSimulator:
    """Waveforms whose QN follows the transition table along each deck's edges. A set-up deck
    starts at a node of the all-zero vector, which its synchronising walk makes right, and a
    restarted deck where its set-up left QN; with wrong, QN sits at the other rail just before
    the last edge of a restarted deck."""

    def __init__(self, cell, machine, wrong=False):
        self.cell = cell
        self.navigator = Navigator(machine)
        self.wrong = wrong
        self.set_ups = 0

    def run(self, deck, netlist):
        schedule, initial = self.cell.decks[int(deck)]
        if initial is None:
            self.set_ups += 1
            node = min(node for node in self.navigator.nodes if not any(node[0]))
        else:
            node = (tuple(schedule.initial[pin] for pin in self.navigator.inputs),
                    (round(initial["v(qn)"] / self.cell.vdd),))
        time = np.arange(0.0, schedule.time + 1e-12, 0.5e-12)
        level = np.full_like(time, node[1][0] * self.cell.vdd)
        edges = sorted(schedule.edges, key=lambda edge: edge.start)
        for edge in edges:
            node = self.navigator.step(node, edge.pin)
            level[time >= edge.end] = node[1][0] * self.cell.vdd
        if self.wrong and initial is not None:
            last = edges[-1].start
            late = (time > last - 15e-12) & (time <= last)
            level[late] = self.cell.vdd - level[late]
        names = ["time", "v(qn)", "v(xdut.n1)", "i(vdd)", "i(vin_clk)", "i(vin_d)"]
        data = np.column_stack([time, level, level] + [np.zeros_like(time)] * 3)
        return Waveforms("fake", names, data, "transient")


def plan_of(flop_description, wrong=False):
    cell = RecordingCell()
    simulator = TableSimulator(cell, flop_description["machine"], wrong)
    plan = characterise.Plan(cell, flop_description, simulator, {}, {}, characterise.Options(),
                             decks.SETTINGS)
    return plan, simulator


def test_a_restarted_still_run_with_the_wrong_stored_value_is_a_failed_point(flop_description):
    plan, _ = plan_of(flop_description)
    job = plan.still_job("CLK", 7e-12, "QN", 1e-15, "check", when=WHEN)
    assert decks.SETTINGS["still"].restart and len(job.parts) == 1
    found = execute(plan.simulator, job.parts[0])
    assert [event["edge"] for event in found] == ["rise"]

    plan, _ = plan_of(flop_description, wrong=True)
    job = plan.still_job("CLK", 7e-12, "QN", 1e-15, "check", when=WHEN)
    found = execute(plan.simulator, job.parts[0])
    assert isinstance(found, Failure)
    assert found.reason.count("QN at") == 2
    assert isinstance(job.gather([found]), Failure)


def test_the_slews_share_one_set_up_run(flop_description):
    plan, simulator = plan_of(flop_description)
    fast, slow = (plan.still_job("CLK", slew, "QN", 1e-15, f"{slew * 1e12:g}ps")
                  for slew in (5e-12, 80e-12))
    assert len(fast.parts) == len(slow.parts) == 6
    for first, second in zip(fast.parts, slow.parts):
        assert first.start is second.start

    # a plan of its own walks the same set-up, so its deck and run folder are the same
    again, _ = plan_of(flop_description)
    for first, second in zip(fast.parts, again.still_job("CLK", 20e-12, "QN", 1e-15, "").parts):
        assert first.start.title == second.start.title
        assert first.start.time == second.start.time
        assert first.start.schedule == second.start.schedule

    for job in (fast, slow):
        found = job.gather([execute(simulator, part) for part in job.parts])
        assert len(found) == 6
    assert simulator.set_ups == 6

    # run as one job, the parts run in turn and give the same events
    found = execute(simulator, fast)
    assert [(event["edge"], event["state"]) for event in found] == \
        [(event["edge"], event["state"]) for event in fast.gather(
            [execute(simulator, part) for part in fast.parts])]
