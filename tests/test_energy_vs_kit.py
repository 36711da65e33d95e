import os
import shutil
import subprocess
from pathlib import Path

import pytest

from pewter_arcs import cli, kitenergy, power
from pewter_arcs.flow import write_closed
from pewter_arcs.kitenergy import Comparison, KitEnergyError, split_closing

ROOT = Path(__file__).parent.parent
SAMPLE = ROOT / "lib" / "pewter_asap7_R_tt_sample.lib"
CELL = "DFFHQNx2_ASAP7_75t_R"
HEADER = ("cell,corner,kind,related_pin,pin,timing_type,edge,output_edge,state,clock_state,"
          "slew_ps,load_fF,window,split_model,window_start_ps,window_stop_ps,E_static_fJ,"
          "E_total_fJ,E_load_fJ,E_clock_fJ,E_cell_fJ,method_a_fJ,method_b_fJ,Q_pin_fC")
CLOCK_ROW = (f"{CELL},tt,clock,CLK,CLK,,rise,still,D=1 QN=0,,5,1.44,full,false,0,1,0,0.49,0,,0.49,"
             "0.49,0.49,0.33")
ARC_ROW = (f"{CELL},tt,arc,CLK,QN,rising_edge,rise,rise,D=0 QN=0,D=1 QN=0,5,1.44,full,false,"
           "0,1,0,1.84,0.71,0.49,1.14,0.64,1.0,0.33")


@pytest.fixture(scope="module")
def kit_library(kit):
    return power.read_library(kit.liberty)


def closed(path, text):
    """An events file of the header and rows given, closed as the writer closes one."""
    write_closed(path, text.encode(), len(text.splitlines()) - 1)
    return path


def row_of(text, tmp_path):
    path = closed(tmp_path / "events.csv", HEADER + "\n" + text + "\n")
    return kitenergy.read_events([path])[0]


def test_one_clock_event_against_a_hand_sum_of_both_groups(kit_library, tmp_path):
    # the kit's CLK rise_power when (D * !QN) at 5 ps: 0.247681 (VDD) and 0.352914 (VSS)
    terms, total = kitenergy.prediction(kit_library.cell(CELL), row_of(CLOCK_ROW, tmp_path))
    assert total == pytest.approx(0.247681 + 0.352914, abs=1e-6)
    assert sorted(label.split(", ")[-1] for label, _ in terms) == ["VDD", "VSS"]


def test_one_arc_event_against_a_hand_sum_of_both_groups(kit_library, tmp_path):
    # QN rise_power from CLK at 5 ps and 1.44 fF: 0.579509 (VDD) and 0.69081 (VSS); the
    # kit's CLK rise_power when (!D * !QN) is 0 in both groups
    terms, total = kitenergy.prediction(kit_library.cell(CELL), row_of(ARC_ROW, tmp_path))
    assert total == pytest.approx(0.579509 + 0.69081, abs=1e-6)
    assert len(terms) == 4


def opensta_internal_watts(liberty, duty, tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    environment = dict(os.environ, PEWTER_LIBERTY=str(liberty),
                       PEWTER_VERILOG=str(ROOT / "tests" / "cases" / "one_flop.v"),
                       PEWTER_PERIOD="1000", PEWTER_SLEW="5", PEWTER_DUTY=str(duty))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit",
                           str(ROOT / "sta" / "one_flop_power.tcl")], capture_output=True,
                          text=True, env=environment, cwd=tmp_path, timeout=120)
    assert done.returncode == 0, done.stderr
    rows = [line.split() for line in done.stdout.splitlines() if line.strip().endswith(" flop")]
    assert len(rows) == 1, done.stdout
    return float(rows[0][0])


