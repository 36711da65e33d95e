"""Recovery, removal, non-sequential and pulse-width probes of DFFASRHQNx1's set and reset
pins, from its stored description, with decks that are never simulated."""

import math

import numpy as np
import pytest

from pewter_arcs import characterise, constraintgate, constraints, decks
from pewter_arcs.measure import MeasureError

from conftest import StubCell, stored_case


class FlopCell(StubCell):
    thresholds = {"input": 0.5, "output": 0.5}

    def deck(self, title, schedule, loads, stop, step, **options):
        self.decks.append((schedule, stop))
        return title


class Waves:
    def __init__(self, time, named):
        self.time = time
        self.named = named

    def __getitem__(self, name):
        return self.named[name]


@pytest.fixture
def description():
    return stored_case("DFFASRHQNx1")


@pytest.fixture
def plan(description):
    return characterise.Plan(FlopCell(), description, None, {}, {}, characterise.Options(),
                             decks.WHOLE)


def by_name(plan):
    return {probe.name: probe for probe in constraints.probes(plan)}


def levels(plan, probe):
    return dict(zip(plan.navigator.inputs, probe.node[0]))


# kind and pins: (related pin, criterion, origin, output move, final QN)
EXPECTED = {
    ("recovery", "RESETN"): ("CLK", "delay", "clock", -1, 0),
    ("removal", "RESETN"): ("CLK", "still", "clock", -1, 1),
    ("recovery", "SETN"): ("CLK", "delay", "clock", +1, 1),
    ("removal", "SETN"): ("CLK", "still", "clock", +1, 0),
    ("non seq setup", "RESETN"): ("SETN", "still", "clock", +1, 0),
    ("non seq hold", "RESETN"): ("SETN", "delay", "clock", +1, 1),
    ("non seq setup", "SETN"): ("RESETN", "delay", "data", +1, 1),
    ("non seq hold", "SETN"): ("RESETN", "still", "clock", +1, 0),
}


def test_every_asynchronous_kind_has_its_probes(plan):
    found = by_name(plan)
    for (kind, pin), (related, criterion, origin, direction, expected) in EXPECTED.items():
        members = [probe for name, probe in found.items()
                   if name.startswith(f"{kind} {pin} ")]
        assert len(members) == (1 if kind in ("recovery", "removal") else 4), (kind, pin)
        for probe in members:
            assert (probe.clock, probe.edge, probe.capture) == (related, "rise", "rise")
            assert (probe.criterion, probe.origin, probe.direction, probe.expected) == \
                (criterion, origin, direction, expected), probe.name
            # both pins start active, or the pin active and the clock low
            start = levels(plan, probe)
            assert start[pin] == 0 and start[related] == 0
            assert all(start[name] == level for name, level in probe.when.items())
    assert found["recovery RESETN rise when D=1 SETN=1"].node == ((0, 1, 0, 1), (1,))
    assert found["non seq setup SETN rise when CLK=1 D=0"].node == ((1, 0, 0, 0), (0,))
    assert not [name for name in found if name.startswith(("pulse RESETN rise",
                                                           "pulse SETN rise"))]


def test_pulses_of_set_and_reset_force_their_value(plan):
    found = by_name(plan)
    for pin, forced in (("RESETN", 1), ("SETN", 0)):
        pulses = [probe for name, probe in found.items() if name.startswith(f"pulse {pin} ")]
        assert len(pulses) == 4
        for probe in pulses:
            assert probe.edge == "fall" and probe.expected == forced
            # QN starts at the other value, with the pin released
            assert probe.node[1] == (1 - forced,) and levels(plan, probe)[pin] == 1
    composites = constraints.worst_groups(plan, constraints.probes(plan))
    assert sorted(name for name in composites if name.startswith("pulse")) == [
        "pulse RESETN fall when CLK * SETN", "pulse RESETN fall when SETN * !CLK",
        "pulse SETN fall when CLK * RESETN", "pulse SETN fall when RESETN * !CLK"]
    # the table without when of each kind, even of one state
    for kind, pin in EXPECTED:
        probe, members = composites[f"{kind} {pin} rise"]
        assert probe.expression == "" and all(member.check == probe.check for member in members)


def last_two(plan):
    """The measured edges of the last deck, in time order."""
    return sorted(plan.cell.decks[-1][0].edges[-2:], key=lambda edge: edge.middle)


