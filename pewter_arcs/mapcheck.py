"""Mapping check: a small design of ours mapped by Yosys onto a written library.

Registers go onto the written library (dfflibmap) and logic onto the kit's combinational
Liberty of the same flavour and corner (abc). Which register kinds the design holds follows the
table below, keyed by the cells that the library holds, never by what happened to map.
"""

import collections
import gzip
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "tests" / "cases" / "map_design.v"
SET_RESET_DESIGN = ROOT / "tests" / "cases" / "map_set_reset.v"
SCRIPT = ROOT / "yosys" / "map.tcl"

# register kind of each cell, by its name without the kit's suffix
KINDS = {"DFFHQNx2": "rising edge", "DFFLQNx1": "falling edge", "DHLx1": "high latch",
         "DLLx1": "low latch", "DFFASRHQNx1": "set and reset"}
# Cells that no register of the design can map onto. Yosys infers no scan flip-flop from a
# plain register and no clock gate at all, so the design holds no module for either, and such
# a cell is named as not inferred rather than failed.
NOT_INFERRED = {"SDFHx1": "scan flip-flop", "ICGx1": "clock gate"}
# the design module of each kind, how many registers it holds, its file and its reader
MODULES = {"rising edge": ("rising_shift", 4, DESIGN, "slang"),
           "falling edge": ("falling_shift", 4, DESIGN, "slang"),
           "high latch": ("high_latch", 2, DESIGN, "slang"),
           "low latch": ("low_latch", 2, DESIGN, "slang"),
           "set and reset": ("set_reset_flop", 2, SET_RESET_DESIGN, "verilog")}
# Yosys warns of every register with two asynchronous loads, which it builds as a $dffsr and
# dfflibmap then maps; the warning is placed for that module only.
EXPECTED_WARNINGS = {"set_reset_flop": re.compile(r"^Warning: Complex async reset for dff ")}

CELL = re.compile(r"^\s*cell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", re.M)
SUFFIX = re.compile(r"_ASAP7_75t_(R|L|SL)$")
LEGALIZE = re.compile(r"^ERROR: FF (\S+) \(type (\S+)\) cannot be legalized", re.M)


class MapError(Exception):
    pass


def library_cells(path):
    path = Path(path)
    if not path.is_file():
        raise MapError(f"Liberty file missing: {path}")
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt") as handle:
        names = CELL.findall(handle.read())
    if not names:
        raise MapError(f"{path}: no cell")
    return set(names)


def base_name(cell):
    return SUFFIX.sub("", cell)


def unpacked(paths, folder):
    """The kit's gzipped Liberty files, unpacked once into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    found = []
    for path in paths:
        target = folder / Path(path).name.removesuffix(".gz")
        if not target.is_file():
            with gzip.open(path, "rb") as source, open(f"{target}.part", "wb") as sink:
                shutil.copyfileobj(source, sink)
            os.replace(f"{target}.part", target)
        found.append(target)
    return found


def log_problems(text, module=None):
    """Every line that Yosys prints under -q must be placed; warnings and errors fail, but for
    the one that a module's register kind always draws."""
    problems = []
    expected = EXPECTED_WARNINGS.get(module)
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or (expected is not None and expected.match(line)):
            continue
        if line.startswith("Warning:") or line.startswith("ERROR:"):
            problems.append(f"yosys: {line.strip()}")
        else:
            problems.append(f"yosys log line {number} cannot be placed: {line.strip()}")
    return problems


def storage(kind):
    """What a Yosys cell holds: a latch or an edge register."""
    return "latch" if "LATCH" in kind.upper() else "register"


def register_name(cell_name):
    return cell_name.split("$")[0] or cell_name


def netlist_problems(netlist, module, expected_cell, count, held, logic):
    """Problems of one mapped module, and its cell counts."""
    modules = netlist.get("modules", {})
    if module not in modules:
        raise MapError(f"the mapped netlist has no module {module}")
    problems = []
    counts = collections.Counter()
    mapped = 0
    for name, cell in sorted(modules[module].get("cells", {}).items()):
        kind = cell.get("type", "")
        counts[kind] += 1
        if kind.startswith("$"):
            problems.append(f"{storage(kind)} {register_name(name)} of {module} is left as "
                            f"Yosys's {kind}")
        elif kind in held:
            if kind == expected_cell:
                mapped += 1
            else:
                problems.append(f"register {register_name(name)} of {module} maps onto {kind}, "
                                f"not {expected_cell}")
        elif kind not in logic:
            problems.append(f"cell {name} of {module} is {kind}, in neither library")
    if mapped != count:
        problems.append(f"{module}: {mapped} registers on {expected_cell}, the design has {count}")
    return problems, counts


