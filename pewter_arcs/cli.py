"""pewter-arcs command line."""

import argparse
import signal
import sys
from pathlib import Path

from .buildfolder import BuildFolder, BuildFolderError, writable_file
from .characterise import CharacteriseError, Options
from .constraintgate import GateError
from .constraintreport import ConstraintReportError
from .decks import DeckError
from .discover import DiscoveryError
from .kit import CORNERS, FLAVOURS, Kit, KitError
from .libdiff import DiffError
from .liberty import LibertyError
from .mapcheck import MapError
from .netlist import NetlistError
from .pathcheck import PathError
from .pending import PendingError
from .power import PowerError
from .replay import ReplayError
from .spice import SimulationError, Stopped, cores, stopped_by_signals
from .steps import StepError

ERRORS = (KitError, PowerError, ReplayError, StepError, DiffError, MapError, PathError,
          ConstraintReportError, DiscoveryError, CharacteriseError, SimulationError, NetlistError,
          DeckError, PendingError, BuildFolderError, LibertyError, GateError)

SAMPLE = ["DFFHQNx2", "DFFLQNx1", "DHLx1", "SDFHx1", "ICGx1"]


def count_of_workers(text):
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a count of workers; give 1 or more")
    return value


def add_kit(parser, corner=True):
    parser.add_argument("--flavour", default="R", choices=sorted(FLAVOURS),
                        help="threshold flavour of the kit's cells: R, L or SL (default R)")
    if corner:
        parser.add_argument("--corner", default="tt", choices=sorted(CORNERS),
                            help="process corner: tt, ff or ss (default tt)")


def add_build(parser):
    parser.add_argument("--build", default="build",
                        help="build folder, which holds the run cache runs/ (default build); "
                        "one command at a time may use it")


def add_workers(parser):
    parser.add_argument("--workers", type=count_of_workers, default=None,
                        help="ngspice runs at once, 1 or more (default one a core this process "
                        f"may use, {cores()} here)")


