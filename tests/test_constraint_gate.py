"""The constraint gate: its points, its bound, its worst point and the libraries it refuses."""

import re
from pathlib import Path

import pytest

from pewter_arcs import constraintgate
from pewter_arcs.constraintgate import GateError, GatePoint

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "lib" / "pewter_asap7_R_tt_sample.lib"
AXIS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]


def test_gate_points_are_off_the_grid_in_both_axes():
    points = constraintgate.gate_points(AXIS, AXIS)
    assert len(points) == 3
    for first, second in points:
        assert first not in AXIS and second not in AXIS
    # the middle interval of both axes, then the last interval of each axis
    assert 40.0 < points[0][0] < 80.0 and 40.0 < points[0][1] < 80.0
    assert points[1][0] < 10.0 and points[1][1] > 160.0
    assert points[2][0] > 160.0 and points[2][1] < 10.0
    # a refined axis gains arithmetic centres, which the middle point never meets
    assert points[0][0] != 60.0
    pulse = constraintgate.gate_points(None, AXIS)
    assert [first for first, _ in pulse] == [None, None]
    assert 40.0 < pulse[0][1] < 80.0 and pulse[1][1] > 160.0
    with pytest.raises(GateError, match="no interval"):
        constraintgate.gate_points([5.0], AXIS)


@pytest.mark.parametrize("direct, written, passed", [
    (40.0, 42.0, True), (40.0, 42.01, False), (40.0, 37.99, False),
    (60.0, 63.0, True), (60.0, 63.01, False), (-30.0, -32.0, True), (-30.0, -27.9, False)])
def test_the_bound_is_five_percent_or_two_picoseconds(direct, written, passed):
    point = GatePoint("t", 7.0, 300.0, written, direct)
    assert point.passed is passed


def test_the_worst_point_in_either_order_and_a_failed_search_first():
    small = GatePoint("small", 7.0, 300.0, 10.5, 10.0)
    large = GatePoint("large", 7.0, 300.0, 11.5, 10.0)
    assert constraintgate.worst([small, large]) is large
    assert constraintgate.worst([large, small]) is large
    failed = GatePoint("failed", 7.0, 300.0, 10.0, None, "no boundary")
    assert constraintgate.worst([large, failed]) is failed and not failed.passed
    with pytest.raises(GateError, match="no gate point"):
        constraintgate.worst([])


def test_table_names_from_the_timing_groups():
    assert constraintgate.probe_name("D", "setup_rising", "", "rise_constraint") == "setup D rise"
    assert constraintgate.probe_name("D", "hold_falling", "", "fall_constraint") == "hold D fall"
    assert constraintgate.probe_name("CLK", "min_pulse_width", "!D", "fall_constraint") == \
        "pulse CLK fall when D=0"
    assert constraintgate.probe_name("RN", "recovery_rising", "", "rise_constraint") == \
        "recovery RN rise"
    assert constraintgate.probe_name("RN", "non_seq_hold_rising", "CLK", "rise_constraint") == \
        "non seq hold RN rise when CLK=1"
    with pytest.raises(GateError, match="not gated yet"):
        constraintgate.probe_name("RN", "skew_rising", "", "rise_constraint")


def test_a_garbled_library_or_one_without_constraint_tables_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(SAMPLE.read_text()[:5000])
    with pytest.raises(GateError):
        constraintgate.written_tables(garbled)
    bare = tmp_path / "bare.lib"
    bare.write_text(re.sub(r"timing_type : (setup|hold|min_pulse)\w*;", "timing_type : combinational;",
                           SAMPLE.read_text()))
    with pytest.raises(GateError, match="no constraint table"):
        constraintgate.written_tables(bare)


def test_a_missing_table_fails_before_any_run(kit, tmp_path):
    with pytest.raises(GateError, match="lacks DFFHQNx2_ASAP7_75t_R:hold D rise"):
        constraintgate.run_gate(kit, SAMPLE, tmp_path, 1,
                                required=["DFFHQNx2_ASAP7_75t_R:hold D rise"])
    assert not (tmp_path / "runs").exists()


def test_a_sample_copy_with_one_entry_moved_by_three_picoseconds_fails(kit, tmp_path):
    """The corner entry of DFFHQNx2's setup of a rising D at the first constrained-pin slew and
    the last related-pin slew, moved up by 3 ps in a copy; the gate point next to it sees
    nine tenths of that."""
    text = SAMPLE.read_text()
    cell = text.index("cell (DFFHQNx2_ASAP7_75t_R)")
    group = text.index("timing_type : setup_rising;", cell)
    table = text.index("rise_constraint", group)
    start = text.index('"', text.index("values (", table)) + 1
    end = text.index('"', start)
    row = [float(item) for item in text[start:end].split(",")]
    row[-1] += 3.0
    moved = tmp_path / "moved.lib"
    moved.write_text(text[:start] + ", ".join(f"{value:g}" for value in row) + text[end:])
    points = constraintgate.run_gate(
        kit, moved, tmp_path / "build", 2,
        select={("DFFHQNx2_ASAP7_75t_R", "setup D rise")})
    failed = [point for point in points if not point.passed]
    assert [(point.pin_slew < 10.0, point.clock_slew > 160.0) for point in failed] == \
        [(True, True)]


def test_added_slews_are_those_the_template_lacks(kit):
    tables = {("C", "setup D rise"): ([5.0, 10.0, 240.0, 320.0], [5.0, 120.0, 320.0], None),
              ("C", "pulse CLK rise when D=1"): (None, [5.0, 60.0, 320.0], None)}
    rows = constraintgate.added_points(tables, kit.header()["templates"])
    assert rows == [("C pulse CLK rise when D=1", [], [60.0]),
                    ("C setup D rise", [240.0], [120.0])]


@pytest.mark.parametrize("values", [(4.0, 7.5), (7.5, 4.0)])
def test_a_worst_state_point_takes_the_greatest_member_in_either_order(monkeypatch, values):
    found = iter(values)
    monkeypatch.setattr(constraintgate.constraints, "search_point",
                        lambda *arguments: constraintgate.constraints.Point(next(found), 5))
    point = constraintgate.GatePoint("made-up", 10.0, 20.0, 7.0)
    constraintgate.direct(None, ["first", "second"], point)
    assert point.direct == 7.5 and point.reason is None


def test_a_failed_member_fails_the_worst_state_point(monkeypatch):
    found = iter([constraintgate.constraints.Point(9.0, 5),
                  constraintgate.constraints.Point(None, 5, "no boundary")])
    monkeypatch.setattr(constraintgate.constraints, "search_point",
                        lambda *arguments: next(found))
    point = constraintgate.GatePoint("made-up", 10.0, 20.0, 7.0)
    constraintgate.direct(None, ["first", "second"], point)
    assert point.reason == "no boundary" and not point.passed


def test_a_pulse_class_is_named_by_its_expression():
    when = "(D * SE * SI) + (D * !SE)"
    assert constraintgate.probe_name("CLK", "min_pulse_width", when, "rise_constraint") == \
        f"pulse CLK rise when {when}"
    assert constraintgate.probe_name("CLK", "min_pulse_width", "D", "fall_constraint") == \
        "pulse CLK fall when D=1"