@pytest.mark.parametrize("name, first", [
    ("recovery RESETN rise when D=1 SETN=1", "RESETN"),
    ("removal RESETN rise when D=1 SETN=1", "CLK"),
    ("recovery SETN rise when D=0 RESETN=1", "SETN"),
    ("removal SETN rise when D=0 RESETN=1", "CLK"),
    ("non seq setup RESETN rise when CLK=0 D=0", "RESETN"),
    ("non seq hold RESETN rise when CLK=0 D=0", "SETN"),
    ("non seq setup SETN rise when CLK=1 D=1", "SETN"),
    ("non seq hold SETN rise when CLK=1 D=1", "RESETN")])
def test_a_positive_skew_puts_the_leading_pin_first(plan, name, first):
    probe = by_name(plan)[name]
    runner = constraints.Runner(plan, 0.5e-15)
    runner.job(probe, 12.0, 10.0, 20.0, "sign").make(1e-12)
    one, two = last_two(plan)
    assert {one.pin, two.pin} == {probe.pin, probe.clock}
    assert one.direction == two.direction == +1
    assert one.pin == first
    assert math.isclose(two.middle - one.middle, 12e-12, abs_tol=1e-18)
    # a negative skew swaps the order
    runner.job(probe, -12.0, 10.0, 20.0, "sign").make(1e-12)
    one, two = last_two(plan)
    assert one.pin != first and math.isclose(two.middle - one.middle, 12e-12, abs_tol=1e-18)


def test_a_reset_pulse_is_low_for_its_width(plan):
    probe = by_name(plan)["pulse RESETN fall when CLK=0 D=1 SETN=1"]
    constraints.Runner(plan, 0.5e-15).job(probe, 30.0, None, 20.0, "width").make(1e-12)
    low, high = last_two(plan)
    assert (low.pin, low.direction, high.pin, high.direction) == ("RESETN", -1, "RESETN", +1)
    assert math.isclose(high.middle - low.middle, 30e-12, abs_tol=1e-18)


def measured(plan, probe, after):
    """A probe's result on made-up waves: QN follows the checks of the lead-in, then after(t)
    from the measured edges on. Inputs follow their schedule."""
    runner = constraints.Runner(plan, 0.5e-15)
    job = runner.job(probe, 20.0, 10.0, 10.0, "made up")
    job.make(1e-12)
    schedule, stop = plan.cell.decks[-1]
    sequencer = plan.sequencer(constraints.PROBE_SETTLE)
    sequencer.lead_in(probe.node, probe.pin, plan.clock)
    base = sequencer.checks[-1][0] + constraints.LEAD
    time = np.arange(0.0, stop + 2e-12, 0.5e-12)
    output = np.empty_like(time)
    for index, at in enumerate(time):
        if at >= base:
            output[index] = after(at - base)
            continue
        outs = next((outs for check, outs in sequencer.checks if check >= at),
                    sequencer.checks[-1][1])
        output[index] = outs[0] * plan.cell.vdd
    named = {"v(qn)": output}
    for pin in plan.navigator.inputs:
        points = [float(item) for item in schedule.pwl(pin)[4:-1].split()]
        named[f"v({pin.lower()})"] = np.interp(time, points[0::2], points[1::2])
    return job.measure(Waves(time, named))


def bump(level, height, vdd=0.7):
    """A triangle of height V away from level, 100 to 140 ps after the measured edges begin."""
    def at(t):
        rise = max(0.0, 1.0 - abs(t - 120e-12) / 20e-12)
        return level * vdd - (1 if level else -1) * height * rise
    return at


def test_removal_passes_only_with_a_still_output(plan):
    probe = by_name(plan)["removal RESETN rise when D=1 SETN=1"]
    vdd = plan.cell.vdd
    limit = constraints.STILL_SHARE * vdd

    def growth(after):
        return constraints.still_growth(measured(plan, probe, after), vdd)

    assert growth(bump(1, 0.0)) == 0.0
    assert growth(bump(1, 0.99 * limit)) < constraints.CRITERION
    assert growth(bump(1, 1.01 * limit)) > constraints.CRITERION
    # the clock captured D: QN falls and stays low
    assert measured(plan, probe, lambda t: 0.0 if t > 100e-12 else vdd) == math.inf
    # a run whose QN sat low through the set-up is a failed point, never a pass
    job = constraints.Runner(plan, 0.5e-15).job(probe, 20.0, 10.0, 10.0, "low")
    job.make(1e-12)
    time = np.arange(0.0, plan.cell.decks[-1][1] + 2e-12, 0.5e-12)
    named = {f"v({pin.lower()})": np.zeros_like(time)
             for pin in plan.navigator.inputs + plan.navigator.outputs}
    with pytest.raises(MeasureError, match="the table says"):
        job.measure(Waves(time, named))


