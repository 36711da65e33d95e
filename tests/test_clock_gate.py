"""ICGx1 from its discovered transition table: roles, histories, probes and its Liberty form."""

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from conftest import stored_machine
from pewter_arcs import constraints, discover, liberty
from pewter_arcs.sequence import Navigator, SequenceError

# Written by `pewter-arcs discover ICGx1 --build /tmp/icg` on the working tree over d425502
# that became 965db3a; the same command there writes the same file.
GATE_CASE = Path(__file__).parent / "cases" / "ICGx1_ASAP7_75t_R.json"


@pytest.fixture
def gate():
    return json.loads(GATE_CASE.read_text())


class Plan:
    def __init__(self, description):
        self.description = description
        self.navigator = Navigator(description["machine"])


def node_of(navigator, **levels):
    outs = {name: levels.pop(name) for name in navigator.outputs}
    return navigator.node(levels, outs)


# clock

def test_the_gate_clock_is_no_reset(gate):
    """CLK low forces GCLK low at every level of ENA and SE, as a reset would, but its rising
    edge moves GCLK."""
    machine = stored_machine(gate)
    inputs = gate["machine"]["inputs"]
    roles = discover.classify(machine, inputs, ["GCLK"], 0)
    assert roles["asynchronous"] == {}
    assert roles["clock"] == ("gate", inputs.index("CLK"), 1)


def test_a_reset_that_releases_still_is_kept():
    """A made-up latch with an active-low reset: R low forces Q low, and Q stays as R rises."""
    inputs = ["E", "D", "R"]
    machine = discover.Machine(3)
    machine.start = ((0, 0, 0), (0,))
    for vector in [(e, d, r) for e in (0, 1) for d in (0, 1) for r in (0, 1)]:
        for stored in (0, 1):
            node = (vector, (stored,))
            if vector[2] == 0 and stored == 1:
                continue
            for pin in range(3):
                after = tuple(level ^ (index == pin) for index, level in enumerate(vector))
                if after[2] == 0:
                    out = 0
                elif after[0] == 1:
                    out = after[1]
                else:
                    out = stored
                machine.edges[(node, pin)] = (after, (out,))
    roles = discover.classify(machine, inputs, ["Q"], 0)
    assert roles["asynchronous"] == {2: (0, 0)}


# roles by name

@pytest.mark.parametrize("data", [["ENA", "SE"], ["SE", "ENA"]])
def test_enable_and_test_enable_come_from_the_names(data):
    assert discover.gate_roles(data) == {"ENA": "gate_enable", "SE": "test_enable"}


@pytest.mark.parametrize("data, message", [
    (["ENA", "X"], "its name tells neither"),
    (["ENA", "EN"], "2 enables"),
    (["SE", "TE"], "0 enables"),
])
def test_names_that_decide_nothing_fail(data, message):
    with pytest.raises(discover.DiscoveryError, match=message):
        discover.gate_roles(data)


def test_the_case_names_its_roles_by_name(gate):
    pins = gate["pins"]
    assert (pins["ENA"]["role"], pins["ENA"]["role_source"]) == ("gate_enable", "name")
    assert (pins["SE"]["role"], pins["SE"]["role_source"]) == ("test_enable", "name")
    assert (pins["CLK"]["role"], pins["CLK"]["role_source"]) == ("clock", "function")


# arc conditions

def test_falling_gclk_splits_by_the_enable(gate):
    arc = gate["arcs"][0]
    group = gate["outputs"]["GCLK"]["group"]
    table = {tuple(levels): value for levels, value in group["table"]}
    conditions = discover.enable_conditions(arc, table, group["inputs"])
    assert list(conditions) == ["fall"]
    enabled, disabled = conditions["fall"]
    assert (enabled["when"], disabled["when"]) == ("ENA + SE", "!ENA * !SE")
    assert sorted((state["ENA"], state["SE"]) for state in enabled["states"]) == \
        [(0, 1), (1, 0), (1, 1)]
    assert [(state["ENA"], state["SE"]) for state in disabled["states"]] == [(0, 0)]
    assert conditions == arc["conditions"]


def test_an_edge_in_one_enable_state_has_no_condition(gate):
    arc = copy.deepcopy(gate["arcs"][0])
    arc["edges"]["fall"]["fall"] = [state for state in arc["edges"]["fall"]["fall"]
                                    if state["ENA"] or state["SE"]]
    group = gate["outputs"]["GCLK"]["group"]
    table = {tuple(levels): value for levels, value in group["table"]}
    assert discover.enable_conditions(arc, table, group["inputs"]) == {}


# histories