@pytest.mark.parametrize("duty, state", [(1, "D=1 QN=0"), (0, "D=0 QN=1")])
@pytest.mark.parametrize("which", ["kit", "ours"])
def test_clock_cycle_against_opensta_report_power(kit, kit_library, tmp_path, duty, state, which):
    """A second, independent sum: OpenSTA's internal power of one flop clocked at 1 GHz with
    D held, against the two clock-only events of that state added up here."""
    library = kit_library if which == "kit" else power.read_library(SAMPLE)
    liberty = kit.liberty if which == "kit" else SAMPLE
    total = 0.0
    for edge in ("rise", "fall"):
        row = row_of(CLOCK_ROW.replace(",rise,still,D=1 QN=0,", f",{edge},still,{state},"),
                     tmp_path)
        total += kitenergy.prediction(library.cell(CELL), row)[1]
    watts = opensta_internal_watts(liberty, duty, tmp_path)
    # fJ a cycle at 1 GHz is uW
    assert watts * 1e6 == pytest.approx(total, rel=0.002)


@pytest.mark.parametrize("text, message", [
    (CLOCK_ROW.replace(",5,1.44,", ",5,big,"), "could not convert"),
    (CLOCK_ROW.replace("D=1 QN=0", "D=1 QN"), "garbled"),
    (CLOCK_ROW.replace(",clock,", ",clocks,"), "unknown kind"),
    (CLOCK_ROW.rsplit(",", 3)[0], "garbled or short"),
    (CLOCK_ROW.rsplit(",", 1)[0] + ",", "garbled or short"),
])
def test_garbled_events_fail_naming_the_line(tmp_path, text, message):
    path = tmp_path / "events.csv"
    path.write_text(HEADER + "\n" + CLOCK_ROW + "\n" + text + "\n")
    with pytest.raises(KitEnergyError, match=f"events.csv:3.*{message}|{message}"):
        kitenergy.read_events([path])


def test_events_file_missing_or_without_columns_fails(tmp_path):
    with pytest.raises(KitEnergyError, match="missing"):
        kitenergy.read_events([tmp_path / "absent.csv"])
    path = tmp_path / "events.csv"
    path.write_text("cell,kind\nX,arc\n")
    with pytest.raises(KitEnergyError, match="columns missing"):
        kitenergy.read_events([path])
    closed(path, HEADER + "\n")
    with pytest.raises(KitEnergyError, match="no events"):
        kitenergy.read_events([path])


def test_cli_fails_on_a_library_with_no_internal_power(tmp_path, capsys):
    bare = tmp_path / "bare.lib"
    text = SAMPLE.read_text()
    cell = text.index(f"cell ({CELL})")
    bare.write_text(text[:cell] + f"cell ({CELL}) {{\n area : 0.3;\n pin (CLK) {{ direction : input; }}\n"
                    " pin (D) { direction : input; }\n pin (QN) { direction : output; }\n}\n}\n")
    events = closed(tmp_path / "events.csv", HEADER + "\n" + CLOCK_ROW + "\n")
    assert cli.main(["check", "energy-vs-kit", "--library", str(bare), "--events", str(events)]) == 2
    assert f"{CELL} has no internal_power" in capsys.readouterr().err


def test_cli_fails_on_a_garbled_events_file(tmp_path, capsys):
    events = tmp_path / "events.csv"
    events.write_text(HEADER + "\n" + CLOCK_ROW.replace("D=1 QN=0", "D=one") + "\n")
    assert cli.main(["check", "energy-vs-kit", "--library", str(SAMPLE), "--events",
                     str(events)]) == 2
    assert "garbled" in capsys.readouterr().err


def test_a_method_b_library_is_refused(tmp_path, capsys):
    split = tmp_path / "split.lib"
    split.write_text(SAMPLE.read_text().replace("switching_power_split_model false (method A)",
                                                "switching_power_split_model true (method B)"))
    events = tmp_path / "events.csv"
    events.write_text(HEADER + "\n" + CLOCK_ROW + "\n")
    assert cli.main(["check", "energy-vs-kit", "--library", str(split), "--events",
                     str(events)]) == 2
    assert "takes a method A library" in capsys.readouterr().err


def comparison(ours, kit=1.0, table="CLK rise_power, output still"):
    return Comparison(table, {"kind": "clock"}, ours, kit, True)


