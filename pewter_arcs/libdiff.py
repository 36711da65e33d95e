"""Change of every written table and figure between two Liberty files of the same cells."""

import numpy as np

from .kit import _indices, parse_liberty_file
from .tables import lookup

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
          "fall_power", "rise_constraint", "fall_constraint")
KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew",
         "fall_transition": "slew", "rise_power": "energy", "fall_power": "energy",
         "rise_constraint": "constraint", "fall_constraint": "constraint"}
UNITS = {"delay": "ps", "slew": "ps", "energy": "fJ", "constraint": "ps", "capacitance": "fF",
         "leakage": "pW"}


class DiffError(Exception):
    pass


def _text(value):
    return None if value is None else str(value).strip().strip('"')


def figures(path):
    """{(cell, pin, group label, table): (kind, values as an array)} of one library."""
    library = parse_liberty_file(str(path))
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0])
        for group in cell.get_groups("leakage_power"):
            found[(name, "", f"when {_text(group['when'])}", "leakage")] = \
                ("leakage", np.array([float(group["value"])]), None, None)
        for pin in cell.get_groups("pin"):
            pin_name = str(pin.args[0])
            for key in ("rise_capacitance", "fall_capacitance"):
                if pin[key] is not None:
                    found[(name, pin_name, "", key)] = ("capacitance", np.array([float(pin[key])]),
                                                        None, None)
            for kind in ("timing", "internal_power"):
                for group in pin.get_groups(kind):
                    label = f"{kind} {_text(group['timing_type']) or ''} from " \
                            f"{_text(group['related_pin']) or '-'}, " \
                            f"when {_text(group['when']) or '1'}".replace("  ", " ")
                    for table in group.groups:
                        if table.group_name in TABLES:
                            key = (name, pin_name, label, table.group_name)
                            if key in found:
                                raise DiffError(f"{path}: {key} is written twice")
                            indices = _indices(table, path)
                            found[key] = (KINDS[table.group_name],
                                          np.array(table.get_array("values"), dtype=float),
                                          indices.get("index_1"), indices.get("index_2"))
    if not found:
        raise DiffError(f"{path}: no table")
    return found


def changes(before_path, after_path, common=False):
    """Worst change of every table; with common, of the tables that both hold, and the keys
    that only one holds are returned apart as (only before, only after)."""
    before, after = figures(before_path), figures(after_path)
    only = (sorted(set(before) - set(after)), sorted(set(after) - set(before)))
    if (only[0] or only[1]) and not common:
        first = sorted(set(before) ^ set(after))
        raise DiffError(f"the libraries hold different tables, for example {first[:2]}")
    rows = []
    for key in sorted(set(before) & set(after)):
        kind, old, *old_axes = before[key]
        _, new, *new_axes = after[key]
        if old.shape != new.shape or old_axes != new_axes:
            old, new = on_union(key, (old, *old_axes), (new, *new_axes))
        change = new - old
        worst = int(np.argmax(np.abs(change)))
        reference = old.reshape(-1)[worst]
        rows.append({"key": key, "kind": kind, "change": float(change.reshape(-1)[worst]),
                     "before": float(reference),
                     "share": float(abs(change.reshape(-1)[worst]) / abs(reference))
                     if reference else float("inf")})
    return (rows, only) if common else rows


def on_union(key, before, after):
    """Both tables on the union of their index points, each by its own interpolation."""
    cell, pin, label, table = key
    tables = []
    for grid, *axes in (before, after):
        axes = [axis for axis in axes if axis is not None]
        if not axes or grid.size != int(np.prod([len(axis) for axis in axes])):
            raise DiffError(f"{cell} {pin} {label} {table}: index {before[1:]} against "
                            f"{after[1:]}, and a table without its own index cannot be "
                            "compared point by point")
        tables.append((grid.reshape([len(axis) for axis in axes]), axes))
    if len(tables[0][1]) != len(tables[1][1]):
        raise DiffError(f"{cell} {pin} {label} {table}: one axis against two")
    union = [sorted(set(first) | set(second)) for first, second in zip(tables[0][1],
                                                                       tables[1][1])]
    if len(union) == 1:
        points = [(first, None) for first in union[0]]
    else:
        points = [(first, second) for first in union[0] for second in union[1]]

    def values(grid, axes):
        second = axes[1] if len(axes) == 2 else None
        return np.array([lookup(axes[0], second, grid, *point) for point in points])

    return values(*tables[0]), values(*tables[1])


def report(rows, before_name, after_name):
    lines = [f"| cell | pin | group | table | worst change | at a value of | share |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        cell, pin, label, table = row["key"]
        unit = UNITS[row["kind"]]
        lines.append(f"| {cell} | {pin} | {label} | {table} | {row['change']:+.4g} {unit} | "
                     f"{row['before']:.4g} {unit} | {100 * row['share']:.2f}% |")
    summary = ["| kind | tables | worst change | where |", "|---|---|---|---|"]
    for kind in ("delay", "slew", "energy", "constraint", "capacitance", "leakage"):
        found = [row for row in rows if row["kind"] == kind]
        if not found:
            continue
        row = max(found, key=lambda item: abs(item["change"]))
        summary.append(f"| {kind} | {len(found)} | {row['change']:+.4g} {UNITS[kind]} | "
                       f"{row['key'][0]} {row['key'][1]} {row['key'][2]} {row['key'][3]} |")
    return summary, lines
