import pytest

from pewter_arcs import characterise, decks, steps
from pewter_arcs.harness import Cell
from pewter_arcs.spice import Failure, Simulator, execute
from pewter_arcs.steps import StepError, compare, kind_verdicts, worst


@pytest.mark.parametrize("quantity, reference, inside, outside", [
    ("delay", 60e-12, 60.49e-12, 60.51e-12),
    ("slew", 20e-12, 19.51e-12, 19.49e-12),
    ("arc energy", 3.0, 3.029, 3.031),
    ("arc energy", 0.5, 0.5099, 0.5101),
    ("clock-only energy", 1.2, 1.2119, 1.2121),
    ("clock-only energy", -0.4, -0.4099, -0.4101),
    ("hidden-power energy", 0.04, 0.0429, 0.0431),
    ("hidden-power energy", -0.2, -0.2039, -0.2041),
    ("leakage", 184.6, 186.4, 186.5),
])
def test_each_limit_and_just_past_it(quantity, reference, inside, outside):
    assert compare("arc", "p", quantity, reference, inside).passed
    assert not compare("arc", "p", quantity, reference, outside).passed


def test_worst_in_both_orders_and_a_kind_that_misses():
    small = compare("arc", "a", "delay", 60e-12, 60.2e-12)
    large = compare("arc", "b", "arc energy", 1.0, 1.009)
    assert worst([small, large]) is large and worst([large, small]) is large
    missed = compare("still", "c", "hidden-power energy", 0.04, 0.0432)
    verdicts = kind_verdicts([small, large, missed], ["arc", "still"])
    assert verdicts["arc"][0] and not verdicts["still"][0]
    with pytest.raises(StepError, match="no compared point"):
        kind_verdicts([small], ["arc", "leakage"])
    with pytest.raises(StepError):
        worst([])


def test_missing_value_or_quantity_fails():
    with pytest.raises(StepError, match="no value"):
        compare("arc", "p", "delay", 60e-12, None)
    with pytest.raises(StepError, match="no value"):
        compare("arc", "p", "delay", float("nan"), 60e-12)
    with pytest.raises(StepError, match="no limit"):
        compare("arc", "p", "energy", 1.0, 1.0)


def test_abstol_is_at_most_one_percent_of_the_least_leakage_current():
    decks.check_abstol(264e-12, 2.64e-12)
    with pytest.raises(decks.DeckError, match="over 1%"):
        decks.check_abstol(99e-12, 1e-12)
    with pytest.raises(decks.DeckError, match="cannot bound"):
        decks.check_abstol(None, 1e-12)
    with pytest.raises(decks.DeckError, match="no leakage abstol"):
        decks.abstol("nokit")


def test_leakage_plan_check_fails_below_a_hundred_times_abstol(flop_description, monkeypatch):
    class Kit:
        corner = "tt"

    class StubCell:
        name = "FLOP"
        vdd = 0.7
        kit = Kit()

    plan = characterise.Plan.__new__(characterise.Plan)
    plan.cell = StubCell()
    plan.vdd = 0.7
    plan.navigator = characterise.Navigator(flop_description["machine"])
    plan.result = characterise.Result("FLOP")
    plan.options = characterise.Options()
    plan.simulator = None
    plan.leakage_job = lambda node, name, abstol: (node, abstol)
    tolerance = decks.abstol("tt")
    # least current just under 100 times abstol at 0.7 V
    power = 0.99 * 100 * tolerance * 0.7
    monkeypatch.setattr(characterise, "run_jobs", lambda simulator, jobs, workers, label:
                        [{"power": power, "supply": power, "residue": 0.0} for _ in jobs])
    with pytest.raises(characterise.CharacteriseError, match="over 1%"):
        plan.leakage()
    power = 1.01 * 100 * tolerance * 0.7
    assert len(plan.leakage()) == len(plan.navigator.nodes)


@pytest.fixture(scope="module")
def dff(kit, build):
    return Cell(kit, "DFFHQNx2", build)


def test_decks_carry_the_step_options(dff):
    deck = dff.deck("t", dff.schedule({pin: 0 for pin in dff.inputs}), {}, 1e-9, 10e-12)
    assert ".option klu method=gear trtol=0.15 chgtol=1e-16 abstol=1e-11" in deck
    assert deck.rstrip().splitlines()[-2].endswith(" 1e-11")
    reference = dff.deck("t", dff.schedule({pin: 0 for pin in dff.inputs}), {}, 1e-9, 0.25e-12,
                         template=decks.REFERENCE_TEMPLATE)
    assert "trtol" not in reference and "chgtol" not in reference
    for kind in ("discovery", "setup"):
        assert decks.SETTINGS[kind].template == decks.TEMPLATE
    restarted = dff.deck("t", dff.schedule({pin: 0 for pin in dff.inputs}), {}, 1e-9, 10e-12,
                         template=decks.RESTART_TEMPLATE, initial={"v(xdut.n_m0_g)": 0.7})
    assert ".option klu method=gear trtol=0.15 chgtol=1e-16 abstol=1e-11" in restarted
    assert ".ic v(xdut.n_m0_g)=0.7" in restarted
    for kind in ("arc", "still", "constraint"):
        assert decks.SETTINGS[kind].template == decks.RESTART_TEMPLATE
        assert decks.SETTINGS[kind].restart and not decks.WHOLE[kind].restart


