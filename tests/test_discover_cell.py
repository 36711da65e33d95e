"""Discovery of DFFHQNx2 from its netlist with ngspice."""

import json

import pytest

from pewter_arcs import compare, discover
from pewter_arcs.harness import Cell
from pewter_arcs.netlist import structure


@pytest.fixture(scope="module")
def found(kit, build, simulator):
    cell = Cell(kit, "DFFHQNx2", build)
    return cell, discover.discover(cell, simulator, build, workers=2)


def test_ports_through_the_parasitic_resistors(kit, build):
    cell = Cell(kit, "DFFHQNx2", build)
    assert cell.ports == ["VSS", "VDD", "CLK", "D", "QN"]
    assert cell.roles == {"VSS": "ground", "VDD": "power", "CLK": "input", "D": "input",
                          "QN": "output"}
    text = cell.netlist.read_text()
    assert "\nNM0 " in text and " W=" not in text


def test_flip_flop_found_from_both_written_values(found, build):
    cell, description = found
    assert description["outputs"]["QN"]["group"] == {
        "type": "ff", "variables": ["IQN", "IQNN"], "clocked_on": "CLK", "next_state": "!D"}
    memory = description["memory"]["QN"]
    # the same Gray walk, once after writing 0 and once after writing 1
    assert memory["after_writing_0"][0] == 0 and memory["after_writing_1"][0] == 1
    assert memory["after_writing_0"] != memory["after_writing_1"]
    assert description["pins"]["CLK"]["role"] == "clock"
    assert description["pins"]["D"]["role"] == "data"
    saved = json.loads((build / "discover" / "DFFHQNx2_ASAP7_75t_R.json").read_text())
    assert saved["outputs"] == description["outputs"]


def test_clock_arc_and_side_states(found):
    _, description = found
    (arc,) = description["arcs"]
    assert (arc["related_pin"], arc["pin"], arc["timing_type"], arc["timing_sense"]) == \
        ("CLK", "QN", "rising_edge", "non_unate")
    assert arc["edges"] == {"rise": {"rise": [{"D": 0, "QN": 0}], "fall": [{"D": 1, "QN": 1}]}}
    kinds = {(item["pin"], item["timing_type"]) for item in description["constraints"]}
    assert kinds == {("D", "setup_rising"), ("D", "hold_rising"), ("CLK", "min_pulse_width")}


def test_structure_of_a_cut_with_no_cell_fails():
    from pewter_arcs.netlist import NetlistError, cut_cell
    with pytest.raises(NetlistError):
        cut_cell(".subckt OTHER a b\n.ends\n", "DFFHQNx2_ASAP7_75t_R")
    with pytest.raises(NetlistError):
        structure(".subckt OTHER a b\n.ends\n", "DFFHQNx2_ASAP7_75t_R")


def test_falling_edge_flip_flop_against_the_rising_one(kit, build, simulator, found):
    _, rising = found
    cell = Cell(kit, "DFFLQNx1", build)
    falling = discover.discover(cell, simulator, build, workers=2)
    assert falling["outputs"]["QN"]["group"]["clocked_on"] == "!CLK"
    assert rising["outputs"]["QN"]["group"]["clocked_on"] == "CLK"
    assert falling["pins"]["CLK"]["role"] == "clock"
    (arc,) = falling["arcs"]
    assert arc["timing_type"] == "falling_edge" and list(arc["edges"]) == ["fall"]
    kinds = {(item["pin"], item["timing_type"]) for item in falling["constraints"]}
    assert kinds == {("D", "setup_falling"), ("D", "hold_falling"), ("CLK", "min_pulse_width")}


@pytest.fixture(scope="module")
def latch(kit, build, simulator):
    cell = Cell(kit, "DHLx1", build)
    return cell, discover.discover(cell, simulator, build, workers=2)


def test_latch_found_from_both_written_values(latch):
    _, description = latch
    assert description["outputs"]["Q"]["group"] == {
        "type": "latch", "variables": ["IQ", "IQN"], "enable": "CLK", "data_in": "D"}
    assert description["pins"]["CLK"]["role"] == "enable"
    assert description["pins"]["D"]["role"] == "data"
    memory = description["memory"]["Q"]
    assert memory["after_writing_0"][0] == 0 and memory["after_writing_1"][0] == 1
    assert memory["after_writing_0"] != memory["after_writing_1"]


