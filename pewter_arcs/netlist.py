"""Cell netlists cut from the kit, and their structure."""

import re
from pathlib import Path


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def cut_cell(netlist_text, cell):
    """The cell's subcircuit and its PM_ parasitic subcircuits, ready for the OSDI model.

    Devices get an N prefix, because ngspice routes N instances to OSDI models, and lose
    W=, because BSIM-CMG takes the fin count.
    """
    kept = []
    keep = False
    found = False
    for line in logical_lines(netlist_text):
        match = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if match:
            name = match.group(1)
            keep = name == cell or name.startswith(f"PM_{cell}%")
            found = found or name == cell
        if not keep:
            continue
        if re.match(r"M\S*\s", line):
            line = "N" + line
            line = re.sub(r"\s+W=\S+", "", line)
        kept.append(line)
        if line.lower().startswith(".ends"):
            keep = False
    if not found:
        raise NetlistError(f"{cell} has no subcircuit in the netlist")
    return "\n".join(kept) + "\n"


def prepare(kit, cell, build):
    """Write build/cells/<flavour>/<cell>.sp once and return its path."""
    path = Path(build) / "cells" / kit.flavour / f"{cell}.sp"
    text = f"* {cell} cut from {kit.netlist.name} for BSIM-CMG OSDI\n" + \
        cut_cell(Path(kit.netlist).read_text(), cell)
    if not path.is_file() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return path


def subcircuits(text):
    """Subcircuit name -> (ports, element lines), names lower-cased as SPICE reads them."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:]], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current][1].append([word.lower() for word in words if "=" not in word
                                      and not word.startswith("$")])
    return found


class _Union:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def structure(text, cell):
    """Flatten the cell, merge nodes joined by resistors and classify its ports.

    A port on device bulks is a supply (VDD on p-type bulks, VSS on n-type), a port
    that reaches a drain or source is an output, and one that reaches only gates is an input.
    gate_nodes are the internal nodes on a net that reaches a device gate; a node between
    two channels in series is not one.
    """
    circuits = subcircuits(text)
    top = cell.lower()
    if top not in circuits:
        raise NetlistError(f"{cell} has no subcircuit")
    ports, elements = circuits[top]
    union = _Union()
    devices = []

    def expand(elements, mapping, prefix):
        for words in elements:
            name = words[0]
            kind = name[0]
            if kind == "x":
                child = words[-1]
                if child not in circuits:
                    raise NetlistError(f"{cell}: {name} calls unknown subcircuit {child}")
                child_ports, child_elements = circuits[child]
                nodes = words[1:-1]
                if len(nodes) != len(child_ports):
                    raise NetlistError(f"{cell}: {name} has {len(nodes)} nodes, "
                                       f"{child} has {len(child_ports)} ports")
                inner = {port: mapping(node) for port, node in zip(child_ports, nodes)}
                expand(child_elements,
                       lambda node, inner=inner, scope=f"{prefix}{name}.": inner.get(node, scope + node),
                       f"{prefix}{name}.")
            elif kind == "r":
                union.join(mapping(words[1]), mapping(words[2]))
            elif kind in "mn" and len(words) >= 6:
                drain, gate, source, bulk = (mapping(node) for node in words[1:5])
                devices.append({"name": prefix + name, "model": words[5], "drain": drain,
                                "gate": gate, "source": source, "bulk": bulk})

    expand(elements, lambda node: node, "")
    for port in ports:
        union.find(port)

    roles = {}
    for port in ports:
        net = union.find(port)
        reach = set()
        for device in devices:
            for terminal in ("drain", "gate", "source", "bulk"):
                if union.find(device[terminal]) == net:
                    reach.add((terminal, "p" if device["model"].startswith("p") else "n"))
        if ("bulk", "p") in reach:
            roles[port] = "power"
        elif ("bulk", "n") in reach:
            roles[port] = "ground"
        elif any(terminal in ("drain", "source") for terminal, _ in reach):
            roles[port] = "output"
        elif reach:
            roles[port] = "input"
        else:
            roles[port] = "unconnected"
    names = {port.lower(): port for port in _port_names(text, cell)}
    gates = {union.find(device["gate"]) for device in devices}
    inside = set(ports)
    return {"ports": [names[port] for port in ports],
            "roles": {names[port]: role for port, role in roles.items()},
            "devices": len(devices),
            "gate_nodes": sorted(node for node in union.parent
                                 if node not in inside and union.find(node) in gates)}


def _port_names(text, cell):
    for line in logical_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise NetlistError(f"{cell} has no subcircuit")