def test_a_run_made_to_fail_is_retried_with_a_smaller_step_then_fails(kit, tmp_path, dff,
                                                                      flop_description):
    simulator = Simulator(kit, tmp_path, ngspice="false")
    description = dict(flop_description)
    plan = characterise.Plan(dff, description, simulator, kit.header(), {},
                             characterise.Options(workers=1))
    arc = description["arcs"][0]
    job = plan.arc_job(arc, 5e-12, 1.44e-15, 20e-12, "made to fail")
    assert job.max_step == decks.SETTINGS["arc"].max_step
    found = execute(simulator, job)
    assert isinstance(found, Failure)
    step = decks.SETTINGS["arc"].max_step
    assert f"max step {step:.3g} s" in found.reason and \
        f"max step {step * 0.25:.3g} s" in found.reason
    assert simulator.runs == 2


def test_constraint_probes_compare_delays_or_capture():
    from pewter_arcs.steps import constraint_comparison

    assert constraint_comparison("setup D rise at 30 ps", 60e-12, 60.4e-12).passed
    assert not constraint_comparison("setup D rise at 30 ps", 60e-12, 60.6e-12).passed
    assert constraint_comparison("pulse CLK rise at 45 ps", float("inf"), float("inf")).passed
    assert not constraint_comparison("pulse CLK rise at 45 ps", 0.0, float("inf")).passed
    assert not constraint_comparison("pulse CLK rise at 45 ps", float("inf"), 0.0).passed
    with pytest.raises(StepError, match="did not capture"):
        constraint_comparison("setup D rise at 12 ps", float("inf"), 61e-12)
    # a still output: both excursions on the same side of a tenth of VDD, just past it each way
    assert constraint_comparison("hold D rise at 18 ps", 0.0040, 0.0069, 0.7).passed
    assert not constraint_comparison("hold D rise at 18 ps", 0.0040, 0.0701, 0.7).passed
    assert not constraint_comparison("hold D rise at 18 ps", 0.0701, 0.0040, 0.7).passed
    assert not constraint_comparison("hold D rise at 18 ps", float("inf"), 0.004, 0.7).passed


@pytest.fixture(scope="module")
def dff_plans(kit, build, simulator, dff):
    from pewter_arcs import discover

    description = discover.discover(dff, simulator, build, workers=2)
    return {name: characterise.Plan(dff, description, simulator, kit.header(),
                                    kit.cell_tables(dff.name), characterise.Options(workers=2),
                                    settings)
            for name, settings in (("restart", decks.SETTINGS), ("whole", decks.WHOLE))}


def test_a_restarted_arc_run_matches_the_whole_run(dff_plans, simulator):
    """CLK to QN at 40 ps into 11.52 fF, both output edges, from the saved state and whole."""
    found = {}
    for name, plan in dff_plans.items():
        arc = plan.clock_arcs()[0]
        job = plan.arc_job(arc, 40e-12, 11.52e-15, 30e-12, "restart check")
        found[name] = execute(simulator, job)
        assert not isinstance(found[name], Failure)
    deck = dff_plans["restart"].arc_job(dff_plans["restart"].clock_arcs()[0], 40e-12, 11.52e-15,
                                        30e-12, "restart check").make(10e-12)
    assert ".ic v(qn)=" in deck and "#" not in deck.split(".ic", 1)[1]
    comparisons = steps.arc_comparisons("40 ps 11.52 fF", found["whole"], found["restart"],
                                        "arc restart")
    assert len(comparisons) == 2 * 4 and all(item.passed for item in comparisons)


def test_a_restarted_still_run_matches_the_whole_run(dff_plans, simulator):
    """D's still edges at 20 ps, each from its saved state and whole."""
    found = {name: execute(simulator, plan.still_job("D", 20e-12, "QN", 1.44e-15, "restart check"))
             for name, plan in dff_plans.items()}
    assert not any(isinstance(value, Failure) for value in found.values())
    comparisons = steps.still_comparisons("D 20 ps", found["whole"], found["restart"],
                                          dff_plans["restart"].description, "still restart")
    assert comparisons and all(item.passed for item in comparisons)


def test_a_restarted_probe_matches_the_whole_run(dff_plans, simulator):
    from pewter_arcs import constraints

    found = {}
    for name, plan in dff_plans.items():
        runner = constraints.Runner(plan, 1.44e-15)
        probe = next(probe for probe in constraints.probes(plan) if probe.name == "setup D fall")
        found[name] = runner.run(runner.job(probe, 15.0, 20.0, 40.0, "restart check"))
    assert abs(found["restart"] - found["whole"]) < 0.1e-12
