"""Readers of SPICE netlists, shared by the model and the budget benches."""
import os

from muldiv.loop import logical_lines


def element_nodes(fields):
    """Start and end of the node fields of an element line, or None for other lines."""
    kind = fields[0][0].lower()
    if kind == "m":
        return 1, 5
    if kind == "x":
        plain = [index for index, field in enumerate(fields) if "=" not in field]
        return 1, plain[-1]
    return None


def subcircuits(text):
    """Ports and element lines of every subcircuit, the first definition of each as in ngspice."""
    cells, name = {}, None
    for line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name, ports, elements = fields[1].lower(), [port.lower() for port in fields[2:] if "=" not in port], []
        elif keyword == ".ends" and name is not None:
            cells.setdefault(name, (ports, elements))
            name = None
        elif name is not None and element_nodes(fields) is not None:
            elements.append(fields)
    return cells


def upper_levels(includes, text):
    """The bench's own includes that the netlist does not already define."""
    defined = set(subcircuits(text))
    kept = []
    for path in includes:
        cells = set(subcircuits(open_text(path)))
        if not cells:
            raise ValueError(f"{path} defines no subcircuit")
        if not cells <= defined:
            kept.append(os.path.abspath(path))
    return kept


def open_text(path):
    with open(path) as file:
        return file.read()
