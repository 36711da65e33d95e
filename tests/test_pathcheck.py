import re
import subprocess
from pathlib import Path

import pytest

from pewter_arcs import characterise, discover, pathcheck, power
from pewter_arcs.harness import Cell
from pewter_arcs.pathcheck import (Comparison, GateComparison, GateSetup, PathError, Pins,
                                   ReleaseCheck, ReleaseComparison, TimedPath, compare,
                                   compare_gates, compare_releases, parse_report, parse_sta,
                                   worst, written_releases, written_setups)
from pewter_arcs.tables import lookup

SAMPLE = Path(__file__).resolve().parent.parent / "lib" / "pewter_asap7_R_tt_sample.lib"
CELL = "DFFHQNx2_ASAP7_75t_R"
LATCH = "DHLx1_ASAP7_75t_R"
SCAN = "SDFHx1_ASAP7_75t_R"
GATE = "ICGx1_ASAP7_75t_R"
RESET = "DFFASRHQNx1_ASAP7_75t_R"
NAMES = {"DFFHQNx2": CELL, "DHLx1": LATCH, "SDFHx1": SCAN, "ICGx1": GATE, "DFFASRHQNx1": RESET}
SETUPS = Path(__file__).resolve().parent / "cases" / "clock_gate_setup.lib"
RELEASES = Path(__file__).resolve().parent / "cases" / "reset_release.lib"


