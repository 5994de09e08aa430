"""Systematic lines of the error budget, from the block fits of muldiv/model.py."""

import csv
import os
import sys

import numpy as np

from muldiv import model
from muldiv.grid import FULL_SCALE, check_grid
from muldiv.loop import simulate
from muldiv.table import column, read_table

LOADS = model.LOADS
LOAD_OHMS = 1e3
SOURCE_OHMS = 100e6
TAGS = ("10", "15", "20")
CELL = tuple(f"{name}{tag}" for name in ("beta", "slope", "c2_", "c4_") for tag in TAGS)
COPIES = ("rxf", "rxg", "ryf", "ryh", "sx", "sy")
OFFSETS = ("oxf", "oxg", "oyf", "oyh")

# the output pin sits 1 kohm above vload, and gout moves iout by about 1e-4 per pass
PIN_PASSES = 4

# Allocation, % FS, typical and every corner
TYPICAL = "tt"
ALLOCATION = {
    "square_law": (1.2, 2.4),
    "channel_length": (0.3, 0.6),
    "mirror_ratio": (0.5, 0.8),
    "source_leakage": (0.1, 0.3),
}
MARGIN = 0.9
TOTAL = (3.0, 5.0)

# Groups and their lines. A group switches on its own deviations together, and a line
# compares its deviations with a reference, the ideal block unless it names one.
GROUPS = (
    ("square_law", "square-law deviation", ("cell",), (
        ("law", "cell against I0 (1 - u/(4 I0))^2", ("cell",), ("scale",)),
        ("scale", "I0 against Iw", ("scale",), ()),
    )),
    ("channel_length", "channel-length modulation", ("lambda", "gout"), (
        ("lambda", "cell outputs at nf and n", ("lambda",), ()),
        ("gout", "output mirror gout", ("gout",), ()),
    )),
    ("mirror_ratio", "systematic mirror ratio", ("ksense", "flip", "rout", "removal", "splitter"), (
        ("k", "k, ksense against 4", ("ksense",), ()),
        ("flip", "flip, rflip and rgh", ("flip",), ()),
        ("one_two", "1:2, rout against 2", ("rout",), ()),
        ("removal", "Im removal, rout im - isink", ("removal",), ()),
        ("splitter", "splitter copies", ("splitter",), ()),
    )),
    ("source_leakage", "source impedance and leakage", ("source", "offsets"), (
        ("source", "100 Mohm sources at the pins", ("source",), ()),
        ("leakage", "copies at zero input", ("offsets",), ()),
    )),
)
DEVIATIONS = {name for _, _, names, _ in GROUPS for name in names} | {"scale"}

# The block fixtures feed their inputs through the same 100 Mohm and read the copies
# at zero input too, so the fitted parameters already hold these two lines.
INSIDE_FITS = ("source_leakage",)

# Input pins, swept one at a time with the others at mid-scale
PIN_TABLE = "pins.txt"
PIN_STEP = 0.5e-6
PINS = (("ix", "Iix", 0.0, 15e-6), ("iy", "Iiy", 0.0, 15e-6), ("iw", "Iiw", 10e-6, 20e-6))

PIN_FIXTURE = """\
Iib 0 ibias dc {ibias}
Rib ibias 0 100meg
Vdd vdd 0 {vdd}
Xbias vdd 0 ibias vcp gr vcn muldiv_bias
Iix 0 ix dc 7.5u
Rix ix 0 100meg
Iiy 0 iy dc 7.5u
Riy iy 0 100meg
Xsplit vdd 0 ix iy hx hy vcn ibias muldiv_splitter
Iiw 0 iw dc 15u
Riw iw 0 100meg
Xbank vdd 0 iw bf bg bh bz cf cg ch cz sf sg sh sz vcp vcn muldiv_iwbank
"""


# The p-well of MB and MC is tied to s and sits over deep n-well on vdd. Its leakage
# at the corner comes from the kit's diode alone, because that diode stops the
# operating point of the whole cell, and the cell runs again with the current fed
# into s. The well is taken as large as the whole squarer cell, so the line is a bound.
WELL_AREA_UM2 = 184.93 * 180.91
WELL_PERIMETER_UM = 2 * (184.93 + 180.91)
WELL_TABLE = "well_squarer.txt"

