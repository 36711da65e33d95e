"""Table lookup as OpenSTA does it: linear in each axis, extrapolated from the end intervals."""

import numpy as np


class TableError(Exception):
    pass


def _interval(axis, value):
    """Lower index of the interval that value falls in, clamped to the first and last."""
    if len(axis) < 2:
        return 0
    position = int(np.searchsorted(axis, value, side="right")) - 1
    return min(max(position, 0), len(axis) - 2)


def _fraction(axis, position, value):
    if len(axis) < 2:
        return 0.0
    low, high = axis[position], axis[position + 1]
    return (value - low) / (high - low)


def _axis(values, name):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.size == 0 or not np.all(np.isfinite(axis)):
        raise TableError(f"{name} is empty or not a row of numbers")
    if np.any(np.diff(axis) <= 0):
        raise TableError(f"{name} does not rise: {list(axis)}")
    return axis


def lookup(index_1, index_2, values, first, second=None):
    """Value at (first, second) of a table with one or two axes.

    A scalar table has no index; a one-axis table ignores second. Beyond either end the
    value follows the line through the last two points, as OpenSTA extrapolates.
    """
    grid = np.asarray(values, dtype=float)
    if index_1 is None:
        if grid.size != 1:
            raise TableError(f"scalar table holds {grid.size} values")
        return float(grid.flat[0])
    rows = _axis(index_1, "index_1")
    if index_2 is None:
        line = grid.reshape(-1)
        if line.size != rows.size:
            raise TableError(f"table holds {line.size} values for {rows.size} index points")
        position = _interval(rows, first)
        if rows.size == 1:
            return float(line[0])
        share = _fraction(rows, position, first)
        return float(line[position] + share * (line[position + 1] - line[position]))
    columns = _axis(index_2, "index_2")
    if grid.shape != (rows.size, columns.size):
        raise TableError(f"table is {grid.shape}, its indices {rows.size} by {columns.size}")
    if second is None:
        raise TableError("a two-axis table needs two coordinates")
    row = _interval(rows, first)
    column = _interval(columns, second)
    across = _fraction(rows, row, first) if rows.size > 1 else 0.0
    down = _fraction(columns, column, second) if columns.size > 1 else 0.0
    next_row = row + (rows.size > 1)
    next_column = column + (columns.size > 1)
    low = grid[row, column] + down * (grid[row, next_column] - grid[row, column])
    high = grid[next_row, column] + down * (grid[next_row, next_column] - grid[next_row, column])
    return float(low + across * (high - low))