def register_kinds(cells):
    """({kind: first cell of that kind}, cells not inferred, cells of a kind that the design
    does not hold) of the wanted cells."""
    kinds, skipped, unjudged = {}, [], []
    for cell in cells:
        kind = KINDS.get(base_name(cell))
        if kind is not None:
            kinds.setdefault(kind, cell)
        elif base_name(cell) in NOT_INFERRED:
            skipped.append(cell)
        else:
            unjudged.append(cell)
    return kinds, skipped, unjudged


def check_map(library, kit, build, cells=None, yosys="yosys"):
    """(problems, counts by module, cells not inferred) of the design mapped onto library."""
    library = Path(library)
    held = library_cells(library)
    wanted = sorted(cells) if cells else sorted(held)
    problems = [f"{cell} is not in {library.name}" for cell in wanted if cell not in held]
    kinds, skipped, unjudged = register_kinds(wanted)
    skipped += unjudged
    if not kinds:
        problems.append("no register kind to map")
        return problems, {}, skipped
    folder = Path(build) / "map"
    logic_paths = unpacked(kit.logic_libraries(), Path(build) / "kit")
    logic = set()
    for path in logic_paths:
        logic |= library_cells(path)
    counts = {}
    for kind, cell in sorted(kinds.items()):
        module, count, design, reader = MODULES[kind]
        netlist_path = folder / f"{library.stem}_{module}.json"
        netlist_path.parent.mkdir(parents=True, exist_ok=True)
        netlist_path.unlink(missing_ok=True)
        environment = dict(os.environ, PEWTER_LIBERTY=str(library.resolve()),
                           PEWTER_DESIGN=str(design), PEWTER_READER=reader, PEWTER_TOP=module,
                           PEWTER_NETLIST=str(netlist_path),
                           PEWTER_LOGIC=":".join(str(path) for path in logic_paths))
        try:
            done = subprocess.run([yosys, "-q", "-c", str(SCRIPT)], env=environment,
                                  capture_output=True, text=True)
        except OSError as error:
            raise MapError(f"yosys cannot run: {error}") from error
        text = done.stdout + done.stderr
        (folder / f"{library.stem}_{module}.log").write_text(text)
        problems += log_problems(text, module)
        for name, kind in LEGALIZE.findall(text):
            problems.append(f"{storage(kind)} {register_name(name.split('.', 1)[-1])} of {module} "
                            f"is left as Yosys's {kind}: no cell of {library.name} takes it")
        if done.returncode != 0 and not any(line.startswith("ERROR:")
                                            for line in text.splitlines()):
            problems.append(f"yosys exited {done.returncode} on {module} with no error line")
        if not netlist_path.is_file():
            problems.append(f"yosys wrote no netlist of {module}")
            continue
        found, counts[module] = netlist_problems(json.loads(netlist_path.read_text()), module,
                                                 cell, count, held, logic)
        problems += found
    return problems, counts, skipped


def map_command(library, kit, build, cells):
    problems, counts, skipped = check_map(library, kit, build, cells)
    for module, found in sorted(counts.items()):
        listed = ", ".join(f"{kind} {number}" for kind, number in sorted(found.items()))
        print(f"{module}: {listed}")
    for cell in skipped:
        if base_name(cell) in NOT_INFERRED:
            print(f"{cell}: not inferred, Yosys maps no plain register onto a "
                  f"{NOT_INFERRED[base_name(cell)]}")
        else:
            print(f"{cell}: not judged, the check's design holds no register of its kind")
    for problem in problems:
        print(f"  {problem}")
    print(f"map: {'PASS' if not problems else 'FAIL'}, {Path(library).name}, "
          f"{len(problems)} problems")
    return 0 if not problems else 1
