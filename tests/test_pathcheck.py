import re
from pathlib import Path

import pytest

from pewter_arcs import characterise, discover, pathcheck, power
from pewter_arcs.harness import Cell
from pewter_arcs.pathcheck import Comparison, PathError, compare, parse_sta, worst
from pewter_arcs.tables import lookup

SAMPLE = Path(__file__).resolve().parent.parent / "lib" / "pewter_asap7_R_tt_sample.lib"
CELL = "DFFHQNx2_ASAP7_75t_R"


def arrival(value):
    return Comparison("s1", "s2", "n1", "rise", value, 100.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_path_in_both_orders(reverse):
    small, large = arrival(103.0), arrival(95.0)
    found = [large, small] if reverse else [small, large]
    assert worst(found) is large
    with pytest.raises(PathError):
        worst([])


def test_a_path_just_past_ten_percent_fails():
    assert arrival(109.99).passed and arrival(90.01).passed
    assert not arrival(110.01).passed and not arrival(89.99).passed


def report(paths):
    blocks = []
    for start, end, edge, value in paths:
        mark = "^" if edge == "rise" else "v"
        blocks.append(f"""path {start} {end} {edge}
Startpoint: s1 (rising edge-triggered flip-flop clocked by clock)
Endpoint: {end} (internal pin)
Path Group: unconstrained
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.000000    0.000000   clock clock (rise edge)
   0.000000    0.000000   clock network delay (ideal)
   0.000000    0.000000 ^ {start} (DFFHQNx2_ASAP7_75t_R)
  {value:.6f}   {value:.6f} {mark} s1/QN (DFFHQNx2_ASAP7_75t_R)
   0.000000   {value:.6f} {mark} {end} (DFFHQNx2_ASAP7_75t_R)
              {value:.6f}   data arrival time
-------------------------------------------------------------
(Path is unconstrained)
""")
    return "\n".join(blocks)


def every_path(value=60.0):
    return [(f"{start}/CLK", f"{end}/D", edge, value)
            for start, end, _ in pathcheck.fixed_paths() for edge in ("rise", "fall")]


def test_report_parsed_and_a_missing_path_or_an_unparsed_line_fails():
    found = parse_sta(report(every_path()))
    assert found[("s1/CLK", "s2/D", "rise")] == 60.0
    spice = {(net, edge): [61.0] for _, _, net in pathcheck.fixed_paths()
             for edge in ("rise", "fall")}
    assert len(compare(found, spice)) == 6
    with pytest.raises(PathError, match="no fall path from s3/CLK"):
        compare(parse_sta(report(every_path()[:-1])), spice)
    with pytest.raises(PathError, match="cannot be placed"):
        parse_sta(report(every_path()).replace("Path Type: max", "Path Type: max\nsomething new"))
    with pytest.raises(PathError, match="no arrival"):
        parse_sta("path s1/CLK s2/D rise\nNo paths found.\n")
    del spice[("n2", "fall")]
    with pytest.raises(PathError, match="ngspice shows no fall of n2"):
        compare(found, spice)


def rise_capacitance(text, pin):
    block = text[text.index(f"pin ({pin})"):]
    return float(re.search(r"rise_capacitance : ([\d.e-]+);", block).group(1))


def test_one_sta_arrival_is_the_liberty_entry_it_uses(tmp_path):
    found = pathcheck.run_sta(SAMPLE, tmp_path, CELL)
    text = SAMPLE.read_text()
    table = power.read_library(SAMPLE).cell(CELL).delays[("QN", "CLK")]["cell_rise"]
    load = pathcheck.NETS["n2"] + rise_capacitance(text, "D")
    expected = lookup(table.index_1, table.index_2, table.values, pathcheck.CLOCK_SLEW_PS, load)
    assert found[("s2/CLK", "s3/D", "rise")] == pytest.approx(expected, abs=0.01)
    falling = power.read_library(SAMPLE).cell(CELL).delays[("QN", "CLK")]["cell_fall"]
    other = lookup(falling.index_1, falling.index_2, falling.values, pathcheck.CLOCK_SLEW_PS, load)
    assert abs(other - expected) > 1.0


@pytest.fixture(scope="module")
def bench(kit, build, simulator):
    cell = Cell(kit, CELL, build)
    deck, rises = pathcheck.bench_deck(kit, cell)
    waves = simulator.run(deck, cell.netlist)
    return cell, pathcheck.spice_arrivals(waves, rises, cell.vdd, cell.thresholds["input"])


def test_the_bench_moves_every_stage_both_ways(bench):
    _, found = bench
    for _, _, net in pathcheck.fixed_paths():
        for edge in ("rise", "fall"):
            assert len(found[(net, edge)]) >= 2


def test_one_bench_arrival_against_the_characterisation_run(kit, build, simulator, bench):
    cell, found = bench
    description = discover.discover(cell, simulator, build, workers=2)
    plan = characterise.Plan(cell, description, simulator, kit.header(),
                             kit.cell_tables(cell.name), characterise.Options(workers=2))
    load = (pathcheck.NETS["n2"] + rise_capacitance(SAMPLE.read_text(), "D")) * 1e-15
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