def test_enabled_fall_follows_a_cycle_that_comes_back(gate):
    navigator = Navigator(gate["machine"])
    target = node_of(navigator, CLK=1, ENA=1, SE=0, GCLK=1)
    with pytest.raises(SequenceError, match="no clock cycle"):
        navigator.settled_entries(target, "CLK")
    assert navigator.settled_entries(target, "CLK", returning=True) == [(target, [])]


def test_a_held_cycle_comes_first_where_there_is_one(gate):
    navigator = Navigator(gate["machine"])
    target = node_of(navigator, CLK=0, ENA=1, SE=0, GCLK=0)
    held = node_of(navigator, CLK=0, ENA=0, SE=0, GCLK=0)
    assert navigator.settled_entries(target, "CLK", returning=True) == [(held, ["ENA"])]


def test_two_still_toggles_after_a_held_cycle(gate):
    """CLK high with GCLK low and both enables high: only the disabled state's cycle holds,
    two toggles away."""
    navigator = Navigator(gate["machine"])
    target = node_of(navigator, CLK=1, ENA=1, SE=1, GCLK=0)
    held = node_of(navigator, CLK=1, ENA=0, SE=0, GCLK=0)
    entries = navigator.settled_entries(target, "CLK", returning=True)
    assert [node for node, _ in entries] == [held]
    assert sorted(entries[0][1]) == ["ENA", "SE"]


# constraint probes

def test_enable_probes_and_their_criteria(gate):
    found = {probe.name: probe for probe in constraints.probes(Plan(gate))}
    expected = {
        "setup ENA rise when SE=0": ("delay", 1),
        "setup ENA fall when SE=0": ("still", 0),
        "hold ENA rise when SE=0": ("still", 0),
        "hold ENA fall when SE=0": ("delay", 1),
        "setup SE fall when ENA=0": ("still", 0),
        "hold SE rise when ENA=0": ("still", 0),
    }
    for name, (criterion, level) in expected.items():
        assert (found[name].criterion, found[name].expected) == (criterion, level), name
        assert found[name].output == "GCLK"


def test_pulses_of_each_enable_class(gate):
    found = {probe.name: probe for probe in constraints.probes(Plan(gate))}
    for state in ("ENA=0 SE=1", "ENA=1 SE=0", "ENA=1 SE=1"):
        assert found[f"pulse CLK rise when {state}"].criterion == "follow"
        assert found[f"pulse CLK fall when {state}"].criterion == "delay"
    assert "pulse CLK rise when ENA=0 SE=0" not in found
    assert found["pulse CLK fall when ENA=0 SE=0"].expected == 0
    groups = constraints.worst_groups(Plan(gate), list(found.values()))
    assert sorted(groups) == ["pulse CLK fall when ENA + SE", "pulse CLK rise when ENA + SE"]


@pytest.mark.parametrize("direction, peak, passed", [
    (+1, 0.631, True), (+1, 0.629, False), (-1, 0.069, True), (-1, 0.071, False)])
def test_a_followed_pulse_reaches_a_tenth_of_vdd_from_the_rail(direction, peak, passed):
    time = np.array([0.0, 10e-12, 20e-12, 30e-12])
    rest = 0.0 if direction > 0 else 0.7
    values = np.array([rest, peak, peak, rest])
    assert constraints.followed(time, values, direction, 0.7, 0.0, 20e-12) == passed


def test_a_followed_pulse_without_time_points_fails():
    time = np.array([0.0, 1e-12])
    with pytest.raises(constraints.ConstraintError, match="no time point"):
        constraints.followed(time, np.zeros(2), +1, 0.7, 2.0, 3.0)


# Liberty form

def test_the_statetable_is_the_kits_form(gate):
    writer = liberty.Writer()
    liberty.statetable(writer, gate["outputs"]["GCLK"]["group"])
    text = writer.text()
    assert 'statetable ("CLK ENA SE", "IQ")' in text
    rows = [row.strip(' ,\\";') for row in text.split("table : \"")[1].split("\n")[:5]]
    assert rows == ["L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H",
                    "H - - : - : N"]
    assert "direction : internal;" in text and 'internal_node : "IQ";' in text


@pytest.mark.parametrize("change, message", [
    (lambda group: group["table"].pop(), "holds 3 of 4"),
    (lambda group: group["table"][0].__setitem__(1, "x"), "does not fit"),
    (lambda group: group["table"][0].__setitem__(0, [0]), "does not fit"),
])
def test_a_garbled_statetable_fails(gate, change, message):
    group = copy.deepcopy(gate["outputs"]["GCLK"]["group"])
    change(group)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.statetable(liberty.Writer(), group)


def test_still_growth_of_a_gate_hold_is_the_excursion():
    assert math.isclose(constraints.still_growth(0.07, 0.7), constraints.CRITERION)
