import csv
from pathlib import Path

import pytest

from pewter_arcs.characterise import Options
from pewter_arcs.flow import EVENT_COLUMNS, table_failures, write_events


def test_event_rows_carry_every_column_and_the_split_setting(tmp_path):
    path = tmp_path / "data" / "X_tt_events.csv"
    row = {"cell": "X", "kind": "arc", "E_total_fJ": 1.841734, "method_a_fJ": 0.6437341}
    write_events(path, "X", "tt", [row], Options(split_model=True))
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0]) == EVENT_COLUMNS
    assert rows[0]["corner"] == "tt" and rows[0]["split_model"] == "true"
    assert rows[0]["E_total_fJ"] == "1.84173" and rows[0]["E_clock_fJ"] == ""


def test_a_table_with_a_missing_point_is_named():
    import numpy as np

    class Result:
        tables = {("QN", "CLK", "rising_edge"): {"values": {"cell_rise": np.array([[1.0, np.nan]]),
                                                             "cell_fall": np.array([[1.0, 2.0]])}}}

    assert table_failures(Result()) == ["QN/CLK/rising_edge cell_rise"]


# closing line

SAMPLE_EVENTS = Path(__file__).resolve().parent.parent / "lib" / "pewter_asap7_R_tt_sample_events.csv"


def sample_rows(count):
    """The last rows of the committed events file, as the writer takes them."""
    with open(SAMPLE_EVENTS, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["kind"] in ("arc", "clock", "hidden")]
    return rows[-count:]


def written(path, rows):
    write_events(path, "X", "tt", rows, Options())
    return path


def refusals(path):
    """Which of the two readers refuse the file."""
    from pewter_arcs import eventcheck, kitenergy

    refused = []
    for name, read, error in (("check events", eventcheck.read_rows, eventcheck.EventCheckError),
                              ("energy-vs-kit", lambda at: kitenergy.read_events([at]),
                               kitenergy.KitEnergyError)):
        try:
            read(path)
        except error:
            refused.append(name)
    return refused


def test_a_written_file_is_taken_by_both_readers(tmp_path):
    from pewter_arcs import eventcheck, kitenergy

    path = written(tmp_path / "X_tt_events.csv", sample_rows(3))
    assert refusals(path) == []
    assert len(eventcheck.read_rows(path)) == len(kitenergy.read_events([path])) == 3
    assert path.read_bytes().splitlines()[-1].startswith(b"# end: 3 rows sha256 ")


def test_every_cut_of_the_last_bytes_fails_both_readers(tmp_path):
    """Cut byte by byte through the closing line and 20 bytes into the last row, whose last
    field is Q_pin_fC."""
    path = written(tmp_path / "X_tt_events.csv", sample_rows(3))
    data = path.read_bytes()
    closing = len(data) - data.rfind(b"\n", 0, len(data) - 1) - 1
    assert closing > 20
    cut = tmp_path / "cut.csv"
    taken = []
    for count in range(1, closing + 21):
        cut.write_bytes(data[:-count])
        refused = refusals(cut)
        if refused != ["check events", "energy-vs-kit"]:
            taken.append((count, refused))
    assert taken == []


@pytest.mark.parametrize("change", ["digit changed", "row deleted", "row added after the end",
                                    "rows swapped"])
def test_a_changed_file_fails_both_readers(tmp_path, change):
    path = written(tmp_path / "X_tt_events.csv", sample_rows(4))
    lines = path.read_bytes().splitlines(keepends=True)
    if change == "digit changed":
        # the last digit of Q_pin_fC
        digit = lines[2][-3:-2]
        lines[2] = lines[2][:-3] + (b"1" if digit == b"0" else b"0") + lines[2][-2:]
    elif change == "row deleted":
        del lines[2]
    elif change == "row added after the end":
        lines.append(lines[2])
    else:
        lines[2], lines[3] = lines[3], lines[2]
    path.write_bytes(b"".join(lines))
    assert refusals(path) == ["check events", "energy-vs-kit"]


def test_joined_files_keep_every_row_and_close_again(tmp_path, capsys):
    from pewter_arcs import cli

    rows = sample_rows(5)
    first = written(tmp_path / "A_tt_events.csv", rows[:2])
    second = written(tmp_path / "B_tt_events.csv", rows[2:])
    joined = tmp_path / "joined.csv"
    assert cli.main(["join-events", str(joined), str(first), str(second)]) == 0
    assert capsys.readouterr().out == f"wrote {joined}: 5 rows from 2 files\n"
    whole = written(tmp_path / "whole.csv", rows)
    assert joined.read_bytes() == whole.read_bytes()
    assert refusals(joined) == []


def test_a_cut_or_unlike_input_is_not_joined(tmp_path, capsys):
    from pewter_arcs import cli
    from pewter_arcs.flow import write_closed
    from pewter_arcs.kitenergy import split_closing

    rows = sample_rows(4)
    first = written(tmp_path / "A_tt_events.csv", rows[:2])
    second = written(tmp_path / "B_tt_events.csv", rows[2:])
    joined = tmp_path / "joined.csv"
    second.write_bytes(second.read_bytes()[:-4])
    assert cli.main(["join-events", str(joined), str(first), str(second)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and f"{second}: the closing line is cut" in error
    other = tmp_path / "other.csv"
    body, _ = split_closing(first.read_bytes())
    write_closed(other, body.replace(b"cell,corner,", b"corner,cell,", 1), 2)
    assert refusals(other) == []
    assert cli.main(["join-events", str(joined), str(first), str(other)]) == 2
    assert f"{other}: its header differs" in capsys.readouterr().err
    assert not joined.exists()


def test_the_committed_sample_ends_with_its_closing_line():
    from pewter_arcs.kitenergy import check_closing, split_closing

    data = SAMPLE_EVENTS.read_bytes()
    body, closing = split_closing(data)
    rows = len(body.splitlines()) - 1
    check_closing(SAMPLE_EVENTS, body, closing, rows)
    assert closing.startswith(f"# end: {rows} rows sha256 ".encode())


def test_a_run_that_is_not_signed_off_marks_its_events_file(tmp_path):
    from types import SimpleNamespace

    from pewter_arcs.eventcheck import read_rows
    from pewter_arcs.flow import EVENT_COLUMNS, join_events, write_events

    notice = "not signed off: flavour L (signoff/pending: project:flavour:L)"
    row = {name: "1" for name in EVENT_COLUMNS}
    row.update(state="CLK=0 QN=1", kind="still")
    options = SimpleNamespace(split_model=False)
    marked, plain = tmp_path / "marked.csv", tmp_path / "plain.csv"
    write_events(marked, "FLOP", "tt", [row, row], options, notice)
    write_events(plain, "FLOP", "tt", [row], options)
    assert marked.read_text().splitlines()[0] == f"# {notice}"
    assert not plain.read_text().startswith("#")
    assert [found["where"].rsplit(":", 1)[1] for found in read_rows(marked)] == ["3", "4"]
    joined = tmp_path / "joined.csv"
    assert join_events(joined, [plain, marked]) == 3
    assert joined.read_text().splitlines()[0] == f"# {notice}"
    assert len(read_rows(joined)) == 3
