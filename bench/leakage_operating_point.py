"""Leakage of every state of a cell at the DC operating point against a long transient hold.

Both are read where the current returns (VSS and the inputs held low); the supply columns
are the power all sources deliver, which at the operating point also carries the current
that the DC solution loses to ground. CPU seconds are those of each state's own runs.
"""

import argparse
import json
import statistics
import sys
from pathlib import Path

from pewter_arcs import characterise, decks, discover
from pewter_arcs.harness import Cell
from pewter_arcs.kit import Kit
from pewter_arcs.spice import Failure, Simulator, run_jobs

HOLD = 2e-6


def cpu_by_state(simulator, names):
    spent = {name: 0.0 for name in names}
    for title, seconds in simulator.log:
        for name in names:
            if title.endswith(f" {name}") or f" {name} " in title:
                spent[name] += seconds
    return spent


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", default="DFFHQNx2", help="kit cell (default DFFHQNx2)")
    parser.add_argument("--build", default="build/bench_leakage", help="build folder")
    parser.add_argument("--workers", type=int, default=None, help="pool size")
    parser.add_argument("--no-hold", action="store_true", help="operating points only")
    parser.add_argument("--json", default="build/reports/bench_leakage_operating_point.json",
                        help="rows as JSON")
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
    simulator.log.clear()
    points = run_jobs(simulator, [plan.leakage_job(node, name, tolerance)
                                  for node, name in zip(nodes, names)],
                      arguments.workers, label="operating points")
    spent = cpu_by_state(simulator, names)
    held = [None] * len(nodes)
    if not arguments.no_hold:
        held = run_jobs(simulator, [plan.hold_job(node, f"{name} {HOLD:g}", tolerance, HOLD)
                                    for node, name in zip(nodes, names)],
                        arguments.workers, label="long holds")
    rows = []
    for name, point, hold in zip(names, points, held):
        for found in (point, hold):
            if isinstance(found, Failure):
                raise RuntimeError(f"{name}: {found.reason}")
        row = {"state": name, "operating_point_pw": point["power"] * 1e12,
               "operating_point_supply_pw": point["supply"] * 1e12,
               "residue_pa": point["residue"] * 1e12, "cpu_s": spent[name]}
        if hold is not None:
            row.update({"transient_pw": hold["power"] * 1e12,
                        "transient_supply_pw": hold["supply"] * 1e12,
                        "error_pct": 100 * (point["power"] / hold["power"] - 1)})
        rows.append(row)
    Path(arguments.json).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.json).write_text(json.dumps(rows, indent=1) + "\n")
    print("| state | operating point, pW | supply, pW | residue, pA | CPU s | "
          "2 us hold, pW | hold supply, pW | error |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        hold = (f"{row['transient_pw']:.1f} | {row['transient_supply_pw']:.1f} | "
                f"{row['error_pct']:+.1f}%") if "transient_pw" in row else "| |"
        print(f"| {row['state']} | {row['operating_point_pw']:.1f} | "
              f"{row['operating_point_supply_pw']:.1f} | {row['residue_pa']:.1f} | "
              f"{row['cpu_s']:.2f} | {hold} |")
    print(f"CPU s per state: median {statistics.median(spent.values()):.2f}, "
          f"worst {max(spent.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
