"""Spread of hidden power over histories: the judgement and report, and each history's lead-in."""

import pytest

from pewter_arcs import characterise, decks
from pewter_arcs import history as historymodule
from pewter_arcs.history import (FAILED, NOT_APPLICABLE, OWN, SETTLED, TEN_CYCLES, CellSpread,
                                 HistoryError, Row, judge, report)
from conftest import StubCell, stored_case
from test_history import walked
from pewter_arcs.sequence import Navigator

SLEW = 7e-12
NAMES = [OWN, TEN_CYCLES, "SE last", "SI last", SETTLED]


def row(values, state="CLK=0 SE=0 SI=0 QN=0", edge="fall", pin="D"):
    full = {name: NOT_APPLICABLE for name in NAMES}
    full.update(values)
    return Row("SDFHx1_ASAP7_75t_R", pin, edge, state, full)


def spread_of(rows, pins=("D",)):
    return CellSpread("SDFHx1_ASAP7_75t_R", {pin: list(NAMES) for pin in pins}, rows,
                      {pin: 5.0 for pin in pins}, 0.72, runs=15, reused=0, cpu_seconds=321.0,
                      cpu_by_kind={"discovery": 20.0, OWN: 21.0, SETTLED: 280.0})


def section(text, title):
    """Lines of a report between a heading and the next heading of the same level."""
    lines = text.splitlines()
    start = lines.index(title)
    level = title.split()[0]
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split(" ")[0] == level), len(lines))
    return lines[start + 1:end]


# the bound
@pytest.mark.parametrize("own, other, over", [
    # a small energy, where the 0.05 fJ floor is the bound
    (0.2, 0.2 + 0.0501, True), (0.2, 0.2 - 0.0501, True),
    (0.2, 0.2 + 0.0499, False), (0.2, 0.2 - 0.0499, False),
    # a large energy, where 5% of the own history's value is the bound
    (4.0, 4.0 * 1.0501, True), (4.0, 4.0 * (1 - 0.0501), True),
    (4.0, 4.0 * 1.0499, False), (4.0, 4.0 * (1 - 0.0499), False)])
def test_a_spread_just_past_the_bound_is_over_and_just_inside_is_not(own, other, over):
    judged = judge(row({OWN: own, SETTLED: other}), NAMES)
    assert judged.bound == pytest.approx(max(0.05, 0.05 * own))
    assert judged.spread == pytest.approx(abs(other - own))
    assert judged.over is over

    text, complete = report([spread_of([judged.row])], "pewter-arcs report-history SDFHx1",
                            "abc1234")
    assert complete
    listed = section(text, "## Edges whose spread exceeds the bound")
    assert any("CLK=0 SE=0 SI=0 QN=0" in line for line in listed) is over
    worst = [line for line in section(text, "## Worst spread of each pin")
             if line.startswith("| SDFHx1")]
    assert worst[0].endswith(f"| {1 if over else 0} of 1 |")


def test_the_bound_takes_the_own_history_not_the_greatest():
    # 4.2004 is 5.01% over the own 4.0, but only 4.77% under itself
    judged = judge(row({OWN: 4.0, TEN_CYCLES: 4.2004}), NAMES)
    assert judged.bound == pytest.approx(0.2)
    assert judged.over


# greatest and least
@pytest.mark.parametrize("values, least, greatest", [
    ({OWN: 0.74, TEN_CYCLES: 0.70, "SE last": 0.681, "SI last": 0.76, SETTLED: 0.819},
     ("SE last", 0.681), (SETTLED, 0.819)),
    ({OWN: 0.74, TEN_CYCLES: 0.70, "SE last": 0.819, "SI last": 0.76, SETTLED: 0.681},
     (SETTLED, 0.681), ("SE last", 0.819)),
    ({OWN: 0.681, TEN_CYCLES: 0.819, SETTLED: 0.70}, (OWN, 0.681), (TEN_CYCLES, 0.819)),
    ({OWN: 0.819, TEN_CYCLES: 0.681, SETTLED: 0.70}, (TEN_CYCLES, 0.681), (OWN, 0.819)),
    # a value that does not apply is left out, however far it would lie
    ({OWN: -0.08, SETTLED: -0.05, "SI last": NOT_APPLICABLE}, (OWN, -0.08), (SETTLED, -0.05))])
def test_the_greatest_and_least_are_picked_in_either_order(values, least, greatest):
    for ordered in (values, dict(reversed(list(values.items())))):
        judged = judge(row(ordered), NAMES)
        assert (judged.least_by, judged.least) == least
        assert (judged.greatest_by, judged.greatest) == greatest
        assert judged.spread == pytest.approx(greatest[1] - least[1])


