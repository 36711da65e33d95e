"""Discovery's logic on cells modelled in Python, so every case runs without a simulator."""

import pytest

from pewter_arcs import discover


class ModelWalker:
    """Stands in for the simulator: next_state(state, before, after) and output(state, vector)."""

    def __init__(self, inputs, outputs, next_state, output, start_state):
        self.inputs = inputs
        self.outputs = outputs
        self.next_state = next_state
        self.output = output
        self.start_state = start_state
        self.sequences = []

    def run(self, sequences, label):
        results = []
        for toggles in sequences:
            self.sequences.append(list(toggles))
            vector = (0,) * len(self.inputs)
            state = self.start_state
            outs = [self.output(state, vector)]
            for pin in toggles:
                after = tuple(level ^ (index == pin) for index, level in enumerate(vector))
                state = self.next_state(state, dict(zip(self.inputs, vector)),
                                        dict(zip(self.inputs, after)))
                vector = after
                outs.append(self.output(state, vector))
            results.append(outs)
        return results


def flip_flop(edge=+1, start=1):
    def next_state(state, before, after):
        if before["CLK"] != after["CLK"] and after["CLK"] == (1 if edge > 0 else 0):
            return after["D"]
        return state
    return ModelWalker(["CLK", "D"], ["QN"], next_state, lambda state, vector: (1 - state,), start)


def latch(start=0):
    def next_state(state, before, after):
        return after["D"] if after["CLK"] == 1 else state
    return ModelWalker(["CLK", "D"], ["Q"], next_state, lambda state, vector: (state,), start)


def reset_flop(start=1):
    def next_state(state, before, after):
        if after["RESETN"] == 0:
            return 0
        if before["CLK"] == 0 and after["CLK"] == 1:
            return after["D"]
        return state
    return ModelWalker(["CLK", "D", "RESETN"], ["Q"], next_state,
                       lambda state, vector: (0 if vector[2] == 0 else state,), start)


def scan_flop(start=1):
    def next_state(state, before, after):
        if before["CLK"] == 0 and after["CLK"] == 1:
            return after["SI"] if after["SE"] else after["D"]
        return state
    return ModelWalker(["CLK", "SE", "D", "SI"], ["QN"], next_state,
                       lambda state, vector: (1 - state,), start)


def test_euler_walk_takes_every_toggle_once():
    for count in (1, 2, 3, 4):
        walk = discover.euler_walk(count)
        assert len(walk) == count * (1 << count)
        vector = (0,) * count
        seen = set()
        for pin in walk:
            seen.add((vector, pin))
            vector = tuple(level ^ (index == pin) for index, level in enumerate(vector))
        assert len(seen) == len(walk) and vector == (0,) * count


def test_gray_code_changes_one_bit():
    code = discover.gray_code(3)
    assert len(set(code)) == 8
    for first, second in zip(code, code[1:]):
        assert sum(a != b for a, b in zip(first, second)) == 1


@pytest.mark.parametrize("start", [0, 1])
@pytest.mark.parametrize("edge", [+1, -1])
def test_flip_flop_clock_edge_and_function(edge, start):
    walker = flip_flop(edge, start)
    machine = discover.explore(walker)
    roles = discover.classify(machine, walker.inputs, walker.outputs, 0)
    assert roles["clock"] == ("edge", 0, edge)
    assert roles["asynchronous"] == {}
    function, data, _ = discover.captured_function(machine, walker.inputs, 0, roles)
    assert (function, data) == ("!D", ["D"])
    arcs = discover.arcs_for(machine, walker.inputs, walker.outputs, 0, roles)
    assert [(arc["related_pin"], arc["timing_type"], arc["timing_sense"]) for arc in arcs] == \
        [("CLK", "rising_edge" if edge > 0 else "falling_edge", "non_unate")]
    moves = arcs[0]["edges"]["rise" if edge > 0 else "fall"]
    assert moves["rise"] == [{"D": 0, "QN": 0}] and moves["fall"] == [{"D": 1, "QN": 1}]


@pytest.mark.parametrize("start", [0, 1])
def test_memory_from_both_written_values(start):
    """A single Gray walk from the operating point shows one output a vector, as a
    combinational cell would; the walks after writing 0 and 1 disagree."""
    walker = flip_flop(+1, start)
    single = walker.run([[1, 0, 1, 0]], "single")[0]
    vectors = [(0, 0), (0, 1), (1, 1), (1, 0), (0, 0)]
    seen = {}
    for vector, outs in zip(vectors[:-1], single[:-1]):
        assert seen.setdefault(vector, outs) == outs
    machine = discover.explore(walker)
    holding, report = discover.memory_walks(walker, machine)
    assert holding == {"QN": True}
    assert report["QN"]["after_writing_0"] != report["QN"]["after_writing_1"]
    assert report["QN"]["after_writing_0"][0] == 0 and report["QN"]["after_writing_1"][0] == 1


@pytest.mark.parametrize("start", [0, 1])
def test_latch_enable_level(start):
    walker = latch(start)
    machine = discover.explore(walker)
    roles = discover.classify(machine, walker.inputs, walker.outputs, 0)
    assert roles["clock"] == ("latch", 0, 1)
    function, _, table = discover.captured_function(machine, walker.inputs, 0, roles)
    assert function == "D"
    arcs = {(arc["related_pin"], arc["timing_type"], arc["timing_sense"]): arc["edges"]
            for arc in discover.arcs_for(machine, walker.inputs, walker.outputs, 0, roles)}
    assert set(arcs) == {("CLK", "rising_edge", "non_unate"),
                         ("D", "combinational", "positive_unate")}
    # the latch opens with D unlike Q; D passes while CLK is high
    assert arcs[("CLK", "rising_edge", "non_unate")] == {
        "rise": {"rise": [{"D": 1, "Q": 0}], "fall": [{"D": 0, "Q": 1}]}}
    assert arcs[("D", "combinational", "positive_unate")] == {
        "rise": {"rise": [{"CLK": 1, "Q": 0}], "fall": []},
        "fall": {"rise": [], "fall": [{"CLK": 1, "Q": 1}]}}
    kinds = {(found["pin"], found["timing_type"])
             for found in discover.constraint_arcs(walker.inputs, roles, ["D"], table)}
    assert kinds == {("D", "setup_falling"), ("D", "hold_falling"), ("CLK", "min_pulse_width")}


