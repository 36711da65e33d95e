"""The load of a constraint probe: the smallest input capacitance of the library, read back the
same by the gate, and the heavy-load search of pulse widths and still outputs."""

import math
import re
from pathlib import Path

import pytest

from pewter_arcs import characterise, constraintgate, constraints, decks, discover
from pewter_arcs.flow import probe_text
from pewter_arcs.harness import Cell

from conftest import MadeUpRunner

SAMPLE = Path(__file__).resolve().parent.parent / "lib" / "pewter_asap7_R_tt_sample.lib"
CELL = "DFFHQNx2_ASAP7_75t_R"
TABLE = "pulse CLK rise when D=1"
CLOCK_SLEW = 5.0


def written_figures(path):
    return [float(figure) for figure in
            re.findall(r"(?:rise|fall)_capacitance : ([0-9.eE+-]+);", path.read_text())]


def test_characterisation_and_gate_take_the_same_load():
    figures = written_figures(SAMPLE)
    # unrounded figures, each within a tenth of the last written digit
    results = []
    for position, figure in enumerate(figures):
        result = characterise.Result("C")
        result.capacitance[f"P{position}"] = {"rise": figure * (1 + 3e-8),
                                              "fall": figure * (1 - 3e-8)}
        results.append(result)
    load, heavy = constraintgate.library_loads(SAMPLE)
    assert characterise.probe_load(results) == load == min(figures) * 1e-15
    assert heavy is False
    with pytest.raises(characterise.CharacteriseError, match="no input capacitance"):
        characterise.probe_load([characterise.Result("C")])


def test_the_gate_refuses_a_library_whose_comment_gives_another_load(tmp_path):
    text = SAMPLE.read_text()
    load = min(written_figures(SAMPLE)) * 1e-15
    stated = tmp_path / "stated.lib"
    stated.write_text(text.replace("integration window full",
                                   f"integration window full; {probe_text(load, True)}", 1))
    assert constraintgate.library_loads(stated) == (load, True)
    other = tmp_path / "other.lib"
    other.write_text(text.replace("integration window full",
                                  f"integration window full; {probe_text(1.44e-15, False)}", 1))
    with pytest.raises(constraintgate.GateError, match="probe load of 1.44 fF"):
        constraintgate.library_loads(other)


LIGHT, HEAVY = 0.5e-15, 90e-15


def pulse_boundary(load, clock_slew):
    """Made-up pulse widths that cross at a 50 ps clock slew."""
    return 40.0 + 0.5 * clock_slew if load == LIGHT else 30.0 + 0.7 * clock_slew


def setup_boundary(pin_slew, clock_slew):
    return 3.0 + 0.1 * pin_slew - 0.05 * clock_slew


def made_up_tables(monkeypatch, heavy, boundary=None):
    runs = []
    boundary = boundary or pulse_boundary

    class Runner(MadeUpRunner):
        def __init__(self, plan, load, settle=constraints.PROBE_SETTLE):
            self.load, self.settle = load, settle

        def run(self, job):
            probe, skew, pin_slew, clock_slew = job
            runs.append((self.load, probe.check))
            if probe.check == "pulse":
                return 0.0 if skew >= boundary(self.load, clock_slew) else math.inf
            if skew >= constraints.LONG_SKEW_PS:
                return 60e-12
            return 60e-12 * (1.0 + 0.2 * (skew < setup_boundary(pin_slew, clock_slew)))

    chosen = [constraints.Probe("pulse", "CLK", "CLK", "rise", ((0, 1), (1,)), "QN", -1, 0,
                                {"D": 1}),
              constraints.Probe("setup", "D", "CLK", "rise", ((0, 0), (1,)), "QN", -1, 0)]
    monkeypatch.setattr(constraints, "Runner", Runner)
    monkeypatch.setattr(constraints, "probes", lambda plan: chosen)

    class Plan:
        description = {"constraints": []}

        class options:
            workers = 2

    axis = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0]
    tables = constraints.constraint_tables(
        Plan, lambda probe: ([None], axis) if probe.check == "pulse" else (axis, axis), LIGHT,
        2, heavy=(heavy if isinstance(heavy, tuple) else (HEAVY, 1e-9)) if heavy else None)
    return tables, runs


HEAVY_SEED_MISS = ("the light-load searches of later points are seeded from their neighbours' "
                   "written values, which the heavy load has raised far past the light "
                   "boundary, so their brackets hold no boundary (signoff/pending: "
                   "project:check:heavy_load_pulse_ICGx1)")


