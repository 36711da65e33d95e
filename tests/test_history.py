"""Every measured edge follows its lead-in: the pin's opposite edge and a held clock cycle."""

import pytest

from pewter_arcs import characterise
from pewter_arcs.sequence import Navigator
from conftest import StubCell, stored_case

SLEW = 7e-12


def walked(description, schedule):
    """(edge, node before, node after) of every edge after the synchronising toggles."""
    navigator = Navigator(description["machine"])
    toggles, node = navigator.synchronising(tuple(0 for _ in navigator.inputs))
    edges = sorted(schedule.edges, key=lambda edge: edge.start)
    assert [edge.pin for edge in edges[:len(toggles)]] == toggles
    found = []
    for edge in edges[len(toggles):]:
        after = navigator.step(node, edge.pin)
        found.append((edge, node, after))
        node = after
    return found


def history(found, index):
    """Pins toggled since the last output move before edge index, and their start times
    measured back from that edge."""
    last_move = -1
    for position, (edge, before, after) in enumerate(found[:index]):
        if before[1] != after[1]:
            last_move = position
    quiet = found[last_move + 1:index]
    start = found[index][0].start
    return [edge.pin for edge, _, _ in quiet][-3:], \
        [round((start - edge.start) * 1e12, 3) for edge, _, _ in quiet][-3:]


def plan_of(description):
    """A plan whose decks run whole, so that each deck holds the walk before its edges; a
    restarted deck is the same schedule cut where its set-up run ends."""
    from pewter_arcs import decks

    cell = StubCell()
    return cell, characterise.Plan(cell, description, None, {}, {}, characterise.Options(),
                                   decks.WHOLE)


def test_every_clock_only_edge_follows_a_held_cycle(flop_description):
    cell, plan = plan_of(flop_description)
    job = plan.still_job("CLK", SLEW, "QN", 1e-15, "history")
    # four falling edges and the two rising edges that capture the stored value, a run each
    assert len(job.parts) == 6
    shapes = set()
    for part in job.parts:
        part.make(1e-11)
        found = walked(flop_description, cell.decks[-1])
        measured = [index for index, (edge, _, _) in enumerate(found) if edge.slew == SLEW]
        assert measured == [len(found) - 1]
        index = measured[0]
        edge, before, after = found[index]
        assert before[1] == after[1]
        pins, times = history(found, index)
        assert pins[-2:] == ["CLK", "CLK"] or pins == ["CLK", "CLK", "D"]
        kept = 3 if pins[-1] == "D" else 2
        shapes.add((tuple(pins[-kept:]), tuple(times[-kept:])))
    # one timing for the plain cycle and one for the cycle with a data toggle after it
    assert len(shapes) == 2


def test_every_arc_edge_follows_a_held_cycle_and_is_followed_by_the_next_clock_edge(
        flop_description):
    cell, plan = plan_of(flop_description)
    arc = flop_description["arcs"][0]
    job = plan.arc_job(arc, SLEW, 1.44e-15, 20e-12, "history")
    job.make(1e-11)
    found = walked(flop_description, cell.decks[-1])
    moving = [index for index, (edge, before, after) in enumerate(found)
              if edge.slew == SLEW and before[1] != after[1]]
    assert len(moving) == 2
    for index in moving:
        pins, _ = history(found, index)
        assert pins == ["CLK", "CLK", "D"]
        following, before, after = found[index + 1]
        assert following.pin == "CLK" and following.slew == SLEW and before[1] == after[1]


def test_a_target_that_no_held_cycle_reaches_is_an_error(flop_description):
    from pewter_arcs.sequence import SequenceError

    machine = dict(flop_description["machine"])
    # a cell whose every clock edge moves QN
    machine["edges"] = [edge[:4] + [[1 - edge[1][0]]] if edge[2] == "CLK" else edge
                        for edge in machine["edges"]]
    navigator = Navigator(machine)
    with pytest.raises(SequenceError, match="no clock cycle"):
        navigator.settled_entries(((0, 0), (0,)), "CLK")