def test_latch_arcs_and_constraints(latch, found):
    _, description = latch
    arcs = {(arc["related_pin"], arc["timing_type"], arc["timing_sense"]): arc["edges"]
            for arc in description["arcs"]}
    assert arcs == {
        ("CLK", "rising_edge", "non_unate"): {
            "rise": {"rise": [{"D": 1, "Q": 0}], "fall": [{"D": 0, "Q": 1}]}},
        ("D", "combinational", "positive_unate"): {
            "rise": {"rise": [{"CLK": 1, "Q": 0}], "fall": []},
            "fall": {"rise": [], "fall": [{"CLK": 1, "Q": 1}]}}}
    kinds = {(item["pin"], item["timing_type"]) for item in description["constraints"]}
    assert kinds == {("D", "setup_falling"), ("D", "hold_falling"), ("CLK", "min_pulse_width")}
    # the contrast: DFFHQNx2's CLK is an edge clock and its D reaches QN through no arc
    _, flop = found
    assert flop["pins"]["CLK"]["role"] == "clock"
    assert {arc["timing_type"] for arc in flop["arcs"]} == {"rising_edge"}


def test_latch_operating_point_alone_misleads(kit, build, simulator, latch):
    """One Gray walk from the operating point meets each input vector once, so it reads the
    latch as a function of its inputs; only the walks after writing 0 and 1 show the state."""
    cell, description = latch
    walker = discover.Walker(cell, simulator, workers=2)
    (single,) = walker.run([[1, 0, 1, 0]], "single ")
    vectors = [(0, 0), (0, 1), (1, 1), (1, 0)]
    table = dict(zip(vectors, single[:-1]))
    assert len(table) == 4
    # read as a function, Q = D + !CLK; the stored value is not seen
    assert table == {(0, 0): (1,), (0, 1): (1,), (1, 1): (1,), (1, 0): (0,)}
    # the operating point leaves Q high with CLK and D low, a value nothing wrote
    assert description["machine"]["start"] == [[0, 0], [1]]
    assert description["memory"]["Q"]["after_writing_0"][0] == 0


@pytest.fixture(scope="module")
def set_reset(kit, build, simulator):
    cell = Cell(kit, "DFFASRHQNx1", build)
    return cell, discover.discover(cell, simulator, build, workers=2)


def test_set_and_reset_against_the_kit(kit, set_reset):
    cell, description = set_reset
    pins = description["pins"]
    assert {name: (pins[name]["role"], pins[name].get("active_level"), pins[name].get("forces"))
            for name in cell.inputs} == {
        "CLK": ("clock", None, None), "D": ("data", None, None),
        "RESETN": ("set", 0, {"QN": 1}), "SETN": ("reset", 0, {"QN": 0})}
    assert description["outputs"]["QN"]["group"] == {
        "type": "ff", "variables": ["IQN", "IQNN"], "clocked_on": "CLK", "next_state": "!D",
        "clear": "!SETN", "preset": "!RESETN", "clear_preset_var1": "L",
        "clear_preset_var2": "H"}
    memory = description["memory"]["QN"]
    assert memory["after_writing_0"][0] == 0 and memory["after_writing_1"][0] == 1

    # arcs, with the release of SETN while RESETN is low among the presets
    arcs = {(arc["related_pin"], arc["timing_type"]): arc for arc in description["arcs"]}
    assert {key: arc["timing_sense"] for key, arc in arcs.items()} == {
        ("CLK", "rising_edge"): "non_unate", ("RESETN", "preset"): "negative_unate",
        ("SETN", "clear"): "positive_unate", ("SETN", "preset"): "positive_unate"}
    assert all(state["RESETN"] == 0 for state in arcs[("SETN", "preset")]["edges"]["rise"]["rise"])
    assert all(state["RESETN"] == state["SETN"] == 1
               for moves in arcs[("CLK", "rising_edge")]["edges"].values()
               for states in moves.values() for state in states)

    # constraint arcs and the kit comparison
    kinds = {(item["pin"], item["related_pin"], item["timing_type"])
             for item in description["constraints"]}
    _, _, kit_constraints, _ = compare.kit_cell(kit, cell.name)
    assert kinds == {(item["pin"], item["related_pin"], item["timing_type"])
                     for item in kit_constraints}
    _, mismatches = compare.compare_cell(kit, cell.name, description)
    assert mismatches[0].startswith("QN: clear_preset_var2 H here, L in the kit")
    assert len(mismatches) == 13
    assert all(item.endswith("split by D where the kit's do not") for item in mismatches[1:])
