import pytest

from pewter_arcs import cli
from pewter_arcs.compare import compare_cell


@pytest.mark.parametrize("name", ["nokit", "ASYNC_DFFHx1"])
def test_unknown_cell_stops_the_run(name, capsys, tmp_path):
    assert cli.main(["characterise", name, "--build", str(tmp_path)]) == 2
    message = capsys.readouterr().err
    assert f"{name}_ASAP7_75t_R is not in" in message and "nearest kit cells" in message
    assert not (tmp_path / "runs").exists()


def description_of_a_flip_flop():
    return {
        "pins": {"CLK": {"direction": "input", "role": "clock"},
                 "D": {"direction": "input", "role": "data"},
                 "QN": {"direction": "output", "role": "output"},
                 "VDD": {"direction": "power"}, "VSS": {"direction": "ground"}},
        "outputs": {"QN": {"group": {"type": "ff", "variables": ["IQN", "IQNN"],
                                     "clocked_on": "CLK", "next_state": "!D"}}},
        "arcs": [{"related_pin": "CLK", "pin": "QN", "timing_type": "rising_edge",
                  "timing_sense": "non_unate",
                  "edges": {"rise": {"rise": [{"D": 0, "QN": 0}], "fall": [{"D": 1, "QN": 1}]}}}],
        "constraints": [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"},
                        {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising"},
                        {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width"}]}


def test_agreeing_cell_has_no_mismatch(kit):
    lines, mismatches = compare_cell(kit, "DFFHQNx2_ASAP7_75t_R", description_of_a_flip_flop())
    assert mismatches == []
    assert any(line.startswith("- none") for line in lines)


def test_each_kind_of_mismatch_is_listed(kit):
    description = description_of_a_flip_flop()
    description["arcs"][0]["timing_type"] = "falling_edge"
    description["outputs"]["QN"]["group"]["next_state"] = "D"
    description["pins"]["D"]["direction"] = "output"
    description["constraints"].pop(0)
    _, mismatches = compare_cell(kit, "DFFHQNx2_ASAP7_75t_R", description)
    text = "\n".join(mismatches)
    assert "falling_edge is found here only" in text
    assert "rising_edge is in the kit only" in text
    assert "captured value D" in text
    assert "pin D: direction output" in text
    assert "setup_rising of D against CLK is in the kit only" in text


def test_wrong_sense_is_listed(kit):
    description = description_of_a_flip_flop()
    description["arcs"][0]["timing_sense"] = "positive_unate"
    _, mismatches = compare_cell(kit, "DFFHQNx2_ASAP7_75t_R", description)
    assert mismatches == ["arc CLK to QN rising_edge: sense positive_unate here, non_unate in the kit"]


def test_report_without_discovery_fails(kit, tmp_path):
    from pewter_arcs.compare import arcs_report
    with pytest.raises(FileNotFoundError):
        arcs_report(kit, ["DFFHQNx2_ASAP7_75t_R"], tmp_path)
