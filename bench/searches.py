"""Cost of constraint searches on the kit's full grid: runs per search and CPU s per probe, on
a fixed list of tables of DFFHQNx2 and DHLx1.

Runs in a fresh folder so that nothing is reused. Takes only the package's constraint_tables
and probes, so the same script measures an earlier commit of the package (PYTHONPATH).
"""

import argparse
import shutil
import statistics
import sys
import time
from pathlib import Path

from delay_points import show
from pewter_arcs import characterise, constraints, discover
from pewter_arcs.harness import Cell
from pewter_arcs.kit import Kit
from pewter_arcs.spice import Simulator, cores

TABLES = {"DFFHQNx2": ["setup D rise", "hold D fall", "pulse CLK rise when D=1"],
          "DHLx1": ["setup D fall", "hold D rise"]}


def bench_cell(kit, name, build, workers):
    simulator = Simulator(kit, build)
    cell = Cell(kit, name, build)
    description = discover.discover(cell, simulator, build, workers)
    plan = characterise.Plan(cell, description, simulator, kit.header(),
                             kit.cell_tables(cell.name), characterise.Options(workers=workers))
    every = constraints.probes
    constraints.probes = lambda plan: [probe for probe in every(plan)
                                       if probe.name in TABLES[name]]
    try:
        def grid(probe):
            return plan.constraint_indices(probe)

        load = plan.arc_indices(plan.clock_arcs()[0])[0]["index_2"][0] * 1e-15
        mark = len(simulator.log)
        started = time.time()
        tables = constraints.constraint_tables(plan, grid, load, workers)
        wall = time.time() - started
    finally:
        constraints.probes = every
    logged = simulator.log[mark:]
    probes = [seconds for title, seconds in logged if title.startswith("pewter-arcs constraint")]
    setups = [seconds for title, seconds in logged if not title.startswith("pewter-arcs constraint")]
    points = [point for table in tables.values() for row in table[3] for point in row]
    values = {name: [[point.value for point in row] for row in table[3]]
              for name, table in tables.items()}
    return {"searches": len(points), "failed": sum(point.reason is not None for point in points),
            "runs": len(logged), "probe_runs": len(probes), "setup_runs": len(setups),
            "runs_per_search": [point.runs for point in points],
            "cpu_per_probe": probes, "cpu_seconds": sum(seconds for _, seconds in logged),
            "wall_seconds": wall, "values": values}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build/bench_searches")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--json", default="build/reports/bench_searches.json")
    arguments = parser.parse_args()

    build = Path(arguments.build)
    shutil.rmtree(build, ignore_errors=True)
    kit = Kit("R", "tt")
    found = {name: bench_cell(kit, name, build, arguments.workers) for name in TABLES}
    runs = [count for cell in found.values() for count in cell["runs_per_search"]]
    probes = [seconds for cell in found.values() for seconds in cell["cpu_per_probe"]]
    figures = {
        "searches": len(runs),
        "failed_searches": sum(cell["failed"] for cell in found.values()),
        "runs_per_search_median": statistics.median(runs),
        "runs_per_search_worst": max(runs),
        "cpu_seconds_per_probe_median": statistics.median(probes),
        "setup_runs": sum(cell["setup_runs"] for cell in found.values()),
        "cpu_seconds": sum(cell["cpu_seconds"] for cell in found.values()),
        "wall_seconds": sum(cell["wall_seconds"] for cell in found.values()),
        "workers": arguments.workers or cores(),
    }
    show(figures, arguments.json, {"figures": figures, "cells": found})
    return 0


if __name__ == "__main__":
    sys.exit(main())
