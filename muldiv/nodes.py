"""Time constants of the slow nodes and the supply current by branch, on the schematic."""

import csv
import os
import re
import sys
from dataclasses import dataclass

from muldiv.loop import command_files, placed_lines, setting, simulate
from muldiv.table import run

# the core's schematic includes the squarer and subtractor, which the device walk must see
NON_LEAF = ("circuits/muldiv_core.spice", "circuits/muldiv_squarer.spice", "circuits/muldiv_subtractor.spice",
            "circuits/muldiv.spice")

# Slow nodes, as the net, its role, and the devices whose gm (or conductance,
# for a resistor) sets its time constant, as paths below xdut. A pair of paths
# is a series stack with one gate, the lower device first.
CELLS = "fghz"
NODES = (
    ("hx", "xdut.hx", "ix PMOS gate line", "follower XFPX", ("xsplit.xfpx",)),
    ("hy", "xdut.hy", "iy PMOS gate line", "follower XFPY", ("xsplit.xfpy",)),
    ("gx", "xdut.xsplit.gx", "ix input gate line", "follower XFX", ("xsplit.xfx",)),
    ("gy", "xdut.xsplit.gy", "iy input gate line", "follower XFY", ("xsplit.xfy",)),
    *((f"g_{cell}", f"xdut.xcore.x{cell}.g", f"sense line g, cell {cell}", "follower XLS",
       (f"xcore.x{cell}.xls",)) for cell in CELLS),
    *((f"a_{cell}", f"xdut.xcore.a{cell}", f"node a, cell {cell}", "diode MA",
       (f"xcore.x{cell}.xma1", f"xcore.x{cell}.xma2")) for cell in CELLS),
    *((f"c_{cell}", f"xdut.c{cell}", f"node c, cell {cell}", "diode MD", (f"xcore.x{cell}.xmd",)) for cell in CELLS),
    ("n", "xdut.n", "subtractor node n", "diode XPN0", ("xout.xpn0",)),
    ("nf", "xdut.xcore.nf", "flip diode nf", "flip units XNF0",
     tuple((f"xcore.xsub.xnf0{unit}1", f"xcore.xsub.xnf0{unit}2") for unit in "abcdefgh")),
    ("rc", "xdut.xcore.xsub.rc", "cancellation diode rc", "diode XNK0", ("xcore.xsub.xnk0",)),
)

# Operating points as (name, Ix, Iy, Iw): both ends of the step bench's Iy,
# the upper one being the idd point
POINTS = (
    ("iy_low", 15e-6, 1e-6, 10e-6),
    ("idd", 15e-6, 15e-6, 10e-6),
)
SUPPLY_POINT = "idd"
SOURCES = ("iix", "iiy", "iiw")

# Branches of the supply current, by the instance path below xdut; first match wins
BRANCHES = (
    ("splitter", r"xsplit\."),
    ("bias", r"xbias\."),
    ("Iw bank", r"xbank\."),
    *((f"squarer {cell}", rf"xcore\.x{cell}\.") for cell in CELLS),
    ("subtractor", r"xcore\.xsub\."),
    ("splitter copies in the core", r"xcore\.x[^.]+$"),
    ("output mirror", r"xout\."),
)

# The sum of the branches must match the supply's own current this closely.
# Gate and junction currents are left out of the branches.
SUPPLY_TOLERANCE = 0.005

NODE_TABLE = "nodes.csv"
BRANCH_TABLE = "branches.csv"
LOG = "nodes.log"
VALUES = "nodes_values.txt"

MOS = re.compile(r"sky130_fd_pr__([np]fet)_g5v0d10v5$")
MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY = re.compile(r"sky130_fd_pr__res_high_po(_\w+)?$")
VALUE = re.compile(r"^\s*(@\S+|supply_total)\s*=\s*(\S+)\s*$")
POINT_MARK = re.compile(r"^\s*nodes_point\s+(\w+)\s*$")

