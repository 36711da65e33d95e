"""Discovered pins and arcs against the kit's Liberty for the same cell."""

import itertools
import json
import re
import subprocess

import sympy

from .kit import KitError, parse_liberty_file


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


STATETABLE_INPUTS = {"L": 0, "H": 1, "-": None}
STATETABLE_NEXT = {"L": 0, "H": 1, "N": "hold"}


def statetable_rows(text, inputs, internal):
    """Rows of a Liberty statetable as (input levels, current levels, next levels), with None
    for a level that does not matter."""
    rows = []
    for number, row in enumerate(re.sub(r"\\\s*\n", " ", text).strip().strip('"').split(","), 1):
        parts = [part.split() for part in row.split(":")]
        if len(parts) != 3 or [len(part) for part in parts] != [len(inputs), len(internal),
                                                                  len(internal)]:
            raise KitError(f"statetable ({' '.join(inputs)} : {' '.join(internal)}) row {number} "
                           f"`{row.strip()}` is not {len(inputs)} input levels, "
                           f"{len(internal)} current and {len(internal)} next")
        levels, current, following = parts
        if any(item not in STATETABLE_INPUTS for item in levels + current) or \
                any(item not in STATETABLE_NEXT for item in following):
            raise KitError(f"statetable row {number} `{row.strip()}` has a level other than "
                           "L, H or - before the next state and L, H or N in it")
        rows.append(([STATETABLE_INPUTS[item] for item in levels],
                     [STATETABLE_INPUTS[item] for item in current],
                     [STATETABLE_NEXT[item] for item in following]))
    return rows


def kit_cell(kit, cell):
    library = parse_liberty_file(kit.liberty)
    found_cells = library.get_groups("cell", cell)
    if len(found_cells) != 1:
        raise KitError(f"{cell} is in {kit.liberty} {len(found_cells)} times, not once")
    group = found_cells[0]
    pins = {}
    arcs = []
    constraints = []
    sequential = {}
    for pin in group.get_groups("pin"):
        name = str(pin.args[0])
        pins[name] = {"direction": str(pin["direction"]),
                      "clock": str(pin["clock"]) == "true",
                      "function": str(pin["function"] or "").strip('"'),
                      "state_function": str(pin["state_function"] or "").strip('"'),
                      "internal_node": str(pin["internal_node"] or "").strip('"'),
                      "clock_gate": sorted(str(attribute.name) for attribute in pin.attributes
                                           if str(attribute.name).startswith("clock_gate_")
                                           and str(attribute.value) == "true")}
        for timing in pin.get_groups("timing"):
            entry = {"pin": name, "related_pin": str(timing["related_pin"]).strip('"'),
                     "timing_type": str(timing["timing_type"] or "combinational"),
                     "timing_sense": str(timing["timing_sense"] or ""),
                     "when": str(timing["when"] or "").strip('"')}
            if pins[name]["direction"] == "output":
                arcs.append(entry)
            else:
                entry["tables"] = {kind for kind in ("rise_constraint", "fall_constraint")
                                   if timing.get_groups(kind)}
                constraints.append(entry)
    for kind in ("ff", "latch"):
        for found in group.get_groups(kind):
            sequential = {"type": kind, "variables": [str(item) for item in found.args]}
            for key in ("clocked_on", "next_state", "enable", "data_in", "clear", "preset",
                        "clear_preset_var1", "clear_preset_var2"):
                if found[key] is not None:
                    sequential[key] = str(found[key]).strip('"')
    tables = group.get_groups("statetable")
    if len(tables) > 1:
        raise KitError(f"{cell} has {len(tables)} statetables; one is read here")
    for found in tables:
        inputs, internal = [str(item).strip('"').split() for item in found.args]
        if found["table"] is None:
            raise KitError(f"{cell}: statetable ({' '.join(inputs)} : {' '.join(internal)}) "
                           "has no table")
        sequential = {"type": "statetable", "inputs": inputs, "variables": internal,
                      "rows": statetable_rows(str(found["table"]), inputs, internal)}
    gating = group["clock_gating_integrated_cell"]
    if gating is not None:
        sequential["clock_gating_integrated_cell"] = str(gating).strip('"')
    return pins, arcs, constraints, sequential


