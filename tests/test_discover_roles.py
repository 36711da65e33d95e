"""Roles, side states and pulse classes from a captured table, and the same held against the kit."""

import copy
import itertools
import json
from pathlib import Path

import pytest

from conftest import stored_machine
from pewter_arcs import discover
from pewter_arcs.compare import WhenError, compare_cell, when_states

# Written by `pewter-arcs discover SDFHx1 --build /tmp/sdfb --workers 2`. The walks of the first
# discovery were in that folder's run cache, so the rerun that added role_source, when and
# classes simulated nothing new and left every other key as it was.
SCAN_CASE = Path(__file__).parent / "cases" / "SDFHx1_ASAP7_75t_R.json"
SCAN_CELL = "SDFHx1_ASAP7_75t_R"


def table_of(function, data):
    return {levels: int(function(**dict(zip(data, levels))))
            for levels in itertools.product((0, 1), repeat=len(data))}


def scan_qn(SE, D, SI):
    return not (SI if SE else D)


# select roles

@pytest.mark.parametrize("data", [["S", "A", "B"], ["B", "A", "S"]])
def test_mux_select_and_its_two_data_inputs(data):
    table = table_of(lambda S, A, B: A if S else B, data)
    assert discover.select_roles(table, data) == {"S": "select", "A": "scan_data", "B": "data"}


@pytest.mark.parametrize("data", [["S", "A", "B"], ["A", "B", "S"]])
def test_active_low_select_makes_the_other_input_the_scan_data(data):
    table = table_of(lambda S, A, B: A if not S else B, data)
    assert discover.select_roles(table, data) == {"S": "select", "B": "scan_data", "A": "data"}


def test_inverting_mux_keeps_its_roles():
    data = ["SE", "D", "SI"]
    assert discover.select_roles(table_of(scan_qn, data), data) == \
        {"SE": "select", "SI": "scan_data", "D": "data"}


@pytest.mark.parametrize("function", [
    lambda S, A, B: A and B,
    lambda S, A, B: A if S else (B and S),
    lambda S, A, B: A if S else not A,
    lambda S, A, B: A if S else (A and B),
], ids=["and", "constant branch", "one input on both branches", "two-input branch"])
def test_no_select_where_the_function_is_no_mux(function):
    data = ["S", "A", "B"]
    assert discover.select_roles(table_of(function, data), data) == {}


def test_single_data_input_has_no_select():
    assert discover.select_roles({(0,): 1, (1,): 0}, ["D"]) == {}


# side states

def test_side_states_of_the_scan_mux():
    data = ["SE", "D", "SI"]
    table = table_of(scan_qn, data)
    assert discover.side_states(table, data, "D") == [{"SE": 0, "SI": 0}, {"SE": 0, "SI": 1}]
    assert discover.side_states(table, data, "SE") == [{"D": 0, "SI": 1}, {"D": 1, "SI": 0}]
    assert discover.side_states(table, data, "SI") == [{"SE": 1, "D": 0}, {"SE": 1, "D": 1}]
    assert list(discover.side_states(table, data, "SI")[0]) == ["SE", "D"]


@pytest.mark.parametrize("table", [{(0,): 1, (1,): 0}, {(0,): 0, (1,): 1}])
def test_side_states_of_a_single_data_input(table):
    assert discover.side_states(table, ["D"], "D") == [{}]


def test_input_that_never_changes_the_captured_value_has_no_side_state():
    data = ["A", "B"]
    assert discover.side_states(table_of(lambda A, B: B, data), data, "A") == []


# pulse classes

@pytest.mark.parametrize("table", [{(0,): 1, (1,): 0}, {(0,): 0, (1,): 1}], ids=["QN", "Q"])
def test_pulse_classes_of_a_single_data_input(table):
    assert discover.pulse_classes(table, ["D"]) == [
        {"captured": 1, "when": "D", "states": [{"D": 1}]},
        {"captured": 0, "when": "!D", "states": [{"D": 0}]}]


def test_pulse_classes_of_the_scan_mux():
    data = ["SE", "D", "SI"]
    ones, zeros = discover.pulse_classes(table_of(scan_qn, data), data)
    assert (ones["captured"], ones["when"]) == (1, "D * !SE + SE * SI")
    assert ones["states"] == [{"SE": 0, "D": 1, "SI": 0}, {"SE": 0, "D": 1, "SI": 1},
                              {"SE": 1, "D": 0, "SI": 1}, {"SE": 1, "D": 1, "SI": 1}]
    assert (zeros["captured"], zeros["when"]) == (0, "SE * !SI + !D * !SE")
    assert len(zeros["states"]) == 4


def test_output_following_both_ways_keeps_its_own_levels():
    data = ["A", "B"]
    ones, zeros = discover.pulse_classes(table_of(lambda A, B: A != B, data), data)
    assert ones["states"] == [{"A": 0, "B": 1}, {"A": 1, "B": 0}]
    assert zeros["when"] == "A * B + !A * !B"


# kit when parser

def test_when_with_and_and_not():
    assert when_states("(!SE * SI)", ["SE", "SI"]) == {(0, 1)}