def build_parser():
    parser = argparse.ArgumentParser(
        prog="pewter-arcs", description="Characterises ASAP7 sequential cells from their "
        "transistor netlists with ngspice and writes Liberty.",
        epilog="Exit status: 0 done or passed, 1 a check failed or a cell was left out, "
        "2 a usage error or a run that could not go on.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND",
                                     help="one of the commands below")

    run = commands.add_parser("characterise", help="cells to Liberty and event data")
    run.add_argument("cells", nargs="*", help="cell names, short (DFFHQNx2) or the kit's full "
                     f"name (default: the CI sample, {' '.join(SAMPLE)})")
    add_kit(run)
    add_build(run)
    run.add_argument("--output", help="Liberty path (default "
                     "BUILD/lib/pewter_asap7_FLAVOUR_CORNER.lib)")
    run.add_argument("--split-model", action="store_true",
                     help="switching_power_split_model true (method B); method A without it")
    run.add_argument("--window", choices=("full", "10-90"), default="full",
                     help="integration window of switching events: full (default) or 10-90, "
                     "between the output's 10%% and 90%% crossings")
    add_workers(run)
    run.add_argument("--constraint-grid", choices=("full", "3x3"), default="full",
                     help="constraint tables on the kit's full grid (default) or on 3x3, its "
                     "first, middle and last points; make sample keeps the full grid and takes "
                     "a fixed list of tables")
    run.add_argument("--constraint-tables", nargs="+", metavar="CELL:TABLE",
                     help="only these constraint tables, each a cell and a table with its "
                     "words joined by underscores (DFFHQNx2:setup_D_rise, "
                     "DHLx1:pulse_CLK_rise_when_D=1); a cell named in none gets no constraint "
                     "tables (default: every table)")
    run.add_argument("--heavy-load-constraints", action="store_true",
                     help="search pulse widths and still outputs also at each cell's heaviest "
                     "delay-table load and write the worse value; make lib sets it, the CI "
                     "sample does not")
    run.add_argument("--made-by", default="pewter-arcs characterise",
                     help="command named in the file's banner (default pewter-arcs characterise)")

    find = commands.add_parser("discover", help="pins, arcs and side states only, into "
                               "BUILD/discover/CELL.json")
    find.add_argument("cells", nargs="+", help="cell names, short or the kit's full name")
    add_kit(find, corner=False)
    add_build(find)
    add_workers(find)

    compare = commands.add_parser("report-arcs", help="discovered arcs against the kit's Liberty")
    compare.add_argument("cells", nargs="+", help="cell names that discovery has run on")
    add_kit(compare, corner=False)
    compare.add_argument("--build", default="build",
                         help="build folder whose discover/ is read (default build)")
    compare.add_argument("--output", default="reports/arcs_vs_kit.md",
                         help="markdown report (default reports/arcs_vs_kit.md)")

    window = commands.add_parser("report-window", help="full against 10 to 90%% window")
    window.add_argument("--full", nargs="+", required=True, help="events files of the full window")
    window.add_argument("--windowed", nargs="+", required=True,
                        help="events files of the 10-90 window")
    window.add_argument("--output", default="reports/energy_window.md",
                        help="markdown report (default reports/energy_window.md)")

    constraint_report = commands.add_parser("report-constraints", help="written constraints "
                                            "against the kit's tables")
    constraint_report.add_argument("library", help="a written Liberty file")
    add_kit(constraint_report)
    constraint_report.add_argument("--output", default="reports/constraints_vs_kit.md",
                                   help="markdown report (default reports/constraints_vs_kit.md)")

    spread = commands.add_parser("report-history", help="spread of hidden power over a fixed "
                                 "list of histories")
    spread.add_argument("cells", nargs="+", help="cell names, short or the kit's full name")
    add_kit(spread)
    add_build(spread)
    add_workers(spread)
    spread.add_argument("--report", default="reports/energy_history.md",
                        help="markdown report (default reports/energy_history.md)")

    change = commands.add_parser("report-change", help="change of every table between two "
                                 "Liberty files of the same cells")
    change.add_argument("before", help="the earlier Liberty file")
    change.add_argument("after", help="the later Liberty file")
    change.add_argument("--full", action="store_true", help="every table, not only the summary")
    change.add_argument("--common", action="store_true",
                        help="compare the tables that both files hold and list the others apart "
                        "(default: files that hold different tables fail)")

    join = commands.add_parser("join-events", help="events files of several cells into one, "
                               "each checked by its closing line")
    join.add_argument("joined", help="the events file to write")
    join.add_argument("events", nargs="+", help="events files, in the order their rows are "
                      "wanted")

    check = commands.add_parser("check", help="acceptance checks of a written library")
    checks = check.add_subparsers(dest="check", required=True, metavar="CHECK",
                                  help="one of the checks below")
    replay = checks.add_parser("energy", help="energy replay against direct ngspice runs")
    replay.add_argument("--library", action="append", required=True,
                        help="a written Liberty file; repeat for each split setting")
    add_kit(replay)
    add_build(replay)
    add_workers(replay)
    replay.add_argument("--report", help="markdown report to write")

    kit_energy = checks.add_parser("energy-vs-kit", help="event energy against the kit's Liberty")
    kit_energy.add_argument("--library", required=True, help="a method A Liberty file")
    kit_energy.add_argument("--events", action="append", required=True,
                            help="an events file of the same characterisation; repeat for each "
                            "cell")
    add_kit(kit_energy)
    kit_energy.add_argument("--report", help="markdown report to write")
    kit_energy.add_argument("--plot", help="PNG of the error histograms")

    events = checks.add_parser("events", help="event data against a method A and a method B "
                               "library, both ways")
    events.add_argument("--events", action="append", required=True,
                        help="an events file; repeat for each cell")
    events.add_argument("--library", action="append", required=True,
                        help="the method A library, then the method B library")
    add_kit(events)

    mapping = checks.add_parser("map", help="a small design mapped by Yosys onto a library")
    mapping.add_argument("library", help="a written Liberty file")
    mapping.add_argument("--cells", nargs="*", help="cells the library must hold (default: "
                         "those it holds)")
    add_kit(mapping)
    add_build(mapping)

    paths = checks.add_parser("paths", help="whole timed paths, OpenSTA against ngspice")
    paths.add_argument("library", help="a written Liberty file")
    add_kit(paths)
    add_build(paths)

    gate = checks.add_parser("constraints", help="constraint tables against direct searches at "
                             "points they never saw")
    gate.add_argument("library", help="a written Liberty file")
    gate.add_argument("--tables", nargs="+", default=(), metavar="CELL:TABLE",
                      help="tables the library must hold, each a cell and a table with its words "
                      "joined by underscores, as --constraint-tables takes them")
    add_kit(gate)
    add_build(gate)
    add_workers(gate)
    gate.add_argument("--report", help="markdown report to write")

    step_check = checks.add_parser("steps", help="step settings of each deck kind against "
                                   "fine-step runs")
    step_check.add_argument("cells", nargs="*", help="cells whose points are run, each from "
                            f"its own description (default: the CI sample, {' '.join(SAMPLE)})")
    add_kit(step_check)
    add_build(step_check)
    add_workers(step_check)
    step_check.add_argument("--report", help="markdown report to write")
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    arguments.words = list(sys.argv[1:] if argv is None else argv)
    try:
        with stopped_by_signals():
            for name in ("output", "report", "plot"):
                if getattr(arguments, name, None):
                    writable_file(getattr(arguments, name), f"--{name}")
            return dispatch(arguments)
    except ERRORS as error:
        print(f"pewter-arcs: {error}", file=sys.stderr)
        return 2
    except Stopped as stop:
        print(f"pewter-arcs: stopped by {signal.Signals(stop.signum).name}; runs in flight were "
              "discarded, finished runs stay in the build folder for the next command",
              file=sys.stderr)
        return 128 + stop.signum


