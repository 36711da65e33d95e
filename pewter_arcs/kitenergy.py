"""Event energy of our library against the kit's, each summed as a power engine adds it.

The kit keeps the clock energy in the clock-to-output arc and splits every event between a
VDD and a VSS group, so table entries are not comparable one for one. For each measured event
we add up, in each library, the output arc and every moved pin's internal power in that state,
over every internal_power group of every pg pin, and compare the two sums.
"""

import bisect
import csv
import hashlib
import io
import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import power as powermodule

BOUND = 0.40
BINS = [edge / 10 for edge in range(-6, 7)]
COLUMNS = {"cell", "kind", "related_pin", "pin", "edge", "output_edge", "state", "slew_ps",
           "load_fF", "method_a_fJ", "Q_pin_fC"}
KINDS = ("arc", "clock", "hidden")


class KitEnergyError(powermodule.PowerError):
    pass


@dataclass
class Comparison:
    table: str
    row: dict
    ours: float
    kit: float
    written: bool
    comparable: bool = True

    @property
    def error(self):
        if self.kit == 0:
            return float("inf") if self.ours != 0 else 0.0
        return (self.ours - self.kit) / abs(self.kit)

    @property
    def overall_error(self):
        """The absolute error as the overall median takes it, where an event whose kit
        entries are all zero is a miss."""
        return abs(self.error) if self.comparable else float("inf")


def parse_state(text, where):
    state = {}
    for item in text.split():
        pin, _, level = item.partition("=")
        if not pin or level not in ("0", "1"):
            raise KitEnergyError(f"{where}: state {text!r} is garbled")
        state[pin] = int(level)
    if not state:
        raise KitEnergyError(f"{where}: empty state")
    return state


CLOSING = re.compile(rb"# end: (\d+) rows sha256 ([0-9a-f]{64})\r\n")


def closing_line(body, count):
    """The last line of an events file: the count of rows and the digest of every byte
    before the line, header included."""
    return f"# end: {count} rows sha256 {hashlib.sha256(body).hexdigest()}\r\n".encode()


def split_closing(data):
    """The bytes before the last line and the last line, where that line begins as a
    closing line does; otherwise the whole file and None, so that every line is read as a
    row and a cut row is named."""
    start = data.rfind(b"\n", 0, len(data) - 1) + 1
    if data[start:].startswith(b"# end:"):
        return data[:start], data[start:]
    return data, None


def leading_notices(body):
    """(notice lines, the rest) of an events file's body: a run of what is not signed off
    marks the file with lines that begin with "# " above the header."""
    notices = []
    while body.startswith(b"# "):
        line, _, body = body.partition(b"\n")
        notices.append(line + b"\n")
    return notices, body


def check_closing(path, body, closing, count, error=KitEnergyError):
    if closing is None:
        raise error(f"{path}: no closing line after the last row; the file is cut short or was "
                    "written before events files had one")
    found = CLOSING.fullmatch(closing)
    if found is None:
        raise error(f"{path}: the closing line is cut or garbled: {closing[:120]!r}")
    if int(found[1]) != count:
        raise error(f"{path}: the closing line counts {int(found[1])} rows, the file holds {count}")
    if closing != closing_line(body, count):
        raise error(f"{path}: the rows do not match the digest of the closing line")


def event_rows(path, required, optional=(), error=KitEnergyError, data=None):
    """Rows of one events file with every required column filled, each with its place in the
    file and its parsed state. Rows are yielded as they are read, and the closing line is
    checked after the last, so that a garbled row is named before a missing closing line."""
    path = Path(path)
    if data is None:
        if not path.is_file():
            raise error(f"events file missing: {path}")
        data = path.read_bytes()
    body, closing = split_closing(data)
    notices, table = leading_notices(body)
    reader = csv.DictReader(io.StringIO(table.decode(errors="replace"), newline=""))
    missing = [name for name in [*required, *optional] if name not in (reader.fieldnames or [])]
    if missing:
        raise error(f"{path}: columns missing: {', '.join(sorted(missing))}")
    count = 0
    for number, row in enumerate(reader, start=2 + len(notices)):
        where = f"{path}:{number}"
        if None in row or any(row[key] in (None, "") for key in required):
            raise error(f"{where}: row is garbled or short")
        row["parsed_state"] = parse_state(row["state"], where)
        row["where"] = where
        count += 1
        yield row
    check_closing(path, body, closing, count, error)


