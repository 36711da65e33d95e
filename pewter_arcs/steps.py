"""Step settings of each deck kind against fine-step runs on a fixed list of points."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import characterise, constraints as constraintmodule, discover
from .decks import REFERENCE, SETTINGS, WHOLE, abstol
from .harness import Cell
from .spice import Failure, Simulator, cores, run_jobs

PICO = 1e12


class StepError(Exception):
    pass


# check limits: (absolute, share of the reference); the larger one applies
LIMITS = {
    "delay": (0.5e-12, 0.0),
    "slew": (0.5e-12, 0.0),
    "arc energy": (0.01, 0.01),
    "clock-only energy": (0.01, 0.01),
    "hidden-power energy": (0.003, 0.02),
    "leakage": (0.0, 0.01),
    "boundary": (constraintmodule.TOLERANCE_PS / PICO, 0.0),
    "description": (0.0, 0.0),
}
UNITS = {"delay": "ps", "slew": "ps", "arc energy": "fJ", "clock-only energy": "fJ",
         "hidden-power energy": "fJ", "leakage": "pW", "boundary": "ps",
         "description": "differing fields"}


@dataclass
class Comparison:
    kind: str
    point: str
    quantity: str
    reference: float
    value: float

    @property
    def error(self):
        return self.value - self.reference

    @property
    def bound(self):
        absolute, share = LIMITS[self.quantity]
        return max(absolute, share * abs(self.reference))

    @property
    def passed(self):
        return abs(self.error) <= self.bound

    def shown(self, value):
        scale = PICO if UNITS[self.quantity] == "ps" else 1.0
        return f"{value * scale:.4g}"


def compare(kind, point, quantity, reference, value):
    if quantity not in LIMITS:
        raise StepError(f"no limit for {quantity}")
    for number in (reference, value):
        if number is None or number != number:
            raise StepError(f"{kind} {point} {quantity}: no value to compare")
    return Comparison(kind, point, quantity, reference, value)


def worst(comparisons):
    """The comparison whose error takes the largest share of its bound."""
    if not comparisons:
        raise StepError("no comparison to judge")
    return max(comparisons, key=share)


def share(item):
    if item.bound > 0:
        return abs(item.error) / item.bound
    return float("inf") if item.error else 0.0


def kind_verdicts(comparisons, kinds):
    """Per deck kind: passed or missed, and its worst comparison; a kind with none fails."""
    verdicts = {}
    for kind in kinds:
        found = [item for item in comparisons if item.kind == kind]
        if not found:
            raise StepError(f"deck kind {kind} has no compared point")
        verdicts[kind] = (all(item.passed for item in found), worst(found), found)
    return verdicts


# the check itself: production settings against the fine-step reference on fixed points
def arc_points(index_1, index_2):
    """Corners of the table and its middle point."""
    middle_1, middle_2 = index_1[len(index_1) // 2], index_2[len(index_2) // 2]
    return [(index_1[0], index_2[0]), (index_1[0], index_2[-1]), (index_1[-1], index_2[0]),
            (index_1[-1], index_2[-1]), (middle_1, middle_2)]


def still_slews(index_1):
    return [index_1[0], index_1[len(index_1) // 2], index_1[-1]]


def description_differences(first, second):
    keys = ("pins", "outputs", "arcs", "constraints", "memory", "machine")
    return [key for key in keys if first.get(key) != second.get(key)]


def run_check(kit, cell_name, build, workers=None, kinds=None):
    """Comparisons of every deck kind of one cell, or of the kinds named, at points taken from
    its own description: each kind's settings against fine-step runs, and each restarted kind
    against the same run made whole."""
    kinds = kinds or KINDS
    build = Path(build)
    simulator = Simulator(kit, build)
    cell = Cell(kit, cell_name, build)
    header = kit.header()
    kit_tables = kit.cell_tables(cell.name)
    comparisons = []

    description = discover.discover(cell, simulator, build / "steps" / "production", workers,
                                    SETTINGS["discovery"])
    if "discovery" in kinds:
        reference = discover.discover(cell, simulator, build / "steps" / "reference", workers,
                                      REFERENCE["discovery"])
        differences = description_differences(reference, description)
        comparisons.append(Comparison("discovery", "cell description", "description", 0.0,
                                      float(len(differences))))

    options = characterise.Options(workers=workers)
    plans = {name: characterise.Plan(cell, description, simulator, header, kit_tables, options,
                                     settings)
             for name, settings in (("production", SETTINGS), ("reference", REFERENCE),
                                    ("whole", WHOLE))}
    production = plans["production"]
    lightest = production.arc_indices(production.clock_arcs()[0])[0]["index_2"][0] * 1e-15
    output = production.clock_arcs()[0]["pin"]

    work = []
    for arc in production.timed_arcs() if {"arc", "arc restart"} & set(kinds) else []:
        index, _ = production.arc_indices(arc)
        expected = production.calibrate(arc, index)
        for slew, load in arc_points(index["index_1"], index["index_2"]):
            point = f"{arc['related_pin']} to {arc['pin']} {slew:g} ps {load:g} fF"
            jobs = {name: plans[name].arc_job(arc, slew * 1e-12, load * 1e-15,
                                              expected(load * 1e-15), f"steps {point}")
                    for name in ("production", "reference", "whole")}
            work.append(("arc", point, [jobs["production"], jobs["reference"]]))
            work.append(("arc restart", point, [jobs["production"], jobs["whole"]]))
    for pin in cell.inputs if {"still", "still restart"} & set(kinds) else []:
        slews, _ = production.pin_power_index(pin)
        for slew in still_slews(slews):
            point = f"{pin} {slew:g} ps"
            jobs = {name: plans[name].still_job(pin, slew * 1e-12, output, lightest,
                                                f"steps {point}")
                    for name in ("production", "reference", "whole")}
            work.append(("still", point, [jobs["production"], jobs["reference"]]))
            work.append(("still restart", point, [jobs["production"], jobs["whole"]]))
    tolerance = abstol(kit.corner)
    for node in sorted(production.navigator.nodes) if "leakage" in kinds else []:
        point = production.node_name(node)
        work.append(("leakage", point, [production.leakage_job(node, f"steps {point}", tolerance),
                                        plans["reference"].leakage_job(node, f"steps {point}",
                                                                       None)]))
    work = [item for item in work if item[0] in kinds]

    # a still job runs as its parts, one a state; a job that two pairs hold runs once
    jobs = list({id(job): job for _, _, pair in work for job in pair}.values())
    parts = [part for job in jobs for part in getattr(job, "parts", [job])]
    found = iter(run_jobs(simulator, parts, workers, label="step settings"))
    results = {id(job): job.gather([next(found) for _ in job.parts]) if hasattr(job, "parts")
               else next(found) for job in jobs}
    failed = [result for result in results.values() if isinstance(result, Failure)]
    if failed:
        raise StepError(f"step settings check: {len(failed)} runs failed: {failed[:2]}")
    for kind, point, (first, second) in work:
        ours, theirs = results[id(first)], results[id(second)]
        if kind in ("arc", "arc restart"):
            comparisons += arc_comparisons(point, theirs, ours, kind)
        elif kind in ("still", "still restart"):
            comparisons += still_comparisons(point, theirs, ours, description, kind)
        else:
            comparisons.append(compare("leakage", point, "leakage", theirs["power"] * PICO,
                                       ours["power"] * PICO))
    found = constraint_checks(plans, lightest, workers) \
        if {"constraint", "constraint restart"} & set(kinds) else []
    comparisons += found
    points = {"discovery": 1}
    for kind, _, _ in work:
        points[kind] = points.get(kind, 0) + 1
    for item in found:
        points[item.kind] = points.get(item.kind, 0) + 1
    return comparisons, {"runs": simulator.runs, "reused": simulator.reused,
                         "cpu_seconds": simulator.cpu_seconds, "points": points}


def constraint_checks(plans, load, workers):
    """Every table's search at its first and last corner, restarted against whole runs, to
    within the search's tolerance; and for the first table of each kind, probes just clear of
    the boundary and far from it against fine-step runs."""
    import concurrent.futures

    runners = {name: constraintmodule.Runner(plan, load) for name, plan in plans.items()}
    references = {name: constraintmodule.References(runner) for name, runner in runners.items()}
    searches = []
    for probe in constraintmodule.probes(plans["production"]):
        first, second = plans["production"].constraint_indices(probe)
        for pin_slew, clock_slew in ((first[0], second[0]), (first[-1], second[-1])):
            searches.append((probe, pin_slew, clock_slew))

    def boundary(name, probe, pin_slew, clock_slew):
        return constraintmodule.search_point(
            runners[name], references[name], probe, pin_slew, clock_slew,
            constraintmodule.FIRST_SEED_PS[probe.check], constraintmodule.FIRST_HALF_WIDTH_PS)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or cores()) as pool:
        pairs = [(item, pool.submit(boundary, "production", *item),
                  pool.submit(boundary, "whole", *item)) for item in searches]
        found = []
        for (probe, pin_slew, clock_slew), ours, theirs in pairs:
            ours, theirs = ours.result(), theirs.result()
            at = f"{probe.name}, slews {'' if pin_slew is None else f'{pin_slew:g} and '}" \
                f"{clock_slew:g} ps"
            for point in (ours, theirs):
                if point.reason:
                    raise StepError(f"constraint search {at}: {point.reason}")
            found.append(compare("constraint restart", at, "boundary", theirs.value / PICO,
                                 ours.value / PICO))

        kinds = {}
        for (probe, pin_slew, clock_slew), point in zip(searches[::2], [item[1].result()
                                                                         for item in pairs[::2]]):
            kinds.setdefault(probe.check, (probe, pin_slew, clock_slew, point.value))
        probes = []
        for probe, pin_slew, clock_slew, value in kinds.values():
            for skew in (value + NEAR_PS, value + FAR_PS):
                at = f"{probe.name} at {skew:.4g} ps, slews " \
                    f"{'' if pin_slew is None else f'{pin_slew:g} and '}{clock_slew:g} ps"
                probes.append((at, probe, [pool.submit(runners[name].run, runners[name].job(
                    probe, skew, pin_slew, clock_slew, f"steps {skew:.4f}"))
                    for name in ("production", "reference")]))
        for at, probe, (ours, theirs) in probes:
            vdd = runners["production"].cell.vdd if probe.criterion == "still" else None
            found.append(constraint_comparison(at, theirs.result(), ours.result(), vdd))
    return found


def matched(reference, value, key, point):
    if len(reference) != len(value):
        raise StepError(f"{point}: {len(value)} events against {len(reference)} in the reference")
    for theirs, ours in zip(reference, value):
        if key(theirs) != key(ours):
            raise StepError(f"{point}: events out of step, {key(theirs)} against {key(ours)}")
        yield theirs, ours


def arc_comparisons(point, reference, value, kind="arc"):
    found = []
    for theirs, ours in matched(reference, value,
                                lambda event: (event["edge"], event["output_edge"],
                                               sorted(event["state"].items())), point):
        name = f"{point}, {ours['edge']} to {ours['output_edge']} " + \
            " ".join(f"{pin}={level}" for pin, level in ours["state"].items())
        found.append(compare(kind, name, "delay", theirs["delay"], ours["delay"]))
        found.append(compare(kind, name, "slew", theirs["transition"], ours["transition"]))
        found.append(compare(kind, name, "arc energy", theirs["energy"].total,
                             ours["energy"].total))
        if (theirs["following"] is None) != (ours["following"] is None):
            raise StepError(f"{name}: the following clock edge is in one run only")
        if ours["following"] is not None:
            found.append(compare(kind, f"{name}, next clock edge", "clock-only energy",
                                 theirs["following"]["energy"].total,
                                 ours["following"]["energy"].total))
    return found


def constraint_comparison(point, reference, value, vdd=None):
    """A probe's clock-to-output delay; for a pulse whether the cell captured, and for a still
    output (a latch's hold) whether its excursion stays under the criterion's tenth of VDD."""
    if point.startswith("pulse"):
        return Comparison("constraint", point, "description", 0.0,
                          float(math.isfinite(reference) != math.isfinite(value)))
    if vdd is not None:
        def held(excursion):
            return constraintmodule.still_growth(excursion, vdd) < constraintmodule.CRITERION

        return Comparison("constraint", point, "description", 0.0,
                          float(held(reference) != held(value)))
    if not (math.isfinite(reference) and math.isfinite(value)):
        raise StepError(f"{point}: the probe did not capture ({reference}, {value})")
    return compare("constraint", point, "delay", reference, value)


def still_comparisons(point, reference, value, description, kind="still"):
    found = []
    pin = point.split()[0]
    role = description["pins"][pin].get("role")
    quantity = "clock-only energy" if role in ("clock", "enable") else "hidden-power energy"
    for theirs, ours in matched(reference, value,
                                lambda event: (event["edge"], sorted(event["state"].items())),
                                point):
        name = f"{point}, {ours['edge']} " + \
            " ".join(f"{pin}={level}" for pin, level in ours["state"].items())
        found.append(compare(kind, name, quantity, theirs["energy"].total,
                             ours["energy"].total))
    return found


KINDS = ("discovery", "arc", "arc restart", "still", "still restart", "constraint",
         "constraint restart", "leakage")
# probes this far past the boundary that the production search found, in ps
NEAR_PS = 2.0
FAR_PS = 15.0


def report(comparisons, figures, cell_name, command, commit, kinds=None):
    kinds = kinds or KINDS
    verdicts = kind_verdicts(comparisons, kinds)
    lines = [f"## {cell_name}", "",
             f"Made by `{command}` at commit {commit}. Each deck kind runs a fixed list of points",
             "with its settings and again with `decks/cell_transient_reference.sp` (the simulator's",
             "default tolerances but abstol 1e-11 A, step capped at 0.25 ps; leakage is the",
             "operating point after a",
             "set-up run at that step). Arc, still and constraint runs start from the state that a",
             "set-up run left (`decks/cell_restart.sp`), and the rows marked restart hold them against",
             "the same runs made whole from time zero with the same settings.",
             f"{figures['runs'] + figures['reused']} runs: {figures['runs']} simulated "
             f"in this call ({figures['cpu_seconds']:.0f} CPU s), {figures['reused']} reused from "
             "the run cache.", "",
             "| deck kind | template | step cap | points | worst quantity | reference | ours | error "
             "| bound | verdict |", "|---|---|---|---|---|---|---|---|---|---|"]
    for kind in kinds:
        passed, item, found = verdicts[kind]
        setting = SETTINGS[kind.split()[0]]
        unit = UNITS[item.quantity]
        lines.append(
            f"| {kind} | {setting.template} | {setting.max_step * PICO:g} ps | "
            f"{figures['points'][kind]} | {item.quantity}, {item.point} | "
            f"{item.shown(item.reference)} {unit} | {item.shown(item.value)} {unit} | "
            f"{item.shown(item.error)} {unit} | {item.shown(item.bound)} {unit} | "
            f"{'pass' if passed else 'MISS'} |")
    lines += ["", "Points, all taken from the cell's own description: discovery runs every walk of "
              "the cell with both settings and compares the descriptions; arc runs the corners and "
              "the middle of each timed arc's table; still runs each input at its first, middle and "
              f"last slew; constraint restart searches every constraint table at its first and last "
              f"corner; constraint runs, for the first table of each kind, probes {NEAR_PS:g} ps and "
              f"{FAR_PS:g} ps past the boundary found; leakage runs every state.", "",
              "Worst of each quantity:", "",
              "| deck kind | quantity | compared | worst point | error | bound |",
              "|---|---|---|---|---|---|"]
    for kind in kinds:
        for quantity in LIMITS:
            found = [item for item in comparisons if item.kind == kind and item.quantity == quantity]
            if not found:
                continue
            item = worst(found)
            unit = UNITS[quantity]
            lines.append(f"| {kind} | {quantity} | {len(found)} | {item.point} | "
                         f"{item.shown(item.error)} {unit} | {item.shown(item.bound)} {unit} |")
    misses = [item for item in comparisons if not item.passed]
    lines += ["", f"Misses: {len(misses)}."]
    for item in misses:
        unit = UNITS[item.quantity]
        lines.append(f"- {item.kind}, {item.point}, {item.quantity}: error {item.shown(item.error)} "
                     f"{unit} against {item.shown(item.bound)} {unit}")
    return "\n".join(lines) + "\n", all(verdicts[kind][0] for kind in kinds)