def arrival(value, start="s1", end="s2", net="n1", data="D"):
    return Comparison(start, end, data, net, "rise", value, 100.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_path_in_both_orders(reverse):
    small, large = arrival(103.0), arrival(95.0, "l1", "f1", "nl")
    found = [large, small] if reverse else [small, large]
    assert worst(found) is large
    with pytest.raises(PathError):
        worst([])


@pytest.mark.parametrize("reverse", [False, True])
def test_the_scan_path_is_picked_as_worst_in_both_orders(reverse):
    shift, scan = arrival(104.0), arrival(104.01, "c1", "c2", "nc", "SI")
    found = [scan, shift] if reverse else [shift, scan]
    assert worst(found) is scan


def test_the_latch_drives_a_flip_flop_in_the_path_list():
    paths = pathcheck.fixed_paths()
    assert TimedPath("l1", "DHLx1", "CLK", "Q", "f1", "D", "nl") in paths
    assert TimedPath("s1", "DFFHQNx2", "CLK", "QN", "s2", "D", "n1") in paths
    assert len(paths) == 6
    assert f"{LATCH} l1 (.CLK(clock), .D(d), .Q(nl));" in pathcheck.verilog(NAMES)
    assert "1 l1:Q f1:D 0.001" in pathcheck.spef(NAMES)


def test_the_scan_chain_ends_on_si_with_its_other_pins_tied():
    assert TimedPath("c1", "SDFHx1", "CLK", "QN", "c2", "SI", "nc") in pathcheck.fixed_paths()
    design = pathcheck.verilog(NAMES)
    assert "input clock, d, reset, enable, tie_high, tie_low;" in design
    assert f"{SCAN} c1 (.CLK(clock), .SI(d), .QN(nc), .SE(tie_high), .D(tie_low));" in design
    assert f"{SCAN} c2 (.CLK(clock), .SI(nc), .QN(qc), .SE(tie_high), .D(tie_low));" in design
    assert "*I c2:SI I *D SDFHx1_ASAP7_75t_R" in pathcheck.spef(NAMES)
    assert "1 c1:QN c2:SI 0.001" in pathcheck.spef(NAMES)


@pytest.fixture(scope="module")
def cells(kit, build):
    return {cell: Cell(kit, cell, build) for cell in pathcheck.CELLS}


def test_the_tied_pins_are_held_in_the_deck(kit, build, cells):
    assert cells["SDFHx1"].ports == ["VSS", "VDD", "CLK", "SE", "D", "SI", "QN"]
    deck, _ = pathcheck.bench_deck(kit, cells, pathcheck.bench_netlist(cells, build))
    vdd = cells["SDFHx1"].vdd
    assert f"\nVTIE_HIGH tie_high 0 {vdd:g}\n" in deck
    assert "\nVTIE_LOW tie_low 0 0\n" in deck
    assert f"\nXC1 vss vdd clock tie_high tie_low d nc {SCAN}\n" in deck
    assert f"\nXC2 vss vdd clock tie_high tie_low nc qc {SCAN}\n" in deck
    assert f"\nXS1 vss vdd clock d n1 {CELL}\n" in deck


def test_the_tied_pins_are_held_by_case_analysis(kit, tmp_path):
    # the kit's own Liberty holds the same cells and pins, so this needs no written library
    environment = pathcheck.sta_environment(kit.liberty, tmp_path, NAMES)
    assert environment["PEWTER_TIES"] == "tie_high 1;tie_low 0"
    script = tmp_path / "constants.tcl"
    script.write_text(f"source {pathcheck.SCRIPT}\n"
                      + "".join(f"report_constant [get_cells {name}]\n"
                                for name in ("c1", "c2", "s1")))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 0 and not done.stderr.strip(), done.stderr
    constants = done.stdout[done.stdout.rindex("slack"):].split("\n")
    levels = [line.split() for line in constants if re.match(r"^(SE|D|SI) \S+$", line)]
    assert levels == [["D", "0"], ["SE", "1"], ["SI", "X"]] * 2 + [["D", "X"]]


def test_a_path_that_ends_on_si_is_reported_by_sta(kit, tmp_path):
    found = pathcheck.run_sta(kit.liberty, tmp_path, NAMES)[0]
    assert set(found) == {(path.source, path.sink, edge) for path in pathcheck.fixed_paths()
                          for edge in ("rise", "fall")} | {
        (path.source, path.sink, path.edge) for path in pathcheck.release_paths()
        if path.report != "recovery"}
    assert 0 < found[("c1/CLK", "c2/SI", "rise")] < 300
    assert 0 < found[("c1/CLK", "c2/SI", "fall")] < 300


def scan_pins(ties, data="SI"):
    return Pins("CLK", data, "QN", ties)


@pytest.mark.parametrize("pins, message", [
    (scan_pins({"SE": 1}), r"SDFHx1 has ports \['D'\] that are neither wired nor tied"),
    (scan_pins({"SE": 1, "D": None}), "D of SDFHx1 is tied to None, not to 0 or 1"),
    (scan_pins({"SE": "high", "D": 0}), "SE of SDFHx1 is tied to 'high', not to 0 or 1"),
    (scan_pins({"SE": 1, "D": 0, "TE": 1}), "SDFHx1 has no pin TE"),
    (scan_pins({"SE": 1, "D": 0}, "SJ"), "SDFHx1 has no pin SJ"),
    (scan_pins({"SE": 1, "D": 0, "SI": 0}), "SI of SDFHx1 is tied and wired at once"),
])
def test_a_missing_tie_level_or_unknown_pin_fails(cells, monkeypatch, pins, message):
    scan = cells["SDFHx1"]
    assert pathcheck.port_order("c1", scan.ports, "VDD", "VSS") == \
        ["vss", "vdd", "clock", "tie_high", "tie_low", "d", "nc"]
    monkeypatch.setitem(pathcheck.PINS, "SDFHx1", pins)
    with pytest.raises(PathError, match=message):
        pathcheck.port_order("c1", scan.ports, "VDD", "VSS")


def test_data_moves_away_from_every_clock_edge():
    clock, data, _, _ = pathcheck.bench_schedule(0.7, 0.8)
    edges = [time for time, _ in clock[1:]]
    toggles = [time for time, _ in data[1:]]
    assert min(abs(toggle - edge) for toggle in toggles for edge in edges) > 100e-12


@pytest.mark.parametrize("data", ["D", "SI"])
def test_a_path_just_past_ten_percent_fails(data):
    path = ("c1", "c2", "nc", data) if data == "SI" else ("s1", "s2", "n1", data)
    assert arrival(109.99, *path).passed and arrival(90.01, *path).passed
    assert not arrival(110.01, *path).passed and not arrival(89.99, *path).passed


KINDS = {"DFFHQNx2": "rising edge-triggered flip-flop", "DHLx1": "positive level-sensitive latch",
         "SDFHx1": "rising edge-triggered flip-flop"}


def report(paths):
    blocks = []
    for path, edge, value in paths:
        mark = "^" if edge == "rise" else "v"
        cell = NAMES[path.cell]
        sink = NAMES[pathcheck.INSTANCES[path.end][0]]
        blocks.append(f"""path {path.source} {path.sink} {edge}
Startpoint: {path.start} ({KINDS[path.cell]} clocked by clock)
Endpoint: {path.sink} (internal pin)
Path Group: unconstrained
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.000000    0.000000   clock clock (rise edge)
   0.000000    0.000000   clock network delay (ideal)
   0.000000    0.000000 ^ {path.source} ({cell})
  {value:.6f}   {value:.6f} {mark} {path.start}/{path.output} ({cell})
   0.000000   {value:.6f} {mark} {path.sink} ({sink})
              {value:.6f}   data arrival time
-------------------------------------------------------------
(Path is unconstrained)
""")
    return "\n".join(blocks)


def every_path(value=60.0):
    return [(path, edge, value) for path in pathcheck.fixed_paths() for edge in ("rise", "fall")]


def test_report_parsed_and_a_missing_path_or_an_unparsed_line_fails():
    found = parse_sta(report(every_path()))
    assert found[("s1/CLK", "s2/D", "rise")] == 60.0
    assert found[("l1/CLK", "f1/D", "fall")] == 60.0
    assert found[("c1/CLK", "c2/SI", "rise")] == 60.0
    spice = {(path.net, edge): [61.0] for path in pathcheck.fixed_paths()
             for edge in ("rise", "fall")}
    assert len(compare(found, spice)) == 12
    assert [item.data for item in compare(found, spice)][-4:] == ["SI", "SI", "D", "D"]
    with pytest.raises(PathError, match="no fall path from c1/CLK to c2/SI"):
        compare(parse_sta(report(every_path()[:-3] + every_path()[-2:])), spice)
    with pytest.raises(PathError, match="no fall path from h1/CLK to h2/D"):
        compare(parse_sta(report(every_path()[:-1])), spice)
    with pytest.raises(PathError, match="cannot be placed"):
        parse_sta(report(every_path()).replace("Path Type: max", "Path Type: max\nsomething new"))
    with pytest.raises(PathError, match="no arrival"):
        parse_sta("path s1/CLK s2/D rise\nNo paths found.\n")
    del spice[("nc", "rise")]
    with pytest.raises(PathError, match="ngspice shows no rise of nc from c1 to c2"):
        compare(found, spice)
    del spice[("n2", "fall")]
    with pytest.raises(PathError, match="ngspice shows no fall of n2"):
        compare(found, spice)


def pin_capacitance(text, cell, pin, edge="rise"):
    block = text[text.index(f"cell ({cell})"):]
    block = block[block.index(f"pin ({pin})"):]
    return float(re.search(rf"{edge}_capacitance : ([\d.e-]+);", block).group(1))


@pytest.fixture(scope="module")
def sta_arrivals(kit, tmp_path_factory):
    instances, _ = pathcheck.timed_design(SAMPLE, kit)
    return pathcheck.run_sta(SAMPLE, tmp_path_factory.mktemp("sta"), NAMES,
                             instances=instances)[0]


def test_one_sta_arrival_is_the_liberty_entry_it_uses(sta_arrivals):
    found = sta_arrivals
    text = SAMPLE.read_text()
    table = power.read_library(SAMPLE).cell(CELL).delays[("QN", "CLK")]["cell_rise"]
    load = pathcheck.NETS["n2"] + pin_capacitance(text, CELL, "D")
    expected = lookup(table.index_1, table.index_2, table.values, pathcheck.CLOCK_SLEW_PS, load)
    assert found[("s2/CLK", "s3/D", "rise")] == pytest.approx(expected, abs=0.01)
    falling = power.read_library(SAMPLE).cell(CELL).delays[("QN", "CLK")]["cell_fall"]
    other = lookup(falling.index_1, falling.index_2, falling.values, pathcheck.CLOCK_SLEW_PS, load)
    assert abs(other - expected) > 1.0


def test_the_latch_arrival_is_its_clock_to_q_entry(sta_arrivals):
    text = SAMPLE.read_text()
    delays = power.read_library(SAMPLE).cell(LATCH).delays[("Q", "CLK")]
    load = pathcheck.NETS["nl"] + pin_capacitance(text, CELL, "D")
    table = delays["cell_rise"]
    expected = lookup(table.index_1, table.index_2, table.values, pathcheck.CLOCK_SLEW_PS, load)
    assert sta_arrivals[("l1/CLK", "f1/D", "rise")] == pytest.approx(expected, abs=0.01)
    falling = delays["cell_fall"]
    other = lookup(falling.index_1, falling.index_2, falling.values, pathcheck.CLOCK_SLEW_PS, load)
    assert abs(other - expected) > 1.0


def test_the_scan_arrival_is_its_clock_to_qn_entry(sta_arrivals):
    delays = power.read_library(SAMPLE).cell(SCAN).delays[("QN", "CLK")]
    for edge in ("rise", "fall"):
        load = pathcheck.NETS["nc"] + pin_capacitance(SAMPLE.read_text(), SCAN, "SI", edge)
        table = delays[f"cell_{edge}"]
        expected = lookup(table.index_1, table.index_2, table.values, pathcheck.CLOCK_SLEW_PS,
                          load)
        assert sta_arrivals[("c1/CLK", "c2/SI", edge)] == pytest.approx(expected, abs=0.01)


@pytest.fixture(scope="module")
def bench(kit, build, simulator):
    cells = {cell: Cell(kit, cell, build) for cell in pathcheck.CELLS}
    netlist = pathcheck.bench_netlist(cells, build)
    deck, rises = pathcheck.bench_deck(kit, cells, netlist)
    waves = simulator.run(deck, netlist)
    cell = cells["DFFHQNx2"]
    threshold = cell.thresholds["input"]
    return (cell, pathcheck.spice_arrivals(waves, rises, cell.vdd, threshold),
            pathcheck.release_arrivals(waves, rises, cell.vdd, threshold))


def test_the_bench_moves_every_stage_both_ways(bench):
    _, found, _ = bench
    for path in pathcheck.fixed_paths():
        for edge in ("rise", "fall"):
            assert len(found[(path.net, edge)]) >= 2


def test_the_reset_path_moves_at_its_events_only(bench):
    # release_arrivals fails on any other move of its nets in a judged cycle
    _, _, found = bench
    keys = {(path.source, path.sink, path.edge) for path in pathcheck.release_paths()}
    assert set(found) == keys | {("r2/RESETN", "r2/QN", "rise")}
    assert all(len(values) == len(pathcheck.ASSERTED) for values in found.values())
    through = found[("r1/CLK", "r3/D", "rise")]
    for reset, arc, total in zip(found[("r1/CLK", "r2/RESETN", "fall")],
                                 found[("r2/RESETN", "r2/QN", "rise")], through):
        assert reset + arc == pytest.approx(total, abs=1e-6)
        assert 30 < arc < 300


def test_one_bench_arrival_against_the_characterisation_run(kit, build, simulator, bench):
    cell, found, _ = bench
    description = discover.discover(cell, simulator, build, workers=2)
    plan = characterise.Plan(cell, description, simulator, kit.header(),
                             kit.cell_tables(cell.name), characterise.Options(workers=2))
    load = (pathcheck.NETS["n2"] + pin_capacitance(SAMPLE.read_text(), CELL, "D")) * 1e-15
    arc = plan.clock_arcs()[0]
    job = plan.arc_job(arc, pathcheck.CLOCK_SLEW_PS * 1e-12, load, 40e-12, "path check")
    events = job.measure(simulator.run(job.make(job.max_step), cell.netlist))
    rising = next(event for event in events if event["output_edge"] == "rise")
    measured = rising["delay"] * 1e12
    for value in found[("n2", "rise")]:
        assert value == pytest.approx(measured, rel=0.01)


CONSTRAINED = """path s1/CLK s2/D rise
Startpoint: s1 (rising edge-triggered flip-flop clocked by clock)
Endpoint: s2 (rising edge-triggered flip-flop clocked by clock)
Path Group: clock
Path Type: max

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000   clock clock (rise edge)
   0.000000    0.000000   clock network delay (ideal)
   0.000000    0.000000 ^ s1/CLK (DFFHQNx2_ASAP7_75t_R)
  65.578377   65.578377 ^ s1/QN (DFFHQNx2_ASAP7_75t_R)
   0.000000   65.578377 ^ s2/D (DFFHQNx2_ASAP7_75t_R)
              65.578377   data arrival time

 600.000000  600.000000   clock clock (rise edge)
   0.000000  600.000000   clock network delay (ideal)
   0.000000  600.000000   clock reconvergence pessimism
             600.000000 ^ s2/CLK (DFFHQNx2_ASAP7_75t_R)
 -11.875634  588.124390   library setup time
             588.124390   data required time
-----------------------------------------------------------------
             588.124390   data required time
             -65.578377   data arrival time
-----------------------------------------------------------------
             522.546021   slack (MET)
"""


def test_a_constrained_path_reads_its_arrival_not_its_required_time():
    assert parse_sta(CONSTRAINED) == {("s1/CLK", "s2/D", "rise"): 65.578377}
    with pytest.raises(PathError, match="cannot be placed"):
        parse_sta(CONSTRAINED.replace("clock reconvergence pessimism", "clock uncertainty"))


LATCHED = """path l1/CLK f1/D fall
Startpoint: l1 (positive level-sensitive latch clocked by clock)
Endpoint: f1 (rising edge-triggered flip-flop clocked by clock)
Path Group: clock
Path Type: max

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000   clock clock (rise edge)
   0.000000    0.000000   clock network delay (ideal)
   0.000000    0.000000 ^ l1/CLK (DHLx1_ASAP7_75t_R)
  76.076126   76.076126 v l1/Q (DHLx1_ASAP7_75t_R)
   0.000000   76.076126 v f1/D (DFFHQNx2_ASAP7_75t_R)
              76.076126   data arrival time

 600.000000  600.000000   clock clock (rise edge)
   0.000000  600.000000   clock network delay (ideal)
   0.000000  600.000000   clock reconvergence pessimism
             600.000000 ^ f1/CLK (DFFHQNx2_ASAP7_75t_R)
 -10.012827  589.987183   library setup time
             589.987183   data required time
-----------------------------------------------------------------
             589.987183   data required time
             -76.076126   data arrival time
-----------------------------------------------------------------
             513.911011   slack (MET)
"""


def test_a_latch_report_is_read_and_a_borrow_line_is_not_placed():
    assert parse_sta(LATCHED) == {("l1/CLK", "f1/D", "fall"): 76.076126}
    borrowed = LATCHED.replace("              76.076126   data arrival time",
                               "   0.000000   76.076126   time borrowed from startpoint\n"
                               "              76.076126   data arrival time")
    assert "time borrowed" in borrowed
    with pytest.raises(PathError, match="cannot be placed"):
        parse_sta(borrowed)


SCANNED = CONSTRAINED.replace("s2/D (DFFHQNx2", "c2/SI (SDFHx1").replace(
    "s2/D rise", "c2/SI rise").replace("s1", "c1").replace("s2", "c2").replace(
    "DFFHQNx2", "SDFHx1")


def test_a_scan_report_is_read_and_a_garbled_one_fails():
    assert parse_sta(SCANNED) == {("c1/CLK", "c2/SI", "rise"): 65.578377}
    with pytest.raises(PathError, match="c2/SI falls, asked rise"):
        parse_sta(SCANNED.replace("^ c2/SI", "v c2/SI"))
    with pytest.raises(PathError, match="cannot be placed"):
        parse_sta(SCANNED.replace("^ c2/SI (SDFHx1_ASAP7_75t_R)", "^ c2/SI"))
    with pytest.raises(PathError, match="no arrival"):
        parse_sta(SCANNED.replace("c2/SI (SDFHx1", "c2/D (SDFHx1"))


def test_the_clock_gate_clocks_a_flip_flop_into_another():
    assert pathcheck.fixed_paths()[-1] == TimedPath("h1", "DFFHQNx2", "CLK", "QN", "h2", "D", "nh")
    assert pathcheck.clock_gates() == [("g1", "ENA")]
    assert "gclk" not in pathcheck.outputs()
    design = pathcheck.verilog(NAMES)
    assert f"{GATE} g1 (.CLK(clock), .ENA(enable), .GCLK(gclk), .SE(tie_low));" in design
    assert f"{CELL} h1 (.CLK(gclk), .D(d), .QN(nh));" in design
    assert f"{CELL} h2 (.CLK(gclk), .D(nh), .QN(qh));" in design
    parasitics = pathcheck.spef(NAMES)
    net = parasitics[parasitics.index("*D_NET gclk"):]
    net = net[:net.index("*END")]
    assert "*I h1:CLK I *D DFFHQNx2_ASAP7_75t_R\n*I h2:CLK I *D DFFHQNx2_ASAP7_75t_R" in net
    assert "*RES\n1 g1:GCLK h1:CLK 0.001\n2 g1:GCLK h2:CLK 0.001\n" in net


def test_a_gated_clock_without_a_driver_fails(monkeypatch):
    monkeypatch.setitem(pathcheck.GATED, "h2", "gclk2")
    with pytest.raises(PathError, match="gclk2 clocks h2 but nothing in the design drives it"):
        pathcheck.clock_gates()


def test_the_enable_is_held_high_and_the_gate_sits_in_the_deck(kit, build, cells):
    assert cells["ICGx1"].ports == ["VSS", "VDD", "ENA", "SE", "CLK", "GCLK"]
    deck, _ = pathcheck.bench_deck(kit, cells, pathcheck.bench_netlist(cells, build))
    assert f"\nVENABLE enable 0 {cells['ICGx1'].vdd:g}\n" in deck
    assert f"\nXG1 vss vdd enable tie_low clock gclk {GATE}\n" in deck
    assert f"\nXH1 vss vdd gclk d nh {CELL}\n" in deck
    assert f"\nXH2 vss vdd gclk nh qh {CELL}\n" in deck
    assert "\nCGCLK gclk 0 1e-14\n" in deck


def section(log, heading):
    block = log[log.index(heading):]
    return block[:block.index("slack")]


def test_the_gated_arrival_holds_the_clock_gate_delay(kit, tmp_path):
    # the kit's own Liberty holds the clock gate, so this needs no written library
    found, gates, _ = pathcheck.run_sta(kit.liberty, tmp_path, NAMES)
    text = Path(kit.liberty).read_text()
    load = pathcheck.NETS["gclk"] + 2 * pin_capacitance(text, CELL, "CLK")
    gate = power.read_library(kit.liberty).cell(GATE).delays[("GCLK", "CLK")]["cell_rise"]
    expected = lookup(gate.index_1, gate.index_2, gate.values, pathcheck.CLOCK_SLEW_PS, load)
    block = section((tmp_path / "sta.log").read_text(), "path h1/CLK h2/D rise")
    latency = re.search(r"^\s*(-?[\d.]+)\s+-?[\d.]+\s+clock network delay \(propagated\)$",
                        block, re.M)
    assert float(latency.group(1)) == pytest.approx(expected, abs=0.01)
    assert found[("h1/CLK", "h2/D", "rise")] > float(latency.group(1)) + 20
    # the ungated clock pins see the port's slew and no delay, as the ideal clock gave them
    block = section((tmp_path / "sta.log").read_text(), "path s1/CLK s2/D rise")
    assert "   0.000000    0.000000   clock network delay (propagated)" in block
    assert set(gates) == {("g1/ENA", "rise"), ("g1/ENA", "fall")}
    assert all(item.check == "library setup time" and item.endpoint.startswith(
        "rising clock gating-check end-point") for item in gates.values())


def group_end(text, start):
    depth, position = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        position += 1
        if depth == 0:
            return position


def scaled_setup(text, conditional, factor):
    """The kit's Liberty text with the values of one setup_rising group of ICGx1's ENA
    scaled."""
    pin = text.index("pin (ENA)", text.index(f"cell ({GATE})"))
    start = pin
    while True:
        start = text.index("timing () {", start, group_end(text, pin))
        end = group_end(text, start)
        group = text[start:end]
        if "setup_rising" in group and ('when : "!SE"' in group) == conditional:
            break
        start = end
    group = re.sub(r'(?m)^(\s*)"([-\d., ]+)"',
                   lambda found: found.group(1) + '"' + ", ".join(
                       f"{float(value) * factor:.6g}" for value in found.group(2).split(",")) + '"',
                   group)
    return text[:start] + group + text[end:]


@pytest.mark.parametrize("conditional", [True, False])
def test_opensta_takes_the_enable_table_whose_when_holds_in_both_orders(kit, tmp_path,
                                                                      conditional):
    library = tmp_path / "scaled.lib"
    library.write_text(scaled_setup(Path(kit.liberty).read_text(), conditional, 1.5))
    _, gates, _ = pathcheck.run_sta(library, tmp_path, NAMES)
    written = written_setups(library, NAMES)
    for item in compare_gates(gates, written):
        assert abs(item.written["!SE"] - item.written[""]) > 5.0
        assert item.table == "!SE" and item.passed
        assert item.sta.setup == pytest.approx(item.written["!SE"], abs=0.01)


GATED = """gate g1/ENA rise
Startpoint: enable (input port clocked by clock)
Endpoint: g1 (rising clock gating-check end-point clocked by clock)
Path Group: clock
Path Type: max

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000   clock clock (rise edge)
   0.000000    0.000000   clock network delay (propagated)
   0.000000    0.000000 ^ input external delay
   0.000000    0.000000 ^ enable (in)
   0.000000    0.000000 ^ g1/ENA (ICGx1_ASAP7_75t_R)
               0.000000   data arrival time

 600.000000  600.000000   clock clock (rise edge)
   0.000000  600.000000   clock network delay (propagated)
   0.000000  600.000000   clock reconvergence pessimism
             600.000000 ^ g1/CLK (ICGx1_ASAP7_75t_R)
 -40.000000  560.000000   library setup time
             560.000000   data required time
-----------------------------------------------------------------
             560.000000   data required time
              -0.000000   data arrival time
-----------------------------------------------------------------
             560.000000   slack (MET)
"""


def both_edges(text=GATED):
    return text + "\n" + text.replace("gate g1/ENA rise", "gate g1/ENA fall").replace(
        "^ g1/ENA", "v g1/ENA")


def test_an_enable_setup_is_read_from_the_report():
    arrivals, gates, _ = parse_report(report(every_path()) + "\n" + both_edges())
    assert len(arrivals) == 12
    found = gates[("g1/ENA", "rise")]
    assert (found.arrival, found.required, found.setup, found.slack) == (0.0, 560.0, 40.0, 560.0)
    assert found.check == "library setup time"
    assert gates[("g1/ENA", "fall")].edge == "fall"
    written = {key: {"!SE": 40.0, "": 45.0} for key in gates}
    assert all(item.passed for item in compare_gates(gates, written))


@pytest.mark.parametrize("change, message", [
    (("Endpoint: g1 (rising clock gating-check end-point clocked by clock)",
      "Endpoint: g1 (negative level-sensitive latch clocked by clock)"),
     "OpenSTA does not take g1 as a clock gate"),
    (("library setup time", "library setup margin"), "cannot be placed"),
    ((" -40.000000  560.000000   library setup time\n", ""), "no setup for the setup of g1/ENA"),
    (("             560.000000   slack (MET)\n", ""), "no slack for the setup of g1/ENA"),
    (("Path Type: max", "Path Type: min"), "a min path for the setup of g1/ENA"),
    (("^ g1/ENA", "v g1/ENA"), "g1/ENA falls, asked rise"),
])
def test_a_garbled_enable_setup_fails(change, message):
    with pytest.raises(PathError, match=re.escape(message)):
        parse_report(both_edges(GATED.replace(*change)))


def test_a_report_without_the_enable_setup_fails():
    arrivals, gates, _ = parse_report(report(every_path()))
    assert gates == {}
    written = written_setups(SETUPS, NAMES)
    with pytest.raises(PathError, match="OpenSTA reports no setup check on g1/ENA rise"):
        compare_gates(gates, written)
    _, gates, _ = parse_report(GATED)
    with pytest.raises(PathError, match="OpenSTA reports no setup check on g1/ENA fall"):
        compare_gates(gates, written)
    with pytest.raises(PathError, match="no arrival, endpoint"):
        parse_report("gate g1/ENA rise\nNo paths found.\n")


def setup_check(value):
    return GateSetup("g1/ENA", "rise", 0.0, 600.0 - value, value, 600.0 - value,
                     "rising clock gating-check end-point clocked by clock",
                     "library setup time")


def test_an_enable_setup_just_past_the_match_fails():
    written = {"!SE": 40.0}
    assert GateComparison(setup_check(40.0099), written).passed
    assert GateComparison(setup_check(39.9901), written).passed
    assert not GateComparison(setup_check(40.0101), written).passed
    assert not GateComparison(setup_check(39.9899), written).passed


@pytest.mark.parametrize("plain, conditional", [(50.0, 40.0), (40.0, 50.0)])
def test_the_table_whose_when_holds_is_taken_in_both_orders(plain, conditional):
    item = GateComparison(setup_check(40.0), {"": plain, "!SE": conditional})
    assert item.table == "!SE"
    assert item.passed == (conditional == 40.0)
    alone = GateComparison(setup_check(40.0), {"": plain})
    assert alone.table == "" and alone.passed == (plain == 40.0)
    with pytest.raises(PathError, match="tables when !SE and SE' both hold"):
        GateComparison(setup_check(40.0), {"!SE": 40.0, "SE'": 40.0}).table


def test_written_enable_setups_are_read_at_the_slews_of_the_check(tmp_path):
    found = written_setups(SETUPS, NAMES)
    assert found == {("g1/ENA", "rise"): {"!SE": 36.0, "": 46.0},
                     ("g1/ENA", "fall"): {"!SE": 23.0, "": 23.0}}
    text = SETUPS.read_text()

    # the axes follow the template's variables
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(text.replace("variable_1 : constrained_pin_transition;\n"
                                    "    variable_2 : related_pin_transition;",
                                    "variable_1 : related_pin_transition;\n"
                                    "    variable_2 : constrained_pin_transition;"))
    assert written_setups(swapped, NAMES)[("g1/ENA", "rise")] == {"!SE": 36.0, "": 46.0}
    skewed = tmp_path / "skewed.lib"
    skewed.write_text(text.replace('values ("30, 36", "42, 48")', 'values ("30, 42", "36, 48")'))
    assert written_setups(skewed, NAMES)[("g1/ENA", "rise")]["!SE"] == 36.0
    swapped.write_text(skewed.read_text().replace(
        "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
        "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;"))
    assert written_setups(swapped, NAMES)[("g1/ENA", "rise")]["!SE"] == 36.0

    # a when that fails with SE low, or names a pin that is not tied, is left aside
    other = tmp_path / "other.lib"
    for when in ("SE", "!SE * CLK"):
        other.write_text(text.replace('when : "!SE";\n        rise',
                                      f'when : "{when}";\n        rise'))
        assert written_setups(other, NAMES)[("g1/ENA", "rise")] == {"": 46.0}


@pytest.mark.parametrize("change, message", [
    (("timing_type : setup_rising;", "timing_type : setup_falling;"),
     "has no rise_constraint of setup_rising on ENA against CLK, without when or with SE=0"),
    (("cell (ICGx1_ASAP7_75t_R)", "cell (ICGx2_ASAP7_75t_R)"), "has no cell ICGx1_ASAP7_75t_R"),
    (("pin (ENA)", "pin (EN)"), "ICGx1_ASAP7_75t_R has no pin ENA"),
    (("variable_1 : constrained_pin_transition;", "variable_1 : total_output_net_capacitance;"),
     "is not one this check reads"),
    (('when : "!SE";\n        rise', 'when : "!SE +";\n        rise'), "ICGx1_ASAP7_75t_R ENA"),
])
def test_a_missing_or_garbled_enable_table_fails(tmp_path, change, message):
    library = tmp_path / "changed.lib"
    library.write_text(SETUPS.read_text().replace(*change))
    with pytest.raises(PathError, match=re.escape(message)):
        written_setups(library, NAMES)
    with pytest.raises(PathError, match="missing"):
        written_setups(tmp_path / "none.lib", NAMES)


# reset release
def released_report():
    """The reset-release sections of a real run, without the line that says so."""
    return (Path(__file__).resolve().parent / "cases" / "reset_release_sta.txt").read_text(
        ).split("\n", 1)[1]


def without_section(text, heading):
    start = text.index(heading)
    end = min((text.index(mark, start + 1) for mark in ("\npath ", "\nrecovery ", "\nremoval ")
               if mark in text[start + 1:]), default=len(text))
    return text[:start] + text[end + 1:]


def test_the_reset_path_and_its_pins():
    assert pathcheck.release_pins() == ("r2/RESETN", "r2/CLK", "rise")
    assert pathcheck.release_arc() == ("r2/RESETN", "r2/QN", "rise")
    assert TimedPath("r1", "DFFHQNx2", "CLK", "QN", "r2", "RESETN", "resetn") \
        not in pathcheck.fixed_paths()
    design = pathcheck.verilog(NAMES)
    assert (f"{RESET} r2 (.CLK(clock), .RESETN(resetn), .QN(nr), .SETN(tie_high), "
            f".D(tie_high));") in design
    assert f"{CELL} r1 (.CLK(clock), .D(reset), .QN(resetn));" in design
    assert "1 r1:QN r2:RESETN 0.001" in pathcheck.spef(NAMES)
    assert pathcheck.release_events() == {
        ("resetn", 4): "fall", ("resetn", 5): "rise", ("nr", 4): "rise", ("nr", 6): "fall",
        ("resetn", 7): "fall", ("resetn", 8): "rise", ("nr", 7): "rise", ("nr", 9): "fall"}


def test_the_reset_is_high_before_each_asserting_edge_only():
    points = pathcheck.reset_schedule(0.7, 0.8)
    _, _, rises, _ = pathcheck.bench_schedule(0.7, 0.8)
    times = [time for time, _ in points]
    assert times == sorted(times)
    for cycle, rise in enumerate(rises):
        level = [value for time, value in points if time <= rise][-1]
        assert level == (0.7 if cycle in pathcheck.ASSERTED else 0.0)
        assert min(abs(time - rise) for time in times) > 100e-12


@pytest.mark.parametrize("asserted, message", [
    ((8,), "reset asserted at clock edge 8 moves nr at edge 10, outside the judged edges"),
    ((4, 5), "resetn would rise and fall after clock edge 5"),
])
def test_a_reset_schedule_that_cannot_be_judged_fails(monkeypatch, asserted, message):
    monkeypatch.setattr(pathcheck, "ASSERTED", asserted)
    with pytest.raises(PathError, match=message):
        pathcheck.release_events()


def test_the_reset_deck_holds_the_path_and_starts_it_released(kit, build, cells):
    assert cells["DFFASRHQNx1"].ports == ["VSS", "VDD", "CLK", "D", "RESETN", "SETN", "QN"]
    deck, _ = pathcheck.bench_deck(kit, cells, pathcheck.bench_netlist(cells, build))
    vdd = cells["DFFASRHQNx1"].vdd
    assert f"\nXR2 vss vdd clock tie_high resetn tie_high nr {RESET}\n" in deck
    assert f"\nXR1 vss vdd clock reset resetn {CELL}\n" in deck
    assert f"\n.ic v(resetn)={vdd:g} v(nr)=0 v(qr)={vdd:g}\n" in deck
    assert "\nVRESET reset 0 PWL(" in deck


def test_recovery_and_removal_lines_are_read_from_a_real_report():
    arrivals, gates, checks = parse_report(released_report())
    assert gates == {}
    assert arrivals == {("r1/CLK", "r2/RESETN", "fall"): 93.79306,
                        ("r1/CLK", "r3/D", "rise"): 216.799164,
                        ("r2/CLK", "r3/D", "fall"): 109.359467}
    recovery = checks[("recovery", "r2/RESETN", "rise")]
    assert (recovery.arrival, recovery.clock, recovery.required, recovery.check,
            recovery.slack) == (89.024017, 600.0, 601.96759, -1.967565, 512.943604)
    assert (recovery.pin_slew, recovery.clock_slew) == (64.201653, 20.0)
    assert recovery.endpoint == "recovery check against rising-edge clock clock"
    removal = checks[("removal", "r2/RESETN", "rise")]
    assert (removal.arrival, removal.clock, removal.required, removal.check,
            removal.slack) == (89.024017, 0.0, 28.249744, 28.249744, 60.774273)
    # OpenSTA holds times in single precision
    assert recovery.expected_slack(-1.967565) == pytest.approx(512.943604, abs=1e-4)
    assert removal.expected_slack(28.249744) == pytest.approx(60.774273, abs=1e-4)


@pytest.mark.parametrize("change, message", [
    (("library recovery time", "library removal time"),
     "a library removal time for the recovery of r2/RESETN rise"),
    (("Path Type: max\n\n      Delay        Time   Description\n"
      "-----------------------------------------------------------------\n"
      "   0.000000    0.000000   clock clock (rise edge)\n"
      "   0.000000    0.000000   clock network delay (propagated)\n"
      "   0.000000    0.000000 ^ r1/CLK (DFFHQNx2_ASAP7_75t_R)\n"
      "  89.024017", "Path Type: min\n\n      Delay        Time   Description\n"
      "-----------------------------------------------------------------\n"
      "   0.000000    0.000000   clock clock (rise edge)\n"
      "   0.000000    0.000000   clock network delay (propagated)\n"
      "   0.000000    0.000000 ^ r1/CLK (DFFHQNx2_ASAP7_75t_R)\n"
      "  89.024017"), "a min path for the recovery of r2/RESETN rise"),
    (("Endpoint: r2 (recovery check", "Endpoint: r2 (setup check"),
     "OpenSTA's endpoint for the recovery of r2/RESETN rise"),
    (("slew r2/RESETN rise 64.201653\nslew r2/CLK rise 20.000000\nremoval",
      "slew r2/CLK rise 20.000000\nremoval"), "no slew of r2/RESETN for the recovery"),
    (("             600.000000 ^ r2/CLK", "             600.000000 ^ r3/CLK"),
     "no clock for the recovery of r2/RESETN rise"),
])
def test_a_garbled_recovery_check_fails(change, message):
    text = released_report()
    assert text.count(change[0]) >= 1
    with pytest.raises(PathError, match=re.escape(message)):
        parse_report(text.replace(*change, 1))


def release_check(kind, slack, value=20.0, arrival=90.0):
    clock = 600.0 if kind == "recovery" else 0.0
    required = clock - value if kind == "recovery" else clock + value
    return ReleaseCheck(kind, "r2/RESETN", "rise", arrival, clock, required, value, slack,
                        64.0, 20.0, f"{kind} check against rising-edge clock clock")


@pytest.mark.parametrize("kind, exact", [("recovery", 490.0), ("removal", 70.0)])
def test_a_release_slack_just_past_the_match_fails(kind, exact):
    written = {"D * SETN": 20.0}
    for offset, passed in ((0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)):
        item = ReleaseComparison(kind, "r2/RESETN", "rise", release_check(kind, exact + offset),
                                 written, [])
        assert item.expected == pytest.approx(exact)
        assert item.passed == passed, (offset, item.error)
    violated = ReleaseComparison(kind, "r2/RESETN", "rise", release_check(kind, -5.0, 20.0,
                                 15.0 if kind == "removal" else 585.0), written, [])
    assert abs(violated.error) < 1e-9 and not violated.passed


@pytest.mark.parametrize("plain, conditional", [(25.0, 20.0), (20.0, 25.0)])
def test_the_release_table_whose_when_holds_is_taken_in_both_orders(plain, conditional):
    item = ReleaseComparison("recovery", "r2/RESETN", "rise", release_check("recovery", 490.0),
                             {"": plain, "D * SETN": conditional}, [])
    assert item.table == "D * SETN"
    assert item.passed == (conditional == 20.0)
    alone = ReleaseComparison("removal", "r2/RESETN", "rise", release_check("removal", 70.0),
                              {"": plain}, [])
    assert alone.table == "" and alone.passed == (plain == 20.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_reset_arrival_is_picked_as_worst_in_both_orders(reverse):
    shift = arrival(104.0)
    arc = Comparison("r2/RESETN", "r2/QN", "QN", "nr", "rise", 104.01, 100.0, "arc")
    found = [arc, shift] if reverse else [shift, arc]
    assert worst(found) is arc
    reset = Comparison("r1/CLK", "r2/RESETN", "RESETN", "resetn", "fall", 95.0, 100.0, "reset")
    found = [reset, shift] if reverse else [shift, reset]
    assert worst(found) is reset


def test_opensta_takes_the_release_tables_whose_when_holds(kit, tmp_path):
    # in the test library the conditional recovery is the smaller and the conditional
    # removal the larger, so one run covers both orders
    _, _, checks = pathcheck.run_sta(RELEASES, tmp_path, NAMES)
    written = written_releases(RELEASES, NAMES, checks)
    recovery, removal = compare_releases(checks, written, RESET)
    assert recovery.written["D * SETN"] < recovery.written[""] - 5
    assert removal.written["D * SETN"] > removal.written[""] + 4
    for item in (recovery, removal):
        assert item.table == "D * SETN" and item.passed, pathcheck.release_line(item)
        assert item.sta.check == pytest.approx(item.written["D * SETN"], abs=0.01)
        assert item.sta.slack > 0


def test_a_report_without_the_recovery_section_fails():
    text = released_report()
    _, _, checks = parse_report(text)
    written = {key: {"D * SETN": value.check} for key, value in checks.items()}
    assert all(item.passed for item in compare_releases(checks, written, RESET))

    _, _, checks = parse_report(without_section(text, "recovery r2/RESETN"))
    recovery, removal = compare_releases(checks, written, RESET)
    assert not recovery.passed and removal.passed
    assert recovery.missing == ["OpenSTA reports no recovery check on r2/RESETN rise"]

    # a library without the table: OpenSTA finds no check, and the table is named
    found = without_section(text, "removal r2/RESETN") + (
        "removal r2/RESETN r2/CLK rise\nNo paths found.\n"
        "slew r2/RESETN rise 64.201653\nslew r2/CLK rise 20.000000\n")
    _, _, checks = parse_report(found)
    assert checks[("removal", "r2/RESETN", "rise")] is None
    del written[("removal", "r2/RESETN", "rise")]
    _, removal = compare_releases(checks, written, RESET)
    assert not removal.passed
    assert removal.missing == [
        "OpenSTA reports no removal check on r2/RESETN rise",
        f"{RESET} has no rise_constraint of removal_rising on RESETN against CLK, without when "
        "or with SETN=1 D=1"]
    assert pathcheck.release_line(removal).startswith("  MISS removal of r2/RESETN rise: ")


def test_a_library_without_the_release_tables_holds_none(tmp_path):
    text = RELEASES.read_text()
    library = tmp_path / "untabled.lib"
    library.write_text(text.replace("timing_type : recovery_rising;",
                                    "timing_type : recovery_falling;"))
    found = written_releases(library, NAMES, {})
    assert found[("recovery", "r2/RESETN", "rise")] == {}
    assert set(found[("removal", "r2/RESETN", "rise")]) == {"D * SETN", ""}


def test_a_library_without_the_reset_cell_lists_the_path_as_not_timed(kit, tmp_path,
                                                                      monkeypatch, capsys):
    assert RESET not in SAMPLE.read_text()
    assert pathcheck.missing_cells(SAMPLE, kit) == []
    instances, untimed = pathcheck.timed_design(SAMPLE, kit)
    assert untimed == [f"reset release r1 to r2 to r3: {SAMPLE.name} has no {RESET}"]
    assert set(pathcheck.INSTANCES) - set(instances) == {"r1", "r2", "r3"}
    design = pathcheck.verilog(NAMES, instances)
    assert RESET not in design and "reset" not in design
    environment = pathcheck.sta_environment(SAMPLE, tmp_path, NAMES, instances)
    assert environment["PEWTER_RELEASES"] == "" and "r1/" not in environment["PEWTER_PATHS"]
    assert pathcheck.timed_design(RELEASES, kit) == (pathcheck.INSTANCES, [])

    # the rest is timed and passes, with the path listed
    monkeypatch.setattr(pathcheck, "check_paths", lambda *arguments: (
        [arrival(101.0)], [GateComparison(setup_check(40.0), {"!SE": 40.0})], [], untimed))
    monkeypatch.setattr("pewter_arcs.spice.Simulator", lambda kit, build: None)
    assert pathcheck.paths_command(SAMPLE, kit, tmp_path) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[-2] == (f"  not timed: reset release r1 to r2 to r3: {SAMPLE.name} has no "
                           f"{RESET}")
    assert printed[-1].startswith("paths: PASS, 1 arrivals within 10%")
    assert printed[-1].endswith(", 1 path not timed")


def test_the_sample_is_timed_without_the_reset_path(kit, tmp_path):
    instances, _ = pathcheck.timed_design(SAMPLE, kit)
    arrivals, gates, checks = pathcheck.run_sta(SAMPLE, tmp_path, NAMES, instances=instances)
    assert len(arrivals) == 12 and len(gates) == 2 and checks == {}
