"""The committed sample's event data against its method A and method B libraries."""

import csv
import io
from pathlib import Path

import pytest

from pewter_arcs import power
from pewter_arcs.eventcheck import (EventCheckError, check, half_unit, library_entry,
                                   read_rows, same)
from pewter_arcs.flow import write_closed
from pewter_arcs.kitenergy import split_closing

LIB = Path(__file__).resolve().parent.parent / "lib"
EVENTS = LIB / "pewter_asap7_R_tt_sample_events.csv"
LIBRARY_A = LIB / "pewter_asap7_R_tt_sample.lib"
LIBRARY_B = LIB / "pewter_asap7_R_tt_sample_split.lib"


@pytest.fixture(scope="module")
def libraries():
    return power.read_library(LIBRARY_A), power.read_library(LIBRARY_B)


def sample_lines():
    """Header and rows of the committed events file, without its closing line."""
    body, _ = split_closing(EVENTS.read_bytes())
    return body.decode().splitlines(keepends=True)


def closed(path, lines):
    """An events file of the header and rows given, closed as the writer closes one."""
    write_closed(path, "".join(lines).encode(), len(lines) - 1)
    return path


def altered(tmp_path, column, change, kind="arc"):
    reader = csv.DictReader(io.StringIO("".join(sample_lines()), newline=""))
    rows = list(reader)
    target = next(row for row in rows if row["kind"] == kind)
    target[column] = change(target[column])
    text = io.StringIO(newline="")
    writer = csv.DictWriter(text, fieldnames=reader.fieldnames)
    writer.writeheader()
    writer.writerows(rows)
    return closed(tmp_path / "altered.csv", text.getvalue().splitlines(keepends=True))


def test_every_row_is_an_entry_of_both_libraries(libraries):
    rows = read_rows(EVENTS)
    problems, checked = check(rows, *libraries)
    assert problems == []
    assert checked == len(rows) and {row["kind"] for row in rows} == {"arc", "clock", "hidden"}
    assert any(row["E_excess_fJ"] != 0 for row in rows if row["kind"] == "arc")


@pytest.mark.parametrize("column, kind", [("method_a_fJ", "arc"), ("method_b_fJ", "arc"),
                                          ("method_a_fJ", "clock"), ("E_total_fJ", "arc"),
                                          ("method_b_fJ", "hidden"),
                                          ("E_excess_fJ", "arc")])
def test_a_row_altered_by_a_hundredth_of_a_femtojoule_fails(tmp_path, libraries, column, kind):
    path = altered(tmp_path, column, lambda text: f"{float(text) + 0.01:.6g}", kind)
    problems, _ = check(read_rows(path), *libraries)
    assert problems


def test_libraries_in_the_wrong_order_or_a_garbled_file_fail(tmp_path, libraries):
    with pytest.raises(EventCheckError, match="method A and a method B"):
        check(read_rows(EVENTS), libraries[1], libraries[0])
    with pytest.raises(EventCheckError, match="garbled"):
        read_rows(altered(tmp_path, "method_a_fJ", lambda text: ""))
    with pytest.raises(EventCheckError, match="could not convert"):
        read_rows(altered(tmp_path, "E_total_fJ", lambda text: "1.2.3"))
    with pytest.raises(EventCheckError, match="missing"):
        read_rows(tmp_path / "none.csv")
    (tmp_path / "short.csv").write_text("cell,kind\nX,arc\n")
    with pytest.raises(EventCheckError, match="columns missing"):
        read_rows(tmp_path / "short.csv")


def test_a_row_off_the_grid_fails(tmp_path, libraries):
    path = altered(tmp_path, "slew_ps", lambda text: f"{float(text) * 1.1:g}")
    with pytest.raises(EventCheckError, match="not a point"):
        check(read_rows(path), *libraries)


def test_rounding_bound():
    assert half_unit(12.4991) == pytest.approx(5e-5)
    assert half_unit(0.682022) == pytest.approx(5e-7)
    assert same(0.682022, 12.4991 - 11.2896 - 0.52744, [12.4991, 11.2896, 0.52744])
    assert not same(0.682022, 12.4991 - 11.2896 - 0.52744 + 2e-4, [12.4991, 11.2896, 0.52744])


def shortened(tmp_path, keep):
    """A copy of the events file with only the rows that keep(position, count) chooses."""
    lines = sample_lines()
    rows = lines[1:]
    return closed(tmp_path / "shortened.csv",
                  lines[:1] + [row for position, row in enumerate(rows) if keep(position, len(rows))])


