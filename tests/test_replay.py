import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from pewter_arcs import power, replay
from pewter_arcs.replay import Plan, Point, ReplayError, Verdict
from pewter_arcs.sequence import Navigator

CASES = Path(__file__).parent / "cases"
SAMPLE = Path(__file__).parent.parent / "lib" / "pewter_asap7_R_tt_sample.lib"
VDD = 0.7
SET_RESET = "DFFASRHQNx1_ASAP7_75t_R"


@pytest.fixture
def set_reset_plan():
    description = json.loads((CASES / f"{SET_RESET}.json").read_text())
    library = power.read_library(CASES / "tiny_set_reset.lib")
    return Plan(SimpleNamespace(name=SET_RESET), description, library.cell("SETRESET"), VDD)


def tiny(tmp_path, split):
    text = (CASES / "tiny_flop.lib").read_text()
    if split:
        text = text.replace("switching_power_split_model false (method A)",
                            "switching_power_split_model true (method B)")
    path = tmp_path / f"tiny_{split}.lib"
    path.write_text(text)
    return power.read_library(path)


def plan_of(library, description):
    return Plan(SimpleNamespace(name="FLOP"), description, library.cell("FLOP"), VDD)


def point_of(plan, name_start, slew=30.0, load=3.0):
    for point in plan.points():
        if point.name.startswith(name_start):
            return Point(point.name, "test", point.edges, slew, load)
    raise AssertionError(f"no point {name_start}")


@pytest.mark.parametrize("split", [False, True])
def test_prediction_against_a_hand_sum(tmp_path, flop_description, split):
    library = tiny(tmp_path, split)
    plan = plan_of(library, flop_description)
    # at 30 ps and 3 fF, off the grid and in the last interval of both axes:
    # CLK rise_power when !D * !QN 0.55, QN rise_power 0.7425; C VDD^2 = 1.47 fJ
    rise = point_of(plan, "CLK rise, QN rise, D=0 QN=0")
    terms, predicted = plan.predict(library, rise)
    assert sum(value for _, value in terms) == pytest.approx(1.2925)
    assert predicted == pytest.approx(1.2925 + (0.735 - 1.47 if split else 0.0))
    # CLK rise_power when D * QN 0.46, QN fall_power 1.335; a fall takes no load share
    fall = point_of(plan, "CLK rise, QN fall, D=1 QN=1")
    _, predicted = plan.predict(library, fall)
    assert predicted == pytest.approx(1.795 + (0.735 if split else 0.0))
    # whole cycle: the rise above, then CLK fall_power when !D * QN, 0.73
    cycle = point_of(plan, "cycle: CLK rise, QN rise, D=0 QN=0")
    _, predicted = plan.predict(library, cycle)
    assert predicted == pytest.approx(1.2925 + 0.73 + (0.735 - 1.47 if split else 0.0))


def test_library_that_does_not_state_its_split_setting_fails(tmp_path, flop_description):
    path = tmp_path / "unstated.lib"
    path.write_text((CASES / "tiny_flop.lib").read_text().replace(
        "switching_power_split_model false (method A); ", ""))
    library = power.read_library(path)
    plan = plan_of(library, flop_description)
    with pytest.raises(ReplayError, match="does not state"):
        plan.predict(library, point_of(plan, "CLK rise, QN rise"))