def dispatch(arguments):
    return {"characterise": characterise_command, "discover": discover_command,
            "report-arcs": report_arcs_command, "report-window": report_window_command,
            "report-constraints": report_constraints_command,
            "report-change": report_change_command,
            "report-history": report_history_command,
            "join-events": join_events_command,
            "check": check_command}[arguments.command](arguments)


def claim(arguments):
    """The build folder, held for the rest of the command; simulating commands take it."""
    return BuildFolder(arguments.build, " ".join(["pewter-arcs"] + arguments.words))


def refuse_unbuilt(kit):
    """A corner that no characterisation can finish yet stops before any run, in one line."""
    from . import decks, pending

    if kit.corner not in decks.ABSTOL:
        key = f"project:corner:{kit.corner}"
        row = f" (signoff/pending: {key})" if key in pending.rows() else ""
        raise DeckError(f"corner {kit.corner} is not built: no leakage abstol is set for it, so "
                        f"a characterisation would stop at its leakage{row}")


def announce(cells, flavour, corner):
    """First line of a run that builds what is not signed off; the text, or empty."""
    from . import pending

    notice = pending.warning(pending.unsigned(cells, flavour, corner))
    if notice:
        print(f"pewter-arcs: {notice}", file=sys.stderr, flush=True)
    return notice


def characterise_command(arguments):
    from .flow import library_name, run

    kit = Kit(arguments.flavour, arguments.corner)
    refuse_unbuilt(kit)
    cells = [kit.confirm(name) for name in (arguments.cells or SAMPLE)]
    notice = announce(cells, kit.flavour, kit.corner)
    output = Path(arguments.output or Path(arguments.build) / "lib" /
                  f"{library_name(kit.flavour, kit.corner)}.lib")
    options = Options(split_model=arguments.split_model, window=arguments.window,
                      workers=arguments.workers, constraint_grid=arguments.constraint_grid,
                      constraint_tables=tuple(arguments.constraint_tables)
                      if arguments.constraint_tables else None,
                      heavy_load_constraints=arguments.heavy_load_constraints)
    named = {kit.confirm(name.partition(":")[0]) for name in arguments.constraint_tables or ()}
    if named - set(cells):
        raise CharacteriseError(f"--constraint-tables names {', '.join(sorted(named - set(cells)))},"
                                " which this run does not characterise")
    banner = [f"Generated by pewter-arcs ({arguments.made_by}); do not edit.",
              f"Cells: {', '.join(cells)}. Corner {kit.corner}, flavour {kit.flavour}."]
    with claim(arguments):
        writable_file(output, "Liberty output")
        report = run(kit, cells, arguments.build, output, options, banner, notice=notice)
    if report["failed"]:
        print(f"pewter-arcs: cells left out: {', '.join(report['failed'])}", file=sys.stderr)
        return 1
    print(f"wrote {output}" + (f" ({notice})" if notice else ""))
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

    found = changes(arguments.before, arguments.after, common=arguments.common)
    rows, only = found if arguments.common else (found, ([], []))
    summary, lines = report(rows, arguments.before, arguments.after)
    apart = [f"only in {name}: {' '.join(key)}"
             for name, keys in zip((arguments.before, arguments.after), only) for key in keys]
    print("\n".join(summary + ([""] + lines if arguments.full else []) +
                    ([""] + apart if apart else [])))
    return 0


