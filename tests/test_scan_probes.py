"""Constraint probes of a scan flip-flop in each side state that discovery names."""

import pytest

from pewter_arcs import characterise, constraints

from conftest import MadeUpRunner


def scan_machine():
    """Transition table of a rising-edge scan flip-flop, QN = !(SE ? SI : D) after the edge."""
    inputs = ["CLK", "SE", "D", "SI"]
    edges = []
    for vector in range(16):
        levels = [(vector >> shift) & 1 for shift in (3, 2, 1, 0)]
        for stored in (0, 1):
            for pin, name in enumerate(inputs):
                after = list(levels)
                after[pin] = 1 - levels[pin]
                captured = stored
                if name == "CLK" and levels[0] == 0:
                    captured = 1 - (levels[3] if levels[1] else levels[2])
                edges.append([levels, [stored], name, after, [captured]])
    return {"inputs": inputs, "outputs": ["QN"], "start": [[0, 0, 0, 0], [1]], "edges": edges}


@pytest.fixture
def plan():
    description = {
        "machine": scan_machine(),
        "outputs": {"QN": {"clock": "CLK", "clock_kind": "edge", "active": 1}},
        "constraints": [
            {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
             "when": [{"SE": 0, "SI": 0}, {"SE": 0, "SI": 1}]},
            {"pin": "SI", "related_pin": "CLK", "timing_type": "hold_rising",
             "when": [{"SE": 1, "D": 0}, {"SE": 1, "D": 1}]}]}
    found = characterise.Plan.__new__(characterise.Plan)
    found.description = description
    found.navigator = characterise.Navigator(description["machine"])
    return found


def test_each_side_state_has_its_probe(plan):
    found = {probe.name: probe for probe in constraints.probes(plan)}
    assert sorted(found) == [
        "hold SI fall when SE=1 D=0", "hold SI fall when SE=1 D=1",
        "hold SI rise when SE=1 D=0", "hold SI rise when SE=1 D=1",
        "setup D fall when SE=0 SI=0", "setup D fall when SE=0 SI=1",
        "setup D rise when SE=0 SI=0", "setup D rise when SE=0 SI=1"]
    for probe in found.values():
        levels = dict(zip(plan.navigator.inputs, probe.node[0]))
        assert all(levels[pin] == level for pin, level in probe.when.items())


def test_a_probe_starts_where_the_capture_moves_the_output(plan):
    found = {probe.name: probe for probe in constraints.probes(plan)}
    # setup of a rising D with SE low: D=0 before, QN=1 stored, QN falls when D=1 is captured
    setup = found["setup D rise when SE=0 SI=1"]
    assert setup.node == ((0, 0, 0, 1), (1,))
    assert (setup.direction, setup.expected) == (-1, 0)
    # hold of a rising SI with SE high captures the old 0, so QN rises from 0
    hold = found["hold SI rise when SE=1 D=1"]
    assert hold.node == ((0, 1, 1, 0), (0,))
    assert (hold.direction, hold.expected) == (+1, 1)


def test_a_side_state_that_hides_the_pin_fails(plan):
    # with SE high, D is not captured, so no state moves the output
    plan.description["constraints"][0]["when"] = [{"SE": 1, "SI": 0}]
    with pytest.raises(constraints.ConstraintError, match="captures D rise"):
        constraints.probes(plan)


def made_up_tables(monkeypatch, bent):
    """Two side states of one setup table on made-up boundaries that cross, so each is the
    worst somewhere; bent gives the first a bend that refinement meets with an added point."""
    boundaries = {
        "SE=0 SI=0": lambda pin, clock: 3.0 + 0.10 * pin - 0.05 * clock +
        (0.006 * pin * pin if bent else 0.0),
        "SE=0 SI=1": lambda pin, clock: 6.0 + 0.02 * pin - 0.05 * clock}

    class Runner(MadeUpRunner):
        def run(self, job):
            probe, skew, pin_slew, clock_slew = job
            if skew >= constraints.LONG_SKEW_PS:
                return 60e-12
            state = " ".join(f"{pin}={level}" for pin, level in probe.when.items())
            return 60e-12 * (1.0 + 0.2 * (skew < boundaries[state](pin_slew, clock_slew)))

    states = [{"SE": 0, "SI": 0}, {"SE": 0, "SI": 1}]
    members = [constraints.Probe("setup", "D", "CLK", edge, ((0, 0, 0, 0), (1,)), "QN", -1,
                                 0, state) for edge in ("rise", "fall") for state in states]
    monkeypatch.setattr(constraints, "Runner", Runner)
    monkeypatch.setattr(constraints, "probes", lambda plan: members)

    class Plan:
        description = {"constraints": [{"pin": "D", "related_pin": "CLK",
                                        "timing_type": "setup_rising", "when": states}]}

        class options:
            workers = 2

    axis = [5.0, 10.0, 20.0, 40.0, 80.0]
    return constraints.constraint_tables(Plan, lambda found: (axis, axis), 1.44e-15, 2), \
        boundaries


@pytest.mark.parametrize("bent", [False, True])
def test_the_table_without_when_holds_the_worst_state(monkeypatch, bent):
    tables, boundaries = made_up_tables(monkeypatch, bent)
    probe, first, second, points, misses, _ = tables["setup D rise"]
    assert probe.name == "setup D rise" and probe.expression == ""
    members = [tables[f"setup D rise when {state}"] for state in boundaries]
    assert sorted(first) == sorted(set(members[0][1]) | set(members[1][1]))
    if bent:
        assert len(members[0][1]) > len(members[1][1])
    worse = set()
    for row, pin in enumerate(first):
        for column, clock in enumerate(second):
            found = [boundary(pin, clock) for boundary in boundaries.values()]
            worse.add(found.index(max(found)))
            assert abs(points[row][column].value - max(found)) <= constraints.TOLERANCE_PS
    # each state is the worst somewhere, so both orders of the maximum are met
    assert worse == {0, 1}