def test_fixed_list(tmp_path, flop_description):
    plan = plan_of(tiny(tmp_path, False), flop_description)
    fixed = [point for point in plan.points() if point.origin.startswith("fixed")]
    names = [point.name for point in fixed]
    # rising and falling output edges at the lightest load
    for name in ("CLK rise, QN rise, D=0 QN=0", "CLK rise, QN fall, D=1 QN=1"):
        point = fixed[names.index(name)]
        assert (point.slew, point.load) == (10.0, 1.0)
    # clock-only edges both ways, and the falling edge with D unlike the stored value
    # (QN = !Q, so D=0 QN=0 holds Q=1), which flips the master with QN still
    assert "CLK rise, outputs still, D=1 QN=0" in names
    assert "CLK fall, outputs still, D=1 QN=0" in names
    assert "CLK fall, outputs still, D=0 QN=0" in names
    cycles = [point for point in fixed if point.origin == "fixed, whole cycle"]
    # one whole cycle for each toggling edge, the toggle then the clock edge after it
    assert len(cycles) == 2
    for cycle in cycles:
        first, second = cycle.edges
        assert first.before[1] != first.after[1] and second.before[1] == second.after[1]
        assert second.pin == "CLK" and second.edge != first.edge


@pytest.mark.parametrize("cell", ["FLOP", SET_RESET])
def test_every_point_ends_with_the_lead_in_of_its_measured_edge(tmp_path, flop_description,
                                                                set_reset_plan, cell):
    plan = plan_of(tiny(tmp_path, False), flop_description) if cell == "FLOP" \
        else set_reset_plan
    # the library's decks take their histories from a navigator that knows set and reset
    navigator = Navigator.of(plan.description)
    zero = tuple(0 for _ in plan.inputs)
    asynchronous = {"SETN", "RESETN"} if cell == SET_RESET else set()
    assert navigator.asynchronous == asynchronous
    for point in plan.points():
        first = point.edges[0]
        toggles = plan.approach(first.before, first.pin)
        entry, lead_in = navigator.history(first.before, first.pin, "CLK")
        assert toggles[-len(lead_in):] == lead_in
        assert lead_in.count("CLK") == 2
        if first.pin != "CLK":
            assert lead_in.count(first.pin) == 1
        node = navigator.synchronising(zero)[1]
        for pin in toggles[len(navigator.synchronising(zero)[0]):]:
            node = navigator.step(node, pin)
        assert node == first.before


def test_drawn_points_are_off_the_grid_and_repeat(tmp_path, flop_description):
    plan = plan_of(tiny(tmp_path, False), flop_description)
    first = [(point.slew, point.load) for point in plan.points() if point.origin.startswith("drawn")]
    second = [(point.slew, point.load) for point in plan.points() if point.origin.startswith("drawn")]
    # three for each arc edge, one for each of the six clock-only edges
    assert first == second and len(first) == 2 * replay.DRAWN_ARC_POINTS + 6
    for slew, _ in first:
        assert 10 <= slew <= 40 and all(abs(slew - grid) > 0.02 * grid for grid in (10, 20, 40))


def verdict(measured, error):
    return Verdict(Point("p", "test", [], 5.0, 1.44), measured, measured + error, [])


def test_bound_just_past_five_percent_fails():
    # 2 fJ: 5% is 0.1 fJ, above the 0.05 fJ floor
    assert verdict(2.0, 0.0998).passed
    assert not verdict(2.0, 0.1002).passed
    assert not verdict(2.0, -0.1002).passed


def test_bound_just_past_the_floor_fails():
    assert verdict(0.5, 0.0499).passed
    assert not verdict(0.5, 0.0501).passed
    assert not verdict(-0.04, 0.0501).passed


def test_worst_pick_in_both_orders():
    # the larger error in fJ is the smaller share of its bound
    large = verdict(2.0, 0.08)      # 0.8 of 0.1 fJ
    tight = verdict(0.5, -0.045)    # 0.9 of 0.05 fJ
    assert replay.worst([large, tight]) is tight
    assert replay.worst([tight, large]) is tight
    with pytest.raises(ReplayError):
        replay.worst([])


