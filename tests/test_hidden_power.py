"""Hidden power of D on DFFHQNx2 and on the closed DHLx1, rising and falling, against a second
simulation with a 0.25 ps step cap and the simulator's default tolerances (design review C4)."""

from pewter_arcs import characterise, decks, discover
from pewter_arcs.harness import Cell
from pewter_arcs.spice import Failure, execute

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
