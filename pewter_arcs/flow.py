"""One characterisation: cells of one flavour at one corner, to Liberty and event data."""

import csv
import json
import math
import sys
import time
from pathlib import Path

from . import discover as discovermodule
from .characterise import characterise
from .harness import Cell
from .liberty import write_library
from .spice import Simulator

EVENT_COLUMNS = [
    "cell", "corner", "kind", "related_pin", "pin", "timing_type", "edge", "output_edge",
    "state", "clock_state", "slew_ps", "load_fF", "window", "split_model", "window_start_ps",
    "window_stop_ps", "E_static_fJ", "E_total_fJ", "E_load_fJ", "E_clock_fJ", "E_excess_fJ",
    "E_cell_fJ",
    "method_a_fJ", "method_b_fJ", "Q_pin_fC",
]


def library_name(flavour, corner):
    return f"pewter_asap7_{flavour}_{corner}"


def events_name(cell, corner, options):
    """The events file of a run; a split model or window other than the default is named."""
    suffix = "_split" if options.split_model else ""
    suffix += "_10_90" if options.window == "10-90" else ""
    return f"{cell}_{corner}{suffix}_events.csv"


def write_events(path, cell, corner, events, options):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=EVENT_COLUMNS)
        writer.writeheader()
        for row in events:
            out = {key: row.get(key, "") for key in EVENT_COLUMNS}
            out["corner"] = corner
            out["split_model"] = "true" if options.split_model else "false"
            for key, value in out.items():
                if isinstance(value, float):
                    out[key] = f"{value:.6g}"
            writer.writerow(out)


def table_failures(result):
    """Names of tables that hold a point with no value."""
    missing = []
    for key, table in result.tables.items():
        grids = [("", name, grid) for name, grid in table.get("values", {}).items()]
        grids += [(f" when {state}", name, grid)
                  for state, group in table.get("power_groups", {}).items()
                  for name, grid in group.items()]
        for when, name, grid in grids:
            if any(math.isnan(value) for value in grid.flat):
                missing.append(f"{'/'.join(part for part in key if part)} {name}{when}")
    return missing


def run(kit, cells, build, output, options, banner, stream=None, notice=""):
    stream = stream or sys.stderr
    build = Path(build)
    simulator = Simulator(kit, build)
    header = kit.header()
    written = []
    report = {"cells": {}, "failed": {}}
    for requested in cells:
        started = time.time()
        runs_before, cpu_before = simulator.runs, simulator.cpu_seconds
        cell = Cell(kit, requested, build)
        print(f"{cell.name}: discovery", file=stream, flush=True)
        description = discovermodule.discover(cell, simulator, build, options.workers)
        discovery_runs = simulator.runs - runs_before
        discovery_cpu = simulator.cpu_seconds - cpu_before
        print(f"{cell.name}: measurement", file=stream, flush=True)
        result, plan = characterise(cell, description, simulator, header,
                                    kit.cell_tables(cell.name), options)
        write_events(build / "data" / events_name(cell.name, kit.corner, options), cell.name,
                     kit.corner, result.events, options)
        for (pin, related, timing_type, when), reasons in result.left_out:
            print(f"{cell.name}: {timing_type} of {pin} from {related}"
                  f"{' when ' + when if when else ''} left out of the library:", file=stream)
            for reason in reasons:
                print(f"  {reason}", file=stream)
        problems = [f"{failure.name}: {failure.reason}" for failure in result.failures]
        problems += [f"table {name} has a point with no value" for name in table_failures(result)]
        kinds = {}
        for title, seconds in simulator.log[runs_before:]:
            kind = "calibration" if " calibration " in title else title.split()[1]
            entry = kinds.setdefault(kind, {"runs": 0, "cpu_seconds": 0.0})
            entry["runs"] += 1
            entry["cpu_seconds"] += seconds
        report["cells"][cell.name] = {
            "runs": simulator.runs - runs_before, "reused": simulator.reused,
            "cpu_seconds": simulator.cpu_seconds - cpu_before,
            "wall_seconds": time.time() - started, "discovery_runs": discovery_runs,
            "discovery_cpu_seconds": discovery_cpu, "by_kind": kinds,
            "constraint_runs": {
                "/".join(part for part in key if part): entry["runs"]
                for key, entry in result.constraints.items()},
            "constraint_added_points": {
                "/".join(part for part in key if part): entry.get("added", {})
                for key, entry in result.constraints.items()},
            "constraint_tables": {
                name: {"runs": runs, "cpu_seconds": sum(
                    seconds for title, seconds in simulator.log[runs_before:]
                    if title.startswith(f"pewter-arcs constraint {name} "))}
                for name, runs in result.runs.items()
                if name.startswith(("setup", "hold", "pulse"))},
            "left_out": [{"arc": "/".join(part for part in key if part), "reasons": reasons}
                         for key, reasons in result.left_out],
            "indices": {"/".join(part for part in key if part): value
                        for key, value in result.indices.items()}}
        if problems:
            report["failed"][cell.name] = problems
            print(f"{cell.name}: failed, left out of the library", file=stream)
            for problem in problems:
                print(f"  {problem}", file=stream)
            continue
        written.append((cell.name, kit.area(cell.name), description, result))

    comment = (f"pewter-arcs: every value from ngspice runs of the kit's {kit.netlist.name}; "
               f"switching_power_split_model {'true (method B)' if options.split_model else 'false (method A)'}; "
               f"integration window {options.window}")
    if notice:
        comment += f"; {notice}"
    write_library(Path(output), library_name(kit.flavour, kit.corner), header, comment,
                  written, banner)
    report["peak_worker_megabytes"] = simulator.peak_kilobytes / 1024
    report_path = build / "reports" / f"{Path(output).stem}.json"
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    return report