def test_unsettled_window_fails(tmp_path, flop_description):
    library = tiny(tmp_path, False)
    plan = plan_of(library, flop_description)
    point = point_of(plan, "CLK rise, QN rise", slew=10.0, load=1.0)
    found = {"start": 0.0, "stop": 1e-9, "middles": [0.1e-9], "energy": 1.0e-15,
             "tail_span": 0.1e-9}
    after = 250e-12 * 0.1e-9
    # cell part 1.0 less 0.49 load share: 1% of it is 0.0051 fJ
    found["tail"] = after + 0.0049e-15
    # less 250 pW, the cell's default leakage, over the 1 ns window
    assert replay.measured_cell_part(plan, library, point, found) == pytest.approx(0.50975)
    found["tail"] = after + 0.0053e-15
    with pytest.raises(ReplayError, match="not settled"):
        replay.measured_cell_part(plan, library, point, found)


def test_replay_deck_is_its_own(kit, build, simulator, flop_description):
    from pewter_arcs.harness import Cell

    library = power.read_library(SAMPLE)
    cell = Cell(kit, "DFFHQNx2", build)
    description = dict(flop_description, cell=cell.name)
    plan = Plan(cell, description, library.cell(cell.name), VDD, simulator)
    point = plan.points()[0]
    stops = []
    for whole in (True, False):
        deck = plan.job(kit, point, "deck test", whole).make(replay.MAX_STEP)
        assert deck.startswith("pewter-arcs energy replay deck test")
        assert ".tran 5e-13 " in deck and " 0 5e-13" in deck
        assert "chgtol" not in deck and "method=gear" not in deck
        assert "i(VSUPPLY)" in deck and f"CLOAD qn 0 {point.load * 1e-15:.6g}" in deck
        # the restarted run starts from the set-up run's nodes
        assert (".ic v(xcell." in deck) is not whole
        stops.append(float(deck.split(".tran 5e-13 ")[1].split()[0]))
    assert stops[1] < stops[0]


def test_missing_discovery_fails(kit, tmp_path):
    from pewter_arcs.spice import Simulator

    library = power.read_library(SAMPLE)
    with pytest.raises(ReplayError, match="no discovery result"):
        replay.replay(kit, Simulator(kit, tmp_path), [library], tmp_path)


def test_cli_fails_on_a_missing_library(tmp_path, capsys):
    from pewter_arcs import cli

    assert cli.main(["check", "energy", "--library", str(tmp_path / "absent.lib"),
                     "--build", str(tmp_path)]) == 2
    assert "Liberty file missing" in capsys.readouterr().err


def test_data_edges_join_the_fixed_list_where_the_library_writes_them(flop_description):
    sample = power.read_library(Path(__file__).parent.parent / "lib" /
                                "pewter_asap7_R_tt_sample.lib")
    plan = Plan(SimpleNamespace(name="DFFHQNx2_ASAP7_75t_R"), flop_description,
                sample.cell("DFFHQNx2_ASAP7_75t_R"), VDD)
    assert plan.data_pins() == ["D"]
    fixed = [point for point in plan.points() if point.origin == "fixed"]
    data = [point for point in fixed if point.edges[0].pin == "D"]
    # D rises and falls in each of the four states of CLK and QN, QN still
    assert len(data) == 8
    assert {point.edges[0].edge for point in data} == {"rise", "fall"}
    _, predicted = plan.predict(sample, data[0])
    assert predicted != 0
    # the tiny library writes no D power, so it has no data edge
    assert not any(point.edges[0].pin == "D" for point in
                   plan_of(power.read_library(CASES / "tiny_flop.lib"), flop_description).points())