def data_of(description, clock):
    names = []
    for found in description["outputs"].values():
        if found.get("clock") == clock:
            names += [name for name in found.get("data", []) if name not in names]
    return names


def state_pins(states):
    """Pins that a list of side states names, in the order they first appear."""
    return list(dict.fromkeys(name for state in states for name in state))


def side_check(description, item, whens):
    """Our side states of one constraint arc as text, and how they differ from the kit's
    `when` groups of the same arc."""
    pin, clock = item["pin"], item["related_pin"]
    data = data_of(description, clock)
    # asynchronous pins held inactive, or the clock and data around an asynchronous pin
    named = state_pins(item.get("when") or [state for found in item.get("classes", [])
                                            for state in found["states"]])
    order = description.get("machine", {}).get("inputs", named)
    data = [name for name in data if name in named or not named] + \
        sorted(set(named) - set(data), key=order.index)
    problems = []
    if "when" in item:
        side = [name for name in data if name != pin]
        ours = {tuple(state[name] for name in side) for state in item["when"]}
        kit = set()
        for when in whens:
            if not when:
                continue
            try:
                found = when_states(when, side)
            except WhenError as error:
                problems.append(f"kit when {error}")
                continue
            kit |= found
            held = sorted(found & ours)
            if len(held) > 1:
                problems.append(f"kit when `{when}` holds {len(held)} side states that are "
                                f"apart here ({'; '.join(levels_text(side, levels) for levels in held)}): "
                                f"our side states split by {split_by(side, held)} where the "
                                "kit's do not")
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
            label = "captured" if "captured" in found else "forced"
            ours[states] = f"{label} {found[label]} ({found['when']})"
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
    if item["timing_type"].startswith(("setup", "hold", "recovery", "removal", "non_seq",
                                       "min_pulse_width")):
        # a description from before side states were recorded cannot be compared
        problems.append("no side states recorded; discover the cell again")
        return "not recorded", problems
    return "", problems


GATE_ATTRIBUTES = {"clock": "clock_gate_clock_pin", "gate_enable": "clock_gate_enable_pin",
                   "test_enable": "clock_gate_test_pin"}
OPEN_LEVELS = {"latch_posedge": 0, "latch_negedge": 1}


def gate_attributes(description, name):
    """The clock_gate_* attributes a pin of ours stands for; none outside a clock gate."""
    outputs = description["outputs"]
    if not any(found.get("clock_kind") == "gate" for found in outputs.values()):
        return []
    if name in outputs:
        return ["clock_gate_out_pin"] if outputs[name].get("clock_kind") == "gate" else []
    role = description["pins"][name].get("role")
    return [GATE_ATTRIBUTES[role]] if role in GATE_ATTRIBUTES else []


def liberty_function(text):
    """A state_function with & | ~ in the * + ! form that expression() reads."""
    return text.replace("&", "*").replace("|", "+").replace("~", "!")


def sop_text(symbols, minterms):
    if not minterms:
        return "0"
    found = sympy.SOPform(symbols, minterms)
    return str(found).replace("~", "!").replace("&", "*").replace("|", "+")


def kit_latched(sequential, clock, inputs, open_level):
    """What the kit's statetable latches while the clock is at open_level, as {levels of
    inputs: value}, and each place where the table is not such a latch."""
    names, variables = sequential["inputs"], sequential["variables"]
    heading = f"the kit's statetable ({' '.join(names)} : {' '.join(variables)})"
    if sorted(names) != sorted([clock, *inputs]) or len(variables) != 1:
        return {}, [f"{heading} is not one internal node latched from "
                    f"{', '.join(inputs)} on {clock}"]
    latched, problems = {}, []
    for levels in itertools.product((0, 1), repeat=len(names)):
        at = dict(zip(names, levels))
        following = []
        for current in (0, 1):
            found = {current if level == "hold" else level
                     for row_levels, (row_current,), (level,) in sequential["rows"]
                     if all(wanted in (None, given) for wanted, given in zip(row_levels, levels))
                     and row_current in (None, current)}
            if len(found) != 1:
                problems.append(f"{heading} has {'conflicting rows' if found else 'no row'} at "
                                f"{levels_text(names, levels)} {variables[0]}={current}")
            following.append(found.pop() if len(found) == 1 else None)
        if at[clock] == open_level:
            if following[0] is None or following[0] != following[1]:
                problems.append(f"{heading} does not follow its inputs at "
                                f"{levels_text(names, levels)}")
            else:
                latched[tuple(at[name] for name in inputs)] = following[0]
        elif following != [0, 1]:
            problems.append(f"{heading} does not hold at {levels_text(names, levels)}")
    return latched, problems