def test_median_just_past_the_bound_fails():
    passing = kitenergy.judge([comparison(1.3999), comparison(0.6001), comparison(1.2)])
    assert all(passed for *_, passed in passing)
    failing = kitenergy.judge([comparison(1.4001), comparison(0.5999), comparison(1.2)])
    assert [passed for *_, passed in failing] == [False, False]


def test_median_per_kind_and_overall():
    items = [comparison(1.1, table="a"), comparison(1.5, table="a"), comparison(1.45, table="a"),
             comparison(1.05, table="b")]
    verdicts = {name: (count, median, passed) for name, count, median, passed in kitenergy.judge(items)}
    assert verdicts["a"] == (3, pytest.approx(0.45), False)
    assert verdicts["b"] == (1, pytest.approx(0.05), True)
    assert verdicts["overall"][:2] == (4, pytest.approx((0.1 + 0.45) / 2))


def test_unwritten_tables_are_left_out_of_the_median():
    items = [comparison(1.1), Comparison("D rise_power, output still", {"kind": "hidden"}, 0.0, 0.03,
                                         False)]
    assert kitenergy.judge(items)[-1][:2] == ("overall", 1)


def test_histogram_bins_at_their_edges():
    lines = kitenergy.histogram([-0.61, -0.6, -0.05, 0.0, 0.6, 2.0])
    counts = {line.split()[0] + " " + " ".join(line.split()[1:3]): int(line.split()[3])
              for line in lines if "to" in line}
    assert lines[0].split()[2] == "1"
    assert counts["-60% to -50%"] == 1
    assert counts["-10% to +0%"] == 1 and counts["+0% to +10%"] == 1
    assert lines[-1].split()[3] == "2"


def test_our_prediction_carries_half_vdd_times_the_pin_charge(kit_library, tmp_path):
    """The kit's VSS group counts the current into VSS at VDD (design review M2): ours gains
    0.5 VDD Q_pin, here 0.5 x 0.7 V x 0.33 fC, and a falling pin's negative charge lowers it."""
    ours = power.read_library(SAMPLE)
    row = row_of(CLOCK_ROW, tmp_path)
    _, plain = kitenergy.prediction(ours.cell(CELL), row)
    (item,) = kitenergy.compare(ours, kit_library, [row], 0.7)
    assert item.ours == pytest.approx(plain + 0.1155, abs=1e-9)
    falling = row_of(CLOCK_ROW.replace(",rise,still,", ",fall,still,").rsplit(",", 1)[0] + ",-0.33",
                     tmp_path)
    _, plain = kitenergy.prediction(ours.cell(CELL), falling)
    (item,) = kitenergy.compare(ours, kit_library, [falling], 0.7)
    assert item.ours == pytest.approx(plain - 0.1155, abs=1e-9)


def sample_lines():
    """Header and rows of the committed events file, without its closing line."""
    body, _ = split_closing((ROOT / "lib" / "pewter_asap7_R_tt_sample_events.csv").read_bytes())
    return body.decode().splitlines(keepends=True)


def shortened_events(tmp_path, keep):
    lines = sample_lines()
    return closed(tmp_path / "shortened.csv",
                  lines[0] + "".join(row for position, row in enumerate(lines[1:])
                                     if keep(position, len(lines) - 1)))


