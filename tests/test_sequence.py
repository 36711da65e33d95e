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