def read_events(paths):
    rows = []
    for path in paths:
        for row in event_rows(path, sorted(COLUMNS)):
            if row["kind"] not in KINDS:
                raise KitEnergyError(f"{row['where']}: unknown kind {row['kind']!r}")
            try:
                row["slew"] = float(row["slew_ps"])
                row["load"] = float(row["load_fF"])
                row["event_fJ"] = float(row["method_a_fJ"])
                row["charge_fC"] = float(row["Q_pin_fC"])
            except ValueError as error:
                raise KitEnergyError(f"{row['where']}: {error}") from error
            rows.append(row)
    if not rows:
        raise KitEnergyError(f"no events in {', '.join(str(path) for path in paths)}")
    return rows


def close(first, second):
    return abs(first - second) <= 1e-6 * max(abs(first), abs(second), 1e-12)


def table_points(table):
    """(slew, load) of every entry of a power table; load is None on a pin's own table."""
    axes = [powermodule.AXES.get(name) for name in table.variables]
    if table.index_1 is None or None in axes or len(axes) != (1 if table.index_2 is None else 2):
        raise KitEnergyError(f"a table on {table.variables} has no slew and load index")
    if table.index_2 is None:
        return [(slew, None) for slew in table.index_1]
    points = [(first, second) for first in table.index_1 for second in table.index_2]
    return points if axes[0] == "slew" else [(slew, load) for load, slew in points]


def covers(group, pin, row):
    """Whether an events row is an event of a power group of a pin: an arc of the output from
    the group's related pin, or an edge of an input pin in a state where the group's when
    holds, the input's own still edge or, for a clock, the clock-only part of its arc."""
    if group.related_pin:
        if row["kind"] != "arc" or row["pin"] != pin or row["related_pin"] != group.related_pin:
            return False
    elif row["related_pin"] != pin or (row["kind"] == "arc" and not row.get("clock_state")):
        return False
    return group.when is None or powermodule.when_holds(group.when, row["parsed_state"])


def missing_rows(library, rows):
    """Every internal_power entry of the library that no events row holds, as text."""
    missing = []
    for cell_name, cell in sorted(library.cells.items()):
        held = [row for row in rows if row["cell"] == cell_name]
        for pin, groups in sorted(cell.internal.items()):
            for group in groups:
                found = [row for row in held if covers(group, pin, row)]
                for edge, table in (("rise", group.rise), ("fall", group.fall)):
                    if table is None:
                        continue
                    edge_key = "output_edge" if group.related_pin else "edge"
                    moved = [row for row in found if row[edge_key] == edge]
                    for slew, load in table_points(table):
                        if not any(close(float(row["slew_ps"]), slew) and
                                   (load is None or close(float(row["load_fF"]), load))
                                   for row in moved):
                            where = f"from {group.related_pin}" if group.related_pin else ""
                            where += f" when {group.when}" if group.when else \
                                ("" if group.related_pin else " when 1")
                            where = where.strip()
                            at = f"{slew:g} ps" + ("" if load is None else f", {load:g} fF")
                            missing.append(f"{cell_name} {pin} {edge}_power {where} at {at}")
    return missing


def refuse_short(library, rows, error=KitEnergyError, shown=5):
    """Stops where an events file lacks an event of an entry of the library."""
    missing = missing_rows(library, rows)
    if missing:
        raise error(f"the events files lack {len(missing)} entries of {library.path}, "
                    f"such as {'; '.join(missing[:shown])}")


def table_name(row):
    if row["kind"] == "arc":
        return f"{row['related_pin']} to {row['pin']} {row['output_edge']}_power"
    return f"{row['related_pin']} {row['edge']}_power, output still"


def prediction(cell, row):
    inputs = [powermodule.Edge(row["related_pin"], row["edge"], row["slew"])]
    outputs = []
    if row["kind"] == "arc":
        outputs.append(powermodule.OutputMove(row["pin"], row["output_edge"], row["related_pin"],
                                              row["slew"], row["load"]))
    terms = powermodule.internal_terms(cell, row["parsed_state"], inputs, outputs)
    return terms, sum(value for _, value in terms)


def pin_charge_term(row, vdd):
    """Half of VDD times the charge that the moving input pin passed into the cell, in fJ.

    The kit's VSS group of an event counts the current into VSS at VDD, so its VDD and VSS
    groups together hold the VDD energy plus this term (design review M2); it is added to our
    prediction so that both sums count the same thing. It cancels over a rise and a fall.
    """
    return 0.5 * vdd * row["charge_fC"]


def compare(ours, kit, rows, vdd):
    found = []
    for row in rows:
        our_cell = ours.cell(row["cell"])
        kit_cell = kit.cell(row["cell"])
        written = bool(our_cell.internal.get(row["related_pin"])) or row["kind"] == "arc"
        _, mine = prediction(our_cell, row)
        terms, theirs = prediction(kit_cell, row)
        # The kit writes ICGx1's CLK to GCLK rise_power as a zero scalar in both pg groups,
        # and an error relative to an entry left at zero says nothing about ours.
        comparable = not terms or any(value != 0 for _, value in terms)
        found.append(Comparison(table_name(row), row, mine + pin_charge_term(row, vdd), theirs,
                                written, comparable))
    return found