@pytest.mark.parametrize("keep", [lambda position, count: position < count // 2,
                                  lambda position, count: position != count // 2],
                         ids=["cut at a line boundary", "one row deleted from the middle"])
def test_an_events_file_that_lost_rows_is_refused(tmp_path, capsys, keep):
    events = shortened_events(tmp_path, keep)
    assert cli.main(["check", "energy-vs-kit", "--library", str(SAMPLE), "--events",
                     str(events)]) == 2
    assert "the events files lack" in capsys.readouterr().err


def test_the_whole_events_file_is_taken(tmp_path, capsys):
    events = shortened_events(tmp_path, lambda position, count: True)
    assert cli.main(["check", "energy-vs-kit", "--library", str(SAMPLE), "--events",
                     str(events)]) == 0
    assert "energy vs kit: PASS" in capsys.readouterr().out


class GroupStub:
    def __init__(self, values):
        self.values = values


def test_events_the_kit_leaves_at_zero_are_counted_apart(monkeypatch):
    """The kit writes ICGx1's CLK to GCLK rise_power as zero scalars in both pg groups."""
    kit_terms = {"zero": [("VDD", 0.0), ("VSS", 0.0)], "cancelling": [("VDD", 0.2), ("VSS", -0.2)],
                 "none": [], "some": [("VDD", 0.5)]}

    class Library:
        def cell(self, name):
            return name

    def prediction(cell, row):
        if cell == "kit":
            terms = kit_terms[row["case"]]
            return terms, sum(value for _, value in terms)
        return [("ours", 0.45)], 0.45

    monkeypatch.setattr(kitenergy, "prediction", prediction)
    monkeypatch.setattr(kitenergy, "pin_charge_term", lambda row, vdd: 0.0)

    class Ours:
        def cell(self, name):
            class Cell:
                internal = {"CLK": [object()]}
            return Cell()

    class Kit:
        def cell(self, name):
            return "kit"

    rows = [{"cell": "X", "kind": "arc", "related_pin": "CLK", "pin": "GCLK", "output_edge": "rise",
             "case": case} for case in ("zero", "cancelling", "none", "some")]
    found = kitenergy.compare(Ours(), Kit(), rows, 0.7)
    assert [item.comparable for item in found] == [False, True, True, True]
    assert kitenergy.left_at_zero(found) == {"CLK to GCLK rise_power": 1}
    verdicts = kitenergy.judge(found)
    assert verdicts[-1][:2] == ("overall", 4)
    assert not verdicts[-1][3]


# zero kit entries in the overall median

def zero_entry(ours=0.45, table="CLK to GCLK rise_power"):
    return Comparison(table, {"kind": "arc"}, ours, 0.0, True, comparable=False)


def errors_of(*errors, table="CLK fall_power, output still"):
    return [comparison(1.0 + error, table=table) for error in errors]


@pytest.mark.parametrize("zeros, median, passed", [
    (0, 0.3999, True),
    (2, 0.4001, False),
])
def test_zero_entries_turn_the_overall_median_from_pass_to_fail(zeros, median, passed):
    # seven events with the median just inside the bound; two zero entries push the middle
    # of nine onto an error just outside it
    items = errors_of(0.1, 0.1, 0.1, 0.3999, 0.4001, 0.4001, 0.4001)
    items += [zero_entry() for _ in range(zeros)]
    verdicts = {name: (count, found, verdict) for name, count, found, verdict in
                kitenergy.judge(items)}
    assert verdicts["overall"] == (7 + zeros, pytest.approx(median, abs=1e-9), passed)
    assert verdicts["CLK fall_power, output still"] == (7, pytest.approx(0.3999, abs=1e-9), True)
    assert "CLK to GCLK rise_power" not in verdicts


def test_zero_entries_that_leave_the_overall_median_inside_the_bound():
    items = errors_of(0.05, 0.1, 0.1, 0.2, 0.3, 0.35, 0.3999) + [zero_entry(), zero_entry()]
    verdicts = kitenergy.judge(items)
    assert verdicts[-1] == ("overall", 9, pytest.approx(0.3, abs=1e-9), True)
    assert kitenergy.left_at_zero(items) == {"CLK to GCLK rise_power": 2}


def test_a_zero_entry_is_a_miss_even_where_ours_is_zero():
    assert zero_entry(ours=0.0).error == 0.0
    verdicts = kitenergy.judge(errors_of(0.1) + [zero_entry(ours=0.0) for _ in range(2)])
    assert verdicts[-1][:2] == ("overall", 3)
    assert not verdicts[-1][3]


def test_only_zero_entries_fail_and_nothing_written_is_refused():
    verdicts = kitenergy.judge([zero_entry(), zero_entry()])
    assert verdicts == [("overall", 2, float("inf"), False)]
    with pytest.raises(KitEnergyError, match="no event"):
        kitenergy.judge([])
    unwritten = Comparison("D rise_power, output still", {"kind": "hidden"}, 0.0, 0.03, False)
    with pytest.raises(KitEnergyError, match="no event"):
        kitenergy.judge([unwritten])


def test_the_sample_report_names_the_zero_entries_apart(tmp_path, capsys):
    report = tmp_path / "energy_vs_kit.md"
    assert cli.main(["check", "energy-vs-kit", "--library", str(SAMPLE), "--events",
                     str(ROOT / "lib" / "pewter_asap7_R_tt_sample_events.csv"),
                     "--report", str(report)]) == 0
    said = capsys.readouterr().out
    assert "kit entries zero, misses in the overall median: CLK to GCLK rise_power" in said
    text = report.read_text()
    verdict_table = text[text.index("| table kind |"):].split("\n\n")[0].splitlines()[2:]
    rows = {cells[0]: cells[1:] for cells in
            ([cell.strip() for cell in line.strip("|").split("|")] for line in verdict_table)}
    assert rows["CLK to GCLK rise_power"][1:] == ["kit entries zero", "40%", "misses in overall"]
    zeros = int(rows["CLK to GCLK rise_power"][0])
    kinds = sum(int(cells[0]) for name, cells in rows.items()
                if name not in ("overall", "CLK to GCLK rise_power"))
    assert zeros > 0
    assert int(rows["overall"][0]) == kinds + zeros


# medians per cell

TABLE = "D rise_power, output still"


def cell_events(cell, *errors, table=TABLE):
    return [Comparison(table, {"kind": "hidden", "cell": cell, "where": f"events.csv:{index}"},
                       1.0 + error, 1.0, True) for index, error in enumerate(errors, start=2)]


def test_a_cell_over_the_bound_is_marked_and_one_just_under_is_not():
    items = cell_events("DHLx1", 0.1, 0.4001, 0.9) + cell_events("DFFHQNx2", 0.0, 0.3999, 0.6) + \
        cell_events("DFFLQNx1", 0.0, 0.0, 0.05)
    rows = kitenergy.cell_medians(items)
    assert [(cell, name, count, over) for cell, name, count, _, over in rows] == [
        ("DFFHQNx2", TABLE, 3, False), ("DFFLQNx1", TABLE, 3, False), ("DHLx1", TABLE, 3, True)]
    assert [median for *_, median, _ in rows] == pytest.approx([0.3999, 0.0, 0.4001])
    # the pooled kind passes, so only the cell table shows DHLx1
    assert kitenergy.judge(items)[0] == (TABLE, 9, pytest.approx(0.1), True)
    lines = kitenergy.cell_table(rows)
    assert lines[2] == f"| DFFHQNx2 | {TABLE} | 3 | 40.0% |  |"
    assert lines[4] == f"| DHLx1 | {TABLE} | 3 | 40.0% | over 40% |"


def test_cells_are_kept_apart_by_table_kind_and_zero_entries_left_out():
    items = cell_events("DHLx1", 0.5, 0.6) + cell_events("DHLx1", 0.1, table="D fall_power") + \
        [Comparison("CLK to GCLK rise_power", {"kind": "arc", "cell": "ICGx1"}, 0.4, 0.0, True,
                    comparable=False),
         Comparison(TABLE, {"kind": "hidden", "cell": "SDFHx1"}, 0.0, 0.03, False)]
    rows = kitenergy.cell_medians(items)
    assert [(cell, name, count, over) for cell, name, count, _, over in rows] == [
        ("DHLx1", "D fall_power", 1, False), ("DHLx1", TABLE, 2, True)]


@pytest.mark.parametrize("row, ours, message", [
    ({"kind": "hidden", "where": "events.csv:7"}, 1.2, "events.csv:7: no cell named"),
    ({"kind": "hidden", "cell": "", "where": "events.csv:7"}, 1.2, "no cell named"),
    ({"kind": "hidden", "cell": "DHLx1", "where": "events.csv:7"}, float("nan"),
     "events.csv:7: DHLx1 .* has no error"),
])
def test_a_garbled_comparison_stops_the_cell_table(row, ours, message):
    items = cell_events("DFFHQNx2", 0.1) + [Comparison(TABLE, row, ours, 1.0, True)]
    with pytest.raises(KitEnergyError, match=message):
        kitenergy.cell_medians(items)


def test_a_value_that_is_not_a_number_writes_no_report(tmp_path, capsys, monkeypatch):
    """A pin charge of nan passes the reader as a float and would sort anywhere in a median."""
    reader = kitenergy.read_events

    def with_nan(paths):
        rows = reader(paths)
        target = next(row for row in rows if row["cell"] == "DHLx1_ASAP7_75t_R" and
                      row["kind"] == "hidden" and row["state"] == "CLK=0 Q=0")
        target["charge_fC"] = float("nan")
        return rows

    monkeypatch.setattr(kitenergy, "read_events", with_nan)
    report = tmp_path / "energy_vs_kit.md"
    assert cli.main(["check", "energy-vs-kit", "--library", str(SAMPLE), "--events",
                     str(ROOT / "lib" / "pewter_asap7_R_tt_sample_events.csv"),
                     "--report", str(report)]) == 2
    assert "DHLx1_ASAP7_75t_R D" in capsys.readouterr().err
    assert not report.exists()


def report_table(text, heading):
    """Rows of the first table at or after heading, without its header."""
    lines = text[text.index(heading):].splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("|"))
    table = []
    for line in lines[first + 2:]:
        if not line.startswith("|"):
            break
        table.append([cell.strip() for cell in line.strip("|").split("|")])
    return table


