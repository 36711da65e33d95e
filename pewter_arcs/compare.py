"""Discovered pins and arcs against the kit's Liberty for the same cell."""

import itertools
import json
import re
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


def differences(first, second):
    """Input levels at which two Liberty functions disagree, with both values."""
    mine, theirs = expression(first), expression(second)
    symbols = sorted(mine.free_symbols | theirs.free_symbols, key=str)
    found = []
    for levels in itertools.product((0, 1), repeat=len(symbols)):
        values = dict(zip(symbols, [bool(level) for level in levels]))
        ours, kits = bool(mine.subs(values)), bool(theirs.subs(values))
        if ours != kits:
            found.append((dict(zip([symbol.name for symbol in symbols], levels)),
                          int(ours), int(kits)))
    return found


class WhenError(Exception):
    pass


def parse_when(text):
    """Tree of a Liberty boolean made of names, !, *, + and parentheses."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|\S", text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected is not None and token != expected):
            raise WhenError(f"`{text}`: expected {expected or 'a term'} at token {position + 1}, "
                            f"found {token or 'the end'}")
        position += 1
        return token

    def either():
        terms = [both()]
        while peek() == "+":
            take("+")
            terms.append(both())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def both():
        factors = [single()]
        while peek() == "*":
            take("*")
            factors.append(single())
        return factors[0] if len(factors) == 1 else ("and", factors)

    def single():
        token = peek()
        if token == "!":
            take("!")
            return ("not", single())
        if token == "(":
            take("(")
            inner = either()
            take(")")
            return inner
        if token is not None and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            return ("name", take())
        raise WhenError(f"`{text}`: expected a name, ! or ( at token {position + 1}, "
                        f"found {token or 'the end'}")

    tree = either()
    if peek() is not None:
        raise WhenError(f"`{text}`: {peek()} at token {position + 1} follows a whole expression")
    return tree


def names_of(tree):
    kind, content = tree
    if kind == "name":
        return {content}
    if kind == "not":
        return names_of(content)
    return set().union(*(names_of(part) for part in content))


def holds(tree, levels):
    kind, content = tree
    if kind == "name":
        return bool(levels[content])
    if kind == "not":
        return not holds(content, levels)
    if kind == "and":
        return all(holds(part, levels) for part in content)
    return any(holds(part, levels) for part in content)


def when_states(text, pins):
    """Level tuples over pins in which a Liberty `when` is true."""
    tree = parse_when(text)
    unknown = names_of(tree) - set(pins)
    if unknown:
        raise WhenError(f"`{text}` names {', '.join(sorted(unknown))}, outside "
                        f"{', '.join(pins) or 'no pins'}")
    return {levels for levels in itertools.product((0, 1), repeat=len(pins))
            if holds(tree, dict(zip(pins, levels)))}


def levels_text(pins, levels):
    return " ".join(f"{pin}={level}" for pin, level in zip(pins, levels)) or "any"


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


def data_of(description, clock):
    names = []
    for found in description["outputs"].values():
        if found.get("clock") == clock:
            names += [name for name in found.get("data", []) if name not in names]
    return names


def side_check(description, item, whens):
    """Our side states of one constraint arc as text, and how they differ from the kit's
    `when` groups of the same arc."""
    pin, clock = item["pin"], item["related_pin"]
    data = data_of(description, clock)
    problems = []
    if "when" in item:
        side = [name for name in data if name != pin]
        ours = {tuple(state[name] for name in side) for state in item["when"]}
        kit = set()
        for when in whens:
            if not when:
                continue
            try:
                kit |= when_states(when, side)
            except WhenError as error:
                problems.append(f"kit when {error}")
        # with no other data input, the table without `when` is the one side state there is
        if not side and "" in whens:
            kit.add(())
        text = "; ".join(levels_text(side, levels) for levels in sorted(ours))
        if ours != kit:
            only_here = "; ".join(levels_text(side, levels) for levels in sorted(ours - kit))
            only_kit = "; ".join(levels_text(side, levels) for levels in sorted(kit - ours))
            problems.append(f"side states differ, here only: {only_here or 'none'}, "
                            f"kit only: {only_kit or 'none'}")
        if "" not in whens:
            problems.append("the kit has no table without when, and one is written here")
        return text, problems
    if "classes" in item:
        ours = {}
        for found in item["classes"]:
            states = frozenset(tuple(state[name] for name in data) for state in found["states"])
            ours[states] = f"captured {found['captured']} ({found['when']})"
        kit = {}
        for when in whens:
            if not when:
                continue
            try:
                kit[frozenset(when_states(when, data))] = when
            except WhenError as error:
                problems.append(f"kit when {error}")
        problems += [f"{name} has no kit group over the same states"
                     for states, name in ours.items() if states not in kit]
        problems += [f"kit when `{when}` matches no class here"
                     for states, when in kit.items() if states not in ours]
        return "; ".join(ours.values()), problems
    if item["timing_type"].startswith(("setup", "hold", "min_pulse_width")):
        # a description from before side states were recorded cannot be compared
        problems.append("no side states recorded; discover the cell again")
        return "not recorded", problems
    return "", problems


def compare_cell(kit, cell, description):
    kit_pins, kit_arcs, kit_constraints, kit_sequential = kit_cell(kit, cell)
    mismatches = []
    rows = []

    ours = {name: found for name, found in description["pins"].items()
            if found["direction"] in ("input", "output")}
    for name in sorted(set(ours) | set(kit_pins)):
        mine = ours.get(name)
        theirs = kit_pins.get(name)
        role = mine.get("role", "") if mine else ""
        if role:
            role = f"{role} ({mine.get('role_source', 'name')})"
        rows.append(f"| {name} | {mine['direction'] if mine else 'missing'} | {role} | "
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

    function_lines = []
    for output, found in description["outputs"].items():
        group = found["group"]
        if group["type"] != kit_sequential.get("type"):
            mismatches.append(f"{output}: group {group['type']} here, "
                              f"{kit_sequential.get('type')} in the kit")
            continue
        # our variables name the output's own value; the kit's may name its complement
        kit_state = kit_sequential["variables"][0]
        theirs = kit_pins[output]["function"]
        function_key = "next_state" if "next_state" in group else "data_in"
        mine_function = group.get(function_key)
        kit_key = "next_state" if "next_state" in kit_sequential else "data_in"
        theirs_function = kit_sequential.get(kit_key)
        if theirs == kit_state:
            target = theirs_function
        elif theirs in (f"!{kit_state}", f"~{kit_state}"):
            target = f"!({theirs_function})"
        else:
            target = None
        said = (f"{output} {function_key} here `{mine_function}`; in the kit {output} function "
                f"`{theirs}` with {kit_sequential['type']} "
                f"({', '.join(kit_sequential['variables'])}) {kit_key} `{theirs_function}`")
        if target is None:
            said += f": the kit's function names neither {kit_state} nor its complement"
        elif same_function(mine_function, target):
            said += ": equal"
        else:
            said += ": they differ at " + "; ".join(
                f"{' '.join(f'{pin}={level}' for pin, level in levels.items())} "
                f"(here {ours}, kit {kits})"
                for levels, ours, kits in differences(mine_function, target))
        function_lines.append(said + ".")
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
    mine_checks = {(item["pin"], item["related_pin"], item["timing_type"]): item
                   for item in description["constraints"]}
    kit_checks = {}
    for item in kit_constraints:
        kit_checks.setdefault((item["pin"], item["related_pin"], item["timing_type"]), []).append(
            item["when"])
    for key in sorted(set(mine_checks) | set(kit_checks)):
        whens = ", ".join(when or "none" for when in kit_checks.get(key, []))
        side, verdict = "", ""
        if key in mine_checks and key in kit_checks:
            mine = mine_checks[key]
            side, problems = side_check(description, mine, kit_checks[key])
            if "when" in mine or "classes" in mine:
                verdict = "differ" if problems else "same"
            mismatches += [f"constraint {key[2]} of {key[0]} against {key[1]}: {problem}"
                           for problem in problems]
        constraint_rows.append(f"| {key[1]} | {key[0]} | {key[2]} | "
                               f"{'listed' if key in mine_checks else 'missing'} | "
                               f"{'yes (when: ' + whens + ')' if key in kit_checks else 'missing'} | "
                               f"{side} | {verdict} |")
        if key not in mine_checks:
            mismatches.append(f"constraint {key[2]} of {key[0]} against {key[1]} is in the kit only")
        elif key not in kit_checks:
            mismatches.append(f"constraint {key[2]} of {key[0]} against {key[1]} is found here only")

    lines = [f"## {cell}", "",
             "| pin | direction here | role here (source) | direction in kit | kit attribute |",
             "|---|---|---|---|---|", *rows, "", *function_lines, "",
             "| related pin | pin | timing type | sense here | sense in kit | sensitising states here |",
             "|---|---|---|---|---|---|", *arc_rows, "",
             "| related pin | pin | constraint | discovered here | in kit | side states here "
             "| side states against kit |", "|---|---|---|---|---|---|---|",
             *constraint_rows, "", "Mismatches:", ""]
    lines += [f"- {item}" for item in mismatches] or [
        "- none: pins, next state, arcs, timing types, senses, constraint arcs and their side "
        "states agree with the kit."]
    return lines, mismatches


def arcs_report(kit, cells, build):
    lines = ["# Discovered arcs against the kit", "",
             "Each cell below was discovered from its netlist by simulation alone and then "
             f"compared with `{kit.liberty.name}`. Sensitising states give the inputs and the "
             "stored output before the edge. A role's source is `function` where the captured "
             "function decided it and `name` otherwise. Side states of a setup or hold arc are "
             "the levels of the other data inputs in which the pin changes the captured value, "
             "held against the kit's `when` groups of that arc; the kit's group without `when` "
             "stands for the table without `when` that is written here as well. A pulse width "
             "arc has one class of data states per captured level.", "",
             provenance("pewter-arcs report-arcs " + " ".join(cells)), ""]
    count = 0
    for cell in cells:
        description = json.loads((build / "discover" / f"{cell}.json").read_text())
        section, mismatches = compare_cell(kit, cell, description)
        lines += section + [""]
        count += len(mismatches)
    return "\n".join(lines), count
