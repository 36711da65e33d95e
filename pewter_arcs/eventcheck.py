"""Event data against the written libraries, both ways: every row of an events file (arc,
clock-only and hidden power) is the entry of a method A and a method B library at the same grid
point, its bookkeeping adds up (E_total - E_load - E_clock + E_excess = method_a_fJ), and every
internal_power entry of both libraries has its row."""

import math
from pathlib import Path

from . import power as powermodule
from .kitenergy import close, event_rows, missing_rows

COLUMNS = ("cell", "kind", "related_pin", "pin", "edge", "output_edge", "state", "slew_ps",
           "load_fF", "E_total_fJ", "E_load_fJ", "E_clock_fJ", "E_excess_fJ", "method_a_fJ",
           "method_b_fJ")
NUMBERS = ("slew_ps", "load_fF", "E_total_fJ", "E_load_fJ", "method_a_fJ", "method_b_fJ")
OPTIONAL = ("E_clock_fJ", "E_excess_fJ")
DIGITS = 6
SHOWN = 40


class EventCheckError(powermodule.PowerError):
    pass


def read_rows(path):
    """Rows of an events file with their numbers read; the file's closing line must hold."""
    required = [name for name in COLUMNS if name not in OPTIONAL]
    rows = []
    for row in event_rows(path, required, OPTIONAL, EventCheckError):
        try:
            for name in NUMBERS:
                row[name] = float(row[name])
            for name in OPTIONAL:
                row[name] = float(row[name]) if row[name] else 0.0
        except ValueError as error:
            raise EventCheckError(f"{row['where']}: {error}") from error
        rows.append(row)
    if not rows:
        raise EventCheckError(f"no events in {path}")
    return rows


def half_unit(value):
    """Largest rounding error of a value written to six significant digits."""
    if value == 0:
        return 0.0
    return 0.5 * 10.0 ** (math.floor(math.log10(abs(value))) - (DIGITS - 1))


def same(first, second, terms=()):
    """Equal within the rounding of both values and of the terms that made the first."""
    bound = half_unit(first) + half_unit(second) + sum(half_unit(term) for term in terms)
    return abs(first - second) <= bound * (1 + 1e-9)


def position(axis, value, where):
    for index, point in enumerate(axis or []):
        if close(point, value):
            return index
    raise EventCheckError(f"{where}: {value:g} is not a point of the table's index {axis}")


def entry(table, slew, load, where):
    if table.index_1 is None:
        raise EventCheckError(f"{where}: the table has no index")
    row = position(table.index_1, slew, where)
    if table.index_2 is None:
        values = table.values[0] if isinstance(table.values[0], list) else table.values
        return values[row]
    return table.values[row][position(table.index_2, load, where)]


def library_entry(cell, row):
    """The entry that holds the row: the output's table from the related pin whose when, if
    any, holds in the row's state, or the clock pin's table whose when holds there."""
    edge = row["output_edge"] if row["kind"] == "arc" else row["edge"]
    where = f"{row['where']} ({row['kind']} {row['related_pin']} {edge})"
    if row["kind"] == "arc":
        groups = [group for group in cell.internal.get(row["pin"], [])
                  if group.related_pin == row["related_pin"] and
                  (group.when is None or powermodule.when_holds(group.when, row["parsed_state"]))]
    else:
        groups = [group for group in cell.internal.get(row["related_pin"], [])
                  if group.when is not None and
                  powermodule.when_holds(group.when, row["parsed_state"])]
    if len(groups) != 1:
        raise EventCheckError(f"{where}: {len(groups)} internal_power groups hold the row")
    table = groups[0].rise if edge == "rise" else groups[0].fall
    if table is None:
        raise EventCheckError(f"{where}: the group has no {edge}_power")
    return entry(table, row["slew_ps"], row["load_fF"], where)


def check(rows, library_a, library_b):
    """Problems found, as text; an empty list passes."""
    if library_a.split_model is not False or library_b.split_model is not True:
        raise EventCheckError(f"need a method A and a method B library, got "
                              f"{library_a.path} ({library_a.split_model}) and "
                              f"{library_b.path} ({library_b.split_model})")
    problems = []
    checked = 0
    for row in rows:
        if row["kind"] not in ("arc", "clock", "hidden"):
            raise EventCheckError(f"{row['where']}: unknown kind {row['kind']!r}")
        checked += 1
        terms = [row[name] for name in ("E_total_fJ", "E_load_fJ", "E_clock_fJ", "E_excess_fJ")]
        booked = terms[0] - terms[1] - terms[2] + terms[3]
        if not same(row["method_a_fJ"], booked, terms):
            problems.append(f"{row['where']}: E_total - E_load - E_clock + E_excess is "
                            f"{booked:.6g} fJ, method_a_fJ {row['method_a_fJ']:.6g}")
        for library, column in ((library_a, "method_a_fJ"), (library_b, "method_b_fJ")):
            value = library_entry(library.cell(row["cell"]), row)
            if not same(value, row[column]):
                problems.append(f"{row['where']}: {column} {row[column]:.6g} fJ, "
                                f"{Path(library.path).name} holds {value:.6g} fJ")
    if not checked:
        raise EventCheckError("no row to check")
    for library in (library_a, library_b):
        problems += [f"{Path(library.path).name}: {entry} has no events row"
                     for entry in missing_rows(library, rows)]
    return problems, checked


def check_command(paths, library_a, library_b):
    rows = []
    for path in paths:
        rows += read_rows(path)
    problems, checked = check(rows, library_a, library_b)
    for problem in problems[:SHOWN]:
        print(problem)
    if len(problems) > SHOWN:
        print(f"... and {len(problems) - SHOWN} more problems")
    verdict = "PASS" if not problems else "FAIL"
    print(f"events against libraries: {verdict}, {checked} rows, {len(problems)} problems")
    return 0 if not problems else 1