WELL_DIODE = """\
Vr dnw 0 {vdd}
Vm pw 0 0
Xd pw dnw sky130_fd_pr__model__parasitic__diode_pw2dn area={area:.6g} perim={perimeter:.6g}
"""


# Pin fixture, run by the budget bench at each corner

def pin_control(table):
    lines = [f"shell rm -f {table}", "set appendwrite"]
    for number, (node, source, start, stop) in enumerate(PINS, start=1):
        lines += [
            f"save v({node})",
            f"dc {source} {start:.6g} {stop:.6g} {PIN_STEP:.6g}",
            f"let pin = v({node})*0 + {number}",
            f"let vpin = v({node})",
            f"wrdata {table} pin vpin",
            "destroy all",
        ]
    return lines


def pin_figures(folder, header, netlist, vdd):
    body = PIN_FIXTURE.format(vdd=vdd, ibias=f"{model.IBIAS:.6g}")
    text = model.deck("budget: input pins of the splitter and the Iw bank", [header, netlist], body,
                      pin_control(PIN_TABLE))
    path = os.path.join(folder, "pins.sp")
    with open(path, "w") as file:
        file.write(text)
    simulate(folder, path, "pins.log")
    pins = read_pins(os.path.join(folder, PIN_TABLE))
    return [(f"pin_{node}_v", float(pins[node][1][-1])) for node, _, _, _ in PINS]


def well_leakage(folder, header, vdd):
    """Reverse current of the bounding p-well at the corner's vdd and temperature."""
    body = WELL_DIODE.format(vdd=vdd, area=WELL_AREA_UM2, perimeter=WELL_PERIMETER_UM)
    text = model.deck("budget: p-well to deep n-well junction", [header], body,
                      ["op", "print i(Vm) > well_diode.txt"])
    path = os.path.join(folder, "well_diode.sp")
    with open(path, "w") as file:
        file.write(text)
    simulate(folder, path, "well_diode.log")
    with open(os.path.join(folder, "well_diode.txt")) as file:
        found = [line.split("=")[1] for line in file if line.strip().lower().startswith("i(vm)")]
    if len(found) != 1:
        raise ValueError(f"{folder}/well_diode.txt: no current of the junction")
    current = float(found[0])
    if not np.isfinite(current) or current < 0:
        raise ValueError(f"junction current {current} is not a reverse leakage")
    return current


def well_figures(folder, header, netlist, vdd):
    """The squarer at each Iw with and without the junction's current into s."""
    leak = well_leakage(folder, header, vdd)
    # out near the voltage of n; only the change with the leak is used
    held = 2.0
    for current in (0.0, leak):
        body = model.SQUARER.format(vdd=vdd, ibias=f"{model.IBIAS:.6g}") + f"Iwell vdd sf dc {current:.6g}\n"
        control = [line.replace(f"wrdata {WELL_TABLE}", f"let leak = u*0 + {current:.6g}\n"
                                f"wrdata {WELL_TABLE} leak") if line.startswith("wrdata") else line
                   for line in model.squarer_control(WELL_TABLE, (held,))]
        if current > 0:
            control = [line for line in control if not line.startswith("shell rm")]
        name = "well_squarer_base" if current == 0 else "well_squarer_leak"
        text = model.deck("budget: squarer with the p-well junction's current", [header, netlist], body, control)
        path = os.path.join(folder, f"{name}.sp")
        with open(path, "w") as file:
            file.write(text)
        simulate(folder, path, f"{name}.log")
    return [("well_leak_na", leak * 1e9)]


def well_changes(path):
    """Change of each cell output with the junction's current, as {iw: (u, change)}."""
    table = read_table(path)
    leak, u, iw, out = (column(table, name) for name in ("leak", "u", "iw", "out"))
    changes = {}
    for level in model.IW_LEVELS:
        base = (np.abs(iw - level) < 1e-9) & (leak == 0)
        leaked = (np.abs(iw - level) < 1e-9) & (leak > 0)
        if np.count_nonzero(base) != model.SQUARER_STEPS + 1 or np.count_nonzero(leaked) != np.count_nonzero(base):
            raise ValueError(f"{path}: the runs at Iw = {level * 1e6:g} uA are incomplete")
        changes[level] = (u[base], out[leaked] - out[base])
    return changes


