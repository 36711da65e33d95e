"""Every measured clock edge follows the same history: a clock cycle that held the outputs."""

import pytest

from pewter_arcs import characterise
from pewter_arcs.sequence import Navigator
from pewter_arcs.stimulus import Schedule

SLEW = 7e-12


class StubKit:
    corner = "tt"


class StubCell:
    name = "FLOP"
    vdd = 0.7
    netlist = None
    kit = StubKit()
    thresholds = {}

    def __init__(self):
        self.decks = []

    def schedule(self, initial):
        return Schedule(dict(initial), self.vdd, 0.8)

    def deck(self, title, schedule, loads, stop, step, **options):
        self.decks.append(schedule)
        return title


def walked(description, schedule):
    """(edge, node before, node after) of every edge after the synchronising toggles."""
    navigator = Navigator(description["machine"])
    toggles, node = navigator.synchronising((0, 0))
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
    job.make(1e-11)
    found = walked(flop_description, cell.decks[-1])
    measured = [index for index, (edge, _, _) in enumerate(found) if edge.slew == SLEW]
    # four falling edges and the two rising edges that capture the stored value
    assert len(measured) == 6
    shapes = set()
    for index in measured:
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
