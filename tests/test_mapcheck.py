import re
from pathlib import Path

import pytest

from pewter_arcs.mapcheck import (MODULES, MapError, check_map, log_problems, map_command,
                                  netlist_problems, register_kinds)

SAMPLE = Path(__file__).resolve().parent.parent / "lib" / "pewter_asap7_R_tt_sample.lib"
CELL = "DFFHQNx2_ASAP7_75t_R"
LATCH = "DHLx1_ASAP7_75t_R"
SCAN = "SDFHx1_ASAP7_75t_R"
GATE = "ICGx1_ASAP7_75t_R"


def test_the_design_maps_on_the_sample(kit, build):
    problems, counts, _ = check_map(SAMPLE, kit, build, [CELL])
    assert problems == []
    assert counts["rising_shift"][CELL] == 4


def test_a_sample_with_the_cell_renamed_fails_naming_the_register(kit, build, tmp_path):
    renamed = tmp_path / "renamed.lib"
    renamed.write_text(SAMPLE.read_text().replace(f"cell ({CELL})", "cell (DFFHQNx2_RENAMED)"))
    problems, _, _ = check_map(renamed, kit, build, [CELL])
    assert f"{CELL} is not in renamed.lib" in problems
    assert any(problem.startswith("register stage[0] of rising_shift maps onto "
                                  "DFFHQNx2_RENAMED") for problem in problems)
    # keyed by what the library holds, the renamed cell has no register kind and is named
    problems, _, skipped = check_map(renamed, kit, build)
    assert "DFFHQNx2_RENAMED" in skipped and "DFFHQNx2_RENAMED" not in str(problems)


def cell_span(text, cell):
    """(start, end) of one cell group of a Liberty text, braces counted."""
    start = text.index(f"  cell ({cell})")
    depth, position = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        position += 1
        if depth == 0:
            return start, text.index("\n", position) + 1


def without_cell(text, cell):
    """The Liberty text with one cell group cut out."""
    start, end = cell_span(text, cell)
    return text[:start] + text[end:]


def test_the_latch_maps_on_the_sample(kit, build):
    problems, counts, _ = check_map(SAMPLE, kit, build, [LATCH])
    assert problems == []
    assert counts["high_latch"][LATCH] == 2


def test_a_sample_without_the_latch_fails_naming_the_latch(kit, build, tmp_path):
    cut = tmp_path / "no_latch.lib"
    cut.write_text(without_cell(SAMPLE.read_text(), LATCH))
    assert f"cell ({LATCH})" not in cut.read_text() and f"cell ({CELL})" in cut.read_text()
    problems, _, _ = check_map(cut, kit, build, [CELL, LATCH])
    assert f"{LATCH} is not in no_latch.lib" in problems
    assert any(problem.startswith("latch held[0] of high_latch is left as Yosys's $_DLATCH")
               for problem in problems), problems


def test_the_scan_cell_is_named_as_not_inferred(kit, build, capsys):
    assert map_command(SAMPLE, kit, build, [CELL, LATCH, SCAN]) == 0
    printed = capsys.readouterr().out
    assert f"{SCAN}: not inferred, Yosys maps no plain register onto a scan flip-flop" in printed
    assert "map: PASS" in printed
    problems, counts, skipped = check_map(SAMPLE, kit, build, [SCAN, CELL])
    assert problems == [] and skipped == [SCAN]
    assert counts["rising_shift"][CELL] == 4
    assert all(SCAN not in found for found in counts.values())


def test_a_scan_cell_alone_leaves_nothing_to_map(kit, build):
    problems, counts, skipped = check_map(SAMPLE, kit, build, [SCAN])
    assert problems == ["no register kind to map"]
    assert counts == {} and skipped == [SCAN]


@pytest.mark.parametrize("reverse", [False, True])
def test_register_kinds_keep_the_first_cell_of_a_kind_and_skip_the_scan_cell(reverse):
    other = "DFFHQNx2_ASAP7_75t_L"
    cells = [CELL, SCAN, other, "SDFHx2_ASAP7_75t_R"]
    kinds, skipped, unjudged = register_kinds(cells[::-1] if reverse else cells)
    assert kinds == {"rising edge": other if reverse else CELL}
    assert skipped == [SCAN]
    assert unjudged == ["SDFHx2_ASAP7_75t_R"]


def with_gate(kit, tmp_path, latch):
    """The sample with the kit's ICGx1 added, its state as the kit's statetable or as a latch
    group with a GCLK function."""
    text = Path(kit.liberty).read_text()
    start, end = cell_span(text, GATE)
    gate = text[start:end]
    if latch:
        gate = re.sub(r"statetable \(.*?\}", 'latch (IQ, IQN) {\n      enable : "!CLK";\n'
                      '      data_in : "ENA + SE";\n    }', gate, count=1, flags=re.S)
        gate = re.sub(r"\s*pin \(IQ\) \{[^}]*\}", "", gate, count=1)
        gate = gate.replace('state_function : "CLK & IQ";', 'function : "CLK * IQ";')
        assert "statetable" not in gate and "pin (IQ)" not in gate and "CLK * IQ" in gate
    # a clock gate that the sample holds gives way to this one
    text = SAMPLE.read_text()
    if f"  cell ({GATE})" in text:
        text = without_cell(text, GATE)
    end = text.rstrip().rindex("}")
    library = tmp_path / ("latch_gate.lib" if latch else "statetable_gate.lib")
    library.write_text(text[:end] + gate + text[end:])
    return library