def well_errors(fitted, changes, points):
    """Output change at each grid point from the four cells' changes."""
    ix, iy, iw = points[:3]
    errors = np.zeros(len(ix))
    for level, (u, change) in changes.items():
        rows = np.abs(iw - level) < 1e-9

        def cell(value):
            return np.interp(value, u, change)

        difference = (cell(ix[rows] + iy[rows]) + cell(0 * ix[rows])) - (cell(ix[rows]) + cell(iy[rows]))
        errors[rows] = fitted["rout"] * difference
    if not np.all(np.isin(np.round(iw, 9), np.round(model.IW_LEVELS, 9))):
        raise ValueError("a grid point lies between the Iw levels of the junction runs")
    return errors


def read_pins(path):
    """Pin voltage against the source current, for each pin."""
    table = read_table(path)
    number, current, voltage = column(table, "pin"), column(table, "i-sweep"), column(table, "vpin")
    pins = {}
    for index, (node, _, start, stop) in enumerate(PINS, start=1):
        rows = number == index
        expected = np.arange(start, stop + PIN_STEP / 2, PIN_STEP)
        if np.count_nonzero(rows) != len(expected) or not np.allclose(current[rows], expected, atol=1e-12):
            raise ValueError(f"{path}: the {node} sweep has {np.count_nonzero(rows)} of {len(expected)} points")
        pins[node] = (current[rows], voltage[rows])
    return pins


# Inputs of the report

def read_parameters(path):
    with open(path) as file:
        pairs = [line.split() for line in file.read().splitlines() if line.strip()]
    if any(len(pair) != 2 for pair in pairs):
        raise ValueError(f"{path}: not a table of name and value")
    names = [name for name, _ in pairs]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a parameter is listed twice")
    missing = [name for name in model.PARAMETERS if name not in names]
    if missing:
        raise ValueError(f"{path}: no value of {', '.join(missing)}")
    values = {name: float(value) for name, value in pairs}
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError(f"{path}: a parameter is not a finite number")
    return values


def copy_offsets(path):
    """Current of each splitter copy with its own input at zero, from the model's splitter fixture."""
    table = read_table(path)
    line, sweep = column(table, "line"), column(table, "i-sweep")
    offsets = {}
    for number, copies in ((1, ("xf", "xg")), (2, ("yf", "yh"))):
        rows = (line == number) & (np.abs(sweep) < 1e-12)
        if np.count_nonzero(rows) != 1:
            raise ValueError(f"{path}: {np.count_nonzero(rows)} points at zero input on line {number}")
        for copy in copies:
            offsets["o" + copy] = float(column(table, copy)[rows][0])
    return offsets


def grid_points(folder, corner):
    """The grid bench's points at both loads, as ix, iy, iw, vload and iout."""
    parts = []
    for load in LOADS:
        path = os.path.join(folder, "spec", "grid", f"{corner}_vload_{load:g}", "grid.txt")
        table = read_table(path)
        ix, iy, iw, iout = (column(table, name) for name in ("ix", "iy", "iw", "iout"))
        try:
            check_grid(ix, iy, iw)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
        parts.append(np.column_stack([ix, iy, iw, ix * 0 + load, iout]))
    return np.vstack(parts).T


def grid_figure(path, corner):
    """Worst err_pct of row transfer at the corner, over both loads, from signoff's values.csv."""
    with open(path) as file:
        rows = [row for row in csv.DictReader(file) if row["row"] == "transfer"]
    found = {}
    for row in rows:
        where = row["where"].split()
        if where[0] == corner:
            found[" ".join(where[1:])] = float(row["value"])
    wanted = [f"vload={load:g}" for load in LOADS]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ValueError(f"{path}: no transfer value at {corner} {', '.join(missing)}")
    return max(found[name] for name in wanted)


# Static equations