# the lead-in of a measured edge
def falling_flop_machine():
    """A flip-flop that captures on the falling clock, QN = !D after the edge."""
    from conftest import rising_flop_machine

    machine = rising_flop_machine()
    machine["edges"] = [[[1 - vector[0], vector[1]], outs, pin, [1 - after[0], after[1]], then]
                        for vector, outs, pin, after, then in machine["edges"]]
    return machine


def kinds(flop_description, latch_description):
    """(machine, data pin, stored value of a node, clock gate) of each cell kind."""
    scan, gate = stored_case("SDFHx1"), stored_case("ICGx1")
    return {
        "rising flip-flop": (flop_description["machine"], "D", lambda node: 1 - node[1][0], False),
        "falling flip-flop": (falling_flop_machine(), "D", lambda node: 1 - node[1][0], False),
        "latch": (latch_description["machine"], "D", lambda node: node[1][0], False),
        "scan flip-flop": (scan["machine"], "D", lambda node: 1 - node[1][0], False),
        # the enable latch holds 1 wherever GCLK is high
        "clock gate": (gate["machine"], "ENA", None, True)}


@pytest.mark.parametrize("kind", ["rising flip-flop", "falling flip-flop", "latch",
                                  "scan flip-flop", "clock gate"])
def test_data_rising_with_one_stored_keeps_it_through_the_lead_in(kind, flop_description,
                                                                  latch_description):
    machine, pin, stored, gate = kinds(flop_description, latch_description)[kind]
    navigator = Navigator(machine)
    inputs = navigator.inputs
    position = inputs.index(pin)
    if gate:
        # ENA rising while CLK is high and the enable latch holds 1 from SE
        targets = [node for node in navigator.nodes if node[0][position] == 0
                   and node[0][inputs.index("CLK")] == 1 and node[1] == (1,)]
    else:
        targets = [node for node in navigator.nodes if node[0][position] == 0
                   and stored(node) == 1 and navigator.edges.get((node, position), node)[1] == node[1]]
    assert targets
    for target in sorted(targets):
        entry, toggles = navigator.history(target, pin, "CLK", gate)
        assert toggles.count(pin) == 1 and toggles.count("CLK") == 2
        node = entry
        walked = [node]
        for toggled in toggles:
            node = navigator.step(node, toggled)
            walked.append(node)
        assert node == target
        for node in walked:
            if gate:
                assert node[1] == (node[0][inputs.index("CLK")],), (target, toggles)
            else:
                assert stored(node) == 1, (target, toggles)


def test_the_opposite_edge_follows_the_capture_where_a_held_cycle_would_write():
    navigator = Navigator(falling_flop_machine())
    # falling-edge flip-flop, D rising with Q at 1: a cycle with D low would capture 0
    target = ((0, 0), (0,))
    assert navigator.history(target, "D", "CLK") == (((0, 1), (0,)), ["CLK", "CLK", "D"])
    target = ((1, 0), (0,))
    assert navigator.history(target, "D", "CLK") == (((1, 1), (0,)), ["CLK", "D", "CLK"])
    # D falling with Q at 1 keeps Q through a whole cycle
    target = ((1, 1), (0,))
    assert navigator.history(target, "D", "CLK") == (((1, 0), (0,)), ["D", "CLK", "CLK"])


def test_no_lead_in_is_an_error(flop_description):
    from pewter_arcs.sequence import SequenceError

    machine = dict(flop_description["machine"])
    # a cell whose D edges move QN at one clock level and whose clock always writes
    machine["edges"] = [edge[:4] + [[1 - edge[1][0]]] if edge[2] == "CLK" else edge
                        for edge in machine["edges"]]
    navigator = Navigator(machine)
    with pytest.raises(SequenceError, match="no held cycle"):
        navigator.history(((0, 0), (0,)), "D", "CLK")


