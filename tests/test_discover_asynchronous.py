"""Discovery of asynchronous pins, their arcs and constraints on flip-flops modelled in Python."""

import pytest

from pewter_arcs import discover
from test_discover_logic import ModelWalker

INPUTS = ["CLK", "D", "RESETN", "SETN"]


def set_reset_flop(winner, start=1):
    """QN = !D after the rising CLK; SETN low drives QN low, RESETN low drives it high, and
    with both low winner decides: SETN, RESETN, or None where QN keeps its value."""

    def forced(state, levels):
        if not levels["SETN"] and not levels["RESETN"]:
            return {"SETN": 0, "RESETN": 1, None: state}[winner]
        if not levels["SETN"]:
            return 0
        if not levels["RESETN"]:
            return 1
        return None

    def next_state(state, before, after):
        found = forced(state, after)
        if found is not None:
            return found
        if not before["CLK"] and after["CLK"]:
            return 1 - after["D"]
        return state

    def output(state, vector):
        found = forced(state, dict(zip(INPUTS, vector)))
        return (state if found is None else found,)

    return ModelWalker(INPUTS, ["QN"], next_state, output, start)


def gated_reset_flop(start=1):
    """RN low resets Q only while EN is high, so RN forces Q in part of the space only."""

    def next_state(state, before, after):
        if not after["RN"] and after["EN"]:
            return 0
        if not before["CLK"] and after["CLK"]:
            return after["D"]
        return state

    return ModelWalker(["CLK", "D", "EN", "RN"], ["Q"], next_state,
                       lambda state, vector: (state,), start)


def found(walker):
    machine = discover.explore(walker)
    roles = discover.classify(machine, walker.inputs, walker.outputs, 0)
    return machine, roles


def arcs_of(machine, walker, roles):
    return {(arc["related_pin"], arc["timing_type"]): arc
            for arc in discover.arcs_for(machine, walker.inputs, walker.outputs, 0, roles)}


# asynchronous pins and the clock

@pytest.mark.parametrize("start", [0, 1])
@pytest.mark.parametrize("winner, both", [("SETN", "L"), ("RESETN", "H"), (None, "N")])
def test_set_and_reset_found_whichever_wins(winner, both, start):
    walker = set_reset_flop(winner, start)
    machine, roles = found(walker)
    assert roles["asynchronous"] == {2: (0, 1), 3: (0, 0)}
    assert roles["both_active"] == both
    assert discover.COMPLEMENT[both] == {"L": "H", "H": "L", "N": "N"}[both]
    assert roles["clock"] == ("edge", 0, +1)
    function, data, table = discover.captured_function(machine, walker.inputs, 0, roles)
    assert (function, data, table) == ("!D", ["D"], {(0,): 1, (1,): 0})


def test_the_losing_pin_forces_only_with_the_other_inactive():
    """RESETN loses to SETN, so alone it does not force QN over the whole space; with SETN
    held high it does."""
    walker = set_reset_flop("SETN")
    machine, _ = found(walker)
    nodes = machine.nodes()
    assert discover.forcing(nodes, 4, 0, {2: 0}) is None
    assert discover.forcing(nodes, 4, 0, {2: 0, 3: 0}) == {2: (0, 1), 3: (0, 0)}
    # every input chosen, and the pair at its inactive levels, pass the forcing test, but
    # neither leaves an output that the other inputs write
    for chosen in ({0: 0, 1: 0, 2: 1, 3: 1}, {2: 1, 3: 1}):
        assert discover.forcing(nodes, 4, 0, chosen) is not None
        assert not discover.written_while_quiet(machine, nodes, 0, chosen)
    assert discover.written_while_quiet(machine, nodes, 0, {2: 0, 3: 0})


def test_an_input_that_forces_in_part_is_not_asynchronous():
    walker = gated_reset_flop()
    _, roles = found(walker)
    assert roles["asynchronous"] == {}
    assert roles["both_active"] is None


def test_memory_walks_keep_the_pins_inactive():
    walker = set_reset_flop("SETN", 0)
    machine, roles = found(walker)
    inactive = {"QN": {pin: 1 - level for pin, (level, _) in roles["asynchronous"].items()}}
    walker.sequences.clear()
    holding, report = discover.memory_walks(walker, machine, inactive)
    assert holding == {"QN": True}
    assert report["QN"]["after_writing_0"][0] == 0 and report["QN"]["after_writing_1"][0] == 1
    for value, toggles in enumerate(walker.sequences):
        lead = discover.leading_sequence(machine, 0, value, inactive["QN"])
        assert toggles[:len(lead)] == lead
        vector = (0, 0, 0, 0)
        for step, pin in enumerate(toggles):
            vector = machine.vector_after(vector, pin)
            if step >= len(lead) - 1:
                assert vector[2:] == (1, 1)