def test_the_worst_of_a_pin_is_its_greatest_spread_in_either_order():
    narrow = row({OWN: 0.50, SETTLED: 0.52}, state="CLK=1 SE=0 SI=0 QN=0")
    wide = row({OWN: 0.74, SETTLED: 0.819, "SE last": 0.681}, state="CLK=0 SE=0 SI=0 QN=0")
    other_pin = row({OWN: 0.1, SETTLED: 0.9}, pin="SE", state="CLK=0 D=0 SI=0 QN=0")
    for rows in ([narrow, wide, other_pin], [other_pin, wide, narrow]):
        text, _ = report([spread_of(rows, pins=("D", "SE"))], "command", "abc1234")
        worst = [line for line in section(text, "## Worst spread of each pin")
                 if line.startswith("| SDFHx1_ASAP7_75t_R | D |")]
        assert len(worst) == 1
        assert "| CLK=0 SE=0 SI=0 QN=0 |" in worst[0]
        assert "| 0.1380 |" in worst[0] and "| 1 of 2 |" in worst[0]


# bad input
@pytest.mark.parametrize("values, message", [
    ({OWN: 0.7, "SE last": "0.71"}, "not an energy"),
    ({OWN: 0.7, "SE last": None}, "not an energy"),
    ({OWN: 0.7, "SE last": float("nan")}, "not an energy"),
    ({OWN: 0.7, "SE last": float("inf")}, "not an energy"),
    ({OWN: 0.7, "SE last": True}, "not an energy"),
    ({OWN: 0.7, "SE last": "n/a"}, "not an energy"),
    ({OWN: NOT_APPLICABLE, SETTLED: 0.7}, "always applies")])
def test_garbled_values_fail(values, message):
    with pytest.raises(HistoryError, match=message):
        judge(row(values), NAMES)
    with pytest.raises(HistoryError, match=message):
        report([spread_of([row(values)])], "command", "abc1234")


def test_a_missing_history_value_fails():
    found = row({OWN: 0.7, SETTLED: 0.72})
    del found.values["SI last"]
    with pytest.raises(HistoryError, match="no value of SI last"):
        judge(found, NAMES)
    with pytest.raises(HistoryError, match="no value of SI last"):
        report([spread_of([found])], "command", "abc1234")


def test_an_unknown_history_or_edge_fails():
    found = row({OWN: 0.7, "SX last": 0.72})
    with pytest.raises(HistoryError, match="unknown history SX last"):
        judge(found, NAMES)
    with pytest.raises(HistoryError, match="edge 'up'"):
        judge(row({OWN: 0.7}, edge="up"), NAMES)
    with pytest.raises(HistoryError, match="no list of histories"):
        report([spread_of([row({OWN: 0.7}, pin="SI")])], "command", "abc1234")
    with pytest.raises(HistoryError, match="must come first"):
        report([CellSpread("X", {"D": [SETTLED, OWN]}, [], {"D": 5.0}, 0.72)], "command", "c")


def test_a_failed_run_is_named_and_leaves_the_report_incomplete():
    failed = spread_of([row({OWN: 0.7, SETTLED: FAILED}),
                        row({OWN: FAILED, SETTLED: 0.7}, state="CLK=1 SE=0 SI=0 QN=0")])
    failed.failures = ["still output D 5ps history settled: no raw file"]
    text, complete = report([failed], "command", "abc1234")
    assert not complete
    assert "- SDFHx1_ASAP7_75t_R: still output D 5ps history settled: no raw file" in text
    assert "- SDFHx1_ASAP7_75t_R D fall CLK=1 SE=0 SI=0 QN=0: own history failed, not judged" \
        in text
    counted = [line for line in text.splitlines()
               if line.startswith("| SDFHx1_ASAP7_75t_R | D | settled |")]
    assert counted == ["| SDFHx1_ASAP7_75t_R | D | settled | 1 | 0 | 1 |"]


def test_the_report_names_its_command_and_commit():
    text, _ = report([spread_of([row({OWN: 0.7, SETTLED: 0.72})])],
                     "pewter-arcs report-history SDFHx1 --build /tmp/b", "7e917f1")
    assert "Made by `pewter-arcs report-history SDFHx1 --build /tmp/b` at commit 7e917f1." in text
    assert "| all | 15 | 0 | 321 | 20 | 21 | 0 | 0 | 280 |" in text


@pytest.mark.parametrize("title, kind", [
    ("pewter-arcs still output D 5ps", OWN),
    ("pewter-arcs still output D 5ps history ten cycles", TEN_CYCLES),
    ("pewter-arcs still output D 5ps history SE last", historymodule.OTHER_LAST),
    ("pewter-arcs still output SI 5ps history settled", SETTLED),
    ("pewter-arcs discovery walk explore1", "discovery")])
def test_each_run_is_counted_under_its_history(title, kind):
    assert historymodule.run_kind(title) == kind


