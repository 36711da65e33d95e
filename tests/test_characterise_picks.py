import pytest

from pewter_arcs import characterise
from pewter_arcs.characterise import CharacteriseError, largest, slowest
from pewter_arcs.energy import EventEnergy


def test_slowest_state_in_both_orders():
    first = {"delay": 60e-12, "state": "A"}
    second = {"delay": 61e-12, "state": "B"}
    assert slowest([first, second]) is second
    assert slowest([second, first]) is second
    with pytest.raises(CharacteriseError):
        slowest([])


def test_largest_in_both_orders():
    assert largest([0.46, 0.47], "x") == 0.47
    assert largest([0.47, 0.46], "x") == 0.47
    with pytest.raises(CharacteriseError, match="no measurement"):
        largest([], "x")


class StubNavigator:
    outputs = ["QN"]


class StubPlan:
    navigator = StubNavigator()


def clock_event(state, total):
    return {"state": state, "energy": EventEnergy(0, 1, 0.5, 0, 0, 0.0, total, 0.0)}


@pytest.mark.parametrize("reverse", [False, True])
def test_clock_energy_is_taken_from_the_same_stored_value(reverse):
    items = [((5.0, ("rise", "D=1 QN=0")), clock_event({"D": 1, "QN": 0}, 0.49)),
             ((5.0, ("rise", "D=0 QN=1")), clock_event({"D": 0, "QN": 1}, 0.48)),
             ((10.0, ("rise", "D=1 QN=0")), clock_event({"D": 1, "QN": 0}, 0.40)),
             ((5.0, ("fall", "D=1 QN=0")), clock_event({"D": 1, "QN": 0}, 0.70))]
    if reverse:
        items.reverse()
    still = {"CLK": dict(items)}
    arc_event = {"edge": "rise", "state": {"D": 0, "QN": 0}}
    state, value = characterise.plan_clock_energy(StubPlan(), still, "CLK", arc_event, 5.0)
    assert (state, value) == ("D=1 QN=0", 0.49)
    with pytest.raises(CharacteriseError, match="no clock-only event"):
        characterise.plan_clock_energy(StubPlan(), still, "CLK", arc_event, 20.0)


def arc_with_following(total):
    return {"edge": "rise", "state": {"D": 0, "QN": 0},
            "following": {"edge": "fall", "state": {"D": 0, "QN": 1},
                          "energy": EventEnergy(0, 1, 0.5, 0, 0, 0.0, total, 0.0)}}


@pytest.mark.parametrize("first, settled", [(1.154, 1.122), (1.122, 1.154)])
def test_toggle_excess_is_the_first_edge_over_the_settled_one(first, settled):
    still = {"CLK": {(5.0, ("fall", "D=0 QN=1")): clock_event({"D": 0, "QN": 1}, settled),
                     (10.0, ("fall", "D=0 QN=1")): clock_event({"D": 0, "QN": 1}, 9.0)}}
    excess = characterise.toggle_excess(still, "CLK", arc_with_following(first), 5.0, "full")
    assert excess == pytest.approx(first - settled)
    assert characterise.toggle_excess(still, "CLK", arc_with_following(first), 5.0, "10-90") is None
    with pytest.raises(CharacteriseError, match="no settled clock-only event"):
        characterise.toggle_excess(still, "CLK", arc_with_following(first), 20.0, "full")


def test_excess_is_booked_to_the_arc():
    event = EventEnergy(0, 1, 0.5, 0, 0, 0.0, 2.0, 0.0)
    row = characterise.event_row("X", "arc", "CLK", "QN", "rising_edge", "rise", "fall",
                                 {"D": 1, "QN": 1}, 5.0, 1.44e-15, "full", event, 0.0, 0.5, 0.7,
                                 excess=0.03)
    assert row["method_a_fJ"] == pytest.approx(2.0 - 0.5 + 0.03)
    assert row["E_excess_fJ"] == 0.03
    still = characterise.event_row("X", "clock", "CLK", "", "", "fall", "still", {"D": 1, "QN": 1},
                                   5.0, 1.44e-15, "full", event, 0.0, None, 0.7)
    assert still["E_excess_fJ"] == "" and still["method_a_fJ"] == pytest.approx(2.0)


def scan_description():
    """A scan flip-flop with an active-low reset: QN = !(SE ? SI : D) after CLK rises."""
    return {
        "machine": {"inputs": ["CLK", "D", "RESETN", "SE", "SI", "TIE"], "outputs": ["QN"]},
        "pins": {"CLK": {"role": "clock"}, "D": {"role": "data"}, "RESETN": {"role": "reset"},
                 "SE": {"role": "data"}, "SI": {"role": "data"}, "TIE": {}},
        "outputs": {"QN": {"clock": "CLK", "group": {
            "type": "ff", "variables": ["IQN", "IQNN"], "clocked_on": "CLK",
            "next_state": "!((D*!SE)+(SE*SI))", "clear": "!RESETN"}}},
    }


