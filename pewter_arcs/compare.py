"""Discovered pins and arcs against the kit's Liberty for the same cell."""

import json
import subprocess

import sympy

from .kit import parse_liberty_file


def provenance(command):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown", ""
    state = " with uncommitted changes" if dirty else ""
    return f"Made by `{command}` at commit {commit}{state}."


def expression(text):
    text = text.strip().strip('"')
    text = text.replace("!", "~").replace("*", "&").replace("+", "|")
    return sympy.sympify(text, locals={name: sympy.Symbol(name) for name in
                                       set(part for part in
                                           text.replace("~", " ").replace("&", " ")
                                           .replace("|", " ").replace("(", " ")
                                           .replace(")", " ").split())})


def same_function(first, second):
    return sympy.simplify_logic(sympy.Equivalent(expression(first), expression(second))) is sympy.true


def kit_cell(kit, cell):
    library = parse_liberty_file(kit.liberty)
    group = library.get_group("cell", cell)
    pins = {}
    arcs = []
    constraints = []
    sequential = {}
    for pin in group.get_groups("pin"):
        name = str(pin.args[0])
        pins[name] = {"direction": str(pin["direction"]),
                      "clock": str(pin["clock"]) == "true",
                      "function": str(pin["function"] or "").strip('"')}
        for timing in pin.get_groups("timing"):
            entry = {"pin": name, "related_pin": str(timing["related_pin"]).strip('"'),
                     "timing_type": str(timing["timing_type"] or "combinational"),
                     "timing_sense": str(timing["timing_sense"] or ""),
                     "when": str(timing["when"] or "").strip('"')}
            if pins[name]["direction"] == "output":
                arcs.append(entry)
            else:
                constraints.append(entry)
    for kind in ("ff", "latch"):
        for found in group.get_groups(kind):
            sequential = {"type": kind, "variables": [str(item) for item in found.args]}
            for key in ("clocked_on", "next_state", "enable", "data_in", "clear", "preset"):
                if found[key] is not None:
                    sequential[key] = str(found[key]).strip('"')
    return pins, arcs, constraints, sequential


