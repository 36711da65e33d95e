"""pewter-arcs command line."""

import argparse
import sys
from pathlib import Path

from .characterise import Options
from .kit import Kit, KitError
from .power import PowerError
from .replay import ReplayError
from .steps import StepError
from .libdiff import DiffError
from .mapcheck import MapError
from .pathcheck import PathError
from .constraintreport import ConstraintReportError

CHECK_ERRORS = (KitError, PowerError, ReplayError, StepError, DiffError, MapError, PathError,
                ConstraintReportError)

SAMPLE = ["DFFHQNx2", "DFFLQNx1", "DHLx1"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pewter-arcs")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterise", help="cells to Liberty and event data")
    run.add_argument("cells", nargs="*", help="cell names (default: the CI sample)")
    run.add_argument("--flavour", default="R")
    run.add_argument("--corner", default="tt")
    run.add_argument("--build", default="build")
    run.add_argument("--output", help="Liberty path (default build/lib/pewter_asap7_<flavour>_<corner>.lib)")
    run.add_argument("--split-model", action="store_true",
                     help="switching_power_split_model true (method B)")
    run.add_argument("--window", choices=("full", "10-90"), default="full",
                     help="integration window of switching events")
    run.add_argument("--workers", type=int, default=None)
    run.add_argument("--constraint-grid", choices=("full", "3x3"), default="full",
                     help="constraint tables on the kit's full grid or its first, middle "
                     "and last points")
    run.add_argument("--made-by", default="pewter-arcs characterise",
                     help="command named in the file's banner")

    find = commands.add_parser("discover", help="pins, arcs and side states only")
    find.add_argument("cells", nargs="+")
    find.add_argument("--flavour", default="R")
    find.add_argument("--build", default="build")
    find.add_argument("--workers", type=int, default=None)

    compare = commands.add_parser("report-arcs", help="discovered arcs against the kit's Liberty")
    compare.add_argument("cells", nargs="+")
    compare.add_argument("--flavour", default="R")
    compare.add_argument("--build", default="build")
    compare.add_argument("--output", default="reports/arcs_vs_kit.md")

    window = commands.add_parser("report-window", help="full against 10 to 90% window")
    window.add_argument("--full", nargs="+", required=True, help="events files of the full window")
    window.add_argument("--windowed", nargs="+", required=True,
                        help="events files of the 10-90 window")
    window.add_argument("--output", default="reports/energy_window.md")

    constraint_report = commands.add_parser("report-constraints", help="written constraints "
                                            "against the kit's tables")
    constraint_report.add_argument("library")
    constraint_report.add_argument("--flavour", default="R")
    constraint_report.add_argument("--corner", default="tt")
    constraint_report.add_argument("--output", default="reports/constraints_vs_kit.md")

    change = commands.add_parser("report-change", help="change of every table between two "
                                 "Liberty files of the same cells")
    change.add_argument("before")
    change.add_argument("after")
    change.add_argument("--full", action="store_true", help="every table, not only the summary")

    check = commands.add_parser("check", help="acceptance checks of a written library")
    checks = check.add_subparsers(dest="check", required=True)
    replay = checks.add_parser("energy", help="energy replay against direct ngspice runs")
    replay.add_argument("--library", action="append", required=True,
                        help="a written Liberty file; repeat for each split setting")
    replay.add_argument("--flavour", default="R")
    replay.add_argument("--corner", default="tt")
    replay.add_argument("--build", default="build")
    replay.add_argument("--workers", type=int, default=None)
    replay.add_argument("--report", help="markdown report to write")

    kit_energy = checks.add_parser("energy-vs-kit", help="event energy against the kit's Liberty")
    kit_energy.add_argument("--library", required=True, help="a method A Liberty file")
    kit_energy.add_argument("--events", action="append", required=True,
                            help="an events file of the same characterisation")
    kit_energy.add_argument("--flavour", default="R")
    kit_energy.add_argument("--corner", default="tt")
    kit_energy.add_argument("--report", help="markdown report to write")
    kit_energy.add_argument("--plot", help="PNG of the error histograms")

    events = checks.add_parser("events", help="event data against a method A and a method B "
                               "library")
    events.add_argument("--events", action="append", required=True)
    events.add_argument("--library", action="append", required=True,
                        help="the method A library, then the method B library")
    events.add_argument("--flavour", default="R")
    events.add_argument("--corner", default="tt")

    mapping = checks.add_parser("map", help="a small design mapped by Yosys onto a library")
    mapping.add_argument("library")
    mapping.add_argument("--cells", nargs="*", help="cells the library must hold (default: "
                         "those it holds)")
    mapping.add_argument("--flavour", default="R")
    mapping.add_argument("--corner", default="tt")
    mapping.add_argument("--build", default="build")

    paths = checks.add_parser("paths", help="whole timed paths, OpenSTA against ngspice")
    paths.add_argument("library")
    paths.add_argument("--flavour", default="R")
    paths.add_argument("--corner", default="tt")
    paths.add_argument("--build", default="build")

    step_check = checks.add_parser("steps", help="step settings of each deck kind against "
                                   "fine-step runs")
    step_check.add_argument("--cell", default="DFFHQNx2")
    step_check.add_argument("--flavour", default="R")
    step_check.add_argument("--corner", default="tt")
    step_check.add_argument("--build", default="build")
    step_check.add_argument("--workers", type=int, default=None)
    step_check.add_argument("--report", help="markdown report to write")

    arguments = parser.parse_args(argv)
    arguments.words = list(sys.argv[1:] if argv is None else argv)
    try:
        if arguments.command == "report-window":
            return report_window_command(arguments)
        if arguments.command == "check":
            return check_command(arguments)
        if arguments.command == "report-change":
            return report_change_command(arguments)
        if arguments.command == "report-constraints":
            return report_constraints_command(arguments)
        if arguments.command == "characterise":
            return characterise_command(arguments)
        if arguments.command == "discover":
            return discover_command(arguments)
        if arguments.command == "report-arcs":
            return report_arcs_command(arguments)
    except CHECK_ERRORS as error:
        print(f"pewter-arcs: {error}", file=sys.stderr)
        return 2
    return 1


