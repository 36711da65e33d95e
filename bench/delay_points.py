"""Cost of DFFHQNx2's measurement runs: CPU per delay-table point, per still-output event and
per leakage state (median and worst), runs per table, memory.

Runs in a fresh folder so that nothing is reused, and repeats the longest deck
(320 ps into 92.16 fF) on its own to give its median run time.
"""

import argparse
import json
import os
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

from pewter_arcs import characterise, discover
from pewter_arcs.harness import Cell
from pewter_arcs.kit import Kit
from pewter_arcs.spice import Failure, Simulator, cores


def cpu_of(command, folder):
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.DEVNULL,
                               stderr=subprocess.DEVNULL)
    _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise RuntimeError(f"{command} failed in {folder}")
    return usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build/bench")
    parser.add_argument("--repeats", type=int, default=5)
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--json", default="build/reports/bench_delay_points.json")
    arguments = parser.parse_args()

    build = Path(arguments.build)
    shutil.rmtree(build, ignore_errors=True)
    kit = Kit("R", "tt")
    simulator = Simulator(kit, build)
    cell = Cell(kit, "DFFHQNx2", build)
    description = discover.discover(cell, simulator, build, arguments.workers)
    plan = characterise.Plan(cell, description, simulator, kit.header(),
                             kit.cell_tables(cell.name), characterise.Options(workers=arguments.workers))
    arc = plan.clock_arcs()[0]

    started = time.time()
    mark = len(simulator.log)
    slews, loads, results = plan.arc_tables(arc)
    table_runs = simulator.log[mark:]
    wall = time.time() - started
    arc_seconds = [seconds for title, seconds in table_runs if " calibration " not in title]
    points = len(slews) * len(loads)

    mark = len(simulator.log)
    still_events = 0
    for pin in cell.inputs:
        _, found = plan.still_tables(pin, "QN", loads[0] * 1e-15)
        still_events += sum(len(events) for events in found if not isinstance(events, Failure))
    still_seconds = [seconds for _, seconds in simulator.log[mark:]]

    mark = len(simulator.log)
    leakage_rows = plan.leakage()
    leakage_seconds = [seconds for _, seconds in simulator.log[mark:]]

    # the longest deck, run again on its own
    expected = plan.calibrate(arc, {"index_1": slews, "index_2": loads})
    slew_out = expected(loads[-1] * 1e-15)
    job = plan.arc_job(arc, slews[-1] * 1e-12, loads[-1] * 1e-15, slew_out, "longest")
    folder = build / "longest"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(job.make(job.max_step).replace("../../", str(build.resolve()) + "/"))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit.osdi}\n")
    longest = [cpu_of(["ngspice", "-b", "-r", "out.raw", "deck.sp"], folder)
               for _ in range(arguments.repeats)]

    figures = {
        "delay_table_points": points,
        "delay_table_runs": len(arc_seconds),
        "cpu_seconds_per_point_median": statistics.median(arc_seconds),
        "cpu_seconds_per_point_mean": sum(arc_seconds) / points,
        "delay_table_wall_seconds": wall,
        "still_output_runs": len(still_seconds),
        "still_output_cpu_seconds_median": statistics.median(still_seconds),
        "still_output_events": still_events,
        "still_output_cpu_seconds_per_event": sum(still_seconds) / still_events,
        "leakage_states": len(leakage_rows),
        "leakage_cpu_seconds_per_state_median": statistics.median(leakage_seconds),
        "leakage_cpu_seconds_per_state_worst": max(leakage_seconds),
        "longest_deck_cpu_seconds_median": statistics.median(seconds for seconds, _ in longest),
        "longest_deck_repeats": arguments.repeats,
        "peak_worker_megabytes": max(simulator.peak_kilobytes / 1024,
                                     max(megabytes for _, megabytes in longest)),
        "workers": arguments.workers or cores(),
        "failed_points": sum(isinstance(result, Failure) for result in results),
    }
    show(figures, arguments.json, figures)
    return 0


def show(figures, path, kept):
    """Writes kept to the JSON file and prints the figures, one a line."""
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(kept, indent=1) + "\n")
    width = max(len(key) for key in figures)
    for key, value in figures.items():
        print(f"{key:<{width}}  {value:.4g}" if isinstance(value, float) else f"{key:<{width}}  {value}")


if __name__ == "__main__":
    sys.exit(main())