def test_non_seq_setup_of_set_grows_from_its_own_edge(plan):
    probe = by_name(plan)["non seq setup SETN rise when CLK=0 D=0"]
    vdd = plan.cell.vdd
    # SETN's 50% crossing is 20 ps before RESETN's, QN rises 15 ps after SETN's
    runner = constraints.Runner(plan, 0.5e-15)
    runner.job(probe, 20.0, 10.0, 10.0, "probe").make(1e-12)
    schedule = plan.cell.decks[-1][0]
    setn = next(edge for edge in reversed(schedule.edges) if edge.pin == "SETN")
    sequencer = plan.sequencer(constraints.PROBE_SETTLE)
    sequencer.lead_in(probe.node, probe.pin, plan.clock)
    base = sequencer.checks[-1][0] + constraints.LEAD
    crossing = setn.middle - base + 15e-12
    delay = measured(plan, probe, lambda t: vdd if t > crossing else 0.0)
    assert math.isclose(delay, 15e-12, abs_tol=1e-12)
    # QN that falls back after RESETN releases is the wrong outcome
    assert measured(plan, probe, lambda t: vdd if crossing < t < crossing + 50e-12
                    else 0.0) == math.inf


@pytest.mark.parametrize("change, message", [
    (lambda arc: arc.update(pulse="sideways"), "sideways"),
    (lambda arc: arc["classes"][0].pop("forced"), "no forced value"),
    (lambda arc: arc["classes"][0].update(forced=0), "its class CLK \\* SETN at 0")])
def test_a_garbled_pulse_class_fails(description, change, message):
    arc = next(arc for arc in description["constraints"]
               if arc["timing_type"] == "min_pulse_width" and arc["pin"] == "RESETN")
    change(arc)
    plan = characterise.Plan(FlopCell(), description, None, {}, {}, characterise.Options(),
                             decks.WHOLE)
    with pytest.raises(constraints.ConstraintError, match=message):
        constraints.probes(plan)


@pytest.mark.parametrize("change, message", [
    (lambda arc: arc.update(timing_type="recovery_sideways"), "not searched yet"),
    (lambda arc: arc.update(timing_type="non_seq_rising"), "not searched yet"),
    (lambda arc: arc.pop("timing_type"), "no timing type"),
    (lambda arc: arc.update(when=[{"D": 0, "SETN": 1}]), "no state where")])
def test_a_garbled_or_missing_kind_fails(description, change, message):
    arc = next(arc for arc in description["constraints"]
               if arc["timing_type"] == "recovery_rising" and arc["pin"] == "RESETN")
    change(arc)
    plan = characterise.Plan(FlopCell(), description, None, {}, {}, characterise.Options(),
                             decks.WHOLE)
    with pytest.raises(constraints.ConstraintError, match=message):
        constraints.probes(plan)


def test_the_gate_reads_every_kind_by_its_table_name(plan):
    assert constraintgate.probe_name("RESETN", "non_seq_setup_rising", "CLK * !D",
                                     "rise_constraint") == \
        "non seq setup RESETN rise when CLK=1 D=0"
    assert constraintgate.probe_name("SETN", "removal_rising", "", "rise_constraint") == \
        "removal SETN rise"
    assert constraintgate.probe_name("RESETN", "recovery_rising", "D * SETN",
                                     "rise_constraint") == "recovery RESETN rise when D=1 SETN=1"
    names = by_name(plan)
    assert "recovery RESETN rise when D=1 SETN=1" in names
    composites = constraints.worst_groups(plan, constraints.probes(plan))
    aliases = constraintgate.class_names(composites)
    read = constraintgate.probe_name("RESETN", "min_pulse_width", "SETN * !CLK",
                                     "fall_constraint")
    assert aliases[read] == "pulse RESETN fall when SETN * !CLK"
    assert constraintgate.read_name("X:pulse RESETN fall when SETN * !CLK") == \
        "X:pulse RESETN fall when SETN=1 CLK=0"