def gate_check(output, found, kit_pins, kit_sequential):
    """Paragraphs and mismatches of a clock gate's output function and latched enable."""
    group = found["group"]
    clock, inputs = group["clock"], group["inputs"]
    paragraphs, mismatches = [], []

    # output function
    mine = found["function"]
    theirs = kit_pins[output]["state_function"] or kit_pins[output]["function"]
    said = f"{output} function here `{mine}`; in the kit {output} state_function `{theirs}`"
    if not theirs:
        said += ": the kit gives neither a state_function nor a function"
        mismatches.append(f"{output}: the kit gives no state_function")
    elif same_function(mine, liberty_function(theirs)):
        said += ": equal"
    else:
        said += ": they differ at " + "; ".join(
            f"{' '.join(f'{pin}={level}' for pin, level in levels.items())} "
            f"(here {ours}, kit {kits})"
            for levels, ours, kits in differences(mine, liberty_function(theirs)))
        mismatches.append(f"{output}: function {mine} here, state_function {theirs} in the kit")
    paragraphs.append(said + ".")

    # latched enable
    if group["variables"] != kit_sequential["variables"]:
        mismatches.append(f"{output}: internal state {', '.join(group['variables'])} here, "
                          f"{', '.join(kit_sequential['variables'])} in the kit")
    kind = group.get("clock_gating_integrated_cell", "")
    open_level = next((level for prefix, level in OPEN_LEVELS.items()
                       if kind.startswith(prefix)), None)
    if open_level is None:
        mismatches.append(f"{output}: clock_gating_integrated_cell `{kind}` here has no latch "
                          "level read here")
        return paragraphs, mismatches
    latched, problems = kit_latched(kit_sequential, clock, inputs, open_level)
    mismatches += [f"{output}: {problem}" for problem in problems]
    enable = group["enable_function"]
    ours = expression(enable)
    unknown = {symbol.name for symbol in ours.free_symbols} - set(inputs)
    if unknown:
        mismatches.append(f"{output}: enable `{enable}` names {', '.join(sorted(unknown))}, "
                          f"outside {', '.join(inputs)}")
        return paragraphs, mismatches
    table = {tuple(levels): value for levels, value in group["table"]}
    apart, inconsistent = [], []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        value = int(bool(ours.subs({sympy.Symbol(name): bool(level)
                                    for name, level in zip(inputs, levels)})))
        if table.get(levels) != value:
            inconsistent.append(levels_text(inputs, levels))
        if levels in latched and latched[levels] != value:
            apart.append(f"{levels_text(inputs, levels)} (here {value}, kit {latched[levels]})")
    if inconsistent:
        mismatches.append(f"{output}: enable `{enable}` here disagrees with its own table at "
                          f"{'; '.join(inconsistent)}")
    level = "low" if open_level == 0 else "high"
    kit_text = sop_text([sympy.Symbol(name) for name in inputs],
                        [list(levels) for levels, value in sorted(latched.items()) if value])
    said = (f"{group['variables'][0]} latched while {clock} is {level} here `{enable}`; in the "
            f"kit statetable ({' '.join(kit_sequential['inputs'])} : "
            f"{' '.join(kit_sequential['variables'])}) latches `{kit_text}` then and holds "
            f"otherwise")
    if problems:
        said += ": the kit's table is not such a latch"
    elif apart:
        said += ": they differ at " + "; ".join(apart)
        mismatches.append(f"{output}: enable {enable} here, {kit_text} latched in the kit")
    else:
        said += ": equal"
    paragraphs.append(said + ".")
    return paragraphs, mismatches


