import re
from pathlib import Path

import pytest

from pewter_arcs import characterise, discover, pathcheck, power
from pewter_arcs.harness import Cell
from pewter_arcs.pathcheck import Comparison, PathError, TimedPath, compare, parse_sta, worst
from pewter_arcs.tables import lookup

SAMPLE = Path(__file__).resolve().parent.parent / "lib" / "pewter_asap7_R_tt_sample.lib"
CELL = "DFFHQNx2_ASAP7_75t_R"
LATCH = "DHLx1_ASAP7_75t_R"
NAMES = {"DFFHQNx2": CELL, "DHLx1": LATCH}


def arrival(value, start="s1", end="s2", net="n1"):
    return Comparison(start, end, net, "rise", value, 100.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_path_in_both_orders(reverse):
    small, large = arrival(103.0), arrival(95.0, "l1", "f1", "nl")
    found = [large, small] if reverse else [small, large]
    assert worst(found) is large
    with pytest.raises(PathError):
        worst([])


def test_the_latch_drives_a_flip_flop_in_the_path_list():
    paths = pathcheck.fixed_paths()
    assert TimedPath("l1", "DHLx1", "CLK", "Q", "f1", "D", "nl") in paths
    assert TimedPath("s1", "DFFHQNx2", "CLK", "QN", "s2", "D", "n1") in paths
    assert len(paths) == 4
    assert f"{LATCH} l1 (.CLK(clock), .D(d), .Q(nl));" in pathcheck.verilog(NAMES)
    assert "1 l1:Q f1:D 0.001" in pathcheck.spef(NAMES)


def test_data_moves_away_from_every_clock_edge():
    clock, data, _, _ = pathcheck.bench_schedule(0.7, 0.8)
    edges = [time for time, _ in clock[1:]]
    toggles = [time for time, _ in data[1:]]
    assert min(abs(toggle - edge) for toggle in toggles for edge in edges) > 100e-12


def test_a_path_just_past_ten_percent_fails():
    assert arrival(109.99).passed and arrival(90.01).passed
    assert not arrival(110.01).passed and not arrival(89.99).passed


KINDS = {"DFFHQNx2": "rising edge-triggered flip-flop", "DHLx1": "positive level-sensitive latch"}


def report(paths):
    blocks = []
    for path, edge, value in paths:
        mark = "^" if edge == "rise" else "v"
        cell = NAMES[path.cell]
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
   0.000000   {value:.6f} {mark} {path.sink} ({CELL})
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
    spice = {(path.net, edge): [61.0] for path in pathcheck.fixed_paths()
             for edge in ("rise", "fall")}
    assert len(compare(found, spice)) == 8
    with pytest.raises(PathError, match="no fall path from l1/CLK"):
        compare(parse_sta(report(every_path()[:-1])), spice)
    with pytest.raises(PathError, match="cannot be placed"):
        parse_sta(report(every_path()).replace("Path Type: max", "Path Type: max\nsomething new"))
    with pytest.raises(PathError, match="no arrival"):
        parse_sta("path s1/CLK s2/D rise\nNo paths found.\n")
    del spice[("n2", "fall")]
    with pytest.raises(PathError, match="ngspice shows no fall of n2"):
        compare(found, spice)


def rise_capacitance(text, cell, pin):
    block = text[text.index(f"cell ({cell})"):]
    block = block[block.index(f"pin ({pin})"):]
    return float(re.search(r"rise_capacitance : ([\d.e-]+);", block).group(1))


@pytest.fixture(scope="module")
def sta_arrivals(tmp_path_factory):
    return pathcheck.run_sta(SAMPLE, tmp_path_factory.mktemp("sta"), NAMES)


def test_one_sta_arrival_is_the_liberty_entry_it_uses(sta_arrivals):
    found = sta_arrivals
    text = SAMPLE.read_text()
    table = power.read_library(SAMPLE).cell(CELL).delays[("QN", "CLK")]["cell_rise"]
    load = pathcheck.NETS["n2"] + rise_capacitance(text, CELL, "D")
    expected = lookup(table.index_1, table.index_2, table.values, pathcheck.CLOCK_SLEW_PS, load)
    assert found[("s2/CLK", "s3/D", "rise")] == pytest.approx(expected, abs=0.01)
    falling = power.read_library(SAMPLE).cell(CELL).delays[("QN", "CLK")]["cell_fall"]
    other = lookup(falling.index_1, falling.index_2, falling.values, pathcheck.CLOCK_SLEW_PS, load)
    assert abs(other - expected) > 1.0


def test_the_latch_arrival_is_its_clock_to_q_entry(sta_arrivals):
    text = SAMPLE.read_text()
    delays = power.read_library(SAMPLE).cell(LATCH).delays[("Q", "CLK")]
    load = pathcheck.NETS["nl"] + rise_capacitance(text, CELL, "D")
    table = delays["cell_rise"]
    expected = lookup(table.index_1, table.index_2, table.values, pathcheck.CLOCK_SLEW_PS, load)
    assert sta_arrivals[("l1/CLK", "f1/D", "rise")] == pytest.approx(expected, abs=0.01)
    falling = delays["cell_fall"]
    other = lookup(falling.index_1, falling.index_2, falling.values, pathcheck.CLOCK_SLEW_PS, load)
    assert abs(other - expected) > 1.0


@pytest.fixture(scope="module")
def bench(kit, build, simulator):
    cells = {cell: Cell(kit, cell, build) for cell in pathcheck.CELLS}
    netlist = pathcheck.bench_netlist(cells, build)
    deck, rises = pathcheck.bench_deck(kit, cells, netlist)
    waves = simulator.run(deck, netlist)
    cell = cells["DFFHQNx2"]
    return cell, pathcheck.spice_arrivals(waves, rises, cell.vdd, cell.thresholds["input"])


def test_the_bench_moves_every_stage_both_ways(bench):
    _, found = bench
    for path in pathcheck.fixed_paths():
        for edge in ("rise", "fall"):
            assert len(found[(path.net, edge)]) >= 2


def test_one_bench_arrival_against_the_characterisation_run(kit, build, simulator, bench):
    cell, found = bench
    description = discover.discover(cell, simulator, build, workers=2)
    plan = characterise.Plan(cell, description, simulator, kit.header(),
                             kit.cell_tables(cell.name), characterise.Options(workers=2))
    load = (pathcheck.NETS["n2"] + rise_capacitance(SAMPLE.read_text(), CELL, "D")) * 1e-15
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