# lead-ins on stored transition tables
def cases():
    found = {}
    for name in ("SDFHx1", "ICGx1", "DFFASRHQNx1"):
        description = stored_case(name)
        navigator = Navigator.of(description)
        for history in {history for pin in navigator.inputs if pin != "CLK"
                        for history in historymodule.histories(navigator, pin, "CLK")}:
            found[f"{name} {history.name}"] = (name, history)
    return [found[key] for key in sorted(found)]


@pytest.mark.parametrize("name, history", cases(), ids=lambda item: getattr(item, "name", item))
def test_each_history_ends_at_its_state_after_the_edge_it_claims(name, history):
    description = stored_case(name)
    cell = StubCell()
    plan = characterise.Plan(cell, description, None, {}, {}, characterise.Options(),
                             decks.WHOLE)
    navigator, clock = plan.navigator, plan.clock
    pins = [pin for pin in historymodule.hidden_pins(plan)
            if history in historymodule.histories(navigator, pin, clock)]
    assert pins
    for pin in pins:
        skipped = set()
        lead = None if history.kind == OWN else historymodule.walker(history, clock, skipped)
        job = plan.still_job(pin, SLEW, navigator.outputs[0], 1e-15, "history", lead=lead)

        # one run a still edge, which ends the run
        walks = []
        for part in job.parts:
            part.make(1e-11)
            found = walked(description, cell.decks[-1])
            measured = [index for index, (edge, _, _) in enumerate(found) if edge.slew == SLEW]
            assert measured == [len(found) - 1]
            walks.append((found, measured[0]))

        # every still edge of the pin exactly once, from the state the table gives
        targets = [found[index][1] for found, index in walks]
        assert sorted(targets) == sorted(node for node, _ in plan.still_nodes(pin))
        for found, index in walks:
            edge, target, after = found[index]
            assert edge.pin == pin and after[1] == target[1]
            if index > 0:
                _, _, reached = found[index - 1]
                assert reached == target
            before = found[:index]
            pins_before = [item[0].pin for item in before]
            moved = [item[0].pin for item in before if item[0].pin != clock]
            own_entry, own = navigator.history(target, pin, clock, plan.gate)

            if target in skipped or history.kind == OWN:
                assert pins_before[-len(own):] == own
                assert moved[-1] == [toggled for toggled in own if toggled != clock][-1]
                continue

            if history.kind == TEN_CYCLES:
                assert own[0] == pin and own[1:3] == [clock, clock]
                # the pin's opposite edge, ten held cycles, then what the own lead-in moves after
                last = len(pins_before) - 1 - pins_before[::-1].index(pin)
                cycles = pins_before[last + 1:]
                tail = own[3:]
                assert cycles == [clock] * 20 + tail
                for start in range(last + 1, last + 21, 2):
                    assert found[start][1] == found[start + 1][2]
                assert moved[-1] == [toggled for toggled in own if toggled != clock][-1]

            elif history.kind == historymodule.OTHER_LAST:
                assert moved[-1] == history.other
                _, lead_in = navigator.history(target, history.other, clock, plan.gate)
                assert pins_before[-len(lead_in):] == lead_in

            else:
                assert history.kind == SETTLED
                # a cycle that held the outputs, the fewest toggles into the state, and a hold
                previous = before[-1][0]
                assert edge.start - previous.end >= historymodule.SETTLED_HOLD
                entries = navigator.settled_entries(target, clock, plan.gate)
                tails = {tuple(after) for _, after in entries}
                tail = next(tail for tail in sorted(tails, key=len, reverse=True)
                            if tuple(pins_before[len(pins_before) - len(tail):]) == tail)
                cycle = len(before) - len(tail) - 2
                assert pins_before[cycle:cycle + 2] == [clock, clock]
                assert found[cycle][1] == found[cycle + 1][2]
                assert (found[cycle][1], list(tail)) in entries


@pytest.mark.parametrize("name", ["SDFHx1", "ICGx1"])
def test_ten_cycles_does_not_apply_only_where_a_held_cycle_would_write(name):
    navigator = Navigator(stored_case(name)["machine"])
    gate = name == "ICGx1"
    skipped = 0
    for pin in [pin for pin in navigator.inputs if pin != "CLK"]:
        index = navigator.inputs.index(pin)
        for (node, toggled), following in sorted(navigator.edges.items(), key=str):
            if toggled != index or following[1] != node[1]:
                continue
            found = historymodule.lead_in(navigator, historymodule.History(TEN_CYCLES), node,
                                          pin, "CLK", gate)
            if found is None:
                skipped += 1
                assert not navigator.holds_cycle(node, "CLK")
                assert not (gate and navigator.returns_cycle(node, "CLK"))
    assert skipped


def test_set_and_reset_pins_are_hidden_power_pins():
    plan = characterise.Plan(StubCell(), stored_case("DFFASRHQNx1"), None, {}, {},
                             characterise.Options(), decks.WHOLE)
    assert historymodule.hidden_pins(plan) == ["D", "RESETN", "SETN"]
