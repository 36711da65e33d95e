"""Leakage of every state of a cell at the DC operating point against a long transient hold.

The operating point starts from the node voltages of a short set-up run (.nodeset). The
transient is the library's leakage deck held for 2 us. The residue is the sum of the currents
of every source at the operating point, which Kirchhoff's law makes zero where no current
leaves the circuit but through its sources.
"""

import argparse
import json
import sys
from pathlib import Path

from pewter_arcs import characterise, decks, discover
from pewter_arcs.harness import Cell
from pewter_arcs.kit import Kit
from pewter_arcs.spice import Failure, Simulator, render, run_jobs

HOLD = 2e-6


def operating_point(plan, node, name):
    """Leakage power and source residue at the operating point of one state, in W and A."""
    cell = plan.cell
    sequencer = plan.sequencer(plan.settle(0.0))
    sequencer.go(node)
    start = plan.saved_state(f"set-up leakage {name}", sequencer, sequencer.schedule.time)
    voltages = start.voltages(plan.settings["setup"].max_step)
    levels = sequencer.schedule.levels()
    ports = " ".join({cell.power[0]: "vdd", cell.ground[0]: "vss"}.get(port, port.lower())
                     for port in cell.ports)
    netlist = Path("..") / ".." / cell.netlist.relative_to(cell.build)
    deck = render("cell_operating_point.sp", title=f"operating point {name}",
                  models=cell.kit.models, netlist=netlist,
                  options=f"abstol={decks.abstol(cell.kit.corner):.3g}",
                  temperature=f"{cell.temperature:g}", vdd=f"{cell.vdd:g}",
                  sources="\n".join(f"VIN_{pin} {pin.lower()} 0 {level * cell.vdd:g}"
                                    for pin, level in levels.items()),
                  ports=ports, cell=cell.name,
                  nodesets="\n".join(f".nodeset {key}={value:.7g}"
                                     for key, value in sorted(voltages.items())))
    waves = plan.simulator.run(deck, cell.netlist)
    for pin, level in zip(plan.navigator.outputs, node[1]):
        if abs(waves[f"v({pin.lower()})"][0] - level * cell.vdd) > 0.1 * cell.vdd:
            raise RuntimeError(f"{name}: {pin} leaves its state at the operating point")
    residue = sum(waves[key][0] for key in waves.names if key.startswith("i("))
    return -cell.vdd * waves["i(vdd)"][0], residue


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default="DFFHQNx2")
    parser.add_argument("--build", default="build/bench_leakage")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--json", default="build/reports/bench_leakage_operating_point.json")
    arguments = parser.parse_args()

    build = Path(arguments.build)
    kit = Kit("R", "tt")
    simulator = Simulator(kit, build)
    cell = Cell(kit, arguments.cell, build)
    description = discover.discover(cell, simulator, build, arguments.workers)
    plan = characterise.Plan(cell, description, simulator, kit.header(),
                             kit.cell_tables(cell.name),
                             characterise.Options(workers=arguments.workers))
    nodes = sorted(plan.navigator.nodes)
    names = [plan.node_name(node) for node in nodes]
    tolerance = decks.abstol(kit.corner)
    jobs = [plan.leakage_job(node, f"{name} {HOLD:g}", tolerance, HOLD)
            for node, name in zip(nodes, names)]
    held = run_jobs(simulator, jobs, arguments.workers, label="long holds")
    rows = []
    for node, name, found in zip(nodes, names, held):
        if isinstance(found, Failure):
            raise RuntimeError(f"{name}: {found.reason}")
        power, residue = operating_point(plan, node, name)
        rows.append({"state": name, "transient_pw": found["late"] * 1e12,
                     "operating_point_pw": power * 1e12, "residue_pa": residue * 1e12,
                     "error_pct": 100 * (power / found["late"] - 1)})
    Path(arguments.json).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.json).write_text(json.dumps(rows, indent=1) + "\n")
    print("| state | 2 us transient, pW | operating point, pW | error | source residue, pA |")
    print("|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['state']} | {row['transient_pw']:.1f} | {row['operating_point_pw']:.1f} | "
              f"{row['error_pct']:+.1f}% | {row['residue_pa']:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