def test_the_sample_report_marks_a_cell_whose_own_median_is_over(tmp_path, capsys):
    """DHLx1's rising D with the latch closed reads about twice the kit's sum where Q is low,
    so its own median is over the bound while the kind, pooled over four cells, passes."""
    report = tmp_path / "energy_vs_kit.md"
    assert cli.main(["check", "energy-vs-kit", "--library", str(SAMPLE), "--events",
                     str(ROOT / "lib" / "pewter_asap7_R_tt_sample_events.csv"),
                     "--report", str(report)]) == 0
    said = capsys.readouterr().out
    text = report.read_text()
    kinds = {cells[0]: cells[1:] for cells in report_table(text, "| table kind |")}
    cells = {(cells[0], cells[1]): cells[2:] for cells in report_table(text, "## Medians per cell")}
    pooled = kinds[TABLE]
    own = cells[("DHLx1_ASAP7_75t_R", TABLE)]
    assert pooled[-1] == "pass" and float(pooled[1].rstrip("%")) <= 40
    assert own[-1] == "over 40%" and float(own[1].rstrip("%")) > 40
    assert f"over 40% in one cell, not gated: DHLx1_ASAP7_75t_R {TABLE}" in said
    assert int(pooled[0]) == sum(int(found[0]) for (cell, name), found in cells.items()
                                 if name == TABLE)
    for found in cells.values():
        assert (found[-1] == "over 40%") == (float(found[1].rstrip("%")) > 40)


def test_entries_of_two_cells_in_one_state_are_kept_apart():
    row = {"kind": "hidden", "related_pin": "D", "edge": "rise", "state": "CLK=0 QN=1", "slew": 5.0}
    items = [Comparison(TABLE, dict(row, cell="DFFHQNx2"), 0.407, 0.416, True),
             Comparison(TABLE, dict(row, cell="DFFLQNx1"), 0.072, 0.036, True)]
    assert kitenergy.entry_table(items) == [
        "| DFFHQNx2 | D rise_power | CLK=0 QN=1 | 5 ps 0.407/0.416 (-2%) |",
        "| DFFLQNx1 | D rise_power | CLK=0 QN=1 | 5 ps 0.072/0.036 (+100%) |"]
