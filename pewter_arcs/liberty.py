"""Liberty writer: the kit's header units and thresholds, our own tables."""

import numpy as np

HEADER_ORDER = [
    ("time_unit", True), ("voltage_unit", True), ("current_unit", True),
    ("leakage_power_unit", True), ("pulling_resistance_unit", True),
]
THRESHOLDS = [
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
]


GATE_PINS = {"clock": "clock_gate_clock_pin", "gate_enable": "clock_gate_enable_pin",
             "test_enable": "clock_gate_test_pin"}


class LibertyError(Exception):
    pass


def number(value):
    if value is None or not np.isfinite(value):
        raise LibertyError(f"no value to write: {value}")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def numbers(values):
    return ", ".join(number(value) for value in values)


def when_text(state):
    """'D=0 QN=1' -> '!D * QN'."""
    terms = []
    for item in state.split():
        pin, level = item.split("=")
        terms.append(pin if level == "1" else f"!{pin}")
    return " * ".join(terms)


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, name, template, index_1, index_2, values):
        self.open(f"{name} ({template})")
        self.line(f'index_1 ("{numbers(index_1)}");')
        if index_2 is not None:
            self.line(f'index_2 ("{numbers(index_2)}");')
            rows = [f'"{numbers(row)}"' for row in values]
            self.line("values ( \\")
            for position, row in enumerate(rows):
                self.line(f"  {row}{', ' if position < len(rows) - 1 else ''}\\")
            self.line(");")
        else:
            self.line(f'values ("{numbers(values)}");')
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


def header(writer, name, kit_header, comment):
    writer.open(f"library ({name})")
    writer.line(f'comment : "{comment}";')
    writer.line("delay_model : table_lookup;")
    writer.line("capacitive_load_unit (1,ff);")
    for key, quoted in HEADER_ORDER:
        writer.line(f'{key} : "{kit_header[key]}";' if quoted else f"{key} : {kit_header[key]};")
    for pin, voltage in kit_header["voltage_map"]:
        if pin in ("VDD", "VSS"):
            writer.line(f"voltage_map ({pin}, {number(voltage)});")
    for key in THRESHOLDS:
        writer.line(f"{key} : {number(kit_header[key])};")
    writer.line(f"nom_process : {number(kit_header['nom_process'])};")
    writer.line(f"nom_temperature : {number(kit_header['nom_temperature'])};")
    writer.line(f"nom_voltage : {number(kit_header['nom_voltage'])};")
    condition = kit_header["operating_conditions"]
    writer.open(f"operating_conditions ({condition['name']})")
    writer.line(f"process : {number(condition['process'])};")
    writer.line(f"temperature : {number(condition['temperature'])};")
    writer.line(f"voltage : {number(condition['voltage'])};")
    writer.close()
    writer.line(f"default_operating_conditions : {kit_header['default_operating_conditions']};")
    for template, found in sorted(kit_header["templates"].items()):
        writer.open(f"{found['kind']} ({template})")
        for position, variable in enumerate(found["variables"], start=1):
            writer.line(f"variable_{position} : {variable};")
        for key in ("index_1", "index_2", "index_3"):
            if key in found:
                writer.line(f'{key} ("{numbers(found[key])}");')
        writer.close()


