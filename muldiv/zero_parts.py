"""The zero-input output split into the parts of the signal path, from device currents."""

import csv
import os
import sys

from muldiv.loop import command_files, setting, simulate
from muldiv.nodes import BENCH, VALUES, elements, point_lines, read_values
from muldiv.table import run

# Ix = 0 at both ends of the light and full load and both ends of the Iw range
POINTS = (
    ("iy5_iw10", 0.0, 5e-6, 10e-6),
    ("iy15_iw10", 0.0, 15e-6, 10e-6),
    ("iy5_iw20", 0.0, 5e-6, 20e-6),
    ("iy15_iw20", 0.0, 15e-6, 20e-6),
)
CELLS = {"f": 1, "z": 1, "g": -1, "h": -1}
OUTPUT_NET = {"f": "nf", "z": "nf", "g": "n", "h": "n"}
SENSE_RATIO = 4
MIRROR_RATIO = 2
PARTS = ("cells_ic", "cells_ratio", "flip", "chains", "output")

# The parts must add up to iout this closely, or a device is missing from a group
RESIDUAL_LIMIT = 5e-9

# The core comes from the netlist, drawn and extracted where it has a layout
TOP = ("circuits/muldiv.spice",)

TABLE = "zero_parts.csv"
LOG = "zero_parts.log"


def first_definitions(text):
    """The netlist with a repeated subcircuit dropped, as --schematic lists the core's children twice."""
    kept, seen, skipping = [], set(), False
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            skipping = fields[1].lower() in seen
            seen.add(fields[1].lower())
        if not skipping:
            kept.append(line)
        if keyword == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


def local(net):
    """A net by its name inside the core, the same in a schematic and an extraction."""
    for prefix in ("xdut.xcore.", "xdut."):
        if net.startswith(prefix):
            return net[len(prefix):].replace(".", "_")
    return net


def channel(element):
    nets = dict(element.nets)
    return local(nets["d"]), local(nets["g"]), local(nets["s"])


def between(found, first, second, gate=None):
    """Devices whose channel joins the two nets, with the given gate if one is named."""
    chosen = []
    for element in found:
        if element.kind not in ("nfet", "pfet"):
            continue
        drain, gate_net, source = channel(element)
        if {drain, source} == {first, second} and (gate is None or gate_net == gate):
            chosen.append(element)
    if not chosen:
        raise ValueError(f"no device between {first} and {second}")
    return chosen


def cell_output(found, cell):
    """Devices from the cell's own nets into the net that its output drives."""
    chosen = []
    for element in found:
        if element.kind not in ("nfet", "pfet"):
            continue
        drain, _, source = channel(element)
        for inner, outer in ((drain, source), (source, drain)):
            if outer == OUTPUT_NET[cell] and inner.startswith(f"x{cell}_"):
                chosen.append(element)
    if not chosen:
        raise ValueError(f"no output device of cell {cell}")
    return chosen


def groups(found):
    chosen = {f"sense_{cell}": between(found, "vdd", f"x{cell}_p0") for cell in CELLS}
    chosen.update({f"out_{cell}": cell_output(found, cell) for cell in CELLS})
    chosen.update({
        "flip_diode": between(found, "nf", "xsub_nf0"),
        "flip_out": between(found, "n", "xsub_nf1"),
        "copy": between(found, "nf", "xsub_k1"),
        "return": between(found, "xsub_nm0", "0", gate="xsub_rb"),
        "im": between(found, "xsub_nm0", "0", gate="ibias"),
        "n_diode": between(found, "vdd", "xout_pn0"),
        "out_source": between(found, "iout", "xout_po"),
        "out_sink": between(found, "iout", "xout_no"),
    })
    return chosen


def current_vector(element):
    return f"@m.{element.path}.msky130_fd_pr__{element.kind}_g5v0d10v5[id]"


def group_currents(chosen, printed):
    currents = {}
    for name, members in chosen.items():
        total = 0.0
        for element in members:
            vector = current_vector(element)
            if vector not in printed:
                raise ValueError(f"{vector} was not printed")
            total += abs(printed[vector])
        currents[name] = total
    return currents


def split(currents):
    """Parts of the output, in A at iout, and the residual that none of them holds."""
    sign = CELLS
    iout = currents["out_source"] - currents["out_sink"]
    parts = {
        "cells_ic": MIRROR_RATIO * SENSE_RATIO * sum(sign[c] * currents[f"sense_{c}"] for c in CELLS),
        "cells_ratio": MIRROR_RATIO * sum(sign[c] * (currents[f"out_{c}"] - SENSE_RATIO * currents[f"sense_{c}"])
                                          for c in CELLS),
        "flip": MIRROR_RATIO * (currents["flip_out"] - currents["flip_diode"]),
        "chains": MIRROR_RATIO * (currents["return"] - currents["copy"]),
        "output": iout - MIRROR_RATIO * (currents["n_diode"] - currents["im"]),
    }
    return iout, parts, iout - sum(parts.values())


def deck_text(title, includes, bench, vectors, points=POINTS):
    lines = [title, *(f".include {path}" for path in includes), "", bench.rstrip(), "",
             ".control", "set num_threads=1", "set numdgt=10"]
    for point in points:
        lines += point_lines(point)
        lines += [f"print {vector} >> {VALUES}" for vector in vectors]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure():
    folder, header, netlist = command_files()
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")
    for name in (LOG, VALUES, TABLE):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))

    with open(netlist) as file:
        leaves = first_definitions(file.read())
    cleaned = os.path.join(folder, "zero_parts_cells.spice")
    with open(cleaned, "w") as file:
        file.write(leaves)
    texts = [leaves]
    for path in TOP:
        with open(os.path.abspath(path)) as file:
            texts.append(file.read())
    bench = BENCH.format(vdd=f"{vdd:g}")
    chosen = groups(elements("\n".join(texts), bench))
    vectors = sorted({current_vector(element) for members in chosen.values() for element in members})

    title = f"zero_parts: zero-input output by part at {corner}"
    deck = os.path.join(folder, "zero_parts.sp")
    with open(deck, "w") as file:
        file.write(deck_text(title, [header, cleaned, *(os.path.abspath(name) for name in TOP)], bench, vectors))
    simulate(folder, deck, LOG)
    printed = read_values(os.path.join(folder, VALUES), POINTS)

    figures, rows = [], []
    for name, *_ in POINTS:
        iout, parts, residual = split(group_currents(chosen, printed[name]))
        if abs(residual) > RESIDUAL_LIMIT:
            raise ValueError(f"{name}: the parts miss iout by {residual * 1e9:.1f} nA")
        rows.append([name, f"{iout * 1e6:.4f}", *(f"{parts[part] * 1e6:.4f}" for part in PARTS)])
        figures.append((f"iout_{name}_ua", iout * 1e6))
        figures += [(f"{part}_{name}_ua", parts[part] * 1e6) for part in PARTS]

    with open(os.path.join(folder, TABLE), "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["point", "iout_ua", *(f"{part}_ua" for part in PARTS)])
        writer.writerows(rows)
    return figures


def main():
    return run(measure, "muldiv.zero_parts")


if __name__ == "__main__":
    sys.exit(main())
