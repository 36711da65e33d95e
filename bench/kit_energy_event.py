"""Second simulation of a hidden-power event, beside our library entry and the kit's VDD and
VSS groups, written as the last section of the energy report against the kit."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from pewter_arcs import characterise, decks, discover, energy, kitenergy, power
from pewter_arcs.buildfolder import BuildFolder, BuildFolderError
from pewter_arcs.harness import Cell
from pewter_arcs.kit import Kit
from pewter_arcs.measure import MeasureError
from pewter_arcs.sequence import SequenceError
from pewter_arcs.spice import SimulationError, Simulator

HEADING = "## Second simulation"
SHARE = 0.10
FLOOR_FJ = 0.003
FEMTO = 1e15


class EventError(Exception):
    pass


def agrees(found, reference):
    return abs(found - reference) <= max(SHARE * abs(reference), FLOOR_FJ)


def plan_of(kit, build, simulator, name, workers=None):
    cell = Cell(kit, name, build)
    description = discover.discover(cell, simulator, build, workers)
    return characterise.Plan(cell, description, simulator, kit.header(),
                             kit.cell_tables(cell.name), characterise.Options(workers=workers),
                             decks.REFERENCE)


def second_simulation(plan, pin, edge, state, slew, nodes=()):
    """Energy from VDD and the charge that each source delivers into the cell, VSS's as the
    charge that returns to it, over the event's window less the held levels, and the voltage
    of each named internal node as the edge starts and as the window closes."""
    cell = plan.cell
    output = cell.outputs[0]
    load = plan.arc_indices(plan.clock_arcs()[0])[0]["index_2"][0] * 1e-15
    target = plan.pre_node(pin, edge, state)
    sequencer = plan.sequencer(plan.settle(0.0))
    sequencer.lead_in(target, pin, plan.clock)
    made, before, after = sequencer.event(
        pin, slew, characterise.STILL_SETTLE + characterise.QUIET + characterise.STATIC_SPAN)
    if after[1] != before[1]:
        raise EventError(f"{pin} {edge} in {state} moves an output")
    sequencer.schedule.wait(characterise.SHORT_WAIT)
    setting = plan.settings["still"]
    title = f"second simulation {pin} {edge} {characterise.state_text(state)} {cell.name}"
    saved = [f"v(xdut.{node.lower()})" for node in nodes]
    deck = cell.deck(title, sequencer.schedule, {output: load}, sequencer.schedule.time,
                     setting.max_step, template=setting.template, extra_saves=saved)
    waves = plan.simulator.run(deck, cell.netlist)
    sequencer.verify(waves)

    # window and static spans of the library's still-output events
    start, stop = made.start, made.end + characterise.STILL_SETTLE
    before_span = (start - characterise.STATIC_SPAN, start)
    after_span = (stop + characterise.QUIET, stop + characterise.QUIET + characterise.STATIC_SPAN)

    def net(values):
        return energy.less_static(waves.time, values, start, stop, made.middle, before_span,
                                  after_span)[0] * FEMTO

    charges = {"VDD": net(-waves["i(vdd)"])}
    for name in cell.inputs:
        charges[name] = net(-waves[f"i(vin_{name.lower()})"])
    level = np.interp([start, stop], waves.time, waves[f"v({output.lower()})"])
    charges[output] = -load * (level[1] - level[0]) * FEMTO
    charges["VSS"] = net(waves["i(vss)"])
    voltages = {node: tuple(np.interp([start, stop], waves.time, waves[name]))
                for node, name in zip(nodes, saved)}
    return {"energy": net(-cell.vdd * waves["i(vdd)"]), "charges": charges, "load": load,
            "voltages": voltages,
            "output": output, "vdd": cell.vdd, "title": title,
            "residue": sum(value for key, value in charges.items() if key != "VSS")
            - charges["VSS"]}


def library_event(events, cell, pin, edge, state, slew):
    """The events row of our library for the edge in the state at the slew."""
    found = [row for row in kitenergy.read_events([events])
             if row["cell"] == cell and row["related_pin"] == pin and row["edge"] == edge
             and row["kind"] != "arc" and row["parsed_state"] == state
             and kitenergy.close(row["slew"], slew)]
    if len(found) != 1:
        raise EventError(f"{events}: {len(found)} rows of {cell} {pin} {edge} in "
                         f"{characterise.state_text(state)} at {slew:g} ps")
    return found[0]


def entries(library, row):
    """{pg pin: fJ} that a power engine adds from the library for the event."""
    terms, _ = kitenergy.prediction(library.cell(row["cell"]), row)
    found = {}
    for label, value in terms:
        pg_pin = label.rsplit(", ", 1)[-1]
        found[pg_pin] = found.get(pg_pin, 0.0) + value
    return found


def figures(plan, ours, kit_library, events, pin, edge, state, slew, nodes=()):
    row = library_event(events, plan.cell.name, pin, edge, state, slew * 1e12)
    simulated = second_simulation(plan, pin, edge, state, slew, nodes)
    vdd = simulated["vdd"]
    mine = entries(ours, row)
    theirs = entries(kit_library, row)
    if set(mine) != {"VDD"} or set(theirs) != {"VDD", "VSS"}:
        raise EventError(f"expected our VDD group and the kit's VDD and VSS groups, found "
                         f"{sorted(mine)} and {sorted(theirs)}")
    term = kitenergy.pin_charge_term(row, vdd)
    return {"state": characterise.state_text(state), "row": row, "simulated": simulated,
            "entry": mine["VDD"], "charge": row["charge_fC"], "term": term,
            "kit": theirs, "kit_sum": theirs["VDD"] + theirs["VSS"],
            "compared": mine["VDD"] + term,
            "half_vdd": 0.5 * simulated["energy"],
            "half_vss": 0.5 * vdd * simulated["charges"]["VSS"]}


def relative(found, reference):
    return (found - reference) / abs(reference)


def section(found, cell, pin, edge, slew, command, commit):
    first = found[0]
    simulated = first["simulated"]
    output = simulated["output"]
    inputs = [name for name in simulated["charges"] if name not in ("VDD", "VSS", output)]
    lines = [f"{HEADING} of {cell} {pin} {edge}_power", "",
             f"Made by `{command}` at commit {commit}.", "",
             INTRODUCTION.format(slew=f"{slew * 1e12:g}", load=f"{simulated['load'] * FEMTO:g}",
                                 output=output, step=f"{decks.REFERENCE_STEP * 1e12:g}"), "",
             "### Against our library entry", "",
             "| state | second simulation, fJ | library entry, fJ | difference, fJ | bound, fJ | "
             "result |", "|---|---|---|---|---|---|"]
    for item in found:
        energy_fj = item["simulated"]["energy"]
        lines.append(f"| {item['state']} | {energy_fj:.4f} | {item['entry']:.4f} | "
                     f"{item['entry'] - energy_fj:+.4f} | "
                     f"{max(SHARE * abs(energy_fj), FLOOR_FJ):.4f} | "
                     f"{'agrees' if agrees(item['entry'], energy_fj) else 'MISS'} |")
    lines += ["", "### Charge into the cell, second simulation", "",
              "VSS is the charge that returns to it. The residue is what the other sources "
              "deliver less what VSS takes back.", "",
              "| state | " + " | ".join(f"{name}, fC" for name in ["VDD", *inputs, output]) +
              f" | VSS, fC | residue, fC | {pin} in the events row, fC |",
              "|---|" + "---|" * (len(inputs) + 5)]
    for item in found:
        charges = item["simulated"]["charges"]
        lines.append(f"| {item['state']} | " + " | ".join(
            f"{charges[name]:.4f}" for name in ["VDD", *inputs, output]) +
            f" | {charges['VSS']:.4f} | {item['simulated']['residue']:+.4f} | "
            f"{item['charge']:.4f} |")
    nodes = list(simulated["voltages"])
    if nodes:
        lines += ["", "### Internal nodes, second simulation", "",
                  "Each node's voltage as the edge starts and as the window closes.", "",
                  "| state | " + " | ".join(f"{node}, V" for node in nodes) + " |",
                  "|---|" + "---|" * len(nodes)]
        for item in found:
            voltages = item["simulated"]["voltages"]
            lines.append(f"| {item['state']} | " + " | ".join(
                f"{voltages[node][0]:.3f} to {voltages[node][1]:.3f}" for node in nodes) + " |")
    lines += ["", "### Against the kit's VDD and VSS groups", "",
              KIT.format(vdd=f"{simulated['vdd']:g}"), "",
              "| state | kit VDD, fJ | half of VDD energy, fJ | kit VSS, fJ | "
              "half of VDD times VSS charge, fJ | kit sum, fJ | our entry, fJ | "
              "pin-charge term, fJ | compared, fJ | error |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for item in found:
        lines.append(f"| {item['state']} | {item['kit']['VDD']:.4f} | {item['half_vdd']:.4f} "
                     f"({relative(item['half_vdd'], item['kit']['VDD']):+.0%}) | "
                     f"{item['kit']['VSS']:.4f} | {item['half_vss']:.4f} "
                     f"({relative(item['half_vss'], item['kit']['VSS']):+.0%}) | "
                     f"{item['kit_sum']:.4f} | {item['entry']:.4f} | {item['term']:.4f} | "
                     f"{item['compared']:.4f} | "
                     f"{relative(item['compared'], item['kit_sum']):+.0%} |")
    return "\n".join(lines + [""] + finding(found)) + "\n"


def finding(found):
    missed = [item["state"] for item in found
              if not agrees(item["entry"], item["simulated"]["energy"])]
    said = ["Our library entry agrees with the second simulation in every state above."
            if not missed else
            f"Our library entry misses the second simulation in {', '.join(missed)}."]
    if len(found) > 1 and len({round(item["kit_sum"], 9) for item in found}) == 1:
        def distance(item):
            return abs(relative(item["half_vdd"], item["kit"]["VDD"])) + \
                abs(relative(item["half_vss"], item["kit"]["VSS"]))

        nearest = min(found, key=distance)
        said.append(
            "The kit holds one value for all of these states, and its VDD and VSS groups lie "
            f"nearest the halves of the {nearest['state']} event "
            f"({relative(nearest['half_vdd'], nearest['kit']['VDD']):+.0%} and "
            f"{relative(nearest['half_vss'], nearest['kit']['VSS']):+.0%}).")
    return [" ".join(said)]


def replace_section(text, added):
    """The report with its second-simulation section, if any, replaced by added at the end."""
    kept = []
    inside = False
    for line in text.splitlines():
        if line.startswith(HEADING):
            inside = True
        elif inside and line.startswith("## "):
            inside = False
        if not inside:
            kept.append(line)
    while kept and not kept[-1].strip():
        kept.pop()
    return "\n".join(kept) + "\n\n" + added if kept else added


def provenance():
    command = " ".join(["python", "bench/kit_energy_event.py", *sys.argv[1:]])
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        if subprocess.run(["git", "status", "--porcelain"], capture_output=True,
                          text=True).stdout.strip():
            commit += " with uncommitted changes in the working tree"
    except (OSError, subprocess.CalledProcessError):
        commit = "outside a git checkout"
    return command, commit


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--library", required=True, help="our method A Liberty file")
    parser.add_argument("--events", required=True, help="the events file of the cell")
    parser.add_argument("--cell", default="DHLx1", help="kit cell (default DHLx1)")
    parser.add_argument("--pin", default="D", help="the moving pin (default D)")
    parser.add_argument("--edge", default="rise", choices=("rise", "fall"))
    parser.add_argument("--state", action="append",
                        help="side state, such as 'CLK=0 Q=0'; repeat for each (default both "
                        "levels of Q with CLK low)")
    parser.add_argument("--slew", type=float, default=5.0, help="input slew in ps (default 5)")
    parser.add_argument("--node", action="append", default=[],
                        help="an internal node of the cell whose voltage is reported, such as "
                        "n_m2_d; repeat for each")
    parser.add_argument("--flavour", default="R")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", default="build", help="build folder with its run cache")
    parser.add_argument("--workers", type=int, default=None, help="discovery pool size")
    parser.add_argument("--report", help="report to add the section to, in place of its own")
    arguments = parser.parse_args()

    command, commit = provenance()
    kit = Kit(arguments.flavour, arguments.corner)
    try:
        states = [kitenergy.parse_state(text, "--state")
                  for text in arguments.state or ["CLK=0 Q=0", "CLK=0 Q=1"]]
        ours = power.read_library(arguments.library)
        if ours.split_model is not False:
            raise EventError(f"{arguments.library}: a method A library is needed")
        kit_library = power.read_library(kit.liberty)
        with BuildFolder(arguments.build, command):
            simulator = Simulator(kit, arguments.build)
            plan = plan_of(kit, arguments.build, simulator, arguments.cell, arguments.workers)
            found = [figures(plan, ours, kit_library, arguments.events, arguments.pin,
                             arguments.edge, state, arguments.slew * 1e-12, arguments.node)
                     for state in states]
    except (EventError, power.PowerError, SimulationError, MeasureError, SequenceError,
            discover.DiscoveryError, BuildFolderError) as error:
        print(f"kit_energy_event: {error}", file=sys.stderr)
        return 2
    text = section(found, plan.cell.name, arguments.pin, arguments.edge,
                   arguments.slew * 1e-12, command, commit)
    if arguments.report:
        report = Path(arguments.report)
        report.write_text(replace_section(report.read_text() if report.is_file() else "", text))
        print(f"wrote {report}")
    print(text)
    return 0 if all(agrees(item["entry"], item["simulated"]["energy"]) for item in found) else 1


INTRODUCTION = """\
Each event was simulated again in a deck of its own: the one edge at {slew} ps into
{load} fF on {output}, after the lead-in that every measured edge has, from the fine-step
reference template ({step} ps step cap, ngspice's default reltol, trtol and chgtol, abstol
1e-11 A). Its window, split and static spans are those of the library's still-output events.
Our entry must lie within 10% or 3 aJ of the second simulation, the hidden-power bound."""

KIT = """\
The kit writes its entries in a VDD and a VSS group. Design review M2 reads them as half of
VDD times the charge that each rail passes, so that the kit's VDD group is half of the VDD
energy and its VSS group half of {vdd} V times the charge that returns to VSS. Those halves of
the second simulation stand beside the kit's entries, with their difference from the kit's.
The compared figure is what `check energy-vs-kit` sets against the kit's sum: our entry plus
half of VDD times the pin's charge of the events row."""


if __name__ == "__main__":
    sys.exit(main())