def ideal(fitted):
    """The fitted set with every deviation taken out, so that Iout = Ix Iy / Iw."""
    p = dict(fitted)
    for tag in TAGS:
        p.update({f"beta{tag}": 1.0, f"slope{tag}": 0.5, f"c2_{tag}": 1 / 16, f"c4_{tag}": 0.0})
    p.update(rxf=1.0, rxg=1.0, ryf=1.0, ryh=1.0, sx=0.0, sy=0.0, ksense=4.0, rflip=1.0, rgh=1.0,
             rout=2.0, rslope=0.0, rcurve=0.0, isink=2 * fitted["im"], gout=0.0, **{"lambda": 0.0})
    p.update({name: 0.0 for name in OFFSETS})
    return p


def switched(fitted, names):
    """Ideal parameters with the named deviations of the fitted set on."""
    unknown = set(names) - DEVIATIONS
    if unknown:
        raise ValueError(f"unknown deviations {', '.join(sorted(unknown))}")
    p = ideal(fitted)
    if "scale" in names and "cell" not in names:
        for tag in TAGS:
            beta = fitted[f"beta{tag}"]
            p.update({f"beta{tag}": beta, f"c2_{tag}": 1 / (16 * beta)})
    chosen = {"cell": CELL, "lambda": ("lambda",), "gout": ("gout",), "ksense": ("ksense",),
              "flip": ("rflip", "rgh"), "rout": ("rout", "rslope", "rcurve"), "splitter": COPIES,
              "offsets": OFFSETS}
    for name in names:
        for key in chosen.get(name, ()):
            p[key] = fitted.get(key, 0.0)

    # the ratio at Im times Im, less isink, is the removal's own line, so the 1:2 line alone leaves none
    left = model.mirror_ratio(fitted, fitted["im"]) * fitted["im"] - fitted["isink"] if "removal" in names else 0.0
    p["isink"] = model.mirror_ratio(p, p["im"]) * p["im"] - left
    return p


def pin_losses(pins, ix, iy, iw):
    """Source currents less what each 100 Mohm source resistor takes at its pin's voltage."""
    lost = []
    for node, current in (("ix", ix), ("iy", iy), ("iw", iw)):
        levels, voltage = pins[node]
        if np.any(current < levels[0] - 1e-12) or np.any(current > levels[-1] + 1e-12):
            raise ValueError(f"{node} leaves the pin sweep of {levels[0] * 1e6:g} to {levels[-1] * 1e6:g} uA")
        lost.append(current - np.interp(current, levels, voltage) / SOURCE_OHMS)
    return lost


def line_output(fitted, names, points, pins=None):
    """Output of the static equations at every point, with the pin at vload + 1 kohm Iout."""
    ix, iy, iw, vload = points[:4]
    if "source" in names:
        if pins is None:
            raise ValueError("the source line needs the pin voltages")
        ix, iy, iw = pin_losses(pins, ix, iy, iw)
    p = switched(fitted, names)
    iout = model.model_output(p, ix, iy, iw, vload)
    for _ in range(PIN_PASSES):
        iout = model.model_output(p, ix, iy, iw, vload + LOAD_OHMS * iout)
    return iout


def line_errors(fitted, names, points, pins=None, reference=()):
    """Signed error at every point, in A, against the ideal Ix Iy / Iw or a reference set."""
    if reference:
        return line_output(fitted, names, points, pins) - line_output(fitted, reference, points, pins)
    return line_output(fitted, names, points, pins) - points[0] * points[1] / points[2]


def worst_pct(errors):
    return float(np.max(np.abs(errors))) / FULL_SCALE * 100


# Lines at one corner

def corner_lines(fitted, pins, points, grid_pct, wells=None):
    """Figures of every line and group, their sum, and the checks against the grid's points."""
    figures, group_errors = {}, {}
    for group, _, switches, lines in GROUPS:
        for key, _, names, reference in lines:
            figures[key] = worst_pct(line_errors(fitted, names, points, pins, reference))
        group_errors[group] = line_errors(fitted, switches, points, pins)
        if group == "source_leakage" and wells is not None:
            junctions = well_errors(fitted, wells, points)
            figures["wells"] = worst_pct(junctions)
            group_errors[group] = group_errors[group] + junctions
        figures[group] = worst_pct(group_errors[group])
    figures["sum"] = sum(figures[group] for group, _, _, _ in GROUPS)
    figures["grid"] = grid_pct
    figures["gap"] = grid_pct - figures["sum"]

    # point by point, on the fitted parameters alone
    fitted_groups = [group for group, _, _, _ in GROUPS if group not in INSIDE_FITS]
    fitted_switches = [name for group, _, switches, _ in GROUPS if group in fitted_groups for name in switches]
    added = sum(group_errors[group] for group in fitted_groups)
    grid_errors = points[4] - points[0] * points[1] / points[2]
    figures["together"] = worst_pct(line_errors(fitted, fitted_switches, points, pins))
    figures["added"] = worst_pct(added)
    figures["unexplained"] = worst_pct(grid_errors - added)
    return figures