def condition_check(description, key, conditions, whens):
    """Table rows and mismatches of our conditions of one arc against the kit's `when`
    groups of the same timing type. The output is left out of our states, as the kit's
    `when` does not name it."""
    side = description["outputs"][key[0]]["data"]
    arc = f"arc {key[2]} of {key[0]} from {key[1]}"
    rows, mismatches = [], []
    kit = {}
    for when in whens:
        if not when:
            mismatches.append(f"{arc}: the kit has a group without when")
            continue
        try:
            kit[when] = frozenset(when_states(when, side))
        except WhenError as error:
            mismatches.append(f"{arc}: kit when {error}")
    matched = set()
    for condition in conditions:
        states = frozenset(tuple(state[name] for name in side) for state in condition["states"])
        text = "; ".join(levels_text(side, levels) for levels in sorted(states))
        try:
            covered = when_states(condition["when"], side)
        except WhenError as error:
            mismatches.append(f"{arc}: when {error}")
            covered = None
        if covered is not None and covered != states:
            said = "; ".join(levels_text(side, levels) for levels in sorted(covered))
            mismatches.append(f"{arc}: when `{condition['when']}` here covers {said}, "
                              f"its states {text}")
        partner = [when for when, found in kit.items() if found == states]
        matched.update(partner)
        rows.append(f"| {key[1]} | {key[0]} | {key[2]} | {condition['when']} | {text} | "
                    f"{', '.join(partner) or 'none over the same states'} | "
                    f"{'same' if partner else 'differ'} |")
        if not partner:
            mismatches.append(f"{arc}: when `{condition['when']}` ({text}) has no kit group "
                              "over the same side states")
    for when in kit:
        if when not in matched:
            rows.append(f"| {key[1]} | {key[0]} | {key[2]} | missing |  | {when} | differ |")
            mismatches.append(f"{arc}: kit when `{when}` matches no condition here")
    return rows, mismatches


def names_in(text):
    return set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", text or ""))


LIBERTY_BOTH_ACTIVE = {"L": "low", "H": "high", "N": "unchanged", "T": "toggled",
                       "X": "unknown"}


def asynchronous_check(output, group, kit_sequential, complemented):
    """Paragraph and mismatches of the clear, the preset and the state while both are
    active. complemented is true where the kit's output is its first variable's complement,
    so that our first variable stands for the kit's second."""
    keys = ("clear", "preset", "clear_preset_var1", "clear_preset_var2")
    if not any(key in group or key in kit_sequential for key in keys):
        return [], []
    mine = {key: group.get(key) for key in keys}
    if complemented:
        mine["clear"], mine["preset"] = mine["preset"], mine["clear"]
        mine["clear_preset_var1"], mine["clear_preset_var2"] = \
            mine["clear_preset_var2"], mine["clear_preset_var1"]
    theirs = {key: kit_sequential.get(key) for key in keys}

    def said(found):
        return ", ".join(f"{key} `{found[key]}`" if found[key] else f"no {key}" for key in keys)

    differ = [key for key in keys if (mine[key] is None) != (theirs[key] is None) or
              (mine[key] and (not same_function(mine[key], theirs[key]) if key in keys[:2]
                              else mine[key] != theirs[key]))]
    text = f"{output} here: {said(mine)}"
    if group.get("clear_preset_var1"):
        text += (f" ({output} {LIBERTY_BOTH_ACTIVE[group['clear_preset_var1']]} while both are "
                 "active, as simulated; the second variable is its complement)")
    text += f"; in the kit: {said(theirs)}"
    text += f": they differ in {', '.join(differ)}." if differ else ": equal."
    problems = []
    for key in differ:
        if key in keys[:2]:
            continue
        problem = f"{output}: {key} {mine[key]} here, {theirs[key]} in the kit"
        if key == "clear_preset_var2" and "clear_preset_var1" not in differ:
            problem += ("; no output shows the second variable, so it is written here as the "
                        "complement of the first, which is simulated")
        problems.append(problem)
    return [text], problems


def split_by(pins, states):
    """The pins whose level differs among states, as text."""
    return " and ".join(pin for index, pin in enumerate(pins)
                        if len({levels[index] for levels in states}) > 1)