def test_clock_when_names_next_state_inputs_asynchronous_pins_and_stored_value():
    description = scan_description()
    assert characterise.clock_when_pins(description, "CLK") == ["D", "RESETN", "SE", "SI", "QN"]
    keyed = characterise.when_key(description, "CLK")
    # SE=1 with SI equal to Q holds QN; SE=0 with D unlike Q moves it: never one when
    holds = keyed("D=1 RESETN=1 SE=1 SI=0 TIE=0 QN=1")
    moves = keyed("D=0 RESETN=1 SE=0 SI=0 TIE=0 QN=1")
    assert holds != moves
    assert keyed("D=1 RESETN=1 SE=1 SI=0 TIE=1 QN=1") == holds
    with pytest.raises(CharacteriseError, match="lacks SE"):
        keyed("D=1 RESETN=1 SI=0 QN=1")


def test_clock_when_rejects_a_function_of_an_unknown_pin():
    description = scan_description()
    description["outputs"]["QN"]["group"]["next_state"] = "!(D*EN)"
    with pytest.raises(CharacteriseError, match="EN, which is no input"):
        characterise.clock_when_pins(description, "CLK")
    with pytest.raises(CharacteriseError, match="clocks no output"):
        characterise.clock_when_pins(scan_description(), "D")


@pytest.mark.parametrize("first, second", [(0.49, 0.51), (0.51, 0.49)])
def test_two_states_with_unlike_energy_under_one_when_fail(first, second):
    groups = {}
    characterise.add_group(groups, "D=1 QN=1", {"rise_power": [first]}, "CLK")
    characterise.add_group(groups, "D=1 QN=1", {"rise_power": [first]}, "CLK")
    with pytest.raises(CharacteriseError, match="under one when"):
        characterise.add_group(groups, "D=1 QN=1", {"rise_power": [second]}, "CLK")


def test_power_groups_hold_every_edge_of_their_state(latch_description, flop_description):
    from pewter_arcs.sequence import Navigator

    pins = {"pins": {"CLK": {"role": "enable"}, "D": {"role": "data"}}}
    latch = Navigator(latch_description["machine"])
    keyed = characterise.when_key(dict(latch_description, **pins), "CLK")
    table = [0.1] * 7
    both = {"rise_power": table, "fall_power": table}
    clock = {"D=0 Q=0": both, "D=1 Q=1": both, "D=1 Q=0": {"rise_power": table},
             "D=0 Q=1": {"rise_power": table}}
    assert characterise.missing_edges(latch, "CLK", clock, keyed, True) == []
    # a missing table, and one that no edge of the state can use, both fail
    short = dict(clock, **{"D=1 Q=1": {"rise_power": table}})
    assert "when D=1 Q=1" in characterise.missing_edges(latch, "CLK", short, keyed, True)[0]
    extra = dict(clock, **{"D=1 Q=0": both})
    assert "when D=1 Q=0" in characterise.missing_edges(latch, "CLK", extra, keyed, True)[0]
    # D's own power exists only with the latch closed, a missing state fails
    data = {"CLK=0 Q=0": both, "CLK=0 Q=1": both}
    assert characterise.missing_edges(latch, "D", data, lambda state: state, False) == []
    assert characterise.missing_edges(latch, "D", {"CLK=0 Q=0": both}, lambda state: state,
                                      False)
    # every flip-flop state has both clock edges
    flop = Navigator(flop_description["machine"])
    flop_keyed = characterise.when_key(dict(flop_description, **pins), "CLK")
    groups = {f"D={d} QN={q}": both for d in (0, 1) for q in (0, 1)}
    assert characterise.missing_edges(flop, "CLK", groups, flop_keyed, True) == []
    groups["D=0 QN=0"] = {"rise_power": table}
    assert characterise.missing_edges(flop, "CLK", groups, flop_keyed, True)


@pytest.mark.parametrize("reverse", [False, True])
def test_slowest_within_a_condition_in_both_orders(reverse):
    enabled = [{"ENA": 1, "SE": 0, "GCLK": 1}, {"ENA": 0, "SE": 1, "GCLK": 1}]
    events = [{"delay": 30e-12, "state": enabled[0]}, {"delay": 31e-12, "state": enabled[1]},
              {"delay": 40e-12, "state": {"ENA": 0, "SE": 0, "GCLK": 1}}]
    if reverse:
        events.reverse()
    assert characterise.slowest_in(events, enabled)["delay"] == 31e-12
    assert characterise.slowest_in(events, [{"ENA": 1, "SE": 1, "GCLK": 1}]) is None
