"""DHLx1's rising D with the latch closed, simulated again in a deck of its own with a fine step
and the reference tolerances, against the committed sample's entry and the kit's groups."""

import sys
from pathlib import Path

import pytest

from pewter_arcs import kitenergy, power

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import kit_energy_event  # noqa: E402

SAMPLE = ROOT / "lib" / "pewter_asap7_R_tt_sample.lib"
EVENTS = ROOT / "lib" / "pewter_asap7_R_tt_sample_events.csv"
SLEW = 5e-12
STATES = ("CLK=0 Q=0", "CLK=0 Q=1")


@pytest.fixture(scope="module")
def found(kit, build, simulator):
    plan = kit_energy_event.plan_of(kit, build, simulator, "DHLx1", workers=2)
    ours = power.read_library(SAMPLE)
    theirs = power.read_library(kit.liberty)
    return {state: kit_energy_event.figures(plan, ours, theirs, EVENTS, "D", "rise",
                                            kitenergy.parse_state(state, "test"), SLEW,
                                            ["n_m2_d"])
            for state in STATES}


@pytest.mark.parametrize("state", STATES)
def test_the_library_entry_against_the_second_simulation(found, state):
    item = found[state]
    simulated = item["simulated"]["energy"]
    assert abs(item["entry"] - simulated) <= max(0.10 * abs(simulated), 0.003), \
        (state, item["entry"], simulated)


@pytest.mark.parametrize("state", STATES)
def test_the_charges_of_the_second_simulation_balance(found, state):
    item = found[state]
    charges = item["simulated"]["charges"]
    assert abs(item["simulated"]["residue"]) < 0.01 * abs(charges["D"])
    assert charges["D"] == pytest.approx(item["charge"], rel=0.10)


def test_the_kit_entry_is_that_of_the_state_whose_stack_node_starts_low(found):
    """The kit writes one group of D when !CLK for both levels of Q. With Q low the node between
    D's NMOS and the clocked NMOS holds about 0.5 V from the last open phase and D's rise
    discharges it into VSS; with Q high it starts near 0 V, and the kit's groups match that
    state's halves of the VDD energy and of VDD times the VSS charge."""
    low, high = found["CLK=0 Q=0"], found["CLK=0 Q=1"]
    assert low["simulated"]["voltages"]["n_m2_d"][0] > 0.4
    assert high["simulated"]["voltages"]["n_m2_d"][0] < 0.1
    for half, group in (("half_vdd", "VDD"), ("half_vss", "VSS")):
        assert abs(kit_energy_event.relative(high[half], high["kit"][group])) < 0.10
        assert abs(kit_energy_event.relative(low[half], low["kit"][group])) > 0.30
    assert kit_energy_event.relative(low["compared"], low["kit_sum"]) > kitenergy.BOUND
    assert abs(kit_energy_event.relative(high["compared"], high["kit_sum"])) < kitenergy.BOUND


def test_the_section_replaces_its_own_and_keeps_the_rest():
    report = "# Report\n\ntext\n\n## Second simulation of X\n\nold\n\n## Later\n\nkept\n"
    text = kit_energy_event.replace_section(report, "## Second simulation of Y\n\nnew\n")
    assert text == "# Report\n\ntext\n\n## Later\n\nkept\n\n## Second simulation of Y\n\nnew\n"
    assert kit_energy_event.replace_section(text, "## Second simulation of Y\n\nnew\n") == text
    assert kit_energy_event.replace_section("", "## Second simulation\n") == \
        "## Second simulation\n"
