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


def test_arc_step_limits():
    assert characterise.arc_step(10e-12) == 1e-12
    assert characterise.arc_step(40e-12) == pytest.approx(1.6e-12)
    assert characterise.arc_step(400e-12) == 2e-12


def test_arc_step_just_past_each_limit():
    assert characterise.arc_step(24e-12) == 1e-12
    assert characterise.arc_step(26e-12) == pytest.approx(1.04e-12)
    assert characterise.arc_step(49e-12) == pytest.approx(1.96e-12)
    assert characterise.arc_step(51e-12) == 2e-12
