"""DHLx1's D to Q energy and its clock subtraction, recomputed from the committed event data
and compared with the committed sample Liberty at its first table point."""

import csv
from pathlib import Path

import pytest

from pewter_arcs.kit import parse_liberty_file

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "lib" / "pewter_asap7_R_tt_sample.lib"
EVENTS = ROOT / "lib" / "pewter_asap7_R_tt_sample_events.csv"
CELL = "DHLx1_ASAP7_75t_R"
VDD = 0.7
SLEW, LOAD = "5", "0.72"
# the CSV and the Liberty hold six significant digits, four terms of about 1 fJ each
ROUNDING = 2e-5


@pytest.fixture(scope="module")
def rows():
    with open(EVENTS) as handle:
        found = [row for row in csv.DictReader(handle) if row["cell"] == CELL]
    assert found, f"no {CELL} rows in {EVENTS.name}"
    return found


def row(rows, **match):
    chosen = [item for item in rows if all(item[key] == value for key, value in match.items())]
    assert len(chosen) == 1, match
    return chosen[0]


def library_value(pin, related, name, when=None):
    """First value of a table: the pin's own power under when, or the output's from related."""
    cell = parse_liberty_file(SAMPLE).get_group("cell", CELL)
    for group in cell.get_group("pin", pin).get_groups("internal_power"):
        if related is not None and str(group["related_pin"]).strip('"') != related:
            continue
        if when is not None and str(group["when"]).strip('"') != when:
            continue
        values = group.get_group(name)["values"]
        first = values[0] if isinstance(values, list) else values
        return float(str(first).strip('"').split(",")[0])
    raise AssertionError(f"no {name} of {pin} from {related} when {when}")


def test_d_to_q_is_its_event_less_the_load(rows):
    rise = row(rows, kind="arc", related_pin="D", edge="rise", slew_ps=SLEW, load_fF=LOAD)
    fall = row(rows, kind="arc", related_pin="D", edge="fall", slew_ps=SLEW, load_fF=LOAD)
    load_share = 0.72e-15 * VDD * VDD * 1e15
    assert float(rise["E_load_fJ"]) == pytest.approx(load_share, rel=1e-5)
    assert rise["E_clock_fJ"] == fall["E_clock_fJ"] == ""
    expected_rise = float(rise["E_total_fJ"]) - load_share + float(rise["E_excess_fJ"])
    expected_fall = float(fall["E_total_fJ"]) + float(fall["E_excess_fJ"])
    assert library_value("Q", "D", "rise_power") == pytest.approx(expected_rise, abs=ROUNDING)
    assert library_value("Q", "D", "fall_power") == pytest.approx(expected_fall, abs=ROUNDING)


def test_clock_to_q_less_the_clock_only_energy(rows):
    for edge, state, clock_state in (("rise", "D=1 Q=0", "D=0 Q=0"),
                                     ("fall", "D=0 Q=1", "D=1 Q=1")):
        arc = row(rows, kind="arc", related_pin="CLK", output_edge=edge, slew_ps=SLEW,
                  load_fF=LOAD)
        assert (arc["state"], arc["clock_state"]) == (state, clock_state)
        clock = row(rows, kind="clock", edge="rise", state=clock_state, slew_ps=SLEW)
        share = 0.72e-15 * VDD * VDD * 1e15 if edge == "rise" else 0.0
        expected = float(arc["E_total_fJ"]) - share - float(clock["E_total_fJ"]) + \
            float(arc["E_excess_fJ"])
        assert float(arc["E_clock_fJ"]) == pytest.approx(float(clock["E_total_fJ"]), abs=ROUNDING)
        assert library_value("Q", "CLK", f"{edge}_power") == pytest.approx(expected, abs=ROUNDING)
        # the clock pin carries what was taken off, in the state where its edge moves Q
        when = " * ".join(pin if level == "1" else f"!{pin}"
                          for pin, level in (item.split("=") for item in state.split()))
        assert library_value("CLK", None, "rise_power", when) == \
            pytest.approx(float(clock["E_total_fJ"]), abs=ROUNDING)