def left_at_zero(comparisons):
    """{table kind: events} of the written tables whose kit entries are all zero."""
    found = {}
    for item in comparisons:
        if item.written and not item.comparable:
            found[item.table] = found.get(item.table, 0) + 1
    return found


def median_error(comparisons, overall=False):
    if not comparisons:
        raise KitEnergyError("no event to take a median of")
    if overall:
        return statistics.median(item.overall_error for item in comparisons)
    return statistics.median(abs(item.error) for item in comparisons)


def judge(comparisons):
    """Median absolute error of the tables our library writes, per table kind and overall.

    An event whose kit entries are all zero has no error of its own, so it stays out of its
    kind's median and counts as a miss in the overall one.
    """
    written = [item for item in comparisons if item.written]
    groups = {}
    for item in written:
        if item.comparable:
            groups.setdefault(item.table, []).append(item)
    rows = [(name, len(items), median_error(items)) for name, items in sorted(groups.items())]
    rows.append(("overall", len(written), median_error(written, overall=True)))
    return [(name, count, median, median <= BOUND) for name, count, median in rows]


def cell_medians(comparisons):
    """(cell, table kind, events, median of abs(error), over the bound) of each cell's own
    compared events, with the events that judge keeps out of a kind's median kept out here."""
    groups = {}
    for item in comparisons:
        if not (item.written and item.comparable):
            continue
        where = item.row.get("where", "an event")
        cell = item.row.get("cell")
        if not cell:
            raise KitEnergyError(f"{where}: no cell named")
        if math.isnan(item.error):
            raise KitEnergyError(f"{where}: {cell} {item.table} has no error "
                                 f"(ours {item.ours}, kit {item.kit})")
        groups.setdefault((cell, item.table), []).append(item)
    found = []
    for (cell, name), items in sorted(groups.items()):
        median = median_error(items)
        found.append((cell, name, len(items), median, median > BOUND))
    return found


def cell_table(rows):
    lines = ["| cell | table kind | events | median of abs(error) | own median |",
             "|---|---|---|---|---|"]
    for cell, name, count, median, over in rows:
        lines.append(f"| {cell} | {name} | {count} | {median:.1%} | "
                     f"{f'over {BOUND:.0%}' if over else ''} |")
    return lines


def histogram(errors, width=40):
    """Text histogram of relative errors in bins of 10%, with the overflow at each end."""
    counts = [0] * (len(BINS) + 1)
    for error in errors:
        counts[bisect.bisect_right(BINS, error)] += 1
    peak = max(counts) or 1
    labels = [f"below {BINS[0]:+.0%}"] + \
        [f"{low:+.0%} to {high:+.0%}" for low, high in zip(BINS, BINS[1:])] + \
        [f"{BINS[-1]:+.0%} and above"]
    return [f"{label:>14} {count:4d} {'#' * round(width * count / peak)}".rstrip()
            for label, count in zip(labels, counts)]


def entry_table(comparisons):
    """Pin tables in states where the output stays still, compared entry by entry."""
    rows = {}
    for item in comparisons:
        if item.row["kind"] == "arc" or not item.written:
            continue
        key = (item.row["cell"], item.row["related_pin"], item.row["edge"], item.row["state"])
        rows.setdefault(key, []).append(item)
    lines = []
    for (cell, pin, edge, state), items in sorted(rows.items()):
        items.sort(key=lambda item: item.row["slew"])
        entries = ", ".join(f"{item.row['slew']:g} ps {item.ours:.3f}/{item.kit:.3f} "
                            f"({item.error:+.0%})" for item in items)
        lines.append(f"| {cell} | {pin} {edge}_power | {state} | {entries} |")
    return lines


