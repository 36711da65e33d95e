"""The ASAP7 kit as installed: netlists, models, the SEQ Liberty and the LEF."""

import difflib
import functools
import glob
import os
import re
from pathlib import Path

FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
CORNERS = {"tt": "TT", "ff": "FF", "ss": "SS"}

HEADER_NUMBERS = [
    "nom_voltage", "nom_temperature", "nom_process",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
]
HEADER_UNITS = ["time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                "pulling_resistance_unit"]


class KitError(Exception):
    pass


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise KitError(f"${name} is not set")
    return Path(value)


def _one(pattern, what):
    found = sorted(glob.glob(str(pattern)))
    if not found:
        raise KitError(f"no {what} at {pattern}")
    return Path(found[-1])


class Kit:
    def __init__(self, flavour="R", corner="tt"):
        if flavour not in FLAVOURS:
            raise KitError(f"unknown flavour {flavour!r}; the kit has {', '.join(FLAVOURS)}")
        if corner not in CORNERS:
            raise KitError(f"unknown corner {corner!r}; the kit has {', '.join(CORNERS)}")
        self.flavour = flavour
        self.corner = corner
        pdk = _environment("PDK_ROOT") / "asap7"
        flow = _environment("FLOW_HOME") / "platforms" / "asap7"
        self.netlist = pdk / "netlist" / f"asap7sc7p5t_28_{flavour}.sp"
        self.models = pdk / "models" / "ngspice" / f"7nm_{CORNERS[corner]}.pm"
        self.osdi = pdk / "models" / "osdi" / "bsimcmg.osdi"
        self.liberty_pattern = (flow / "lib" / "NLDM" /
                                f"asap7sc7p5t_SEQ_{FLAVOURS[flavour]}_{CORNERS[corner]}_nldm_*.lib")
        self.lef_pattern = flow / "lef" / f"asap7sc7p5t_28_{flavour}_1x_*.lef"
        for path in (self.netlist, self.models, self.osdi):
            if not path.is_file():
                raise KitError(f"kit file missing: {path}")

    @property
    def liberty(self):
        return _one(self.liberty_pattern, "SEQ Liberty")

    def logic_libraries(self):
        """The kit's combinational Liberty files of this flavour and corner (gzipped)."""
        flow = _environment("FLOW_HOME") / "platforms" / "asap7" / "lib" / "NLDM"
        return [_one(flow / f"asap7sc7p5t_{group}_{FLAVOURS[self.flavour]}_"
                            f"{CORNERS[self.corner]}_nldm_*.lib.gz", f"{group} Liberty")
                for group in ("AO", "INVBUF", "OA", "SIMPLE")]

    @property
    def lef(self):
        return _one(self.lef_pattern, "cell LEF")

    def full_name(self, cell):
        suffix = f"_ASAP7_75t_{self.flavour}"
        return cell if cell.endswith(suffix) else cell + suffix

    def confirm(self, cell):
        """The kit's name for a requested cell, matched without regard to case; a full name of
        another flavour, or an unknown name, stops with what to give instead."""
        other = re.search(r"_ASAP7_75t_(R|L|SL)$", cell, re.I)
        if other and other.group(1).upper() != self.flavour:
            raise KitError(f"{cell} is a cell of flavour {other.group(1).upper()}; pass "
                           f"--flavour {other.group(1).upper()} or the short name")
        name = self.full_name(cell[:other.start()] if other else cell)
        cells = netlist_cells(self.netlist)
        by_case = {known.lower(): known for known in cells}
        if name.lower() in by_case:
            return by_case[name.lower()]
        near = difflib.get_close_matches(name.lower(), sorted(by_case), n=5, cutoff=0.5)
        hint = ", ".join(by_case[known] for known in near) if near else "none close"
        raise KitError(f"{name} is not in {self.netlist.name}; nearest kit cells: {hint}")

    def area(self, cell):
        return lef_area(self.lef, cell)

    def header(self):
        return liberty_header(self.liberty)

    def cell_tables(self, cell):
        return liberty_cell_indices(self.liberty, cell)


@functools.lru_cache(maxsize=None)
def netlist_cells(path):
    names = set()
    with open(path) as handle:
        for line in handle:
            if line[:7].lower() == ".subckt":
                name = line.split()[1]
                if not name.startswith("PM_"):
                    names.add(name)
    return frozenset(names)


def lef_area(path, cell):
    text = Path(path).read_text()
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$",
                      text, re.M | re.S)
    if not match:
        raise KitError(f"{cell} has no MACRO in {path}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
    if not size:
        raise KitError(f"{cell} has no SIZE in {path}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


@functools.lru_cache(maxsize=4)
def parse_liberty_file(path):
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise KitError(f"Liberty file missing: {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise KitError(f"{path}: Liberty does not parse: {error}") from error


def _number(library, name, path):
    try:
        value = library[name]
    except KeyError:
        value = None
    if value is None:
        raise KitError(f"{path}: header lacks {name}")
    try:
        return float(value)
    except (TypeError, ValueError) as error:
        raise KitError(f"{path}: header {name} is not a number: {value!r}") from error


def _indices(group, path):
    found = {}
    for key in ("index_1", "index_2", "index_3"):
        try:
            raw = group[key]
        except KeyError:
            continue
        if raw is None:
            continue
        text = raw[0] if isinstance(raw, list) else raw
        try:
            found[key] = [float(item) for item in str(text).replace('"', "").split(",")]
        except ValueError as error:
            raise KitError(f"{path}: {group.group_name} {group.args} has a garbled {key}") from error
    return found


@functools.lru_cache(maxsize=4)
def liberty_header(path):
    library = parse_liberty_file(path)
    header = {"path": str(path), "name": str(library.args[0])}
    for name in HEADER_NUMBERS:
        header[name] = _number(library, name, path)
    for name in HEADER_UNITS:
        value = library[name]
        if value is None:
            raise KitError(f"{path}: header lacks {name}")
        header[name] = str(value).strip('"')
    load_unit = library["capacitive_load_unit"]
    if load_unit is None:
        raise KitError(f"{path}: header lacks capacitive_load_unit")
    header["capacitive_load_unit"] = [float(load_unit[0]), str(load_unit[1])]
    if header["time_unit"] != "1ps" or header["capacitive_load_unit"] != [1.0, "ff"]:
        raise KitError(f"{path}: units {header['time_unit']} and "
                       f"{header['capacitive_load_unit']} are not the 1ps and 1ff this reader takes")
    if header["voltage_unit"] != "1V" or header["leakage_power_unit"] != "1pW":
        raise KitError(f"{path}: voltage or leakage unit is not 1V and 1pW")

    conditions = library.get_groups("operating_conditions")
    if not conditions:
        raise KitError(f"{path}: header has no operating_conditions")
    condition = conditions[0]
    header["operating_conditions"] = {
        "name": str(condition.args[0]),
        "process": _number(condition, "process", path),
        "temperature": _number(condition, "temperature", path),
        "voltage": _number(condition, "voltage", path),
    }
    header["default_operating_conditions"] = str(library["default_operating_conditions"])
    header["voltage_map"] = [[str(item[0]), float(item[1])]
                             for item in library.get_attributes("voltage_map")]

    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            name = str(group.args[0])
            if name == "waveform_template_name":
                continue
            variables = []
            for key in ("variable_1", "variable_2", "variable_3"):
                value = group[key]
                if value is not None:
                    variables.append(str(value))
            templates[name] = {"kind": kind, "variables": variables, **_indices(group, path)}
    if not templates:
        raise KitError(f"{path}: header has no table templates")
    header["templates"] = templates

    vdd = header["operating_conditions"]["voltage"]
    if vdd != header["nom_voltage"]:
        raise KitError(f"{path}: operating voltage {vdd} differs from nom_voltage")
    for edge in ("rise", "fall"):
        if header[f"input_threshold_pct_{edge}"] != header["input_threshold_pct_rise"]:
            raise KitError(f"{path}: rise and fall input thresholds differ")
    return header


def thresholds(header):
    """Threshold fractions, one set for both edges (the kit's header gives equal ones)."""
    values = {
        "input": header["input_threshold_pct_rise"] / 100,
        "output": header["output_threshold_pct_rise"] / 100,
        "slew_lower": header["slew_lower_threshold_pct_rise"] / 100,
        "slew_upper": header["slew_upper_threshold_pct_rise"] / 100,
    }
    for name, rise_key, fall_key in (
            ("output", "output_threshold_pct_rise", "output_threshold_pct_fall"),
            ("slew_lower", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
            ("slew_upper", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")):
        if header[rise_key] != header[fall_key]:
            raise KitError(f"rise and fall {name} thresholds differ; this reader takes equal ones")
    if not 0 < values["slew_lower"] < values["slew_upper"] < 1:
        raise KitError("slew thresholds are out of order")
    return values


@functools.lru_cache(maxsize=16)
def liberty_cell_indices(path, cell):
    """Every table index of one kit cell, keyed by (pin, related pin, group, timing type, when, table)."""
    library = parse_liberty_file(path)
    try:
        group = library.get_group("cell", cell)
    except Exception:
        group = None
    if group is None:
        raise KitError(f"{cell} is not in {path}")
    tables = {}
    for pin in group.get_groups("pin"):
        pin_name = str(pin.args[0])
        for kind in ("timing", "internal_power"):
            for arc in pin.get_groups(kind):
                related = str(arc["related_pin"] or "").strip('"')
                timing_type = str(arc["timing_type"] or "")
                when = str(arc["when"] or "").strip('"')
                pg_pin = str(arc["related_pg_pin"] or "")
                for table in arc.groups:
                    key = (pin_name, related, kind, timing_type, when, pg_pin, table.group_name)
                    tables[key] = _indices(table, path)
    return tables