# Small-signal quantities of each MOS. The c matrix is the intrinsic charge
# model only, so overlap and junction capacitances are added apart.
TERMINALS = "dgsb"
MATRIX = tuple(f"c{row}{column}" for row in TERMINALS for column in TERMINALS)
PAIRS = (("cgso", "g", "s"), ("cgdo", "g", "d"), ("cgbo", "g", "b"), ("capbd", "b", "d"), ("capbs", "b", "s"))
MOS_QUANTITIES = ("gm", "gds", "gmbs", "id", *MATRIX, *(name for name, _, _ in PAIRS))

BENCH = """\
* inputs through the upstream source impedance
Iix 0 ix dc 15u
Rix ix 0 100meg
Cix ix 0 1p
Iiy 0 iy dc 15u
Riy iy 0 100meg
Ciy iy 0 1p
Iiw 0 iw dc 10u
Riw iw 0 100meg
Ciw iw 0 1p
Iib 0 ibias dc 10u
Rib ibias 0 100meg
Cib ibias 0 1p

* PFC current-loop input
Vsense iout pin 0
Rload pin load 1k
Vload load 0 0.5
Cload iout 0 5p

Vdd vdd 0 {vdd}
Xdut vdd 0 ix iy iw ibias iout muldiv
"""


@dataclass(frozen=True)
class Element:
    path: str
    kind: str
    nets: tuple

    def on(self, net):
        return [terminal for terminal, name in self.nets if name == net]


# Netlist

def elements(text, bench):
    """Every kit device and plain capacitor under the testbench, with its nets."""
    found = []
    for cell, fields, placements in placed_lines(text, bench):
        name = fields[0].lower()
        nodes = [field.lower() for field in fields[1:] if "=" not in field]
        for path, nets in placements:
            def net(node):
                return nets.get(node, node if node == "0" else f"{path}.{node}")

            if name[0] == "x" and nodes and MOS.match(nodes[-1]):
                if len(nodes) != 5:
                    raise ValueError(f"{cell}: {fields[0]} has {len(nodes) - 1} terminals, expected 4")
                kind = MOS.match(nodes[-1]).group(1)
                found.append(Element(f"{path}.{name}", kind, tuple(zip(TERMINALS, map(net, nodes[:4])))))
            elif name[0] == "x" and nodes and nodes[-1] == MIM:
                found.append(Element(f"{path}.{name}", "mim", tuple(zip(("1", "2"), map(net, nodes[:2])))))
            elif name[0] == "x" and nodes and POLY.match(nodes[-1]):
                kind = "poly" if POLY.match(nodes[-1]).group(1) is None else "poly_wide"
                found.append(Element(f"{path}.{name}", kind, tuple(zip(("1", "2", "b"), map(net, nodes[:3])))))
            elif name[0] == "c":
                found.append(Element(f"{path}.{name}", "cap", tuple(zip(("1", "2"), map(net, nodes[:2])))))
            elif name[0] == "r":
                found.append(Element(f"{path}.{name}", "res", tuple(zip(("1", "2"), map(net, nodes[:2])))))
    if not found:
        raise ValueError("no devices under the testbench")
    return found


def vectors(element):
    """The ngspice quantities that an element needs, by short name."""
    if element.kind in ("nfet", "pfet"):
        device = f"@m.{element.path}.msky130_fd_pr__{element.kind}_g5v0d10v5"
        return {quantity: f"{device}[{quantity}]" for quantity in MOS_QUANTITIES}
    if element.kind == "mim":
        return {"c": f"@c.{element.path}.c1[capacitance]"}
    if element.kind == "cap":
        return {"c": f"@{element.path.rsplit('.', 1)[-1][0]}.{element.path}[capacitance]"}
    if element.kind == "res":
        return {"r": f"@{element.path.rsplit('.', 1)[-1][0]}.{element.path}[resistance]"}
    inner = element.path if element.kind == "poly" else f"{element.path}.x0"
    return {"rhead": f"@r.{inner}.rhead[resistance]", "rbody": f"@r.{inner}.rbody[resistance]"}


# Node figures

