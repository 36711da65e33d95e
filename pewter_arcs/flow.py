"""One characterisation: cells of one flavour at one corner, to Liberty and event data."""

import contextlib
import csv
import io
import json
import math
import os
import sys
import time
from pathlib import Path

from . import discover as discovermodule
from .characterise import FEMTO, characterise, constraint_arcs, heaviest_load, probe_load
from .harness import Cell
from .kitenergy import KitEnergyError, closing_line, event_rows, leading_notices, split_closing
from .liberty import number, write_library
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


def write_events(path, cell, corner, events, options, notice=""):
    text = io.StringIO(newline="")
    if notice:
        text.write(f"# {notice}\r\n")
    writer = csv.DictWriter(text, fieldnames=EVENT_COLUMNS)
    writer.writeheader()
    count = 0
    for row in events:
        count += 1
        out = {key: row.get(key, "") for key in EVENT_COLUMNS}
        out["corner"] = corner
        out["split_model"] = "true" if options.split_model else "false"
        for key, value in out.items():
            if isinstance(value, float):
                out[key] = f"{value:.6g}"
        writer.writerow(out)
    write_closed(Path(path), text.getvalue().encode(), count)


def write_closed(path, body, count):
    """Header and rows, then the closing line that the readers check; the file takes its
    name only once it is whole."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.partial")
    try:
        partial.write_bytes(body + closing_line(body, count))
        os.replace(partial, path)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise


def join_events(output, paths):
    """One events file of several, their rows in the order given and unchanged. Every input
    must pass its own closing line and have the same header. Returns the count of rows."""
    header, parts, count, notices = None, [], 0, []
    for path in map(Path, paths):
        if not path.is_file():
            raise KitEnergyError(f"events file missing: {path}")
        data = path.read_bytes()
        count += sum(1 for _ in event_rows(path, (), EVENT_COLUMNS, data=data))
        body, _ = split_closing(data)
        marks, table = leading_notices(body)
        notices += [mark for mark in marks if mark not in notices]
        top, rows = table.split(b"\n", 1)
        if header is None:
            header = top
        elif top != header:
            raise KitEnergyError(f"{path}: its header differs from that of {paths[0]}")
        parts.append(rows)
    if header is None:
        raise KitEnergyError("no events file to join")
    body = b"".join(notices) + header + b"\n" + b"".join(parts)
    write_closed(Path(output), body, count)
    return count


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


@contextlib.contextmanager
def counted(simulator, spent):
    """Adds the runs, CPU and wall time of the block, and its log, to a cell's account."""
    started, runs, cpu, logged = time.time(), simulator.runs, simulator.cpu_seconds, \
        len(simulator.log)
    try:
        yield
    finally:
        spent["runs"] += simulator.runs - runs
        spent["cpu_seconds"] += simulator.cpu_seconds - cpu
        spent["wall_seconds"] += time.time() - started
        spent["log"] += simulator.log[logged:]
        spent["reused"] = simulator.reused


def probe_text(load, heavy):
    """What the library's comment says of the constraint probes' load."""
    text = f"constraint probe load {number(load * FEMTO)} fF (the smallest input capacitance here)"
    if heavy:
        text += "; pulse widths and still outputs also searched at each cell's " \
            "max_capacitance, the worse of the two written"
    return text


def run(kit, cells, build, output, options, banner, stream=None, notice=""):
    stream = stream or sys.stderr
    build = Path(build)
    simulator = Simulator(kit, build)
    header = kit.header()
    report = {"cells": {}, "failed": {}}

    # every table but the constraints, so that every pin capacitance is known first
    measured = []
    for requested in cells:
        cell = Cell(kit, requested, build)
        spent = {"runs": 0, "cpu_seconds": 0.0, "wall_seconds": 0.0, "log": []}
        with counted(simulator, spent):
            print(f"{cell.name}: discovery", file=stream, flush=True)
            runs_before, cpu_before = simulator.runs, simulator.cpu_seconds
            description = discovermodule.discover(cell, simulator, build, options.workers)
            spent["discovery_runs"] = simulator.runs - runs_before
            spent["discovery_cpu_seconds"] = simulator.cpu_seconds - cpu_before
            print(f"{cell.name}: measurement", file=stream, flush=True)
            result, plan = characterise(cell, description, simulator, header,
                                        kit.cell_tables(cell.name), options)
            write_events(build / "data" / events_name(cell.name, kit.corner, options),
                         cell.name, kit.corner, result.events, options, notice)
        problems = [f"{failure.name}: {failure.reason}" for failure in result.failures]
        problems += [f"table {name} has a point with no value"
                     for name in table_failures(result)]
        measured.append((cell, description, result, plan, spent, problems))

    # constraints of the cells that will be written, at the load of one of their pins
    kept = [(cell, result, plan, spent) for cell, _, result, plan, spent, problems in measured
            if not problems]
    load = probe_load([result for _, result, _, _ in kept]) if kept else None
    if load is not None:
        print(f"constraint probe load {number(load * FEMTO)} fF", file=stream, flush=True)
    for cell, result, plan, spent in kept:
        heavy = heaviest_load(plan) if options.heavy_load_constraints else None
        with counted(simulator, spent):
            constraint_arcs(plan, result, load, heavy)
        spent["heavy_load_fF"] = None if heavy is None else float(number(heavy * FEMTO))
        for (pin, related, timing_type, when), reasons in result.left_out:
            print(f"{cell.name}: {timing_type} of {pin} from {related}"
                  f"{' when ' + when if when else ''} left out of the library:", file=stream)
            for reason in reasons:
                print(f"  {reason}", file=stream)

    written = []
    for cell, description, result, plan, spent, problems in measured:
        kinds = {}
        for title, seconds in spent["log"]:
            kind = "calibration" if " calibration " in title else title.split()[1]
            entry = kinds.setdefault(kind, {"runs": 0, "cpu_seconds": 0.0})
            entry["runs"] += 1
            entry["cpu_seconds"] += seconds
        report["cells"][cell.name] = {
            "runs": spent["runs"], "reused": spent["reused"],
            "cpu_seconds": spent["cpu_seconds"],
            "wall_seconds": spent["wall_seconds"], "discovery_runs": spent["discovery_runs"],
            "discovery_cpu_seconds": spent["discovery_cpu_seconds"], "by_kind": kinds,
            "constraint_heavy_load_fF": spent.get("heavy_load_fF"),
            "constraint_runs": {
                "/".join(part for part in key if part): entry["runs"]
                for key, entry in result.constraints.items()},
            "constraint_added_points": {
                "/".join(part for part in key if part): entry.get("added", {})
                for key, entry in result.constraints.items()},
            "constraint_tables": {
                name: {"runs": runs, "cpu_seconds": sum(
                    seconds for title, seconds in spent["log"]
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
    if load is not None:
        comment += f"; {probe_text(load, options.heavy_load_constraints)}"
    if notice:
        comment += f"; {notice}"
    write_library(Path(output), library_name(kit.flavour, kit.corner), header, comment,
                  written, banner)
    report["constraint_probe_load_fF"] = None if load is None else float(number(load * FEMTO))
    report["peak_worker_megabytes"] = simulator.peak_kilobytes / 1024
    report_path = build / "reports" / f"{Path(output).stem}.json"
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    return report