def report_lines(corner, figures, sources):
    column_name = "typical" if corner == TYPICAL else "corner"
    share = 0 if corner == TYPICAL else 1
    lines = [f"systematic lines at {corner}, % FS, worst over the grid bench's points at vload = "
             + " and ".join(f"{load:g}" for load in LOADS) + " V"]
    lines += [f"  {name}: {path}" for name, path in sources]
    lines.append(f"{'line':<44} {column_name:>8} {'now':>8}")

    def row(label, value, allocation=None, indent=""):
        limit = "" if allocation is None else f"{allocation:8.2f}"
        over = "   over" if allocation is not None and round(value, 2) > allocation else ""
        return f"{indent + label:<44} {limit:>8} {value:8.2f}{over}"

    for group, label, _, parts in GROUPS:
        lines.append(row(label, figures[group], ALLOCATION[group][share]))
        lines += [row(part, figures[key], indent="  ") for key, part, _, _ in parts]
        if group == "source_leakage" and "wells" in figures:
            lines.append(row("p-well junctions into s, bounded", figures["wells"], indent="  "))
    allocated = sum(values[share] for values in ALLOCATION.values())
    lines.append(row("sum of the lines", figures["sum"], allocated))
    lines.append(f"{'grid error, worst of both loads':<44} {TOTAL[share]:8.2f} {figures['grid']:8.3f}")
    lines.append(row("gap, grid error less the sum", figures["gap"], MARGIN))
    lines.append("fitted lines only (the first three), point by point")
    lines.append(row("switched on together", figures["together"], indent="  "))
    lines.append(row("added", figures["added"], indent="  "))
    lines.append(row("grid less the added lines", figures["unexplained"], indent="  "))
    return lines


def report(model_folder, pin_folder, grid_folder, corners):
    values = os.path.join(grid_folder, "spec", "values.csv")
    printed = []
    for corner in corners:
        blocks = os.path.join(model_folder, "spec", "model", corner)
        parameters = os.path.join(blocks, "model_parameters.txt")
        splitter = os.path.join(blocks, "splitter.txt")
        pin_table = os.path.join(pin_folder, "spec", "budget", corner, PIN_TABLE)
        fitted = read_parameters(parameters)
        fitted.update(copy_offsets(splitter))
        points = grid_points(grid_folder, corner)
        grid_pct = grid_figure(values, corner)

        # values.csv is rounded to four digits, and the tables behind it must agree
        if abs(worst_pct(points[4] - points[0] * points[1] / points[2]) - grid_pct) > 5e-4 * max(grid_pct, 1):
            raise ValueError(f"{values}: {grid_pct} at {corner} is not the worst point of its grid tables")
        well_table = os.path.join(pin_folder, "spec", "budget", corner, WELL_TABLE)
        figures = corner_lines(fitted, read_pins(pin_table), points, grid_pct, well_changes(well_table))
        sources = (("blocks", parameters), ("pins", pin_table), ("wells", well_table), ("grid", values))
        printed += report_lines(corner, figures, sources) + [""]
    for line in printed[:-1]:
        print(line)
    return 0


def main(arguments=sys.argv[1:]):
    if len(arguments) < 5 or arguments[0] != "report":
        print("usage: python3 -m muldiv.systematic report MODEL_RUN BUDGET_RUN GRID_RUN CORNERS",
              file=sys.stderr)
        return 2
    try:
        return report(*arguments[1:4], [corner for listed in arguments[4:] for corner in listed.split(",")])
    except (OSError, ValueError, KeyError) as error:
        print(f"muldiv.systematic: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