def mos_capacitance(values, terminals):
    inside = set(terminals)
    total = sum(values[f"c{row}{column}"] for row in inside for column in inside)
    for name, first, second in PAIRS:
        if (first in inside) != (second in inside):
            total += values[name]
    return total


def driver_conductance(element, own, net):
    if element.kind in ("nfet", "pfet"):
        terminals = element.on(net)
        if "s" in terminals and "b" not in terminals:
            return own["gm"] + own["gmbs"]
        return own["gm"]
    if element.kind == "res":
        return 1 / own["r"]
    if element.kind in ("poly", "poly_wide"):
        return 1 / (own["rhead"] + own["rbody"])
    raise ValueError(f"{element.path} is a {element.kind}, which drives no node")


def stack_conductance(lower, upper):
    """Transconductance of two devices in series with one gate, the upper drain held."""
    loop = upper["gm"] + upper["gmbs"] + upper["gds"] + lower["gds"]
    return lower["gm"] + lower["gds"] * (upper["gm"] - lower["gm"]) / loop


def node_figures(net, drivers, found, values):
    """Capacitance to every other net, and the conductance of its drivers, in F and S."""
    capacitance, attached = 0.0, 0
    for element in found:
        terminals = element.on(net)
        if not terminals:
            continue
        attached += 1
        own = values[element.path]
        if element.kind in ("nfet", "pfet"):
            capacitance += mos_capacitance(own, terminals)
        elif element.kind in ("mim", "cap") and len(terminals) == 1:
            capacitance += own["c"]
    if not attached:
        raise ValueError(f"no device is connected to {net}")

    # The poly resistor's parasitic to its well is a few fF, so it is left out
    by_path = {element.path: element for element in found}
    conductance = 0.0
    for driver in drivers:
        paths = driver if isinstance(driver, tuple) else (driver,)
        for path in paths:
            if path not in by_path:
                raise ValueError(f"{net}: no device {path}")
        if len(paths) == 2:
            conductance += stack_conductance(values[paths[0]], values[paths[1]])
        else:
            conductance += driver_conductance(by_path[paths[0]], values[paths[0]], net)
    if capacitance <= 0 or conductance <= 0:
        raise ValueError(f"{net}: capacitance {capacitance:.3g} F and conductance {conductance:.3g} S")
    return capacitance, conductance


# Supply current

def branch_of(path):
    local = path.split(".", 1)[-1]
    for name, pattern in BRANCHES:
        if re.match(pattern, local):
            return name
    raise ValueError(f"{path} is in no branch of the supply")


def supply_branches(found, values, supply="vdd"):
    """Current drawn from the supply by each branch, from the drain currents."""
    branches = {name: 0.0 for name, _ in BRANCHES}
    for element in found:
        if element.kind not in ("nfet", "pfet"):
            continue
        terminals = element.on(supply)
        # ngspice gives a PFET's drain current as a magnitude from source to drain
        into_drain = values[element.path]["id"] * (1 if element.kind == "nfet" else -1)
        drawn = into_drain * (("d" in terminals) - ("s" in terminals))
        if drawn:
            branches[branch_of(element.path)] += drawn
    return branches


# Deck and values

def point_lines(point):
    name, *currents = point
    lines = [f"alter {source} dc = {value:g}" for source, value in zip(SOURCES, currents)]
    return lines + ["op", f"echo nodes_point {name} >> {VALUES}"]