@pytest.mark.xfail(strict=True, reason=HEAVY_SEED_MISS)
def test_a_heavy_load_pulse_far_past_the_light_one_is_found(monkeypatch):
    # ICGx1's GCLK into 46.08 fF slews for about 300 ps and needs a high pulse of about that
    # width to reach the rail; a bracket opened by the seed's 4 ps found no boundary
    def wide(load, clock_slew):
        return 40.0 + 0.5 * clock_slew if load == LIGHT else 450.0 + clock_slew

    tables, _ = made_up_tables(monkeypatch, (HEAVY, 2e-9, 300e-12), wide)
    probe, _, axis, points = tables["pulse CLK rise when D=1"][:4]
    for clock_slew, point in zip(axis, points[0]):
        assert point.reason is None
        assert wide(HEAVY, clock_slew) <= point.value <= wide(HEAVY, clock_slew) + \
            constraints.TOLERANCE_PS


@pytest.mark.parametrize("heavy", [False, True])
def test_a_pulse_table_holds_the_worse_of_both_loads(monkeypatch, heavy):
    tables, runs = made_up_tables(monkeypatch, heavy)
    _, _, second, points, _, _ = tables["pulse CLK rise when D=1"]
    taken = set()
    for clock_slew, point in zip(second, points[0]):
        found = [pulse_boundary(LIGHT, clock_slew)]
        if heavy:
            found.append(pulse_boundary(HEAVY, clock_slew))
        taken.add(found.index(max(found)))
        assert max(found) <= point.value <= max(found) + constraints.TOLERANCE_PS
        # where the probe load's width holds at the heavy load, one run shows it
        if heavy and found[1] > found[0] + constraints.TOLERANCE_PS:
            assert point.heavy == point.value
        elif heavy and found[1] < found[0] - constraints.TOLERANCE_PS:
            assert point.heavy is None
    assert taken == ({0, 1} if heavy else {0})
    # setup grows a delay, so it is searched at the probe load alone
    assert (HEAVY, "setup") not in runs
    assert ((HEAVY, "pulse") in runs) is heavy
    _, _, _, setup_points, _, _ = tables["setup D rise"]
    assert all(point.heavy is None for row in setup_points for point in row)


@pytest.fixture(scope="module")
def whole_plan(kit, build, simulator):
    """DFFHQNx2 with whole runs from time zero, as the gate makes them."""
    cell = Cell(kit, "DFFHQNx2", build)
    description = discover.discover(cell, simulator, build, workers=2)
    return characterise.Plan(cell, description, simulator, kit.header(),
                             kit.cell_tables(cell.name), characterise.Options(workers=2),
                             decks.WHOLE)


@pytest.mark.parametrize("femtofarads", [None, 1.44, 92.16],
                         ids=["probe load", "1.44 fF", "92.16 fF"])
def test_the_written_high_pulse_passes_at_every_load(whole_plan, femtofarads):
    """One direct run at the written width of DFFHQNx2's high pulse at a 5 ps clock slew must
    capture and settle, at the sample's probe load, the lightest and the heaviest table load."""
    _, second, values = constraintgate.written_tables(SAMPLE)[(CELL, TABLE)]
    width = float(values[second.index(CLOCK_SLEW)])
    if femtofarads is None:
        load = constraintgate.library_loads(SAMPLE)[0]
    else:
        load = femtofarads * 1e-15
    # At 92.16 fF QN slews for about 300 ps, so the run waits as the heavy-load search does.
    # With a light probe's 400 ps the output is still moving when the run ends.
    settle = constraints.PROBE_SETTLE
    if femtofarads == 92.16:
        settle = constraintgate.written_settle(SAMPLE, CELL, whole_plan, load)
    probe = next(probe for probe in constraints.probes(whole_plan) if probe.name == TABLE)
    runner = constraints.Runner(whole_plan, load, settle)
    found = runner.run(runner.job(probe, width, None, CLOCK_SLEW, "written width"))
    assert found == 0.0, f"{width:g} ps at {load * 1e15:g} fF does not capture and settle"


def test_a_whole_heavy_load_run_waits_for_its_lead_in(whole_plan):
    """The gate's whole runs walk the lead-in into the heavy load too: DFFHQNx2's high pulse
    when D=0 moves QN on the way in, and with a light probe's wait QN was still moving at the
    check before the pulse (make lib at e94791a)."""
    load = 92.16e-15
    settle = constraintgate.written_settle(SAMPLE, CELL, whole_plan, load)
    probe = next(probe for probe in constraints.probes(whole_plan)
                 if probe.name == "pulse CLK rise when D=0")
    runner = constraints.Runner(whole_plan, load, settle)
    assert runner.run(runner.job(probe, 200.0, None, CLOCK_SLEW, "heavy lead-in")) == 0.0
