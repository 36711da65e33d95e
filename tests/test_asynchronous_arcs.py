import numpy as np

from pewter_arcs import characterise, liberty
from pewter_arcs.characterise import (Plan, asynchronous_conditions, output_edges,
                                      output_group_keys)
from pewter_arcs.sequence import Navigator
from conftest import stored_case

CELL = "DFFASRHQNx1"


def description():
    return stored_case(CELL)


def arc(related, timing_type):
    return next(found for found in description()["arcs"]
                if found["related_pin"] == related and found["timing_type"] == timing_type)


def walk(navigator, entry, toggles):
    node = entry
    seen = [node]
    for pin in toggles:
        node = navigator.step(node, pin)
        seen.append(node)
    return seen


def pre_node(navigator, pin, edge, state):
    levels = {name: value for name, value in state.items() if name in navigator.inputs}
    levels[pin] = 0 if edge == "rise" else 1
    outs = {name: value for name, value in state.items() if name in navigator.outputs}
    return navigator.node(levels, outs)


# lead-ins of set and reset edges
def test_navigator_knows_the_set_and_reset_pins():
    assert Navigator.of(description()).asynchronous == {"SETN", "RESETN"}
    assert Navigator.of(stored_case("SDFHx1")).asynchronous == set()


def test_every_set_and_reset_edge_has_a_lead_in_of_its_own_pin():
    navigator = Navigator.of(description())
    for found in description()["arcs"]:
        pin = found["related_pin"]
        for edge, output_edge, state in Plan.arc_events(found):
            target = pre_node(navigator, pin, edge, state)
            entry, toggles = navigator.history(target, pin, "CLK")
            assert toggles[0] == pin or pin == "CLK"
            assert walk(navigator, entry, toggles)[-1] == target


def test_reset_falling_follows_its_release_and_a_capturing_cycle():
    """RESETN low holds QN high, so QN low before RESETN falls is written by a clock cycle
    after RESETN's rise, with SETN left inactive."""
    navigator = Navigator.of(description())
    target = pre_node(navigator, "RESETN", "fall", {"CLK": 0, "D": 1, "SETN": 1, "QN": 0})
    entry, toggles = navigator.history(target, "RESETN", "CLK")
    assert toggles == ["RESETN", "CLK", "CLK"]
    nodes = walk(navigator, entry, toggles)
    assert [node[1] for node in nodes] == [(1,), (1,), (0,), (0,)]
    setn = navigator.inputs.index("SETN")
    assert all(node[0][setn] == 1 for node in nodes)


def test_clock_lead_in_moves_data_rather_than_a_set_pin():
    quiet = Navigator.of(description())
    plain = Navigator(description()["machine"])
    target = pre_node(quiet, "CLK", "rise", {"D": 0, "RESETN": 1, "SETN": 1, "QN": 0})
    assert quiet.history(target, "CLK", "CLK")[1] == ["CLK", "CLK", "D"]
    assert plain.history(target, "CLK", "CLK")[1] == ["CLK", "CLK", "SETN"]


def test_a_release_edge_follows_the_pin_that_moved_the_output():
    navigator = Navigator.of(description())
    target = pre_node(navigator, "SETN", "rise", {"CLK": 1, "D": 0, "RESETN": 0, "QN": 0})
    entry, toggles = navigator.history(target, "SETN", "CLK")
    assert toggles == ["SETN", "CLK", "CLK"]
    assert entry[1] == (1,)


# tables of one output edge
def test_output_edges_of_each_arc():
    assert output_edges(arc("RESETN", "preset")) == ["rise"]
    assert output_edges(arc("SETN", "clear")) == ["fall"]
    assert output_edges(arc("SETN", "preset")) == ["rise"]
    assert output_edges(arc("CLK", "rising_edge")) == ["rise", "fall"]


def test_one_condition_a_sensitising_state_with_the_arcs_own_type():
    found = asynchronous_conditions(arc("SETN", "clear"), description()["machine"]["inputs"])
    assert set(found) == {"fall"}
    whens = [condition["when"] for condition in found["fall"]]
    assert len(whens) == len(set(whens)) == 8
    assert "!CLK * D * !RESETN" in whens
    assert {condition["timing_type"] for condition in found["fall"]} == {"clear"}


def test_reset_pin_groups_pair_its_clear_with_its_release():
    """SETN falls QN in every state and raises it only while RESETN is low, so with RESETN
    low one group holds both edges and with RESETN high a group holds fall_power alone."""
    merged = {"related_pin": "SETN", "pin": "QN", "edges": {}}
    for timing_type in ("clear", "preset"):
        for edge, moves in arc("SETN", timing_type)["edges"].items():
            for output_edge, states in moves.items():
                merged["edges"].setdefault(edge, {}).setdefault(output_edge, []).extend(states)
    keys = output_group_keys(merged, description()["machine"]["inputs"])
    both = {key for key in keys.values()
            if ("rise", key) in keys and ("fall", key) in keys}
    assert both == {"CLK=0 D=0 RESETN=0", "CLK=0 D=1 RESETN=0", "CLK=1 D=0 RESETN=0",
                    "CLK=1 D=1 RESETN=0"}
    falls_alone = {key for (edge, key) in keys if edge == "fall" and ("rise", key) not in keys}
    assert falls_alone == {"CLK=0 D=0 RESETN=1", "CLK=0 D=1 RESETN=1", "CLK=1 D=0 RESETN=1",
                           "CLK=1 D=1 RESETN=1"}


# Liberty of a one-edge arc
def test_a_preset_arc_writes_its_rising_tables_and_its_conditions():
    grid = np.array([[10.0, 20.0], [30.0, 40.0]])
    table = {"index_1": [5, 10], "index_2": [1, 2],
             "values": {"cell_rise": grid, "rise_transition": grid, "rise_power": grid},
             "arc": {"timing_sense": "negative_unate"},
             "conditions": {"CLK * SETN": {"output_edge": "rise", "timing_type": "preset",
                                           "values": {"cell_rise": grid,
                                                      "rise_transition": grid}}},
             "power_groups": {"CLK=1 SETN=1": {"rise_power": grid}}}
    result = characterise.Result("X")
    result.tables[("QN", "RESETN", "preset")] = table
    result.tables[("RESETN", "", "internal_power")] = {"written": False}
    result.capacitance["RESETN"] = {"rise": 0.7, "fall": 0.7}
    result.leakage = [{"state": {"RESETN": 1}, "power_pw": 100.0}]
    cell = {"pins": {"RESETN": {"role": "set"}},
            "outputs": {"QN": {"function": "IQN",
                               "group": {"type": "ff", "variables": ["IQN", "IQNN"],
                                         "clocked_on": "CLK", "next_state": "!D",
                                         "preset": "!RESETN"}}},
            "machine": {"inputs": ["RESETN"], "outputs": ["QN"]}}
    writer = liberty.Writer()
    liberty.cell_group(writer, "X", 1.0, cell, result)
    text = writer.text()
    assert "cell_fall" not in text and "fall_transition" not in text
    assert text.count("timing_type : preset;") == 2
    assert 'when : "CLK * SETN";' in text
    assert "fall_power" not in text