def deck_text(title, includes, bench, found, points=POINTS):
    lines = [title, *(f".include {path}" for path in includes), "", bench.rstrip(), "",
             ".control", "set num_threads=1", "set numdgt=10"]
    names = [vector for element in found for vector in vectors(element).values()]
    for point in points:
        lines += point_lines(point)
        lines += [f"print {name} >> {VALUES}" for name in names]
        lines += ["let supply_total = -i(vdd)", f"print supply_total >> {VALUES}"]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_values(path, points=POINTS):
    """The printed quantities of each operating point, as {point: {vector: value}}."""
    with open(path) as file:
        text = file.read()
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line is cut off")
    found, current = {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        mark = POINT_MARK.match(line)
        if mark:
            current = mark.group(1)
            if current in found:
                raise ValueError(f"{path}: point {current} is printed twice")
            found[current] = {}
            continue
        match = VALUE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: not a printed value: {line.strip()!r}")
        if current is None:
            raise ValueError(f"{path}: {match.group(1)} is printed before any point")
        if match.group(1) in found[current]:
            raise ValueError(f"{path}: {match.group(1)} is printed twice at {current}")
        found[current][match.group(1)] = float(match.group(2))
    missing = [point[0] for point in points if point[0] not in found]
    if missing:
        raise ValueError(f"{path}: no values at {', '.join(missing)}")
    return found


def element_values(found, printed):
    values = {}
    for element in found:
        own = {}
        for short, vector in vectors(element).items():
            if vector not in printed:
                raise ValueError(f"{vector} was not printed")
            own[short] = printed[vector]
        values[element.path] = own
    return values


def supply_current(printed):
    if "supply_total" not in printed:
        raise ValueError("the supply current was not printed")
    return printed["supply_total"]


# Bench

def figure_name(label):
    return re.sub(r"\W+", "_", label.lower()).strip("_")


def write_tables(folder, nodes, branches, total):
    with open(os.path.join(folder, NODE_TABLE), "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["node", "net", "about", "driver", "point", "c_pf", "g_us", "tau_ns"])
        writer.writerows(nodes)
    with open(os.path.join(folder, BRANCH_TABLE), "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["branch", "idd_ua"])
        writer.writerows([name, f"{value * 1e6:.4f}"] for name, value in branches.items())
        writer.writerow(["total", f"{total * 1e6:.4f}"])


def measure():
    folder, header, netlist = command_files()
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")
    temperature = setting("SIGNOFF_TEMP")
    for name in (LOG, VALUES, NODE_TABLE, BRANCH_TABLE):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))

    texts = []
    for path in (netlist, *NON_LEAF):
        with open(os.path.abspath(path)) as file:
            texts.append(file.read())
    bench = BENCH.format(vdd=f"{vdd:g}")
    found = elements("\n".join(texts), bench)

    title = f"nodes: node time constants and supply branches at {corner}, {vdd:g} V, {temperature} C"
    deck = os.path.join(folder, "nodes.sp")
    with open(deck, "w") as file:
        file.write(deck_text(title, [header, netlist, *(os.path.abspath(name) for name in NON_LEAF)], bench, found))
    simulate(folder, deck, LOG)
    printed = read_values(os.path.join(folder, VALUES))

    rows, figures = [], []
    for key, net, about, driver, paths in NODES:
        worst = None
        for point in POINTS:
            values = element_values(found, printed[point[0]])
            drivers = [tuple(f"xdut.{one}" for one in path) if isinstance(path, tuple) else f"xdut.{path}"
                       for path in paths]
            capacitance, conductance = node_figures(net, drivers, found, values)
            tau = capacitance / conductance
            rows.append([key, net, about, driver, point[0], f"{capacitance * 1e12:.4f}",
                         f"{conductance * 1e6:.4f}", f"{tau * 1e9:.4f}"])
            worst = tau if worst is None else max(worst, tau)
        figures.append((f"tau_{key}_ns", worst * 1e9))

    values = element_values(found, printed[SUPPLY_POINT])
    branches = supply_branches(found, values)
    total = supply_current(printed[SUPPLY_POINT])
    if abs(sum(branches.values()) - total) > SUPPLY_TOLERANCE * abs(total):
        raise ValueError(f"branches add up to {sum(branches.values()) * 1e6:.2f} uA, "
                         f"the supply draws {total * 1e6:.2f} uA")
    write_tables(folder, rows, branches, total)
    figures += [(f"idd_{figure_name(name)}_ua", value * 1e6) for name, value in branches.items()]
    figures.append(("idd_ua", total * 1e6))
    return figures


def main():
    return run(measure, "muldiv.nodes")


if __name__ == "__main__":
    sys.exit(main())
