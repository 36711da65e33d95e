import copy
import json
from pathlib import Path

import pytest

from pewter_arcs.compare import compare_cell
from pewter_arcs.kit import KitError

CASES = Path(__file__).parent / "cases"
CELL = "ICGx1_ASAP7_75t_R"
STATETABLE_ROW = "L H L : - : H"


class KitLike:
    def __init__(self, liberty):
        self.liberty = liberty


@pytest.fixture
def gate():
    return json.loads((CASES / f"{CELL}.json").read_text())


def kit_like(tmp_path, old="", new=""):
    text = (CASES / "clock_gate_kit.lib").read_text()
    assert old in text
    path = tmp_path / "clock_gate_kit.lib"
    path.write_text(text.replace(old, new))
    return KitLike(path)


def test_clock_gate_agrees_with_the_kit(kit, gate):
    lines, mismatches = compare_cell(kit, CELL, gate)
    assert mismatches == []
    assert "| ENA | input | gate_enable (name) | input | clock_gate_enable_pin |" in lines
    assert "| IQ | state variable |  | internal | internal_node IQ |" in lines
    assert any(line.startswith("IQ latched while CLK is low") and line.endswith(": equal.")
               for line in lines)
    assert sum(line.endswith("| same |") and "combinational_fall" in line for line in lines) == 2


def test_changed_enable_is_a_mismatch(kit, gate):
    gate["outputs"]["GCLK"]["group"]["enable_function"] = "ENA * SE"
    _, mismatches = compare_cell(kit, CELL, gate)
    assert "GCLK: enable ENA * SE here, ENA + SE latched in the kit" in mismatches


def test_swapped_enable_roles_are_a_mismatch(kit, gate):
    gate["pins"]["ENA"]["role"], gate["pins"]["SE"]["role"] = "test_enable", "gate_enable"
    _, mismatches = compare_cell(kit, CELL, gate)
    assert mismatches == [
        "pin ENA: clock_gate_test_pin here, clock_gate_enable_pin in the kit",
        "pin SE: clock_gate_enable_pin here, clock_gate_test_pin in the kit"]


def test_a_state_in_the_other_condition_is_a_mismatch(kit, gate):
    enabled, disabled = gate["arcs"][0]["conditions"]["fall"]
    disabled["states"].append(enabled["states"].pop(0))
    _, mismatches = compare_cell(kit, CELL, gate)
    text = "\n".join(mismatches)
    assert "when `ENA + SE` (ENA=1 SE=0; ENA=1 SE=1) has no kit group" in text
    assert "when `!ENA * !SE` (ENA=0 SE=0; ENA=0 SE=1) has no kit group" in text
    assert "kit when `(ENA) + (!ENA * SE)` matches no condition here" in text


def test_kit_like_liberty_agrees(tmp_path, gate):
    _, mismatches = compare_cell(kit_like(tmp_path), CELL, gate)
    assert mismatches == []


@pytest.mark.parametrize("row", ["L H X : - : H", "L H : - : H", "L H L : H"])
def test_garbled_statetable_row_fails(tmp_path, gate, row):
    with pytest.raises(KitError, match="row 3"):
        compare_cell(kit_like(tmp_path, STATETABLE_ROW, row), CELL, gate)


def test_missing_statetable_is_a_mismatch(tmp_path, gate):
    text = (CASES / "clock_gate_kit.lib").read_text()
    start = text.index("    statetable (")
    end = text.index("    pin (IQ)")
    _, mismatches = compare_cell(kit_like(tmp_path, text[start:end], ""), CELL, gate)
    assert "GCLK: group statetable here, None in the kit" in mismatches


def test_statetable_that_does_not_hold_is_a_mismatch(tmp_path, gate):
    _, mismatches = compare_cell(kit_like(tmp_path, "H - - : - : N", "H - - : - : L"), CELL, gate)
    assert any("does not hold at CLK=1" in item for item in mismatches)