def test_when_with_parentheses_and_or():
    text = "(D * SE * SI) + (D * !SE) + (!D * SE * SI)"
    assert when_states(text, ["SE", "D", "SI"]) == {(0, 1, 0), (0, 1, 1), (1, 0, 1), (1, 1, 1)}
    assert when_states("!(D + !SE)", ["SE", "D"]) == {(1, 0)}


@pytest.mark.parametrize("text", ["(D * ", "D SE", "D * * SE", "D)", "", "D & SE"])
def test_garbled_when_fails(text):
    with pytest.raises(WhenError):
        when_states(text, ["D", "SE"])


def test_when_naming_a_pin_outside_the_side_inputs_fails():
    with pytest.raises(WhenError, match="names QN"):
        when_states("D * QN", ["D", "SE"])


# scan cell against the kit

@pytest.fixture
def scan_description():
    return json.loads(SCAN_CASE.read_text())


def test_stored_keys_follow_from_the_stored_machine(scan_description):
    stored = scan_description["machine"]
    machine = stored_machine(scan_description)
    roles = discover.classify(machine, stored["inputs"], stored["outputs"], 0)
    _, data, table = discover.captured_function(machine, stored["inputs"], 0, roles)
    assert discover.select_roles(table, data) == {"SE": "select", "SI": "scan_data", "D": "data"}
    assert discover.constraint_arcs(stored["inputs"], roles, data, table) == \
        scan_description["constraints"]
    pins = scan_description["pins"]
    assert {name: (pins[name]["role"], pins[name]["role_source"]) for name in stored["inputs"]} == \
        {"CLK": ("clock", "function"), "SE": ("select", "function"), "D": ("data", "function"),
         "SI": ("scan_data", "function")}


def test_scan_cell_agrees_with_the_kit(kit, scan_description):
    lines, mismatches = compare_cell(kit, SCAN_CELL, scan_description)
    assert mismatches == []
    assert any(line.startswith("QN next_state here") and line.endswith(": equal.")
               for line in lines)
    assert "| SE | input | select (function) | input |  |" in lines


def test_missing_side_state_is_listed(kit, scan_description):
    description = copy.deepcopy(scan_description)
    setup = next(item for item in description["constraints"]
                 if (item["pin"], item["timing_type"]) == ("SE", "setup_rising"))
    setup["when"].pop()
    _, mismatches = compare_cell(kit, SCAN_CELL, description)
    assert mismatches == ["constraint setup_rising of SE against CLK: side states differ, "
                          "here only: none, kit only: D=1 SI=0"]


def test_merged_pulse_classes_are_listed(kit, scan_description):
    description = copy.deepcopy(scan_description)
    pulse = next(item for item in description["constraints"]
                 if item["timing_type"] == "min_pulse_width")
    ones, zeros = pulse["classes"]
    ones["states"] += zeros["states"]
    pulse["classes"] = [ones]
    _, mismatches = compare_cell(kit, SCAN_CELL, description)
    assert len(mismatches) == 3
    assert "captured 1 (D * !SE + SE * SI) has no kit group over the same states" in mismatches[0]
    assert all("matches no class here" in item for item in mismatches[1:])


def single_input_flop():
    return {
        "pins": {"CLK": {"direction": "input", "role": "clock", "role_source": "function"},
                 "D": {"direction": "input", "role": "data", "role_source": "function"},
                 "QN": {"direction": "output", "role": "output"}},
        "outputs": {"QN": {"clock": "CLK", "data": ["D"], "group": {
            "type": "ff", "variables": ["IQN", "IQNN"], "clocked_on": "CLK", "next_state": "!D"}}},
        "arcs": [{"related_pin": "CLK", "pin": "QN", "timing_type": "rising_edge",
                  "timing_sense": "non_unate", "edges": {}}],
        "constraints": [
            {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "when": [{}]},
            {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "when": [{}]},
            {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
             "classes": discover.pulse_classes({(0,): 1, (1,): 0}, ["D"])}]}


def test_single_input_flop_meets_the_kit_table_without_when(kit):
    lines, mismatches = compare_cell(kit, "DFFHQNx2_ASAP7_75t_R", single_input_flop())
    assert mismatches == []
    assert "| CLK | D | setup_rising | listed | yes (when: none) | any | same |" in lines
    assert "| D | input | data (function) | input |  |" in lines
    assert "| QN | output | output (name) | output |  |" in lines


def test_single_input_flop_without_its_side_state_is_listed(kit):
    description = single_input_flop()
    description["constraints"][0]["when"] = []
    _, mismatches = compare_cell(kit, "DFFHQNx2_ASAP7_75t_R", description)
    assert mismatches == ["constraint setup_rising of D against CLK: side states differ, "
                          "here only: none, kit only: any"]


def test_unlike_next_state_lists_where_it_differs(kit, scan_description):
    description = copy.deepcopy(scan_description)
    description["outputs"]["QN"]["group"]["next_state"] = "SE * !SI + !D * !SE + !D * SI"
    lines, mismatches = compare_cell(kit, SCAN_CELL, description)
    (line,) = [line for line in lines if line.startswith("QN next_state here")]
    assert line.endswith("they differ at D=0 SE=1 SI=1 (here 1, kit 0).")
    assert any(item.startswith("QN: captured value") for item in mismatches)
