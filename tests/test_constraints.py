"""Constraint probes: the states they start from, and the exact bound of written values."""

import math
import re
from pathlib import Path

import pytest

from pewter_arcs import characterise, constraints, discover
from pewter_arcs.harness import Cell

from conftest import MadeUpRunner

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
                                   "timing_type": "skew_rising"}]
    with pytest.raises(constraints.ConstraintError, match="not searched yet"):
        constraints.probes(stub_plan(description))
    # recovery needs a set or reset pin with its active level
    description["constraints"] = [{"pin": "D", "related_pin": "CLK",
                                   "timing_type": "recovery_rising"}]
    with pytest.raises(constraints.ConstraintError, match="no active level"):
        constraints.probes(stub_plan(description))


def written(kind, edge, cell="DFFHQNx2", when=None):
    """The sample's value at the first slew of both axes (of its one axis for a pulse)."""
    text = SAMPLE.read_text()
    text = text[text.index(f"cell ({cell}_ASAP7_75t_R)"):]
    text = text[:text.index("\n  cell (") if "\n  cell (" in text else len(text)]
    block = text[text.index(f"timing_type : {kind};" + (f'\n        when : "{when}";'
                                                         if when else "")):]
    block = block[block.index(f"{edge}_constraint"):]
    return float(re.search(r'values \(\s*\\?\s*"([-\d.e]+)[,"]', block).group(1))


@pytest.fixture(scope="module")
def runners(kit, build, simulator):
    """A plan and probe runner of a cell, made once a cell, whose probes run whole from time
    zero, not from the saved state that characterisation uses, at the sample's probe load."""
    from pewter_arcs import constraintgate, decks

    load = constraintgate.library_loads(SAMPLE)[0]

    made = {}

    def runner(name):
        if name not in made:
            cell = Cell(kit, name, build)
            description = discover.discover(cell, simulator, build, workers=2)
            plan = characterise.Plan(cell, description, simulator, kit.header(),
                                     kit.cell_tables(cell.name), characterise.Options(workers=2),
                                     decks.WHOLE)
            made[name] = (plan, constraints.Runner(plan, load))
        return made[name]

    return runner


@pytest.mark.parametrize("cell, kind, edge", [
    ("DFFHQNx2", "setup_rising", "rise"), ("DFFHQNx2", "setup_rising", "fall"),
    ("DFFLQNx1", "hold_falling", "rise"), ("DFFLQNx1", "hold_falling", "fall"),
    ("DHLx1", "setup_falling", "rise"), ("DHLx1", "setup_falling", "fall"),
    ("DHLx1", "hold_falling", "rise"), ("DHLx1", "hold_falling", "fall")])
def test_the_written_bound_lies_within_the_tolerance_of_the_criterion(runners, cell, kind, edge):
    """Direct runs at the sample's value at 5 ps, which is the passing end of its search, and
    one tolerance short of it. DHLx1 refers to its closing edge: setup by the growth of D to
    Q, hold by a still Q."""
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
    assert growth(value, "bound written") <= constraints.CRITERION
    if probe.criterion == "still":
        assert constraints.still_growth(reference, plan.cell.vdd) < constraints.CRITERION


class StubRunner:
    """Probes that capture from 30 ps of pulse width; counts the runs it makes."""

    class cell:
        slew_span = 0.8

    load = 1.44e-15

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
    point = constraints.search_point(runner, constraints.References(runner), probe, None, 40.0,
                                     constraints.FIRST_SEED_PS["pulse"],
                                     constraints.FIRST_HALF_WIDTH_PS)
    assert abs(point.value - 30.0) <= constraints.TOLERANCE_PS
    assert point.runs == runner.runs and point.reason is None