def characterise_command(arguments):
    from .flow import library_name, run

    kit = Kit(arguments.flavour, arguments.corner)
    cells = [kit.confirm(name) for name in (arguments.cells or SAMPLE)]
    output = arguments.output or Path(arguments.build) / "lib" / \
        f"{library_name(kit.flavour, kit.corner)}.lib"
    options = Options(split_model=arguments.split_model, window=arguments.window,
                      workers=arguments.workers, constraint_grid=arguments.constraint_grid)
    banner = [f"Generated by pewter-arcs ({arguments.made_by}); do not edit.",
              f"Cells: {', '.join(cells)}. Corner {kit.corner}, flavour {kit.flavour}."]
    report = run(kit, cells, arguments.build, output, options, banner)
    if report["failed"]:
        print(f"pewter-arcs: cells left out: {', '.join(report['failed'])}", file=sys.stderr)
        return 1
    print(f"wrote {output}")
    return 0


def provenance(arguments):
    """The command as typed and the commit it ran at, for reports."""
    import subprocess

    command = " ".join(["pewter-arcs"] + arguments.words)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "outside a git checkout"
    return command, commit


def report_constraints_command(arguments):
    from . import constraintreport

    kit = Kit(arguments.flavour, arguments.corner)
    ours = constraintreport.constraint_tables(arguments.library)
    theirs = constraintreport.constraint_tables(kit.liberty, {key[0] for key in ours})
    text = constraintreport.report(constraintreport.compare(ours, theirs), *provenance(arguments))
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(text)
    return 0


def report_change_command(arguments):
    from .libdiff import changes, report

    summary, lines = report(changes(arguments.before, arguments.after), arguments.before,
                            arguments.after)
    print("\n".join(summary + ([""] + lines if arguments.full else [])))
    return 0


def report_window_command(arguments):
    from .window import window_report

    text = window_report(arguments.full, arguments.windowed, *provenance(arguments))
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}")
    return 0


def check_command(arguments):
    from . import power

    command, commit = provenance(arguments)
    kit = Kit(arguments.flavour, arguments.corner)
    if arguments.check == "events":
        from .eventcheck import EventCheckError, check_command as events_command
        if len(arguments.library) != 2:
            raise EventCheckError("give the method A library, then the method B library")
        return events_command(arguments.events, *[power.read_library(path)
                                                  for path in arguments.library])
    if arguments.check == "paths":
        from .pathcheck import paths_command
        return paths_command(arguments.library, kit, arguments.build)
    if arguments.check == "map":
        from .mapcheck import map_command
        cells = [kit.full_name(name) for name in arguments.cells] if arguments.cells else None
        return map_command(arguments.library, kit, arguments.build, cells)
    if arguments.check == "steps":
        return steps_command(kit, arguments, command, commit)
    if arguments.check == "energy":
        from .replay import replay_command
        libraries = [power.read_library(path) for path in arguments.library]
        return replay_command(kit, libraries, arguments, command, commit)
    from .kitenergy import energy_vs_kit_command
    return energy_vs_kit_command(kit, power.read_library(arguments.library), arguments,
                                 command, commit)


def steps_command(kit, arguments, command, commit):
    from . import steps

    comparisons, figures = steps.run_check(kit, kit.confirm(arguments.cell), arguments.build,
                                           arguments.workers)
    text, passed = steps.report(comparisons, figures, arguments.cell, command, commit)
    if arguments.report:
        Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.report).write_text(text)
        print(f"wrote {arguments.report}")
    print(text)
    print(f"step settings: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


def discover_command(arguments):
    from .discover import discover
    from .harness import Cell
    from .spice import Simulator

    kit = Kit(arguments.flavour)
    cells = [kit.confirm(name) for name in arguments.cells]
    simulator = Simulator(kit, arguments.build)
    for name in cells:
        discover(Cell(kit, name, arguments.build), simulator, arguments.build, arguments.workers)
        print(f"wrote {Path(arguments.build) / 'discover' / (name + '.json')}")
    return 0


def report_arcs_command(arguments):
    from .compare import arcs_report

    kit = Kit(arguments.flavour)
    cells = [kit.confirm(name) for name in arguments.cells]
    text, mismatches = arcs_report(kit, cells, Path(arguments.build))
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}: {mismatches} mismatches")
    return 0


if __name__ == "__main__":
    sys.exit(main())