def test_a_deck_whose_state_is_wrong_before_the_measured_edge_fails(flop_description):
    import numpy as np

    from pewter_arcs.measure import MeasureError
    from pewter_arcs.sequence import Sequencer

    navigator = Navigator(flop_description["machine"])
    sequencer = Sequencer(StubCell(), navigator, 10e-12, 150e-12, 300e-12)
    target = ((0, 0), (0,))
    sequencer.lead_in(target, "D", "CLK")
    made, before, _ = sequencer.event("D", SLEW, 300e-12)
    assert before == target
    checked_at = max(time for time, _ in sequencer.checks if time <= made.start)
    assert made.start - checked_at < 1e-15

    class Waves:
        def __init__(self, wrong):
            self.time = np.linspace(0.0, sequencer.schedule.time, 200001)
            self.qn = np.zeros_like(self.time)
            for time, outs in sequencer.checks:
                self.qn[self.time <= time] = np.where(self.time[self.time <= time] > time - 100e-12,
                                                      outs[0] * 0.7, self.qn[self.time <= time])
            if wrong:
                late = (self.time > checked_at - 15e-12) & (self.time <= checked_at)
                self.qn[late] = 0.7

        def __getitem__(self, name):
            return self.qn

    sequencer.verify(Waves(False))
    with pytest.raises(MeasureError, match="QN"):
        sequencer.verify(Waves(True))


def test_replay_and_still_deck_take_one_lead_in():
    from types import SimpleNamespace

    from pewter_arcs import replay

    description = stored_case("SDFHx1")
    navigator = Navigator(description["machine"])
    inputs = navigator.inputs
    # SE rising with CLK=0 SE=0 D=1 SI=0 QN=0, a point of the design review's finding M7
    target = ((0, 0, 1, 0), (0,))
    replayed = replay.Plan(SimpleNamespace(name="SDFHx1_ASAP7_75t_R"), description, None, 0.7)
    toggles = replayed.approach(target, "SE")

    cell, plan = plan_of(description)
    job = plan.still_job("SE", SLEW, "QN", 1e-15, "lead-in",
                         when={"CLK": 0, "SE": 0, "D": 1, "SI": 0, "QN": 0})
    assert len(job.parts) == 1
    job.parts[0].make(1e-11)
    schedule = cell.decks[-1]
    edges = sorted(schedule.edges, key=lambda edge: edge.start)
    measured = [index for index, edge in enumerate(edges)
                if edge.slew == SLEW and edge.pin == "SE" and edge.direction > 0]
    assert len(measured) == 1
    _, lead_in = navigator.history(target, "SE", "CLK")
    before = [edge.pin for edge in edges[:measured[0]]][-len(lead_in):]
    assert before == lead_in == toggles[-len(lead_in):]
    assert lead_in == ["SE", "CLK", "CLK"]
    assert inputs == ["CLK", "SE", "D", "SI"]


@pytest.mark.parametrize("name", ["SDFHx1", "ICGx1"])
def test_each_still_set_up_run_walks_the_replay_approach(name):
    from types import SimpleNamespace

    from pewter_arcs import decks, replay

    description = stored_case(name)
    plan = characterise.Plan(StubCell(), description, None, {}, {}, characterise.Options(),
                             decks.SETTINGS)
    replayed = replay.Plan(SimpleNamespace(name=name), description, None, 0.7)
    output = plan.navigator.outputs[0]
    for pin in plan.navigator.inputs:
        job = plan.still_job(pin, SLEW, output, 1e-15, "set-up")
        nodes = [node for node, _ in plan.still_nodes(pin)]
        assert len(job.parts) == len(nodes)
        for part, node in zip(job.parts, nodes):
            start = part.start
            edges = sorted(start.schedule.edges, key=lambda edge: edge.start)
            assert [edge.pin for edge in edges] == replayed.approach(node, pin)
            assert all(edge.slew != SLEW and edge.end < start.time for edge in edges)