def test_setup_and_hold_of_a_rising_d_use_references_of_opposite_edges(runners):
    plan, run = runners("DFFHQNx2")
    found = {probe.name: probe for probe in constraints.probes(plan)}
    setup, hold = found["setup D rise"], found["hold D rise"]
    # setup captures the new 1 (QN falls), hold captures the old 0 (QN rises)
    assert (setup.direction, hold.direction) == (-1, +1)
    keys = [constraints.reference_key(probe, run.load, 5.0, 5.0) for probe in (setup, hold)]
    assert keys[0] != keys[1]
    # the clock-to-output reference does not depend on the constrained pin's slew
    assert constraints.reference_key(setup, run.load, 5.0, 320.0) == keys[0]
    assert constraints.reference_key(setup, run.load, 10.0, 5.0) != keys[0]


def test_a_latch_setup_reference_depends_on_the_data_slew(latch_description):
    setup = {probe.name: probe for probe in
             constraints.probes(stub_plan(latch_description))}["setup D rise"]
    assert setup.origin == "data"
    assert constraints.reference_key(setup, 0.72e-15, 5.0, 5.0) != \
        constraints.reference_key(setup, 0.72e-15, 5.0, 320.0)


class CountingRunner:
    load = 1.44e-15

    class cell:
        vdd = 0.7
        slew_span = 0.8

    def __init__(self):
        self.made = []

    def job(self, probe, skew, pin_slew, clock_slew, name):
        return (skew, pin_slew, clock_slew)

    def run(self, job):
        self.made.append(job)
        return 60e-12


def test_one_reference_run_a_key():
    runner = CountingRunner()
    references = constraints.References(runner)
    probe = constraints.Probe("setup", "D", "CLK", "rise", ((0, 0), (1,)), "QN", -1, 0)
    assert references.get(probe, 5.0, 5.0)[2] is True
    assert references.get(probe, 5.0, 80.0)[2] is False
    assert references.get(probe, 10.0, 5.0)[2] is True
    assert [job[2] for job in runner.made] == [5.0, 10.0]


def test_seed_from_the_plane_the_line_and_the_one_before():
    first, second = [5.0, 10.0, 20.0], [5.0, 10.0, 20.0]
    values = [[10.0, 12.0, 15.0], [11.0, 13.5, None], [None, None, None]]
    # plane through the three neighbours before it; no neighbour has a plane of its own
    assert constraints.seed(values, 1, 1, first, second) == (
        12.0 + 11.0 - 10.0, constraints.PLANE_HALF_WIDTH_PS)
    # along the first row, the mean of the lines in the slew (+4) and in the index (+2)
    assert constraints.seed(values, 0, 2, first, second) == (
        12.0 + 0.5 * (2.0 + 1.0) * (12.0 - 10.0), constraints.LINE_HALF_WIDTH_PS)
    assert constraints.seed(values, 1, 0, first, second) == (10.0, constraints.SEED_HALF_WIDTH_PS)
    assert constraints.seed(values, 0, 0, first, second) is None
    # a named neighbour without a value gives no seed
    assert constraints.seed(values, 2, 1, first, second) is None
    # the plane at (2, 2) moves by the mean of its misses at (1, 2) and (2, 1)
    values = [[10.0, 12.0, 15.0], [11.0, 13.5, 17.0], [12.5, 15.5, None]]
    misses = (17.0 - (15.0 + 13.5 - 12.0)) + (15.5 - (13.5 + 12.5 - 11.0))
    assert constraints.seed(values, 2, 2, first, second) == pytest.approx(
        (17.0 + 15.5 - 13.5 + misses / 2, constraints.PLANE_HALF_WIDTH_PS))
    assert constraints.neighbours(2, 2) == [(1, 2), (2, 1), (1, 1)]
    # a sparser axis than the kit's doubling steps widens the bracket by its step ratio
    sparse = [5.0, 40.0, 320.0]
    assert constraints.spread(sparse, 2) == 4.0 and constraints.spread(first, 2) == 1.0
    assert constraints.spread(sparse, 1) == 1.0
    assert constraints.seed([[50.0, 53.0, None]], 0, 2, [None], sparse)[1] == \
        4.0 * constraints.LINE_HALF_WIDTH_PS
    assert constraints.neighbours(0, 3) == [(0, 2), (0, 1)]
    assert constraints.neighbours(1, 0) == [(0, 0)]