def test_latch_points_hold_data_to_output_and_the_closing_edge(latch_description):
    sample = power.read_library(SAMPLE)
    plan = Plan(SimpleNamespace(name="DHLx1_ASAP7_75t_R"), latch_description,
                sample.cell("DHLx1_ASAP7_75t_R"), VDD)
    fixed = [point for point in plan.points() if point.origin.startswith("fixed")]
    names = [point.name for point in fixed]
    assert "D rise, Q rise, CLK=1 Q=0" in names and "D fall, Q fall, CLK=1 Q=1" in names
    cycles = [point for point in fixed if point.origin == "fixed, whole cycle"]
    # each toggle, by CLK or through the open latch by D, then the closing edge
    assert sorted(point.edges[0].pin for point in cycles) == ["CLK", "CLK", "D", "D"]
    assert all(point.edges[1].pin == "CLK" and point.edges[1].edge == "fall"
               for point in cycles)
    # D's own power is written only while the latch is closed
    data = [point for point in fixed if point.origin == "fixed" and point.edges[0].pin == "D"]
    assert len(data) == 4 and all(point.edges[0].before[0][0] == 0 for point in data)
    terms, _ = plan.predict(sample, point_of(plan, "D rise, Q rise", 5.0, 0.72))
    assert [label.split(",")[0] for label, _ in terms] == ["Q rise_power from D"]


SCAN = Path(__file__).parent / "cases" / "SDFHx1_ASAP7_75t_R.json"


@pytest.fixture
def scan_plan():
    import json

    description = json.loads(SCAN.read_text())
    return Plan(SimpleNamespace(name="SDFHx1_ASAP7_75t_R"), description, None, 0.7)


def test_a_pin_with_eight_still_states_keeps_them_all(scan_plan):
    nodes = scan_plan.still_nodes("SI")[:replay.STILL_STATES]
    assert scan_plan.classes("SI", nodes, ("clock", "stored")) == nodes
    more = scan_plan.still_nodes("SI")[:replay.STILL_STATES + 1]
    assert len(scan_plan.classes("SI", more, ("clock", "stored"))) < len(more)


def test_scan_inputs_are_replayed_where_they_decide_the_capture(scan_plan):
    inputs = scan_plan.inputs
    for pin, side in (("SI", {"SE": 1}), ("SE", {}), ("D", {"SE": 0})):
        chosen = scan_plan.classes(pin, scan_plan.still_nodes(pin), ("clock",))
        # every edge and clock level once
        assert len(chosen) == 4
        assert len({(node[0][inputs.index(pin)], node[0][0]) for node in chosen}) == 4
        for node in chosen:
            levels = dict(zip(inputs, node[0]))
            assert all(levels[name] == level for name, level in side.items())
            if pin == "SE":
                assert levels["D"] != levels["SI"]


def test_no_class_key_gives_one_node_an_edge(scan_plan):
    nodes = scan_plan.still_nodes("D")
    assert len(scan_plan.classes("D", nodes, ())) == 2


def test_a_restarted_point_measures_what_the_whole_run_does(kit, build, simulator):
    # a second simulation of one fixed point of each kind: from time zero at the same step cap
    from pewter_arcs import discover
    from pewter_arcs.harness import Cell
    from pewter_arcs.spice import execute

    library = power.read_library(SAMPLE)
    cell = Cell(kit, "DFFHQNx2", build)
    description = discover.discover(cell, simulator, build, workers=2)
    plan = Plan(cell, description, library.cell(cell.name), VDD, simulator)
    points = plan.points()
    chosen = [next(point for point in points if point.origin == origin)
              for origin in ("fixed, lightest load", "fixed", "fixed, whole cycle")]
    for point in chosen:
        restarted, whole = (execute(simulator, plan.job(kit, point, f"test {point.name}", flag))
                            for flag in (False, True))
        assert abs(restarted["energy"] - whole["energy"]) * 1e15 < 0.002, point.name
        assert restarted["start"] == whole["start"] and restarted["stop"] == whole["stop"]


def test_review_points_of_the_scan_enable_join_the_fixed_list():
    import json

    description = json.loads((CASES / "SDFHx1_ASAP7_75t_R.json").read_text())
    library = power.read_library(SAMPLE)
    plan = Plan(SimpleNamespace(name="SDFHx1_ASAP7_75t_R"), description,
                library.cell("SDFHx1_ASAP7_75t_R"), VDD)
    named = [point for point in plan.points() if point.origin == "fixed, named"]
    assert [(point.slew, point.load) for point in named] == [(70.31, 12.33), (7.19, 4.508)]
    for point, clock in zip(named, (0, 1)):
        edge, = point.edges
        assert edge.pin == "SE" and edge.edge == "rise" and edge.before[1] == edge.after[1]
        assert point.name.endswith(f"CLK={clock} D=1 SI=0 QN=0"), point.name