@pytest.mark.parametrize("start", [0, 1])
def test_latch_holds_state_where_the_operating_point_misleads(start):
    """From either operating point one Gray walk gives one output a vector, as a combinational
    cell would; the walks after writing 0 and after writing 1 disagree."""
    walker = latch(start)
    single = walker.run([[1, 0, 1, 0]], "single")[0]
    vectors = [(0, 0), (0, 1), (1, 1), (1, 0)]
    assert len(set(vectors)) == len(vectors) == len(single[:-1])
    machine = discover.explore(walker)
    holding, report = discover.memory_walks(walker, machine)
    assert holding == {"Q": True}
    assert report["Q"]["after_writing_0"][0] == 0 and report["Q"]["after_writing_1"][0] == 1


@pytest.mark.parametrize("start", [0, 1])
def test_edge_clock_is_no_latch_enable(start):
    """The contrast: a flip-flop's clock holds the output while high, so it is an edge."""
    walker = flip_flop(+1, start)
    machine = discover.explore(walker)
    roles = discover.classify(machine, walker.inputs, walker.outputs, 0)
    assert roles["clock"][0] == "edge"
    arcs = discover.arcs_for(machine, walker.inputs, walker.outputs, 0, roles)
    assert all(arc["timing_type"] != "combinational" for arc in arcs)


def test_asynchronous_reset_before_clock():
    walker = reset_flop()
    machine = discover.explore(walker)
    roles = discover.classify(machine, walker.inputs, walker.outputs, 0)
    assert roles["asynchronous"] == {2: (0, 0)}
    assert roles["clock"] == ("edge", 0, +1)
    function, data, _ = discover.captured_function(machine, walker.inputs, 0, roles)
    assert (function, data) == ("D", ["D"])


def test_output_that_depends_on_a_hidden_state_is_refused():
    calls = {"count": 0}

    def next_state(state, before, after):
        calls["count"] += 1
        return (state + 1) % 3

    walker = ModelWalker(["A"], ["Y"], next_state, lambda state, vector: (state % 2,), 0)
    machine = discover.explore(walker)
    discover.memory_walks(walker, machine)
    assert machine.conflicts


def test_liberty_expressions():
    import sympy
    a, b, c = sympy.symbols("A B C")
    assert discover.liberty_expression(sympy.And(a, sympy.Not(b))) == "A * !B"
    assert discover.liberty_expression(sympy.Or(sympy.And(a, b), c)) == "A * B + C"
    assert discover.liberty_expression(sympy.And(a, sympy.Or(b, c))) == "A * (B + C)"


def test_leading_sequence_is_the_shortest_write_in_both_orders():
    walker = flip_flop(+1, 0)
    machine = discover.explore(walker)
    best = discover.leading_sequence(machine, 0, 0)
    reordered = discover.Machine(machine.count)
    reordered.start = machine.start
    reordered.edges = dict(reversed(list(machine.edges.items())))
    assert len(discover.leading_sequence(reordered, 0, 0)) == len(best)
    # from QN = 1, QN = 0 is written by D up, then CLK up
    assert best == [1, 0]


@pytest.mark.parametrize("start", [0, 1])
def test_scan_flop_select_side_states_and_pulse_classes(start):
    walker = scan_flop(start)
    machine = discover.explore(walker)
    roles = discover.classify(machine, walker.inputs, walker.outputs, 0)
    assert roles["clock"] == ("edge", 0, +1)
    function, data, table = discover.captured_function(machine, walker.inputs, 0, roles)
    assert (function, data) == ("SE * !SI + !D * !SE", ["SE", "D", "SI"])
    assert discover.select_roles(table, data) == {"SE": "select", "SI": "scan_data", "D": "data"}
    checks = {(found["pin"], found["timing_type"]): found
              for found in discover.constraint_arcs(walker.inputs, roles, data, table)}
    assert checks[("D", "setup_rising")]["when"] == [{"SE": 0, "SI": 0}, {"SE": 0, "SI": 1}]
    assert checks[("SE", "hold_rising")]["when"] == [{"D": 0, "SI": 1}, {"D": 1, "SI": 0}]
    assert checks[("SI", "setup_rising")]["when"] == [{"SE": 1, "D": 0}, {"SE": 1, "D": 1}]
    classes = checks[("CLK", "min_pulse_width")]["classes"]
    assert [(found["captured"], found["when"]) for found in classes] == \
        [(1, "D * !SE + SE * SI"), (0, "SE * !SI + !D * !SE")]


def test_single_data_input_keeps_its_roles_and_gets_one_side_state():
    walker = flip_flop(+1, 1)
    machine = discover.explore(walker)
    roles = discover.classify(machine, walker.inputs, walker.outputs, 0)
    _, data, table = discover.captured_function(machine, walker.inputs, 0, roles)
    assert discover.select_roles(table, data) == {}
    assert [found.get("when", found.get("classes"))
            for found in discover.constraint_arcs(walker.inputs, roles, data, table)] == [
        [{}], [{}],
        [{"captured": 1, "when": "D", "states": [{"D": 1}]},
         {"captured": 0, "when": "!D", "states": [{"D": 0}]}]]