def state_check(description, key, arc, whens):
    """Table rows and mismatches of the sensitising states of an arc that has no condition
    here against the kit's `when` groups of the same timing type. Each state here is a
    `when` of its own; the stored output is left out, as the kit's `when` does not name it."""
    states = [{name: level for name, level in state.items() if name != key[0]}
              for moves in arc["edges"].values() for found in moves.values() for state in found]
    order = description["machine"]["inputs"]
    side = [name for name in order if name in state_pins(states)]
    ours = sorted({tuple(state[name] for name in side) for state in states})
    name = f"arc {key[2]} of {key[0]} from {key[1]}"
    rows, mismatches = [], []
    kit = {}
    for when in whens:
        if not when:
            continue
        try:
            kit[when] = when_states(when, side)
        except WhenError as error:
            mismatches.append(f"{name}: kit when {error}")
    for levels in ours:
        here = " * ".join(pin if level else f"!{pin}" for pin, level in zip(side, levels))
        holders = [when for when, found in kit.items() if levels in found]
        alone = len(holders) == 1 and kit[holders[0]] & set(ours) == {levels}
        rows.append(f"| {key[1]} | {key[0]} | {key[2]} | {here} | {levels_text(side, levels)} | "
                    f"{', '.join(holders) or 'none'} | {'same' if alone else 'differ'} |")
        if not holders:
            mismatches.append(f"{name}: state {levels_text(side, levels)} here is under no kit "
                              "when")
    for when, found in kit.items():
        held = sorted(found & set(ours))
        if not held:
            rows.append(f"| {key[1]} | {key[0]} | {key[2]} | missing |  | {when} | differ |")
            mismatches.append(f"{name}: kit when `{when}` holds no sensitising state here")
        elif len(held) > 1:
            mismatches.append(f"{name}: kit when `{when}` holds {len(held)} states that are "
                              f"apart here ({'; '.join(levels_text(side, levels) for levels in held)}): "
                              f"our sensitising states split by {split_by(side, held)} where the "
                              "kit's do not")
    if "" not in whens:
        mismatches.append(f"{name}: the kit has no group without when, and one is written here")
    return rows, mismatches