def cell_group(writer, cell, area, description, result):
    writer.open(f"cell ({cell})")
    writer.line(f"area : {number(area)};")
    gates = {found["group"].get("clock_gating_integrated_cell")
             for found in description["outputs"].values()} - {None}
    if len(gates) > 1:
        raise LibertyError(f"{cell}: outputs disagree on the clock gate, {sorted(gates)}")
    for kind in gates:
        writer.line(f"clock_gating_integrated_cell : {kind};")
    leakage = result.leakage
    writer.line(f"cell_leakage_power : {number(np.mean([row['power_pw'] for row in leakage]))};")
    for pin, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        writer.open(f"pg_pin ({pin})")
        writer.line(f"pg_type : {kind};")
        writer.line(f'voltage_name : "{pin}";')
        writer.close()
    for row in leakage:
        writer.open("leakage_power ()")
        writer.line(f'when : "{when_text(" ".join(f"{k}={v}" for k, v in row["state"].items()))}";')
        writer.line(f"value : {number(row['power_pw'])};")
        writer.line("related_pg_pin : VDD;")
        writer.close()

    pins = description["pins"]
    for output, found in description["outputs"].items():
        group = found["group"]
        if group["type"] == "ff":
            writer.open(f"ff ({', '.join(group['variables'])})")
            writer.line(f'clocked_on : "{group["clocked_on"]}";')
            writer.line(f'next_state : "{group["next_state"]}";')
        elif group["type"] == "latch":
            writer.open(f"latch ({', '.join(group['variables'])})")
            writer.line(f'enable : "{group["enable"]}";')
            writer.line(f'data_in : "{group["data_in"]}";')
        elif group["type"] == "statetable":
            statetable(writer, group)
            continue
        else:
            raise LibertyError(f"{cell}: group {group['type']} is not written yet")
        for key in ("clear", "preset"):
            if key in group:
                writer.line(f'{key} : "{group[key]}";')
        for key in ("clear_preset_var1", "clear_preset_var2"):
            if key in group:
                writer.line(f"{key} : {group[key]};")
        writer.close()

    for pin in description["machine"]["inputs"]:
        writer.open(f"pin ({pin})")
        writer.line("direction : input;")
        if pins[pin].get("role") in ("clock", "enable"):
            writer.line("clock : true;")
        if gates and pins[pin].get("role") in GATE_PINS:
            writer.line(f"{GATE_PINS[pins[pin]['role']]} : true;")
        writer.line("related_power_pin : VDD;")
        writer.line("related_ground_pin : VSS;")
        capacitance = result.capacitance[pin]
        writer.line(f"capacitance : {number(max(capacitance['rise'], capacitance['fall']))};")
        writer.line(f"rise_capacitance : {number(capacitance['rise'])};")
        writer.line(f"fall_capacitance : {number(capacitance['fall'])};")
        for (constrained, related, timing_type, when), entry in sorted(result.constraints.items()):
            if constrained != pin or entry["failed"]:
                continue
            writer.open("timing ()")
            writer.line(f'related_pin : "{related}";')
            writer.line(f"timing_type : {timing_type};")
            if when:
                # a pulse class's when is already a Liberty expression
                writer.line(f'when : "{when_text(when) if "=" in when else when}";')
            # a latch enable's pulse width has only the pulse that opens it
            for name in ("rise_constraint", "fall_constraint"):
                if name in entry:
                    edge = name.split("_")[0]
                    writer.table(name, entry["template"],
                                 entry.get(f"{edge}_index_1", entry["index_1"]),
                                 entry.get(f"{edge}_index_2", entry["index_2"]), entry[name])
            writer.close()
        table = result.tables.get((pin, "", "internal_power"))
        if table and table.get("written"):
            for state, group in sorted(table["groups"].items()):
                writer.open("internal_power ()")
                writer.line(f'when : "{when_text(state)}";')
                writer.line("related_pg_pin : VDD;")
                # a latch enable has no closing edge in a state that its opening edge moves
                for name in ("rise_power", "fall_power"):
                    if name in group:
                        writer.table(name, "passive_power_template_7x1", table["index_1"],
                                     None, group[name])
                writer.close()
        writer.close()

    for output in description["machine"]["outputs"]:
        writer.open(f"pin ({output})")
        writer.line("direction : output;")
        if gates:
            writer.line("clock_gate_out_pin : true;")
            writer.line(f'state_function : "{description["outputs"][output]["function"]}";')
        else:
            writer.line(f'function : "{description["outputs"][output]["function"]}";')
        writer.line("related_power_pin : VDD;")
        writer.line("related_ground_pin : VSS;")
        arcs = [(key, table) for key, table in result.tables.items()
                if key[0] == output and len(key) == 3 and "values" in table]
        if arcs:
            writer.line(f"max_capacitance : {number(max(max(t['index_2']) for _, t in arcs))};")
        for (pin, related, timing_type), table in arcs:
            values = table["values"]
            writer.open("timing ()")
            writer.line(f'related_pin : "{related}";')
            writer.line(f"timing_sense : {table['arc']['timing_sense']};")
            writer.line(f"timing_type : {timing_type};")
            # a set or reset arc moves the output one way
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if name in values:
                    writer.table(name, "delay_template_7x7", table["index_1"],
                                 table["index_2"], values[name])
            writer.close()
            # a clock gate's falling output in each enable state, as the kit has it
            for when, condition in sorted(table.get("conditions", {}).items()):
                edge = condition["output_edge"]
                writer.open("timing ()")
                writer.line(f'related_pin : "{related}";')
                writer.line(f"timing_sense : {table['arc']['timing_sense']};")
                kind = condition.get("timing_type") or f"{timing_type}_{edge}"
                writer.line(f"timing_type : {kind};")
                writer.line(f'when : "{when}";')
                for name in (f"cell_{edge}", f"{edge}_transition"):
                    writer.table(name, "delay_template_7x7", table["index_1"], table["index_2"],
                                 condition["values"][name])
                writer.close()
            # the power groups of a pin with several arcs are written once, with its first
            groups = table["power_groups"] if "power_groups" in table else {"": values}
            for state, group in sorted(groups.items()):
                writer.open("internal_power ()")
                writer.line(f'related_pin : "{related}";')
                if state:
                    writer.line(f'when : "{when_text(state)}";')
                writer.line("related_pg_pin : VDD;")
                for name in ("rise_power", "fall_power"):
                    if name in group:
                        writer.table(name, "power_template_7x7", table["index_1"],
                                     table["index_2"], group[name])
                writer.close()
        writer.close()
    writer.close()


def statetable(writer, group):
    """A clock gate's latch as the kit writes it: the enable taken in while the clock is low,
    held while it is high, and the internal pin it drives."""
    clock, inputs, (state,) = group["clock"], group["inputs"], group["variables"]
    rows = []
    for levels, value in group["table"]:
        if len(levels) != len(inputs) or value not in (0, 1):
            raise LibertyError(f"statetable row {levels} : {value} does not fit {inputs}")
        rows.append(" ".join(["L"] + ["H" if level else "L" for level in levels]) +
                    f" : - : {'H' if value else 'L'}")
    if len(rows) != 1 << len(inputs):
        raise LibertyError(f"statetable holds {len(rows)} of {1 << len(inputs)} enable rows")
    rows.append(" ".join(["H"] + ["-"] * len(inputs)) + " : - : N")
    writer.open(f'statetable ("{" ".join([clock] + inputs)}", "{state}")')
    writer.line(f'table : "{rows[0]}, \\')
    for row in rows[1:-1]:
        writer.line(f"  {row}, \\")
    writer.line(f'  {rows[-1]}";')
    writer.close()
    writer.open(f"pin ({state})")
    writer.line("direction : internal;")
    writer.line(f'internal_node : "{state}";')
    writer.close()


def write_library(path, name, kit_header, comment, cells, banner):
    """cells: list of (cell name, area, description, result)."""
    writer = Writer()
    for line in banner:
        writer.line(f"/* {line} */")
    header(writer, name, kit_header, comment)
    for cell, area, description, result in cells:
        cell_group(writer, cell, area, description, result)
    writer.close()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(writer.text())
    return path