def test_set_and_reset_edges_join_the_fixed_list(set_reset_plan):
    plan = set_reset_plan
    fixed = [point for point in plan.points() if point.origin.startswith("fixed")]
    single = {(point.origin, point.edges[0].pin, point.edges[0].before): point
              for point in fixed if len(point.edges) == 1}
    arcs = [arc for arc in plan.description["arcs"] if arc["timing_type"] in ("preset", "clear")]
    # RESETN's preset, SETN's clear and SETN's preset in each of their states
    assert sorted(sum(len(states) for moves in arc["edges"].values()
                      for states in moves.values()) for arc in arcs) == [4, 4, 8]
    for arc in arcs:
        pin = arc["related_pin"]
        for edge, moves in arc["edges"].items():
            for output_edge, states in moves.items():
                for state in states:
                    point = single[("fixed, lightest load", pin, plan.node(pin, edge, state))]
                    moved, = plan.output_moves(point.edges[0], point.slew, point.load)
                    assert (point.edges[0].edge, moved.edge) == (edge, output_edge)
                    assert (point.slew, point.load) == (10.0, 1.0)
    # every still edge of each set and reset pin, with no class standing in for another
    for pin, count in (("SETN", 8), ("RESETN", 16)):
        nodes = plan.still_nodes(pin)
        assert len(nodes) == count
        for node in nodes:
            point = single[("fixed", pin, node)]
            assert point.edges[0].after[1] == node[1] and "outputs still" in point.name
    # the clock-only edges of every state, those with SETN or RESETN low among them
    stills = plan.still_nodes("CLK")
    assert len(stills) == 18 and all(("fixed", "CLK", node) in single for node in stills)


def test_drawn_points_cover_set_and_reset(set_reset_plan):
    drawn = [point for point in set_reset_plan.points() if point.origin.startswith("drawn")]
    moving = {(point.edges[0].pin, point.edges[0].edge) for point in drawn
              if point.edges[0].before[1] != point.edges[0].after[1]}
    assert moving == {("CLK", "rise"), ("RESETN", "fall"), ("SETN", "rise"), ("SETN", "fall")}
    still = [point.edges[0] for point in drawn if "outputs still" in point.name]
    # RESETN still with SETN low and with QN held high, both edges
    assert {(edge.edge, edge.before[1]) for edge in still if edge.pin == "RESETN"} == \
        {("rise", (0,)), ("fall", (0,)), ("rise", (1,)), ("fall", (1,))}


def test_set_and_reset_arcs_carry_no_clock_term(set_reset_plan):
    plan = set_reset_plan
    library = power.read_library(CASES / "tiny_set_reset.lib")
    chosen = [point for point in plan.points() if point.origin == "fixed, lightest load"
              and point.edges[0].pin in ("SETN", "RESETN")]
    assert len(chosen) == 16
    for point in chosen:
        edge, = point.edges
        terms, predicted = plan.predict(library, point)
        moved, = plan.output_moves(edge, point.slew, point.load)
        assert [label.split(",")[0] for label, _ in terms] == \
            [f"QN {moved.edge}_power from {edge.pin}"]
        # plant the clock-only entry of the next clock edge in this state: a cell that
        # measures exactly the honest prediction must then fail
        level = dict(zip(plan.inputs, edge.before[0]))["CLK"]
        planted = power.internal_terms(
            plan.library_cell, plan.state(edge.before),
            [power.Edge("CLK", "fall" if level else "rise", point.slew)], [])
        assert len(planted) == 1
        assert Verdict(point, predicted, predicted, terms).passed
        assert not Verdict(point, predicted, predicted + planted[0][1], terms + planted).passed
