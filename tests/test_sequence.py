import pytest

from pewter_arcs.sequence import Navigator, SequenceError


def flip_flop_table():
    """CLK, D -> QN of a rising-edge flip-flop."""
    edges = []
    for clock in (0, 1):
        for data in (0, 1):
            for stored in (0, 1):
                node = [[clock, data], [stored]]
                after_clock = [1 - data] if clock == 0 else [stored]
                edges.append(node + ["CLK", [1 - clock, data], after_clock])
                edges.append(node + ["D", [clock, 1 - data], [stored]])
    return {"inputs": ["CLK", "D"], "outputs": ["QN"], "start": [[0, 0], [0]], "edges": edges}


def test_synchronising_sequence_reaches_one_node():
    navigator = Navigator(flip_flop_table())
    toggles, node = navigator.synchronising((0, 0))
    assert toggles == ["CLK"] and node == ((1, 0), (1,))


def test_path_and_unknown_move():
    navigator = Navigator(flip_flop_table())
    source = ((1, 0), (1,))
    target = ((0, 0), (0,))
    path = navigator.path(source, target)
    node = source
    for pin in path:
        node = navigator.step(node, pin)
    assert node == target
    with pytest.raises(SequenceError):
        navigator.path(source, ((0, 0), (7,)))
    with pytest.raises(SequenceError):
        navigator.step(((0, 0), (7,)), "CLK")


class StubCell:
    vdd = 0.7

    def schedule(self, initial):
        from pewter_arcs.stimulus import Schedule
        return Schedule(dict(initial), 0.7, 0.8)


class StubWaves:
    def __init__(self, time, qn):
        import numpy as np
        self.time = np.asarray(time)
        self.qn = np.asarray(qn)

    def __getitem__(self, name):
        assert name == "v(qn)"
        return self.qn


def sequencer():
    from pewter_arcs.sequence import Sequencer
    return Sequencer(StubCell(), Navigator(flip_flop_table()), 10e-12, 150e-12, 300e-12)


def test_cheapest_target_first_in_both_orders():
    # from CLK=1 D=0 QN=1: QN=1 with CLK low needs no write, QN=0 needs one
    keep = ((0, 1), (1,))
    write = ((0, 0), (0,))
    for items in ([write, keep], [keep, write]):
        ordered = sequencer().nearest_first(items, lambda node: node, lambda node: node)
        assert ordered[0] == keep


def test_outputs_unlike_the_table_fail_the_run():
    from pewter_arcs.measure import MeasureError
    made = sequencer()
    made.go(((0, 0), (0,)))
    stop = made.schedule.time
    right = []
    for time, outs in made.checks:
        right += [(time - 30e-12, outs[0] * 0.7), (time, outs[0] * 0.7)]
    right.sort()
    made.verify(StubWaves([time for time, _ in right], [level for _, level in right]))
    wrong = [(time, 0.7 - level) if time == stop else (time, level) for time, level in right]
    with pytest.raises(MeasureError, match="the table says"):
        made.verify(StubWaves([time for time, _ in wrong], [level for _, level in wrong]))
