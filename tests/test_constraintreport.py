import numpy as np
import pytest

from pewter_arcs import constraintreport
from pewter_arcs.constraintreport import ConstraintReportError, compare, report

KEY = ("FLOP", "D", "CLK", "setup_rising", "", "rise_constraint")
KIT = {KEY: ([5.0, 10.0, 20.0], [5.0, 10.0, 20.0],
             np.array([[11.0, 10.0, 8.0], [12.0, 11.0, 9.0], [13.0, 12.0, 10.0]]))}


@pytest.mark.parametrize("first, last", [(1.5, -2.5), (-2.5, 1.5)])
def test_worst_error_in_either_corner(first, last):
    ours = {KEY: ([5.0, 20.0], [5.0, 20.0],
                  np.array([[11.0 + first, 8.0], [13.0, 10.0 + last]]))}
    ((key, errors, worst),) = compare(ours, KIT)
    assert len(errors) == 4 and worst[1] == -2.5
    assert worst[0] == ((5.0, 5.0) if first == -2.5 else (20.0, 20.0))
    text = report(compare(ours, KIT), "pewter-arcs report-constraints x", "abc")
    assert "| setup rise | 1 | 4 | 0.75 ps | -2.50 ps |" in text


def test_a_table_the_kit_lacks_or_a_point_off_its_axis_fails():
    other = ("FLOP", "D", "CLK", "hold_rising", "", "rise_constraint")
    with pytest.raises(ConstraintReportError, match="no table"):
        compare({other: ([5.0], [5.0], np.array([[1.0]]))}, KIT)
    # a table whose every point lies between the kit's has nothing to compare
    with pytest.raises(ConstraintReportError, match="no point"):
        compare({KEY: ([7.0], [5.0], np.array([[1.0]]))}, KIT)
    with pytest.raises(ConstraintReportError, match="no constraint table"):
        compare({}, KIT)


def test_points_that_refinement_added_are_passed_over():
    ours = {KEY: ([5.0, 7.5, 10.0], [5.0, 20.0],
                  np.array([[11.0, 8.0], [50.0, 50.0], [12.5, 9.0]]))}
    ((key, errors, worst),) = compare(ours, KIT)
    assert len(errors) == 4 and worst[1] == 0.5 and worst[0] == (10.0, 5.0)


@pytest.mark.parametrize("first, second", [("(!D * SE)", "SE * !D"), ("SE * !D", "(!D * SE)")])
def test_a_when_matches_in_any_order_and_bracketing(first, second):
    assert constraintreport.same_when(first, second)


def test_an_unlike_or_garbled_when_does_not_match():
    assert not constraintreport.same_when("(D * SE)", "SE * !D")
    assert not constraintreport.same_when("", "SE * !D")
    with pytest.raises(constraintreport.ConstraintReportError):
        constraintreport.same_when("(D * ", "D")


def test_a_non_seq_state_meets_the_narrowest_kit_table_that_holds_in_it():
    def key(when):
        return ("FLOP", "RN", "SN", "non_seq_setup_rising", when, "rise_constraint")

    kit = {key(when): ([5.0], [5.0], np.array([[value]]))
           for when, value in (("", 1.0), ("CLK", 2.0), ("!CLK", 3.0))}
    ours = {key("CLK * !D"): ([5.0], [5.0], np.array([[2.5]])),
            key("!CLK * D"): ([5.0], [5.0], np.array([[2.5]])),
            key(""): ([5.0], [5.0], np.array([[2.5]]))}
    found = {found_key[4]: worst[1] for found_key, _, worst in compare(ours, kit)}
    assert found == {"CLK * !D": 0.5, "!CLK * D": -0.5, "": 1.5}
    assert "| non_seq_setup rise | 3 | 3 |" in report(compare(ours, kit), "x", "abc")
