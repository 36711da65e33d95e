"""Written constraint values against the kit's tables at the same index points."""

import statistics

import numpy as np

from .kit import parse_liberty_file

KINDS = ("setup", "hold", "recovery", "removal", "non_seq_setup", "non_seq_hold", "min_pulse_width")


class ConstraintReportError(Exception):
    pass


def _text(value):
    return None if value is None else str(value).strip().strip('"')


def _axis(table, key):
    raw = table[key]
    if raw is None:
        return None
    return [float(item) for item in np.array(table.get_array(key)).reshape(-1)]


def constraint_tables(path, cells=None):
    """{(cell, pin, related, timing type, when, table): (index_1, index_2, values)}."""
    library = parse_liberty_file(path)
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0])
        if cells is not None and name not in cells:
            continue
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                timing_type = _text(timing["timing_type"]) or ""
                if not timing_type.startswith(KINDS):
                    continue
                for table in timing.groups:
                    if not table.group_name.endswith("_constraint"):
                        continue
                    key = (name, str(pin.args[0]), _text(timing["related_pin"]), timing_type,
                           _text(timing["when"]) or "", table.group_name)
                    values = np.array(table.get_array("values"), dtype=float)
                    found[key] = (_axis(table, "index_1"), _axis(table, "index_2"), values)
    return found


def on_axis(axis, value):
    return any(abs(point - value) <= 1e-6 * max(abs(point), 1.0) for point in axis)


def position(axis, value, where):
    for index, point in enumerate(axis):
        if abs(point - value) <= 1e-6 * max(abs(point), 1.0):
            return index
    raise ConstraintReportError(f"{where}: {value:g} is not on the kit's axis {axis}")


def same_when(first, second):
    """Two Liberty `when` texts that hold in the same states of the pins they name."""
    from .compare import WhenError, names_of, parse_when, when_states

    if first == second:
        return True
    if not first or not second:
        return False
    try:
        pins = sorted(names_of(parse_when(first)) | names_of(parse_when(second)))
        return when_states(first, pins) == when_states(second, pins)
    except WhenError as error:
        raise ConstraintReportError(str(error)) from error


def kit_table(kit, key):
    """The kit's table of the same arc and a `when` that holds in the same states."""
    if key in kit:
        return kit[key]
    found = [table for other, table in kit.items()
             if other[:4] == key[:4] and other[5] == key[5] and same_when(other[4], key[4])]
    if not found:
        found = [kit[other] for other in narrowest(kit, key)]
    if len(found) != 1:
        raise ConstraintReportError(f"the kit has {len(found) or 'no'} tables {key}")
    return found[0]


def covers(wider, narrower):
    """A `when` that holds in every state where another holds; none holds in all."""
    from .compare import WhenError, names_of, parse_when, when_states

    if not wider:
        return True
    if not narrower:
        return False
    try:
        pins = sorted(names_of(parse_when(wider)) | names_of(parse_when(narrower)))
        return when_states(narrower, pins) <= when_states(wider, pins)
    except WhenError as error:
        raise ConstraintReportError(str(error)) from error


def narrowest(kit, key):
    """Keys of the kit's tables of the same arc whose `when` covers ours and no narrower one
    does: the kit writes the non-sequential checks by CLK alone, where we split them by D."""
    wider = [other for other in kit if other[:4] == key[:4] and other[5] == key[5] and
             covers(other[4], key[4])]
    return [other for other in wider
            if not any(covers(other[4], rival[4]) and not covers(rival[4], other[4])
                       for rival in wider)]


def compare(ours, kit):
    """Per table: (key, errors in ps at every point, the worst point)."""
    rows = []
    for key, (first, second, values) in sorted(ours.items()):
        kit_first, kit_second, kit_values = kit_table(kit, key)
        errors = []
        for row, slew in enumerate(first):
            # points that refinement added lie between the kit's points and are not compared
            if not on_axis(kit_first, slew):
                continue
            i = position(kit_first, slew, key)
            if second is None:
                kit_value = kit_values.reshape(-1)[i]
                errors.append(((slew,), values.reshape(-1)[row] - kit_value, kit_value))
                continue
            for column, other in enumerate(second):
                if not on_axis(kit_second, other):
                    continue
                j = position(kit_second, other, key)
                kit_value = kit_values.reshape(len(kit_first), len(kit_second))[i, j]
                ours_value = values.reshape(len(first), len(second))[row, column]
                errors.append(((slew, other), ours_value - kit_value, kit_value))
        if not errors:
            raise ConstraintReportError(f"{key}: no point")
        rows.append((key, errors, max(errors, key=lambda item: abs(item[1]))))
    if not rows:
        raise ConstraintReportError("no constraint table to compare")
    return rows


def kind_of(key):
    _, _, _, timing_type, _, table = key
    kind = next(kind for kind in KINDS if timing_type.startswith(kind))
    return f"{kind} {table.split('_')[0]}"


def report(rows, command, commit):
    lines = ["# Constraints against the kit", "",
             f"Made by `{command}` at commit {commit}. Each written value against the kit's table",
             "entry at the same index point, in ps (ours less the kit's). signoff compares",
             "constraints only roughly; the exact bound of ours is held by its own tests.", "",
             "| table kind | tables | points | median of abs(error) | worst error | worst point |",
             "|---|---|---|---|---|---|"]
    kinds = {}
    for key, errors, _ in rows:
        kinds.setdefault(kind_of(key), []).append((key, errors))
    for kind, found in sorted(kinds.items()):
        points = [(key, error) for key, errors in found for error in errors]
        median = statistics.median(abs(error[1]) for _, error in points)
        key, worst = max(points, key=lambda item: abs(item[1][1]))
        where = f"{key[0]} {key[1]}{' when ' + key[4] if key[4] else ''} at " \
                f"{', '.join(f'{value:g}' for value in worst[0])} ps (kit {worst[2]:.2f})"
        lines.append(f"| {kind} | {len(found)} | {len(points)} | {median:.2f} ps | "
                     f"{worst[1]:+.2f} ps | {where} |")
    return "\n".join(lines) + "\n"
