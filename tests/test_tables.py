import pytest

from pewter_arcs.tables import TableError, lookup

ROWS = [10.0, 20.0, 40.0]
COLUMNS = [1.0, 2.0, 4.0]
# every corner and every entry differs, and the table is not symmetric in its axes
GRID = [[0.60, 0.63, 0.71],
        [0.62, 0.66, 0.75],
        [0.67, 0.72, 0.84]]


def test_grid_points_are_the_entries():
    for row, first in enumerate(ROWS):
        for column, second in enumerate(COLUMNS):
            assert lookup(ROWS, COLUMNS, GRID, first, second) == pytest.approx(GRID[row][column])


def test_off_the_grid_in_both_axes_in_the_first_interval():
    # slew 15 is halfway from 10 to 20, load 1.25 a quarter of the way from 1 to 2
    low = 0.60 + 0.25 * (0.63 - 0.60)
    high = 0.62 + 0.25 * (0.66 - 0.62)
    assert lookup(ROWS, COLUMNS, GRID, 15.0, 1.25) == pytest.approx(low + 0.5 * (high - low))


def test_off_the_grid_in_the_last_interval_of_both_axes():
    # slew 35 is three quarters of the way from 20 to 40, load 3 halfway from 2 to 4
    low = 0.66 + 0.5 * (0.75 - 0.66)
    high = 0.72 + 0.5 * (0.84 - 0.72)
    assert lookup(ROWS, COLUMNS, GRID, 35.0, 3.0) == pytest.approx(low + 0.75 * (high - low))


def test_axes_are_not_swapped():
    # (20, 4) and (40, 2) would trade places if the axes were swapped
    assert lookup(ROWS, COLUMNS, GRID, 20.0, 4.0) == pytest.approx(0.75)
    assert lookup(ROWS, COLUMNS, GRID, 40.0, 2.0) == pytest.approx(0.72)


def test_beyond_the_ends_follows_the_end_intervals():
    # slew 60 is one interval past 40 along 20..40; load 8 two intervals past 4 along 2..4
    assert lookup(ROWS, COLUMNS, GRID, 60.0, 4.0) == pytest.approx(0.84 + (0.84 - 0.75))
    assert lookup(ROWS, COLUMNS, GRID, 40.0, 6.0) == pytest.approx(0.84 + (0.84 - 0.72))
    assert lookup(ROWS, COLUMNS, GRID, 5.0, 1.0) == pytest.approx(0.60 - 0.5 * (0.62 - 0.60))


def test_one_axis_and_scalar_tables():
    assert lookup(ROWS, None, [0.50, 0.52, 0.58], 30.0) == pytest.approx(0.55)
    assert lookup(ROWS, None, [0.50, 0.52, 0.58], 80.0) == pytest.approx(0.70)
    assert lookup(None, None, [[0.0]], 123.0) == 0.0


@pytest.mark.parametrize("rows, columns, grid, message", [
    (ROWS, COLUMNS, [[1, 2], [3, 4]], "is \\(2, 2\\)"),
    ([10.0, 10.0, 40.0], COLUMNS, GRID, "does not rise"),
    (ROWS, None, [1.0, 2.0], "holds 2 values"),
    (None, None, [1.0, 2.0], "scalar table holds 2"),
    ([10.0, float("nan"), 40.0], COLUMNS, GRID, "not a row of numbers"),
])
def test_garbled_tables_fail(rows, columns, grid, message):
    with pytest.raises(TableError, match=message):
        lookup(rows, columns, grid, 15.0, 1.5)


def test_a_two_axis_table_needs_a_load():
    with pytest.raises(TableError, match="two coordinates"):
        lookup(ROWS, COLUMNS, GRID, 15.0)
