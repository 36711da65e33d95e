from pathlib import Path

import pytest

from pewter_arcs import power
from pewter_arcs.power import Edge, OutputMove, PowerError, internal_terms, when_holds

CASES = Path(__file__).parent / "cases"
TINY = CASES / "tiny_flop.lib"


@pytest.fixture(scope="module")
def tiny():
    return power.read_library(TINY)


@pytest.mark.parametrize("text, state, expected", [
    ("!D * !QN", {"D": 0, "QN": 0}, True),
    ("!D * !QN", {"D": 0, "QN": 1}, False),
    ("(CLK * D * !QN)", {"CLK": 1, "D": 1, "QN": 0}, True),
    ("D + QN * CLK", {"D": 0, "QN": 1, "CLK": 0}, False),
    ("D | QN & CLK", {"D": 1, "QN": 0, "CLK": 0}, True),
    ("D ^ QN", {"D": 1, "QN": 1}, False),
    ("D'", {"D": 0}, True),
    ("!(D + QN)", {"D": 0, "QN": 0}, True),
    ("D QN", {"D": 1, "QN": 0}, False),
    ("1", {}, True),
])
def test_when_expressions(text, state, expected):
    assert when_holds(text, state) is expected


@pytest.mark.parametrize("text, message", [
    ("D * ", "expected a pin"),
    ("(D * QN", "expected '\\)'"),
    ("D % QN", "unknown symbol"),
    ("", "empty"),
    ("E", "lacks"),
])
def test_garbled_when_fails(text, message):
    with pytest.raises(PowerError, match=message):
        when_holds(text, {"D": 0, "QN": 1})


def test_library_reads_its_split_setting(tiny, tmp_path):
    assert tiny.split_model is False
    other = tmp_path / "b.lib"
    other.write_text(TINY.read_text().replace("switching_power_split_model false (method A)",
                                              "switching_power_split_model true (method B)"))
    assert power.read_library(other).split_model is True
    unstated = tmp_path / "none.lib"
    unstated.write_text(TINY.read_text().replace("switching_power_split_model false", "model"))
    assert power.read_library(unstated).split_model is None


def test_arc_event_against_a_hand_sum(tiny):
    """CLK rises with D=0 and QN=0 at 30 ps into 3 fF, off the grid in both axes."""
    cell = tiny.cell("FLOP")
    terms = internal_terms(cell, {"CLK": 0, "D": 0, "QN": 0}, [Edge("CLK", "rise", 30.0)],
                           [OutputMove("QN", "rise", "CLK", 30.0, 3.0)])
    # CLK rise_power when !D * !QN: halfway from 0.52 to 0.58
    # QN rise_power: halfway between 0.705 (slew 20) and 0.78 (slew 40)
    assert dict(terms) == pytest.approx({"CLK rise_power, when !D * !QN, VDD": 0.55,
                                         "QN rise_power from CLK, VDD": 0.7425})


def test_an_entry_whose_when_does_not_hold_is_not_added(tiny):
    cell = tiny.cell("FLOP")
    terms = internal_terms(cell, {"CLK": 0, "D": 1, "QN": 0}, [Edge("CLK", "rise", 10.0)], [])
    assert terms == []


def test_leakage_follows_the_state(tiny):
    cell = tiny.cell("FLOP")
    assert power.leakage_watts(tiny, cell, {"CLK": 0, "D": 1, "QN": 1}) == pytest.approx(300e-12)
    assert power.leakage_watts(tiny, cell, {"CLK": 0, "D": 0, "QN": 1}) == pytest.approx(200e-12)
    # no group holds: the cell's default
    assert power.leakage_watts(tiny, cell, {"CLK": 1, "D": 1, "QN": 1}) == pytest.approx(250e-12)


def test_switching_term_of_each_setting():
    # 3 fF at 0.7 V: C VDD^2 = 1.47 fJ
    assert power.switching_fj(False, "rise", 3e-15, 0.7) == pytest.approx(1.47)
    assert power.switching_fj(False, "fall", 3e-15, 0.7) == 0.0
    assert power.switching_fj(True, "rise", 3e-15, 0.7) == pytest.approx(0.735)
    assert power.switching_fj(True, "fall", 3e-15, 0.7) == pytest.approx(0.735)
    with pytest.raises(PowerError):
        power.switching_fj(True, "still", 3e-15, 0.7)


def test_missing_library_fails(tmp_path):
    with pytest.raises(PowerError, match="Liberty file missing"):
        power.read_library(tmp_path / "absent.lib")


def test_garbled_library_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text(TINY.read_text().replace("cell (FLOP) {", "cell (FLOP) {{"))
    with pytest.raises(PowerError, match="does not parse"):
        power.read_library(broken)


def test_library_with_no_internal_power_fails(tmp_path):
    text = TINY.read_text()
    bare = tmp_path / "bare.lib"
    # keep everything up to the first internal_power group of CLK, then close the cell
    head = text[:text.index("      internal_power () {")]
    bare.write_text(head + "    }\n    pin (QN) {\n      direction : output;\n    }\n  }\n}\n")
    cell = power.read_library(bare).cell("FLOP")
    with pytest.raises(PowerError, match="FLOP has no internal_power"):
        internal_terms(cell, {"CLK": 0, "D": 0, "QN": 0}, [Edge("CLK", "rise", 10.0)], [])


def test_output_move_without_its_arc_fails(tiny):
    cell = tiny.cell("FLOP")
    with pytest.raises(PowerError, match="no internal_power of QN from D"):
        internal_terms(cell, {"CLK": 0, "D": 0, "QN": 0}, [Edge("D", "rise", 10.0)],
                       [OutputMove("QN", "rise", "D", 10.0, 1.0)])


def without_rise_power(tmp_path):
    """tiny_flop.lib with the CLK group of D * QN holding fall_power only, as a clock gate's
    clock group does where its rising edge moves the output."""
    text = TINY.read_text()
    start = text.index('when : "D * QN";')
    cut = text.index("rise_power (passive_3)", start)
    end = text.index("}", cut) + 1
    path = tmp_path / "gate_like.lib"
    path.write_text(text[:cut] + text[end:])
    return power.read_library(path).cell("FLOP")


def test_an_edge_that_moves_the_output_adds_only_its_arc_where_the_pin_has_no_entry(tmp_path):
    cell = without_rise_power(tmp_path)
    terms = internal_terms(cell, {"CLK": 0, "D": 1, "QN": 1}, [Edge("CLK", "rise", 20.0)],
                           [OutputMove("QN", "fall", "CLK", 20.0, 2.0)])
    assert dict(terms) == pytest.approx({"QN fall_power from CLK, VDD": 1.20})


def test_a_still_edge_without_its_entry_fails(tmp_path):
    cell = without_rise_power(tmp_path)
    with pytest.raises(PowerError, match="when D \\* QN \\(VDD\\) has no rise_power"):
        internal_terms(cell, {"CLK": 0, "D": 1, "QN": 1}, [Edge("CLK", "rise", 20.0)], [])
