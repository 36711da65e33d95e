import math

import pytest

from pewter_arcs.search import CRITERION, SearchError, search


def smooth(boundary, scale=8.0):
    """Growth of 10% at the boundary, more at shorter skews, less at longer ones."""
    return lambda skew: CRITERION * math.exp((boundary - skew) / scale)


def test_boundary_found_within_tolerance():
    found = search(smooth(23.7), 20.0, 5.0, 4, 0.25)
    assert abs(found.value - 23.7) <= 0.25
    assert found.widenings == 0 and found.runs == len(found.probes) < 12


def test_a_probe_that_never_captures_below_a_skew():
    def probe(skew):
        return math.inf if skew < 12.3 else 0.02

    found = search(probe, 10.0, 5.0, 4, 0.25)
    assert 12.3 - 0.25 <= found.value <= 12.3 + 0.25
    assert any(value == math.inf for value in found.probes.values())


@pytest.mark.parametrize("seed", [-60.0, 90.0])
def test_a_seeded_bracket_that_misses_on_either_side_widens(seed):
    found = search(smooth(23.7), seed, 5.0, 5, 0.25)
    assert abs(found.value - 23.7) <= 0.25 and found.widenings > 0


def test_no_boundary_inside_the_widened_bracket_is_reported():
    with pytest.raises(SearchError, match="no boundary between"):
        search(lambda skew: math.inf, 0.0, 5.0, 3, 0.25)
    with pytest.raises(SearchError, match="no boundary between"):
        search(lambda skew: 0.0, 0.0, 5.0, 3, 0.25)
    # the boundary lies just outside what three widenings reach
    reach = 5.0 + 10.0 + 20.0 + 40.0
    with pytest.raises(SearchError):
        search(smooth(reach + 2.0, scale=0.5), 0.0, 5.0, 3, 0.25)


def test_a_probe_with_no_value_or_bad_settings_fails():
    with pytest.raises(SearchError, match="gave no growth"):
        search(lambda skew: None, 0.0, 5.0, 3, 0.25)
    with pytest.raises(SearchError, match="bad search settings"):
        search(smooth(1.0), 0.0, 0.0, 3, 0.25)


@pytest.mark.parametrize("boundary", [23.7, 23.05, 24.45])
def test_the_written_value_is_the_passing_end_of_the_final_bracket(boundary):
    found = search(smooth(boundary), 20.0, 5.0, 4, 0.5)
    assert found.value >= boundary and found.value - boundary <= 0.5
    assert smooth(boundary)(found.value) <= CRITERION
    assert found.probes[found.value] <= CRITERION and found.bracket <= 0.5
    # every probe short of the written value failed
    assert all(growth > CRITERION for skew, growth in found.probes.items() if skew < found.value)