# arcs

def test_release_edge_takes_its_type_from_the_output():
    """SETN rising while RESETN is low hands QN to RESETN: QN rises, so the arc is a preset
    although SETN itself clears."""
    walker = set_reset_flop("SETN")
    machine, roles = found(walker)
    arcs = arcs_of(machine, walker, roles)
    assert {key: arc["timing_sense"] for key, arc in arcs.items()} == {
        ("CLK", "rising_edge"): "non_unate", ("RESETN", "preset"): "negative_unate",
        ("SETN", "clear"): "positive_unate", ("SETN", "preset"): "positive_unate"}
    release = arcs[("SETN", "preset")]["edges"]
    assert list(release) == ["rise"] and release["rise"]["fall"] == []
    assert {(state["CLK"], state["D"], state["RESETN"], state["QN"])
            for state in release["rise"]["rise"]} == \
        {(clock, data, 0, 0) for clock in (0, 1) for data in (0, 1)}
    clear = arcs[("SETN", "clear")]["edges"]
    assert list(clear) == ["fall"] and len(clear["fall"]["fall"]) == 8


def test_release_edge_of_the_other_pin_where_reset_wins():
    walker = set_reset_flop("RESETN")
    machine, roles = found(walker)
    arcs = arcs_of(machine, walker, roles)
    assert {key: arc["timing_sense"] for key, arc in arcs.items()} == {
        ("CLK", "rising_edge"): "non_unate", ("RESETN", "preset"): "negative_unate",
        ("RESETN", "clear"): "negative_unate", ("SETN", "clear"): "positive_unate"}
    assert list(arcs[("RESETN", "clear")]["edges"]) == ["rise"]


def test_clock_arc_only_with_both_pins_inactive():
    walker = set_reset_flop("SETN")
    machine, roles = found(walker)
    moves = arcs_of(machine, walker, roles)[("CLK", "rising_edge")]["edges"]
    assert moves == {"rise": {"rise": [{"D": 0, "RESETN": 1, "SETN": 1, "QN": 0}],
                              "fall": [{"D": 1, "RESETN": 1, "SETN": 1, "QN": 1}]}}


# constraint arcs

@pytest.mark.parametrize("winner", ["SETN", "RESETN"])
def test_constraints_hold_the_other_pins_inactive(winner):
    walker = set_reset_flop(winner)
    machine, roles = found(walker)
    _, data, table = discover.captured_function(machine, walker.inputs, 0, roles)
    checks = {(item["pin"], item["related_pin"], item["timing_type"]): item
              for item in discover.constraint_arcs(walker.inputs, roles, data, table, machine, 0)}
    assert checks[("D", "CLK", "setup_rising")]["when"] == [{"RESETN": 1, "SETN": 1}]
    assert checks[("RESETN", "CLK", "recovery_rising")]["when"] == [{"D": 1, "SETN": 1}]
    assert checks[("SETN", "CLK", "removal_rising")]["when"] == [{"D": 0, "RESETN": 1}]
    clock_classes = checks[("CLK", "CLK", "min_pulse_width")]["classes"]
    assert [group["states"] for group in clock_classes] == \
        [[{"D": 1, "RESETN": 1, "SETN": 1}], [{"D": 0, "RESETN": 1, "SETN": 1}]]
    pulse = checks[("RESETN", "RESETN", "min_pulse_width")]
    assert pulse["pulse"] == "low"
    assert [(group["forced"], group["when"]) for group in pulse["classes"]] == \
        [(1, "CLK * SETN"), (1, "SETN * !CLK")]
    everywhere = [{"CLK": clock, "D": level} for clock in (0, 1) for level in (0, 1)]
    for pin, related in (("RESETN", "SETN"), ("SETN", "RESETN")):
        for check in ("setup", "hold"):
            assert checks[(pin, related, f"non_seq_{check}_rising")]["when"] == everywhere


def test_release_race_with_the_output_held_while_both_are_active():
    """Releasing either pin first leaves the other's value, so the order decides in every
    state; one asynchronous pin alone has no race."""
    walker = set_reset_flop(None)
    machine, roles = found(walker)
    assert len(discover.release_races(machine, walker.inputs, 0, roles["asynchronous"])) == 4
    assert discover.release_races(machine, walker.inputs, 0, {2: (0, 1)}) == []