def test_a_file_cut_at_a_line_boundary_fails(tmp_path, libraries):
    path = shortened(tmp_path, lambda position, count: position < count // 2)
    problems, checked = check(read_rows(path), *libraries)
    assert checked == len(read_rows(EVENTS)) // 2
    assert any("has no events row" in problem for problem in problems)


def test_one_row_deleted_from_the_middle_fails(tmp_path, libraries):
    rows = read_rows(EVENTS)
    middle = len(rows) // 2
    gone = rows[middle]
    path = shortened(tmp_path, lambda position, count: position != middle)
    problems, _ = check(read_rows(path), *libraries)
    expected = "from" if gone["kind"] == "arc" else "when"
    assert len(problems) == 2 and all(gone["cell"] in problem and expected in problem
                                      for problem in problems)


@pytest.mark.parametrize("kind", ["clock", "hidden"])
def test_a_still_row_deleted_fails_in_both_libraries(tmp_path, libraries, kind):
    rows = read_rows(EVENTS)
    target = next(position for position, row in enumerate(rows) if row["kind"] == kind)
    path = shortened(tmp_path, lambda position, count: position != target)
    problems, _ = check(read_rows(path), *libraries)
    assert [problem.split(":")[0] for problem in problems] == [LIBRARY_A.name, LIBRARY_B.name]
    assert all(f"{rows[target]['related_pin']} {rows[target]['edge']}_power when" in problem
               for problem in problems)


def test_the_clock_entry_of_a_moving_state_is_held_by_its_arc_rows(tmp_path, libraries):
    rows = read_rows(EVENTS)
    arc = next(row for row in rows if row["kind"] == "arc" and row["clock_state"])

    def same_state_and_slew(row):
        return all(row[key] == arc[key] for key in ("cell", "kind", "related_pin", "edge",
                                                    "state", "slew_ps"))

    gone = [position for position, row in enumerate(rows) if same_state_and_slew(row)]
    path = shortened(tmp_path, lambda position, count: position not in gone)
    problems, _ = check(read_rows(path), *libraries)
    # every load of the arc's entry, and the clock pin's entry of that state, in both libraries
    clock = [problem for problem in problems
             if f"{arc['related_pin']} {arc['edge']}_power when" in problem]
    assert len(gone) == 7 and len(problems) == 2 * 7 + 2 and len(clock) == 2


def test_a_grid_point_matches_to_a_millionth_and_no_further():
    from pewter_arcs.kitenergy import KitEnergyError, close, table_points
    from pewter_arcs.power import Table

    assert close(80.0, 80.0 * (1 + 0.9e-6)) and close(80.0 * (1 + 0.9e-6), 80.0)
    assert not close(80.0, 80.0 * (1 + 1.1e-6)) and not close(80.0 * (1 + 1.1e-6), 80.0)
    with pytest.raises(KitEnergyError, match="no slew and load index"):
        table_points(Table(["input_transition_time"], None, None, [[1.0]]))
    with pytest.raises(KitEnergyError, match="no slew and load index"):
        table_points(Table(["nokit_axis"], [5.0], None, [1.0]))



def scan_rows():
    return [row for row in read_rows(EVENTS)
            if row["cell"].startswith("SDFHx1") and row["kind"] == "arc"]


def test_each_sensitising_state_of_a_point_has_its_own_entry(libraries):
    rows = scan_rows()
    point = (rows[0]["slew_ps"], rows[0]["load_fF"], rows[0]["output_edge"])
    states = [row for row in rows
              if (row["slew_ps"], row["load_fF"], row["output_edge"]) == point]
    assert len(states) == 4
    cell = libraries[0].cell(rows[0]["cell"])
    entries = [library_entry(cell, row) for row in states]
    assert all(same(entry, row["method_a_fJ"]) for entry, row in zip(entries, states))
    # capture through D and through SI draw different energy
    assert len(set(entries)) == 4


def test_a_row_under_another_state_of_its_edge_fails(libraries):
    rows = scan_rows()
    first = rows[0]
    other = next(row for row in rows if row["output_edge"] == first["output_edge"] and
                 row["state"] != first["state"] and row["slew_ps"] == first["slew_ps"] and
                 row["load_fF"] == first["load_fF"])
    moved = dict(first, state=other["state"], parsed_state=other["parsed_state"])
    cell = libraries[0].cell(first["cell"])
    assert same(library_entry(cell, first), first["method_a_fJ"])
    assert not same(library_entry(cell, moved), first["method_a_fJ"])


def test_a_row_in_a_state_that_moves_the_output_the_other_way_fails(libraries):
    # GCLK rising in ICGx1's disabled state, whose group holds fall_power alone
    rows = [row for row in read_rows(EVENTS)
            if row["cell"].startswith("ICGx1") and row["kind"] == "arc"]
    rising = next(row for row in rows if row["output_edge"] == "rise")
    moved = dict(rising, parsed_state=dict(rising["parsed_state"], ENA=0, SE=0))
    with pytest.raises(EventCheckError, match="no rise_power"):
        library_entry(libraries[0].cell(rising["cell"]), moved)