def compare_cell(kit, cell, description):
    kit_pins, kit_arcs, kit_constraints, kit_sequential = kit_cell(kit, cell)
    mismatches = []
    rows = []

    ours = {name: found for name, found in description["pins"].items()
            if found["direction"] in ("input", "output")}
    for name in sorted(set(ours) | set(kit_pins)):
        mine = ours.get(name)
        theirs = kit_pins.get(name)
        rows.append(f"| {name} | {mine['direction'] if mine else 'missing'} | "
                    f"{mine.get('role', '') if mine else ''} | "
                    f"{theirs['direction'] if theirs else 'missing'} | "
                    f"{'clock' if theirs and theirs['clock'] else ''} |")
        if not mine or not theirs:
            mismatches.append(f"pin {name} is {'missing here' if not mine else 'not in the kit'}")
            continue
        if mine["direction"] != theirs["direction"]:
            mismatches.append(f"pin {name}: direction {mine['direction']} here, "
                              f"{theirs['direction']} in the kit")
        clock = mine.get("role") in ("clock", "enable")
        if clock != theirs["clock"]:
            mismatches.append(f"pin {name}: clock attribute {clock} here, "
                              f"{theirs['clock']} in the kit")

    for output, found in description["outputs"].items():
        group = found["group"]
        if group["type"] != kit_sequential.get("type"):
            mismatches.append(f"{output}: group {group['type']} here, "
                              f"{kit_sequential.get('type')} in the kit")
            continue
        # our variables name the output's own value; the kit's may name its complement
        kit_state = kit_sequential["variables"][0]
        theirs = kit_pins[output]["function"]
        mine_function = group.get("next_state") or group.get("data_in")
        theirs_function = kit_sequential.get("next_state") or kit_sequential.get("data_in")
        if theirs == kit_state:
            target = theirs_function
        elif theirs in (f"!{kit_state}", f"~{kit_state}"):
            target = f"!({theirs_function})"
        else:
            target = None
        if target is None or not same_function(mine_function, target):
            mismatches.append(f"{output}: captured value {mine_function} here, "
                              f"{theirs} with {theirs_function} in the kit")
        for key in ("clocked_on", "enable", "clear", "preset"):
            if (group.get(key) is None) != (kit_sequential.get(key) is None) or \
                    (group.get(key) and not same_function(group[key], kit_sequential[key])):
                mismatches.append(f"{output}: {key} {group.get(key)} here, "
                                  f"{kit_sequential.get(key)} in the kit")

    arc_rows = []
    mine_arcs = {(arc["pin"], arc["related_pin"], arc["timing_type"]): arc
                 for arc in description["arcs"]}
    kit_by_key = {}
    for arc in kit_arcs:
        kit_by_key.setdefault((arc["pin"], arc["related_pin"], arc["timing_type"]), []).append(arc)
    for key in sorted(set(mine_arcs) | set(kit_by_key)):
        mine = mine_arcs.get(key)
        theirs = kit_by_key.get(key, [])
        kit_senses = sorted({arc["timing_sense"] for arc in theirs})
        states = ""
        if mine:
            states = "; ".join(
                f"{key[1]} {edge}, {key[0]} {out}: " + ", ".join(
                    " ".join(f"{pin}={level}" for pin, level in state.items()) for state in found)
                for edge, moves in mine["edges"].items() for out, found in moves.items() if found)
        arc_rows.append(f"| {key[1]} | {key[0]} | {key[2]} | {mine['timing_sense'] if mine else 'missing'} | "
                        f"{', '.join(kit_senses) if theirs else 'missing'} | {states} |")
        if not mine:
            mismatches.append(f"arc {key[1]} to {key[0]} {key[2]} is in the kit only")
        elif not theirs:
            mismatches.append(f"arc {key[1]} to {key[0]} {key[2]} is found here only")
        elif any(sense and sense != mine["timing_sense"] for sense in kit_senses):
            mismatches.append(f"arc {key[1]} to {key[0]} {key[2]}: sense {mine['timing_sense']} "
                              f"here, {', '.join(kit_senses)} in the kit")

    constraint_rows = []
    mine_checks = {(item["pin"], item["related_pin"], item["timing_type"])
                   for item in description["constraints"]}
    kit_checks = {}
    for item in kit_constraints:
        kit_checks.setdefault((item["pin"], item["related_pin"], item["timing_type"]), []).append(
            item["when"])
    for key in sorted(mine_checks | set(kit_checks)):
        whens = ", ".join(when or "none" for when in kit_checks.get(key, []))
        constraint_rows.append(f"| {key[1]} | {key[0]} | {key[2]} | "
                               f"{'listed' if key in mine_checks else 'missing'} | "
                               f"{'yes (when: ' + whens + ')' if key in kit_checks else 'missing'} |")
        if key not in mine_checks:
            mismatches.append(f"constraint {key[2]} of {key[0]} against {key[1]} is in the kit only")
        elif key not in kit_checks:
            mismatches.append(f"constraint {key[2]} of {key[0]} against {key[1]} is found here only")

    lines = [f"## {cell}", "", "| pin | direction here | role here | direction in kit | kit attribute |",
             "|---|---|---|---|---|", *rows, "",
             "| related pin | pin | timing type | sense here | sense in kit | sensitising states here |",
             "|---|---|---|---|---|---|", *arc_rows, "",
             "| related pin | pin | constraint | discovered here | in kit |", "|---|---|---|---|---|",
             *constraint_rows, "", "Mismatches:", ""]
    lines += [f"- {item}" for item in mismatches] or ["- none: pins, arcs, timing types, senses and "
                                                      "constraint arcs agree with the kit."]
    return lines, mismatches


def arcs_report(kit, cells, build):
    lines = ["# Discovered arcs against the kit", "",
             "Each cell below was discovered from its netlist by simulation alone and then "
             f"compared with `{kit.liberty.name}`. Sensitising states give the inputs and the "
             "stored output before the edge.", "",
             provenance("pewter-arcs report-arcs " + " ".join(cells)), ""]
    count = 0
    for cell in cells:
        description = json.loads((build / "discover" / f"{cell}.json").read_text())
        section, mismatches = compare_cell(kit, cell, description)
        lines += section + [""]
        count += len(mismatches)
    return "\n".join(lines), count