def test_the_tables_do_not_depend_on_the_order_runs_end(monkeypatch):
    """Searches on a made-up boundary whose probes end in a seeded random order: one worker
    and four give the same values."""
    import random
    import time

    def boundary(pin_slew, clock_slew):
        return 3.0 + 0.11 * pin_slew - 0.07 * clock_slew + 0.0004 * pin_slew * clock_slew

    class Runner(MadeUpRunner):
        def __init__(self, plan, load):
            self.random = random.Random(7)

        def run(self, job):
            _, skew, pin_slew, clock_slew = job
            time.sleep(self.random.random() * 0.002)
            if skew >= constraints.LONG_SKEW_PS:
                return 60e-12
            return 60e-12 * (1.0 + 0.2 * (skew < boundary(pin_slew, clock_slew)))

    probe = constraints.Probe("setup", "D", "CLK", "rise", ((0, 0), (1,)), "QN", -1, 0)
    monkeypatch.setattr(constraints, "Runner", Runner)
    monkeypatch.setattr(constraints, "probes", lambda plan: [probe])
    axis = [5.0, 10.0, 20.0, 40.0, 80.0]

    class Plan:
        description = {"constraints": []}

        class options:
            workers = None

    tables = [constraints.constraint_tables(Plan, lambda found: (axis, axis), 1.44e-15, workers)
              for workers in (1, 4)]
    values = [[[point.value for point in row] for row in table["setup D rise"][3]]
              for table in tables]
    assert values[0] == values[1]
    assert all(abs(value - boundary(pin, clock)) <= constraints.TOLERANCE_PS
               for row, pin in zip(values[0], axis) for value, clock in zip(row, axis))


def test_the_estimate_against_a_hand_calculation():
    axis = [5.0, 10.0, 20.0, 40.0]
    line = [10.0, 12.0, 15.0, 30.0]
    # last interval: the parabola through (10, 12), (20, 15), (40, 30) is
    # 12 - 0.15 x + 0.015 x^2, which gives 21 at the centre, 30, where the line gives 22.5
    estimate, value = constraints.interval_estimates(axis, line)[2]
    assert value == pytest.approx(21.0) and estimate == pytest.approx(1.5)
    # first interval: the parabola through (5, 10), (10, 12), (20, 15) is
    # 23/3 + 0.5 x - x^2 / 150, which gives 11.0417 at 7.5, where the line gives 11
    estimate, value = constraints.interval_estimates(axis, line)[0]
    assert value == pytest.approx(23.0 / 3.0 + 3.75 - 56.25 / 150.0)
    assert estimate == pytest.approx(value - 11.0)


def test_the_bound_and_the_worst_line_in_either_order():
    assert constraints.bound(40.0) == pytest.approx(2.0)
    assert constraints.bound(41.0) == pytest.approx(2.05)
    assert constraints.bound(-60.0) == pytest.approx(3.0)
    axis = [5.0, 10.0, 20.0]
    flat, bent = [1.0, 1.0, 1.0], [1.0, 3.0, 9.0]
    for lines in ([flat, bent], [bent, flat]):
        share, estimate, _ = constraints.worst_intervals(axis, lines)[1]
        # the parabola through the bent line is -1/3 + 0.2 x + x^2 / 75: 17/3 at 15, line 6
        assert estimate == pytest.approx(1.0 / 3.0) and share == pytest.approx(1.0 / 6.0)


class CurvedRunner:
    """Probes of a made-up boundary v(pin, clock); a search passes where the skew reaches it."""
    load = 1.44e-15

    class cell:
        vdd = 0.7
        slew_span = 0.8

    def __init__(self, boundary):
        self.boundary = boundary
        self.searched = []

    def job(self, probe, skew, pin_slew, clock_slew, name):
        return skew, pin_slew, clock_slew

    def run(self, job):
        skew, pin_slew, clock_slew = job
        self.searched.append(job)
        if skew >= constraints.LONG_SKEW_PS:
            return 60e-12
        return 60e-12 * (1.0 + 0.2 * (skew < self.boundary(pin_slew, clock_slew)))