def compare_cell(kit, cell, description):
    kit_pins, kit_arcs, kit_constraints, kit_sequential = kit_cell(kit, cell)
    mismatches = []
    rows = []
    gate = any(found.get("clock_kind") == "gate" for found in description["outputs"].values())

    ours = {name: found for name, found in description["pins"].items()
            if found["direction"] in ("input", "output")}
    internal = {name for name, found in kit_pins.items() if found["direction"] == "internal"}
    variables = {name for found in description["outputs"].values()
                 for name in found["group"].get("variables", [])}
    for name in sorted(set(ours) | set(kit_pins)):
        mine = ours.get(name)
        theirs = kit_pins.get(name)
        if name in internal and not mine:
            rows.append(f"| {name} | {'state variable' if name in variables else 'none'} |  | "
                        f"internal | internal_node {theirs['internal_node'] or 'not given'} |")
            continue
        role = mine.get("role", "") if mine else ""
        if role and "active_level" in mine:
            role += f", active {'high' if mine['active_level'] else 'low'}"
        if role:
            role = f"{role} ({mine.get('role_source', 'name')})"
        attributes = (["clock"] if theirs and theirs["clock"] else []) + \
            (theirs["clock_gate"] if theirs else []) + \
            [key for key in ("clear", "preset") if name in names_in(kit_sequential.get(key, ""))]
        rows.append(f"| {name} | {mine['direction'] if mine else 'missing'} | {role} | "
                    f"{theirs['direction'] if theirs else 'missing'} | {', '.join(attributes)} |")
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
        expected = gate_attributes(description, name)
        if expected != theirs["clock_gate"]:
            mismatches.append(f"pin {name}: {', '.join(expected) or 'no clock_gate attribute'} "
                              f"here, {', '.join(theirs['clock_gate']) or 'none'} in the kit")

    paragraphs = []
    named = [name for name, found in sorted(ours.items())
             if gate and found.get("role") in ("gate_enable", "test_enable")
             and found.get("role_source") == "name"]
    if named:
        paragraphs.append(f"The enable inputs {' and '.join(named)} of this clock gate enter "
                          "its enable only through an OR, so their names decided which is the "
                          "enable and which the test enable.")
    gating = {found["group"]["clock_gating_integrated_cell"]
              for found in description["outputs"].values()
              if "clock_gating_integrated_cell" in found["group"]}
    kit_gating = kit_sequential.get("clock_gating_integrated_cell")
    if gating or kit_gating:
        here = ", ".join(sorted(gating)) or "none"
        verdict = "equal" if gating == {kit_gating} else "they differ"
        paragraphs.append(f"clock_gating_integrated_cell here `{here}`; in the kit "
                          f"`{kit_gating or 'none'}`: {verdict}.")
        if gating != {kit_gating}:
            mismatches.append(f"clock_gating_integrated_cell {here} here, {kit_gating or 'none'} "
                              "in the kit")
    for output, found in description["outputs"].items():
        group = found["group"]
        if group["type"] != kit_sequential.get("type"):
            mismatches.append(f"{output}: group {group['type']} here, "
                              f"{kit_sequential.get('type')} in the kit")
            continue
        if group["type"] == "statetable":
            said, problems = gate_check(output, found, kit_pins, kit_sequential)
            paragraphs += said
            mismatches += problems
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
        paragraphs.append(said + ".")
        if target is None or not same_function(mine_function, target):
            mismatches.append(f"{output}: captured value {mine_function} here, "
                              f"{theirs} with {theirs_function} in the kit")
        for key in ("clocked_on", "enable", "clear", "preset"):
            if (group.get(key) is None) != (kit_sequential.get(key) is None) or \
                    (group.get(key) and not same_function(group[key], kit_sequential[key])):
                mismatches.append(f"{output}: {key} {group.get(key)} here, "
                                  f"{kit_sequential.get(key)} in the kit")
        said, problems = asynchronous_check(output, group, kit_sequential,
                                            target is not None and theirs != kit_state)
        paragraphs += said
        mismatches += problems

    arc_rows = []
    condition_rows = []
    mine_arcs = {}
    for arc in description["arcs"]:
        mine_arcs[(arc["pin"], arc["related_pin"], arc["timing_type"])] = arc
        for output_edge, conditions in arc.get("conditions", {}).items():
            if arc["timing_type"] != "combinational":
                mismatches.append(f"arc {arc['related_pin']} to {arc['pin']} "
                                  f"{arc['timing_type']}: conditions are compared here only on "
                                  "a combinational arc")
                continue
            # a conditional group stands for one output edge, as the kit's combinational_fall
            mine_arcs[(arc["pin"], arc["related_pin"], f"combinational_{output_edge}")] = {
                "timing_sense": arc["timing_sense"], "conditional": conditions}
    kit_by_key = {}
    for arc in kit_arcs:
        kit_by_key.setdefault((arc["pin"], arc["related_pin"], arc["timing_type"]), []).append(arc)
    for key in sorted(set(mine_arcs) | set(kit_by_key)):
        mine = mine_arcs.get(key)
        theirs = kit_by_key.get(key, [])
        kit_senses = sorted({arc["timing_sense"] for arc in theirs})
        states = ""
        if mine and "conditional" in mine:
            states = "; ".join(
                f"when {condition['when']}: " + ", ".join(
                    " ".join(f"{pin}={level}" for pin, level in state.items())
                    for state in condition["states"])
                for condition in mine["conditional"])
        elif mine:
            states = "; ".join(
                f"{key[1]} {edge}, {key[0]} {out}: " + ", ".join(
                    " ".join(f"{pin}={level}" for pin, level in state.items()) for state in found)
                for edge, moves in mine["edges"].items() for out, found in moves.items() if found)
        arc_rows.append(f"| {key[1]} | {key[0]} | {key[2]} | {mine['timing_sense'] if mine else 'missing'} | "
                        f"{', '.join(kit_senses) if theirs else 'missing'} | {states} |")
        if not mine:
            mismatches.append(f"arc {key[1]} to {key[0]} {key[2]} is in the kit only")
            continue
        if not theirs:
            mismatches.append(f"arc {key[1]} to {key[0]} {key[2]} is found here only")
            continue
        if any(sense and sense != mine["timing_sense"] for sense in kit_senses):
            mismatches.append(f"arc {key[1]} to {key[0]} {key[2]}: sense {mine['timing_sense']} "
                              f"here, {', '.join(kit_senses)} in the kit")
        if "conditional" in mine:
            found_rows, problems = condition_check(description, key, mine["conditional"],
                                                   [arc["when"] for arc in theirs])
            condition_rows += found_rows
            mismatches += problems
        elif any(arc["when"] for arc in theirs):
            found_rows, problems = state_check(description, key, mine,
                                               [arc["when"] for arc in theirs])
            condition_rows += found_rows
            mismatches += problems

    constraint_rows = []
    mine_checks = {(item["pin"], item["related_pin"], item["timing_type"]): item
                   for item in description["constraints"]}
    kit_checks, kit_tables = {}, {}
    for item in kit_constraints:
        key = (item["pin"], item["related_pin"], item["timing_type"])
        kit_checks.setdefault(key, []).append(item["when"])
        kit_tables.setdefault(key, set()).update(item["tables"])
    for key in sorted(set(mine_checks) | set(kit_checks)):
        whens = ", ".join(when or "none" for when in kit_checks.get(key, []))
        side, verdict = "", ""
        if key in mine_checks and key in kit_checks:
            mine = mine_checks[key]
            side, problems = side_check(description, mine, kit_checks[key])
            if "when" in mine or "classes" in mine:
                verdict = "differ" if problems else "same"
            if "pulse" in mine:
                # a low pulse is written as fall_constraint, a high one as rise_constraint
                tables = {"low": {"fall_constraint"}, "high": {"rise_constraint"}}[mine["pulse"]]
                side = f"{mine['pulse']} pulse; {side}"
                if tables != kit_tables[key]:
                    problems.append(f"{mine['pulse']} pulse here, "
                                    f"{' and '.join(sorted(kit_tables[key]))} in the kit")
                    verdict = "differ"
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

    body = [line for paragraph in paragraphs for line in (paragraph, "")][:-1]
    conditions = []
    if condition_rows:
        conditions = ["| related pin | pin | timing type | when here | side states here | "
                      "kit when | against kit |", "|---|---|---|---|---|---|---|",
                      *condition_rows, ""]
    lines = [f"## {cell}", "",
             "| pin | direction here | role here (source) | direction in kit | kit attribute |",
             "|---|---|---|---|---|", *rows, "", *body, "",
             "| related pin | pin | timing type | sense here | sense in kit | sensitising states here |",
             "|---|---|---|---|---|---|", *arc_rows, "", *conditions,
             "| related pin | pin | constraint | discovered here | in kit | side states here "
             "| side states against kit |", "|---|---|---|---|---|---|---|",
             *constraint_rows, "", "Mismatches:", ""]
    agreed = ("pins, clock-gate attributes, output function, latched enable, arcs, timing "
              "types, senses, conditions, constraint arcs and their side states" if gate else
              "pins, next state, arcs, timing types, senses, constraint arcs and their side "
              "states")
    if any("active_level" in found for found in ours.values()):
        agreed = ("pins, asynchronous pins, next state, clear and preset with the state while "
                  "both are active, arcs, timing types, senses, sensitising states, constraint "
                  "arcs and their side states")
    lines += [f"- {item}" for item in mismatches] or [f"- none: {agreed} agree with the kit."]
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
             "arc has one class of data states per captured level. Side states of a recovery or "
             "removal arc are the levels of the data inputs in which the clock takes in another "
             "value than the released pin forced, and those of a non-sequential arc between two "
             "asynchronous pins are the levels of the other inputs in which the order of release "
             "decides the stored value; both hold every other asynchronous pin at its inactive "
             "level. An arc whose kit groups carry a `when` has each of its sensitising states "
             "here held against them. A kit group that holds several sensitising or side states "
             "is listed, because each of them is written as a `when` of its own; discovery keeps "
             "apart every state that it simulated, even where a pin's level does not decide the "
             "outcome, and the listing names the pin that splits them.", "",
             provenance("pewter-arcs report-arcs " + " ".join(cells)), ""]
    count = 0
    for cell in cells:
        description = json.loads((build / "discover" / f"{cell}.json").read_text())
        section, mismatches = compare_cell(kit, cell, description)
        lines += section + [""]
        count += len(mismatches)
    return "\n".join(lines), count
