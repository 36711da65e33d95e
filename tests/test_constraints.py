"""Constraint probes: the states they start from, and the exact bound of written values."""

import math
import re
from pathlib import Path

import pytest

from pewter_arcs import characterise, constraints, discover
from pewter_arcs.harness import Cell

SAMPLE = Path(__file__).resolve().parent.parent / "lib" / "pewter_asap7_R_tt_sample.lib"


class StubCell:
    name = "FLOP"
    vdd = 0.7


def stub_plan(description):
    plan = characterise.Plan.__new__(characterise.Plan)
    plan.description = description
    plan.navigator = characterise.Navigator(description["machine"])
    return plan


def test_probes_start_where_the_capture_moves_the_output(flop_description):
    description = dict(flop_description)
    description["constraints"] = [
        {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"},
        {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising"},
        {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width"}]
    found = {probe.name: probe for probe in constraints.probes(stub_plan(description))}
    # QN = !D after the rising edge: setup of a rising D starts at D=0 with QN=1
    setup = found["setup D rise"]
    assert setup.node == ((0, 0), (1,)) and (setup.direction, setup.expected) == (-1, 0)
    # hold of a rising D captures the old 0, so it starts at D=0 with QN=0
    hold = found["hold D rise"]
    assert hold.node == ((0, 0), (0,)) and (hold.direction, hold.expected) == (+1, 1)
    assert found["hold D fall"].node == ((0, 1), (1,))
    assert sorted(name for name in found if name.startswith("pulse")) == [
        "pulse CLK fall when D=0", "pulse CLK fall when D=1", "pulse CLK rise when D=0",
        "pulse CLK rise when D=1"]
    low = found["pulse CLK fall when D=1"]
    assert low.node[0] == (1, 1) and low.expected == 0


def test_latch_probes_refer_to_the_closing_edge(latch_description):
    found = {probe.name: probe for probe in constraints.probes(stub_plan(latch_description))}
    # setup: D passes the open latch, the delay runs from D, the falling CLK keeps it
    setup = found["setup D rise"]
    assert setup.node == ((1, 0), (0,)) and setup.capture == "fall"
    assert (setup.origin, setup.criterion, setup.direction, setup.expected) == \
        ("data", "delay", +1, 1)
    assert found["setup D fall"].node == ((1, 1), (1,))
    # hold: D moves after the falling CLK and Q must keep the old value
    hold = found["hold D rise"]
    assert hold.node == ((1, 0), (0,)) and hold.capture == "fall"
    assert (hold.criterion, hold.expected) == ("still", 0)
    assert (found["hold D fall"].criterion, found["hold D fall"].expected) == ("still", 1)
    # only the pulse that opens the latch
    assert sorted(name for name in found if name.startswith("pulse")) == [
        "pulse CLK rise when D=0", "pulse CLK rise when D=1"]
    assert found["pulse CLK rise when D=1"].node == ((0, 1), (0,))


def test_flip_flop_probes_keep_the_clock_origin(flop_description):
    description = dict(flop_description, constraints=[
        {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"}])
    for probe in constraints.probes(stub_plan(description)):
        assert (probe.origin, probe.criterion, probe.capture) == ("clock", "delay", "rise")


def test_still_output_excursion_read_as_growth():
    limit = constraints.STILL_SHARE * 0.7
    assert constraints.still_growth(0.0, 0.7) == 0.0
    assert constraints.still_growth(0.999 * limit, 0.7) < constraints.CRITERION
    assert constraints.still_growth(1.001 * limit, 0.7) > constraints.CRITERION
    assert constraints.still_growth(math.inf, 0.7) == math.inf
    with pytest.raises(constraints.ConstraintError):
        constraints.still_growth(-0.01, 0.7)


@pytest.mark.parametrize("reverse", [False, True])
def test_excursion_is_the_largest_in_either_order(reverse):
    import numpy as np

    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    dip, bump = [0.7, 0.55, 0.7, 0.66, 0.7], [0.7, 0.66, 0.7, 0.55, 0.7]
    values = np.array(bump if reverse else dip)
    assert constraints.excursion(time, values, 0.7, 0.5) == pytest.approx(0.15)
    # before start nothing counts
    assert constraints.excursion(time, values, 0.7, 1.5) == pytest.approx(0.15 if reverse
                                                                          else 0.04)
    with pytest.raises(constraints.ConstraintError):
        constraints.excursion(time, values, 0.7, 5.0)


def test_an_unsearched_constraint_fails(flop_description):
    description = dict(flop_description)
    description["constraints"] = [{"pin": "D", "related_pin": "CLK",
                                   "timing_type": "recovery_rising"}]
    with pytest.raises(constraints.ConstraintError, match="not searched yet"):
        constraints.probes(stub_plan(description))


def written(kind, edge, cell="DFFHQNx2"):
    """The sample's value at the first slew of both axes."""
    text = SAMPLE.read_text()
    text = text[text.index(f"cell ({cell}_ASAP7_75t_R)"):]
    block = text[text.index(f"timing_type : {kind};"):]
    block = block[block.index(f"{edge}_constraint"):]
    return float(re.search(r'values \( \\\s*"([-\d.e]+),', block).group(1))


@pytest.fixture(scope="module")
def runners(kit, build, simulator):
    """A plan and probe runner of a cell, made once a cell."""
    made = {}

    def runner(name):
        if name not in made:
            cell = Cell(kit, name, build)
            description = discover.discover(cell, simulator, build, workers=2)
            plan = characterise.Plan(cell, description, simulator, kit.header(),
                                     kit.cell_tables(cell.name), characterise.Options(workers=2))
            load = plan.arc_indices(plan.clock_arcs()[0])[0]["index_2"][0] * 1e-15
            made[name] = (plan, constraints.Runner(plan, load))
        return made[name]

    return runner


@pytest.mark.parametrize("cell, kind, edge", [
    ("DFFHQNx2", "setup_rising", "rise"), ("DFFHQNx2", "setup_rising", "fall"),
    ("DFFHQNx2", "hold_rising", "rise"), ("DFFHQNx2", "hold_rising", "fall"),
    ("DHLx1", "setup_falling", "rise"), ("DHLx1", "setup_falling", "fall"),
    ("DHLx1", "hold_falling", "rise"), ("DHLx1", "hold_falling", "fall")])
def test_the_written_bound_lies_within_the_tolerance_of_the_criterion(runners, cell, kind, edge):
    """Direct runs half the tolerance either side of the sample's value at 5 ps. DHLx1 refers to
    its closing edge: setup by the growth of D to Q, hold by a still Q."""
    plan, run = runners(cell)
    check = kind.split("_")[0]
    probe = next(probe for probe in constraints.probes(plan)
                 if probe.name == f"{check} D {edge}")
    value = written(kind, edge, cell)
    slew = 5.0
    reference = run.run(run.job(probe, constraints.LONG_SKEW_PS, slew, slew, "bound reference"))
    assert math.isfinite(reference)

    def growth(skew, name):
        found = run.run(run.job(probe, skew, slew, slew, name))
        if probe.criterion == "still":
            return constraints.still_growth(found, plan.cell.vdd)
        return found / reference - 1.0

    assert growth(value - constraints.TOLERANCE_PS, "bound short") > constraints.CRITERION
    assert growth(value + constraints.TOLERANCE_PS, "bound long") < constraints.CRITERION
    if probe.criterion == "still":
        assert constraints.still_growth(reference, plan.cell.vdd) < constraints.CRITERION


class StubRunner:
    """Probes that capture from 30 ps of pulse width; counts the runs it makes."""

    class cell:
        slew_span = 0.8

    def __init__(self):
        self.runs = 0

    def job(self, probe, skew, pin_slew, clock_slew, name):
        return skew

    def run(self, skew):
        self.runs += 1
        return 0.0 if skew >= 30.0 else math.inf


def test_a_pulse_search_counts_only_the_runs_it_makes():
    probe = constraints.Probe("pulse", "CLK", "CLK", "rise", ((0, 1), (1,)), "QN", -1, 0,
                              {"D": 1})
    runner = StubRunner()
    # at 40 ps the ramp is 50 ps, so pulses under 25 ps are failures without a run
    (point,) = constraints.search_row(runner, probe, None, [40.0])
    assert abs(point.value - 30.0) <= constraints.TOLERANCE_PS
    assert point.runs == runner.runs and point.reason is None