def plot(comparisons, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = [item for item in comparisons if item.written and item.comparable]
    names = sorted({item.table for item in written})
    figure, axes = pyplot.subplots(1, len(names) + 1, figsize=(4 * (len(names) + 1), 3.2),
                                   sharey=False)
    for axis, name in zip(axes, names + ["overall"]):
        errors = [100 * item.error for item in written if name in ("overall", item.table)]
        axis.hist(errors, bins=[100 * edge for edge in BINS])
        axis.axvline(-100 * BOUND, color="grey", linestyle="--")
        axis.axvline(100 * BOUND, color="grey", linestyle="--")
        axis.set_title(name, fontsize=9)
        axis.set_xlabel("ours against the kit, %")
    axes[0].set_ylabel("events")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def energy_vs_kit_command(kit, ours, arguments, command, commit, stream=None):
    import sys

    stream = stream or sys.stdout
    if ours.split_model is not False:
        raise KitEnergyError(f"{ours.path}: the comparison with the kit takes a method A library")
    theirs = powermodule.read_library(kit.liberty)
    rows = read_events(arguments.events)
    refuse_short(ours, rows)
    comparisons = compare(ours, theirs, rows, kit.header()["operating_conditions"]["voltage"])
    verdicts = judge(comparisons)
    per_cell = cell_medians(comparisons)
    unwritten = sorted({item.table for item in comparisons if not item.written})
    zeros = left_at_zero(comparisons)

    lines = ["# Event energy against the kit", "", INTRODUCTION.format(kit=Path(kit.liberty).name),
             f"Made by `{command}` at commit {commit}.", "",
             "| table kind | events | median of abs(error) | bound | result |", "|---|---|---|---|---|"]
    *kinds, overall = verdicts
    for name, count, median, passed in kinds:
        lines.append(f"| {name} | {count} | {median:.1%} | {BOUND:.0%} | "
                     f"{'pass' if passed else 'MISS'} |")
    for name, count in sorted(zeros.items()):
        lines.append(f"| {name} | {count} | kit entries zero | {BOUND:.0%} | "
                     "misses in overall |")
    name, count, median, passed = overall
    lines.append(f"| {name} | {count} | {median:.1%} | {BOUND:.0%} | "
                 f"{'pass' if passed else 'MISS'} |")
    if unwritten:
        lines += ["", "Not compared, because our library does not write these tables yet "
                  "(each has its row in `signoff/pending`): " + ", ".join(unwritten) + "."]
    if zeros:
        lines += ["", "Every kit entry that a power engine adds for these events is zero, so "
                  "their error has no meaning. They are kept out of their own kind's median and "
                  "count as misses in the overall median, and the energy replay judges them "
                  "against ngspice: " + ", ".join(
                      f"{name} ({count} events)" for name, count in sorted(zeros.items())) + "."]
    lines += ["", "## Medians per cell", "", CELLS.format(bound=f"{BOUND:.0%}"), ""]
    lines += cell_table(per_cell)
    compared = [item for item in comparisons if item.written and item.comparable]
    lines += ["", "## Error histogram, all compared events", "", "```"]
    lines += histogram([item.error for item in compared])
    lines += ["```", ""]
    for name in sorted({item.table for item in compared}):
        lines += [f"### {name}", "", "```"]
        lines += histogram([item.error for item in compared if item.table == name])
        lines += ["```", ""]
    lines += ["## Pin tables where the output stays still, entry by entry", "",
              "Each entry is ours/kit in fJ at that slew, with the error.", "",
              "| cell | table | state | entries |", "|---|---|---|---|"]
    lines += entry_table(comparisons)
    text = "\n".join(lines) + "\n"
    if arguments.report:
        Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.report).write_text(text)
    if arguments.plot:
        plot(comparisons, arguments.plot)

    for name, count, median, passed in verdicts:
        print(f"  {'pass' if passed else 'MISS'} {name}: median of abs(error) {median:.1%} "
              f"over {count} events", file=stream)
    for name in unwritten:
        print(f"  not compared, not written in {ours.path}: {name}", file=stream)
    for name, count in sorted(zeros.items()):
        print(f"  kit entries zero, misses in the overall median: {name}, {count} events",
              file=stream)
    for cell, name, count, median, over in per_cell:
        if over:
            print(f"  over {BOUND:.0%} in one cell, not gated: {cell} {name}: median of "
                  f"abs(error) {median:.1%} over {count} events", file=stream)
    if all(passed for *_, passed in verdicts):
        print(f"energy vs kit: PASS, every median within {BOUND:.0%}", file=stream)
        return 0
    print(f"energy vs kit: FAIL, a median is over {BOUND:.0%}", file=stream)
    return 1


INTRODUCTION = """\
For every event of the events file, each library's prediction is what a power engine adds up
for that event: the output arc's internal power where the output moves, and the moving pin's
internal power in that state, summed over every internal_power group of every pg pin, under
method A. The kit's figures are the sums of its VDD and VSS groups ({kit}), as OpenSTA's
report_power adds them. Ours are VDD groups only, because all our energy is measured at the VDD
source. The kit's VSS group counts the current into VSS at VDD, so its two groups together hold
the VDD energy plus half of VDD times the charge that the moving input pin passed into the cell;
we add that term, measured in the same run (`Q_pin_fC`), to our prediction. The error is ours
less the kit's, over the kit's. The median of its absolute value must be at most 40% in every
table kind and overall. An event whose kit entries are all zero counts as a miss in the
overall median.
"""


CELLS = """\
The gate above pools every cell of the library in each table kind. Each cell's own median is
listed here as well, so that a cell whose events disagree with the kit shows even where the
pooled median passes. A cell's own median over {bound} is marked and not gated."""