def report_history_command(arguments):
    import subprocess

    from .history import HistoryError, history_command

    command, commit = provenance(arguments)
    try:
        changed = subprocess.run(["git", "status", "--porcelain"], capture_output=True,
                                 text=True).stdout.strip()
    except OSError:
        changed = ""
    if changed:
        commit += " with uncommitted changes in the working tree"
    kit = Kit(arguments.flavour, arguments.corner)
    refuse_unbuilt(kit)
    cells = [kit.confirm(name) for name in arguments.cells]
    announce(cells, kit.flavour, kit.corner)
    try:
        with claim(arguments):
            return history_command(kit, cells, arguments.build, arguments.workers,
                                   arguments.report, command, commit)
    except HistoryError as error:
        print(f"pewter-arcs: {error}", file=sys.stderr)
        return 2


def report_window_command(arguments):
    from .window import window_report

    text = window_report(arguments.full, arguments.windowed, *provenance(arguments))
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}")
    return 0


def join_events_command(arguments):
    from .flow import join_events

    writable_file(arguments.joined, "joined events file")
    count = join_events(arguments.joined, arguments.events)
    print(f"wrote {arguments.joined}: {count} rows from {len(arguments.events)} files")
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
    if arguments.check in ("paths", "constraints", "steps", "energy"):
        refuse_unbuilt(kit)
    if arguments.check == "paths":
        from .pathcheck import missing_cells, paths_command
        missing = missing_cells(arguments.library, kit)
        if missing:
            raise PathError(f"{Path(arguments.library).name} has no cell {', '.join(missing)}; "
                            "the path bench needs them all")
        with claim(arguments):
            return paths_command(arguments.library, kit, arguments.build)
    if arguments.check == "map":
        from .mapcheck import map_command
        cells = [kit.full_name(name) for name in arguments.cells] if arguments.cells else None
        with claim(arguments):
            return map_command(arguments.library, kit, arguments.build, cells)
    if arguments.check == "constraints":
        from .constraintgate import gate_command
        with claim(arguments):
            required = [f"{kit.full_name(cell)}:{table.replace('_', ' ')}"
                        for cell, _, table in (name.partition(":") for name in arguments.tables)]
            return gate_command(kit, arguments.library, arguments.build, arguments.workers,
                                required, arguments.report, command, commit)
    if arguments.check == "steps":
        with claim(arguments):
            return steps_command(kit, arguments, command, commit)
    if arguments.check == "energy":
        from .replay import replay_command
        libraries = [power.read_library(path) for path in arguments.library]
        with claim(arguments):
            return replay_command(kit, libraries, arguments, command, commit)
    from .kitenergy import energy_vs_kit_command
    return energy_vs_kit_command(kit, power.read_library(arguments.library), arguments,
                                 command, commit)


def steps_command(kit, arguments, command, commit):
    from . import steps

    texts, verdicts = [], []
    for name in arguments.cells or SAMPLE:
        comparisons, figures = steps.run_check(kit, kit.confirm(name), arguments.build,
                                               arguments.workers)
        text, passed = steps.report(comparisons, figures, kit.confirm(name), command, commit)
        texts.append(text)
        verdicts.append(passed)
    text = "# Step settings of each deck kind against fine-step runs\n\n" + "\n".join(texts)
    passed = all(verdicts)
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
    announce(cells, kit.flavour, kit.corner)
    with claim(arguments):
        simulator = Simulator(kit, arguments.build)
        for name in cells:
            discover(Cell(kit, name, arguments.build), simulator, arguments.build,
                     arguments.workers)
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