def refined(boundary, first, second):
    probe = constraints.Probe("setup", "D", "CLK", "rise", ((0, 0), (1,)), "QN", -1, 0)
    runner = CurvedRunner(boundary)
    references = constraints.References(runner)
    points = [[constraints.search_point(runner, references, probe, pin, clock,
                                        boundary(pin, clock), 2.0)
               for clock in second] for pin in first]
    table = constraints.Table(probe, list(first), list(second), points)
    constraints.refine(runner, references, {"t": table}, 2)
    return table


def test_a_gentle_table_gains_no_point():
    table = refined(lambda pin, clock: 20.0 + 0.05 * pin - 0.03 * clock,
                    [5.0, 10.0, 20.0, 40.0], [5.0, 10.0, 20.0, 40.0])
    assert table.added == {"first": 0, "second": 0} and table.misses() == []


def test_a_bent_axis_gains_its_centre_and_every_search_is_in_the_table():
    # bent in the related-pin slew only: 1.2 ps between points at 30 ps, over half the bound
    table = refined(lambda pin, clock: 10.0 + 0.012 * clock ** 2,
                    [5.0, 10.0, 20.0], [5.0, 10.0, 20.0, 40.0])
    assert table.added["first"] == 0 and table.added["second"] >= 1
    assert 30.0 in table.second
    assert all(len(row) == len(table.second) for row in table.points)
    assert all(point.value is not None for row in table.points for point in row)


def test_a_table_that_refinement_cannot_bring_within_the_bound_is_listed():
    # after 180 and 250 ps join each axis, 110 ps still reads 4.9 ps off against 2 ps
    table = refined(lambda pin, clock: 0.001 * (clock - 5.0) ** 2 + 0.001 * (pin - 5.0) ** 2,
                    [5.0, 40.0, 320.0], [5.0, 40.0, 320.0])
    assert table.added == {"first": 2, "second": 2}
    misses = table.misses()
    assert misses and all("against a bound of" in miss for miss in misses)


@pytest.mark.parametrize("cell, edge, level", [
    ("DFFHQNx2", "rise", 1), ("DFFHQNx2", "fall", 1), ("DFFLQNx1", "rise", 0),
    ("DFFLQNx1", "fall", 0), ("DHLx1", "rise", 1)])
def test_a_direct_run_at_each_written_pulse_width_captures(runners, cell, edge, level):
    """Whole runs at the sample's pulse width at 5 ps, and one tolerance short of it."""
    plan, run = runners(cell)
    probe = next(probe for probe in constraints.probes(plan)
                 if probe.name == f"pulse CLK {edge} when D={level}")
    value = written("min_pulse_width", edge, cell, "D" if level else "!D")
    assert run.run(run.job(probe, value, None, 5.0, "pulse written")) == 0.0
    assert math.isinf(run.run(run.job(probe, value - constraints.TOLERANCE_PS, None, 5.0,
                                      "pulse short")))


def test_a_table_with_a_failed_search_is_neither_refined_nor_estimated():
    probe = constraints.Probe("setup", "D", "CLK", "rise", ((0, 0), (1,)), "QN", -1, 0)
    runner = CurvedRunner(lambda pin, clock: 0.001 * (clock - 5.0) ** 2)
    points = [[constraints.Point(value) for value in (0.0, 1.2, 99.2)],
              [constraints.Point(0.0), constraints.Point(reason="no boundary"),
               constraints.Point(99.2)]]
    table = constraints.Table(probe, [5.0, 40.0], [5.0, 40.0, 320.0], points)
    constraints.refine(runner, constraints.References(runner), {"t": table}, 1)
    assert table.added == {"first": 0, "second": 0} and table.misses() == []
    assert runner.searched == []