@pytest.mark.parametrize("latch", [False, True])
def test_the_clock_gate_is_named_as_not_inferred(kit, build, tmp_path, capsys, latch):
    library = with_gate(kit, tmp_path, latch)
    assert map_command(library, kit, build, [CELL, LATCH, SCAN, GATE]) == 0
    printed = capsys.readouterr().out
    assert f"{GATE}: not inferred, Yosys maps no plain register onto a clock gate" in printed
    assert "map: PASS" in printed
    problems, counts, skipped = check_map(library, kit, build)
    assert problems == [] and skipped == [GATE, SCAN]
    assert all(GATE not in found for found in counts.values())


def test_a_library_without_the_clock_gate_fails_naming_it(kit, build, tmp_path):
    cut = tmp_path / "no_gate.lib"
    cut.write_text(without_cell(with_gate(kit, tmp_path, False).read_text(), GATE))
    problems, _, skipped = check_map(cut, kit, build, [CELL, GATE])
    assert problems == [f"{GATE} is not in no_gate.lib"] and skipped == [GATE]


@pytest.mark.parametrize("reverse", [False, True])
def test_the_clock_gate_and_the_scan_cell_are_skipped_in_either_order(reverse):
    cells = [GATE, CELL, SCAN, "ICGx2_ASAP7_75t_R"]
    kinds, skipped, unjudged = register_kinds(cells[::-1] if reverse else cells)
    assert kinds == {"rising edge": CELL}
    assert skipped == ([SCAN, GATE] if reverse else [GATE, SCAN])
    assert unjudged == ["ICGx2_ASAP7_75t_R"]


def test_a_missing_library_fails(kit, build, tmp_path):
    with pytest.raises(MapError, match="missing"):
        check_map(tmp_path / "none.lib", kit, build, [CELL])


def test_every_log_line_is_placed():
    assert log_problems("\n\n") == []
    assert log_problems("Warning: Cell type DFF has no pin X.") == \
        ["yosys: Warning: Cell type DFF has no pin X."]
    assert log_problems("ERROR: Assertion failed.")[0].startswith("yosys: ERROR")
    assert "cannot be placed" in log_problems("3.1. Executing ABC pass.")[0]


def test_the_two_load_warning_is_placed_for_the_set_and_reset_module_only():
    line = "Warning: Complex async reset for dff `\\stage [0]'."
    assert log_problems(line, "set_reset_flop") == []
    assert log_problems(line, "rising_shift") == [f"yosys: {line}"]
    assert log_problems(line) == [f"yosys: {line}"]
    other = "Warning: Replacing memory \\stage with list of registers."
    assert log_problems(other, "set_reset_flop") == [f"yosys: {other}"]


def test_the_set_and_reset_kind_has_its_own_file_and_reader():
    module, count, design, reader = MODULES["set and reset"]
    assert (module, count, reader) == ("set_reset_flop", 2, "verilog")
    assert f"module {module} " in design.read_text()
    assert register_kinds(["DFFASRHQNx1_ASAP7_75t_R"])[0] == {
        "set and reset": "DFFASRHQNx1_ASAP7_75t_R"}


def netlist(*cells):
    return {"modules": {"rising_shift": {"cells": {name: {"type": kind} for name, kind in cells}}}}


def test_registers_left_internal_or_short_fail():
    held, logic = {CELL}, {"INVx1_ASAP7_75t_R"}
    problems, counts = netlist_problems(
        netlist(("stage[0]$_DFF_P_", "$_DFF_P_"), ("stage[1]$_DFF_P_", CELL),
                ("$abc$1", "INVx1_ASAP7_75t_R"), ("$abc$2", "MYSTERY")),
        "rising_shift", CELL, 2, held, logic)
    assert "register stage[0] of rising_shift is left as Yosys's $_DFF_P_" in problems
    assert "cell $abc$2 of rising_shift is MYSTERY, in neither library" in problems
    assert "rising_shift: 1 registers on DFFHQNx2_ASAP7_75t_R, the design has 2" in problems
    assert counts[CELL] == 1
    problems, _ = netlist_problems(netlist(("a$_DFF_P_", CELL), ("b$_DFF_P_", CELL)),
                                   "rising_shift", CELL, 2, held, logic)
    assert problems == []
    with pytest.raises(MapError, match="no module"):
        netlist_problems(netlist(), "other", CELL, 2, held, logic)


def low_latch_library(tmp_path, name):
    """The sample with DHLx1 turned into a latch that is transparent while CLK is low."""
    text = SAMPLE.read_text()
    start, end = cell_span(text, LATCH)
    cell = text[start:end].replace(f"cell ({LATCH})", f"cell ({name})")
    assert 'enable : "CLK";' in cell
    cell = cell.replace('enable : "CLK";', 'enable : "!CLK";')
    library = tmp_path / "low_latch.lib"
    library.write_text(text[:start] + cell + text[end:])
    return library


def test_a_low_transparent_latch_maps_onto_its_cell(kit, build, tmp_path):
    low = "DLLx1_ASAP7_75t_R"
    library = low_latch_library(tmp_path, low)
    problems, counts, skipped = check_map(library, kit, build, [CELL, low])
    assert problems == [] and skipped == []
    assert counts["low_latch"][low] == 2


def test_a_register_kind_the_design_lacks_is_named_as_not_judged(kit, build, tmp_path, capsys):
    library = low_latch_library(tmp_path, "nokit")
    assert map_command(library, kit, build, [CELL, "nokit"]) == 0
    printed = capsys.readouterr().out
    assert "nokit: not judged, the check's design holds no register of its kind" in printed
    assert "map: PASS" in printed
