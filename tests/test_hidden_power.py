"""Hidden power of D on DFFHQNx2 and on the closed DHLx1, of D, SE and SI on SDFHx1 and of ENA
and SE on ICGx1, rising and falling, against a second simulation with a 0.25 ps step cap and the
simulator's default tolerances (design review C4)."""

import pytest

from pewter_arcs import characterise, decks, discover
from pewter_arcs.harness import Cell
from pewter_arcs.spice import Failure, execute, run_jobs

SLEW = 5e-12
LOAD = 1.44e-15
SHARE = 0.10
FLOOR_FJ = 0.003


def both_settings(kit, build, simulator, name, output, load):
    """D's still events with the step settings and with the fine-step reference."""
    cell = Cell(kit, name, build)
    description = discover.discover(cell, simulator, build, workers=2)
    found = []
    for settings in (decks.SETTINGS, decks.REFERENCE):
        plan = characterise.Plan(cell, description, simulator, kit.header(),
                                 kit.cell_tables(cell.name), characterise.Options(workers=2),
                                 settings)
        result = execute(simulator, plan.still_job("D", SLEW, output, load, "second simulation"))
        assert not isinstance(result, Failure), result
        found.append({(event["edge"], characterise.state_text(event["state"])):
                      event["energy"].total for event in result})
    return found


def test_hidden_power_of_d_against_a_fine_step_run(kit, build, simulator):
    ours, reference = both_settings(kit, build, simulator, "DFFHQNx2", "QN", LOAD)
    assert set(ours) == set(reference) and len(ours) == 8
    assert {edge for edge, _ in ours} == {"rise", "fall"}
    for key, value in reference.items():
        assert abs(ours[key] - value) <= max(SHARE * abs(value), FLOOR_FJ), key
    # with the clock high the master is shut: rising D draws charge back into VDD
    assert reference[("rise", "CLK=1 QN=1")] < 0 < reference[("fall", "CLK=1 QN=1")]


def test_hidden_power_of_the_closed_latch_against_a_fine_step_run(kit, build, simulator):
    ours, reference = both_settings(kit, build, simulator, "DHLx1", "Q", 0.72e-15)
    # D moves Q whenever CLK is high, so every still event has the latch closed
    assert set(ours) == set(reference) == {(edge, f"CLK=0 Q={stored}") for edge in ("rise", "fall")
                                           for stored in (0, 1)}
    for key, value in reference.items():
        assert abs(ours[key] - value) <= max(SHARE * abs(value), FLOOR_FJ), key



# one state a pin where its edge moves the master's input, with the master open (CLK low)
SCAN_STATES = {"D": {"CLK": 0, "SE": 0, "SI": 0, "QN": 1},
               "SE": {"CLK": 0, "D": 0, "SI": 1, "QN": 1},
               "SI": {"CLK": 0, "SE": 1, "D": 0, "QN": 1}}


def fine_step_pairs(kit, build, simulator, name, output, states):
    """{pin: (ours, reference)}: each pin's still events in its state, with the step settings and
    with the fine-step reference, all runs on the pool at once."""
    cell = Cell(kit, name, build)
    description = discover.discover(cell, simulator, build, workers=2)
    jobs = []
    for settings in (decks.SETTINGS, decks.REFERENCE):
        plan = characterise.Plan(cell, description, simulator, kit.header(),
                                 kit.cell_tables(cell.name), characterise.Options(),
                                 settings)
        jobs += [plan.still_job(pin, SLEW, output, LOAD, "second simulation", state)
                 for pin, state in sorted(states.items())]
    results = run_jobs(simulator, jobs, label=f"{name} hidden power")
    for result in results:
        assert not isinstance(result, Failure), result
    found = [{event["edge"]: event["energy"].total for event in result} for result in results]
    pins = sorted(states)
    return {pin: (found[position], found[position + len(pins)])
            for position, pin in enumerate(pins)}


@pytest.fixture(scope="module")
def scan_events(kit, build, simulator):
    return fine_step_pairs(kit, build, simulator, "SDFHx1", "QN", SCAN_STATES)


# the latch open (CLK low) and the other enable low, so the pin moves what the latch takes in
GATE_STATES = {"ENA": {"CLK": 0, "SE": 0, "GCLK": 0}, "SE": {"CLK": 0, "ENA": 0, "GCLK": 0}}


@pytest.fixture(scope="module")
def gate_events(kit, build, simulator):
    return fine_step_pairs(kit, build, simulator, "ICGx1", "GCLK", GATE_STATES)


@pytest.mark.parametrize("events, pin", [("scan_events", pin) for pin in sorted(SCAN_STATES)] +
                         [("gate_events", pin) for pin in sorted(GATE_STATES)])
def test_hidden_power_of_each_input_against_a_fine_step_run(request, events, pin):
    ours, reference = request.getfixturevalue(events)[pin]
    assert set(ours) == set(reference) == {"rise", "fall"}
    for edge, value in reference.items():
        assert abs(ours[edge] - value) <= max(SHARE * abs(value), FLOOR_FJ), (pin, edge)


@pytest.mark.parametrize("pin", sorted(GATE_STATES))
def test_a_clock_gate_enable_moves_the_latch_input(gate_events, pin):
    """The latch's input node moves, so both edges cost well over the floor."""
    _, reference = gate_events[pin]
    assert min(reference.values()) > 0.1
