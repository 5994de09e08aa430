"""Fit of the Verilog-A model from block runs, and its agreement with the transistors."""

import os
import subprocess
import sys

import numpy as np

from muldiv.loop import command_files, first_field, logical_lines, setting, simulate
from muldiv.netlist import element_nodes, open_text, subcircuits, upper_levels
from muldiv.seeded import run_seeded
from muldiv.table import column, read_table, run

FULL_SCALE = 22.5e-6
IW_LEVELS = (10e-6, 15e-6, 20e-6)
LOADS = (0.5, 1.2)
POINT = (7.5e-6, 7.5e-6, 10e-6)
IBIAS = 10e-6

# u from 0 to 3 Iw, 60 steps
SQUARER_STEPS = 60

# both sides of the subtractor at the standing currents of the cells, with
# g + h up to 20 uA below f + z
FLIP_LEVELS = (50e-6, 70e-6, 90e-6, 110e-6)
FLIP_SPAN = 20e-6
FLIP_STEP = 1e-6

# the output mirror's bend and conductance are given in units of this current in n
CONDUCTANCE_CURRENT = 10e-6
MIRROR_TERMS = ("rout", "rslope", "rcurve", "isink", "gout")

# the n diode is off below this current, and the fit leaves those points out
DIODE_ON = 0.5e-6

# model records: the transfer surface on a 0.5 uA grid of Ix and Iy at 11
# levels of Iw, and two periods of a 50 Hz line rectified into Ix
SURFACE_STEP = 0.5e-6
SURFACE_IW = tuple(level * 1e-6 for level in range(10, 21))
LINE_HZ = 50
LINE_POINTS = 2000
LINE_IY = 10e-6
LINE_IW = 10e-6
HARMONICS = 20

NON_LEAF = ("circuits/muldiv_core.spice", "circuits/muldiv.spice")

# the model's 50 kohm input pins take this share of a bench source with its 100 Mohm
PIN_SHARE = 100e6 / (100e6 + 50e3)
MODEL_SOURCE = "model/muldiv.va"

NFET = "msky130_fd_pr__nfet_g5v0d10v5"

BIAS = """\
Iib 0 ibias dc {ibias}
Rib ibias 0 100meg
Cib ibias 0 1p
Vdd vdd 0 {vdd}
Xbias vdd 0 ibias vcp gr vcn muldiv_bias
"""

SQUARER = BIAS + """\
Iiw 0 iw dc 10u
Riw iw 0 100meg
Ciw iw 0 1p
Xbank vdd 0 iw bf bg bh bz cf cg ch cz sf sg sh sz vcp vcn muldiv_iwbank
Iu vdd ua dc 0 ac 1
Vmu ua a 0
Cu a vdd 1p
Vsense out held 0
Vheld held 0 1
Xcell vdd 0 a bf cf sf out vcp gr ibias muldiv_squarer
"""

# The core as the netlist has it, drawn and extracted or as its schematic, with the
# splitter copies taken off a and the cells taken out. The copies sink into held at the
# level of a, and f + z and g + h come from ideal sources. The drawn copies and Im sink
# run up to 0.6% away from their schematics, because their fingers are narrower, so the
# fits must see the drawn ones.
CORE_FIXTURE = BIAS + """\
Iix 0 ix dc 0
Rix ix 0 100meg
Iiy 0 iy dc 0
Riy iy 0 100meg
Xsplit vdd 0 ix iy hx hy vcn ibias muldiv_splitter
{core}
Vxf cut_xf held 0
Vxg cut_xg held 0
Vyf cut_yf held 0
Vyh cut_yh held 0
Vheld held 0 {held}
Ifz vdd nf dc 70u
Igh vdd n dc 70u
Xout vdd 0 n vcp vcn ibias iout muldiv_outmirror
Vsense iout pin 0
Rload pin load 1k
Vload load 0 0.5
"""

# the copies sit here in the subtractor's run, near a at every corner
COPIES_HELD = 1.5

# nets of the top level on the core's ports, where they differ from the port's name
CORE_NETS = {"vss": "0", "vbn": "ibias"}

# Cuts of the core. A copy is the element on a that also touches its own source node,
# and a cell's output is the element on nf or n that is the cell's instance (schematic)
# or touches one of its nets (xg_po and the like, extracted).
COPY_CUTS = (("xf", "af", "qxf"), ("yf", "af", "qyf"), ("xg", "ag", "qxg"), ("yh", "ah", "qyh"))
CELL_CUTS = (("f", "nf"), ("z", "nf"), ("g", "n"), ("h", "n"))
CORE = "muldiv_core"
CORE_INSTANCE = "xcore"

# The squarer fixture runs the cell's schematic, which the netlist lacks where the core
# is extracted
INSIDE_CORE = ("circuits/muldiv_squarer.spice",)

# the n diode, in the output mirror beside its two units
OUTPUT_MIRROR = "muldiv_outmirror"
OUTPUT_INSTANCE = "xout"
DIODE_GATE = "gn"
DIODE_DRAIN = "pn0"

TOP = """\
Iix 0 ix dc {ix}
Rix ix 0 100meg
Cix ix 0 1p
Iiy 0 iy dc {iy}
Riy iy 0 100meg
Ciy iy 0 1p
Iiw 0 iw dc {iw}
Riw iw 0 100meg
Ciw iw 0 1p
Iib 0 ibias dc {ibias}
Rib ibias 0 100meg
Cib ibias 0 1p
Vsense iout pin 0
Rload pin load 1k
Vload load 0 0.5
Cload iout 0 5p
Vdd vdd 0 {vdd}
{device}
"""

# inputs read through 0 V meters, for the model's records
RECORD = """\
{ix_source}
Vmix ixs ix 0
Iiy 0 iys dc {iy}
Vmiy iys iy 0
Iiw 0 iw dc {iw}
Iib 0 ibias dc {ibias}
Vsense iout pin 0
Rload pin load 1k
Vload load 0 0.5
Cload iout 0 5p
Vdd vdd 0 {vdd}
{device}
"""

# parameters of model/muldiv.va, in the order of its declaration
PARAMETERS = (
    "rxf", "rxg", "ryf", "ryh", "sx", "sy",
    "beta10", "beta15", "beta20", "slope10", "slope15", "slope20",
    "c2_10", "c2_15", "c2_20", "c4_10", "c4_15", "c4_20",
    "ksense", "ipedestal", "lambda", "vnf", "vn",
    "rflip", "rgh", "im", "rout", "rslope", "rcurve", "isink", "gout",
    "tau",
)


# Points in the middle of the sweeps of the subtractor, squarer and splitter runs,
# whose operating points seed every point of those runs
SUBTRACTOR_SEED = ("alter Ifz dc = 80u", "alter Igh dc = 70u", "alter Vload dc = 0.5")
SPLITTER_SEED = ("alter Iix dc = 7.5u", "alter Iiy dc = 7.5u")


def squarer_seed(held):
    return (f"alter Vheld dc = {held:.6g}", "alter Iiw dc = 15u", "alter Iu dc = 15u")


# Decks

def deck(title, includes, body, control):
    lines = [title] + [f".include {path}" for path in includes] + [body]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def subtractor_control(table, diode):
    """diode lists the ngspice vectors of the n diode's units, whose currents add."""
    pn = " + ".join(f"abs({vector})" for vector in diode)
    lines = [f"shell rm -f {table}", "set appendwrite"]
    for load in LOADS:
        for level in FLIP_LEVELS:
            lines += [
                f"alter Vload dc = {load}",
                f"alter Ifz dc = {level:.6g}",
                f"save i(Vsense) v(n) v(nf) v(iout) {' '.join(diode)}",
                f"dc Igh {level - FLIP_SPAN:.6g} {level:.6g} {FLIP_STEP:.6g}",
                f"let fz = v(n)*0 + {level:.6g}",
                f"let load = v(n)*0 + {load:.6g}",
                f"let ipn = {pn}",
                "let vout = v(iout)",
                "let iout = i(Vsense)",
                "let vn = v(n)",
                "let vnf = v(nf)",
                f"wrdata {table} fz load ipn iout vn vnf vout",
                "destroy all",
            ]
    return lines


def squarer_control(table, held_levels):
    mc = " + ".join(f"@m.xcell.xmc{unit}.{NFET}[id]" for unit in (1, 2))
    lines = [f"shell rm -f {table}", "set appendwrite"]
    for held in held_levels:
        for iw in IW_LEVELS:
            stop = 3 * iw
            lines += [
                f"alter Vheld dc = {held:.6g}",
                f"alter Iiw dc = {iw:.6g}",
                f"save i(Vmu) i(Vsense) v(a) {mc.replace(' + ', ' ')}",
                f"dc Iu 0 {stop:.6g} {stop / SQUARER_STEPS:.6g}",
                "let u = i(Vmu)",
                f"let iw = u*0 + {iw:.6g}",
                f"let held = u*0 + {held:.6g}",
                f"let ic = {mc}",
                "let out = i(Vsense)",
                "let va = v(a)",
                f"wrdata {table} u iw held ic out va",
                "destroy all",
            ]
    return lines


def pole_control(table, held, iw, u):
    return [
        f"alter Vheld dc = {held:.6g}",
        f"alter Iiw dc = {iw:.6g}",
        f"alter Iu dc = {u:.6g}",
        "save i(Vsense)",
        "ac dec 20 1k 1g",
        "let gain = mag(i(Vsense))",
        f"wrdata {table} gain",
    ]


def splitter_control(table):
    lines = [f"shell rm -f {table}", "set appendwrite"]
    for line, other in (("Iix", "Iiy"), ("Iiy", "Iix")):
        lines += [
            f"alter {other} dc = 7.5u",
            "save i(Vxf) i(Vxg) i(Vyf) i(Vyh)",
            f"dc {line} 0 15u 0.5u",
            f"let line = i(Vxf)*0 + {1 if line == 'Iix' else 2}",
            "let xf = i(Vxf)",
            "let xg = i(Vxg)",
            "let yf = i(Vyf)",
            "let yh = i(Vyh)",
            f"wrdata {table} line xf xg yf yh",
            "destroy all",
        ]
    return lines


def top_control(table):
    lines = [f"shell rm -f {table}", "set appendwrite"]
    for load in LOADS:
        lines += [
            f"alter Vload dc = {load}",
            "op",
            f"let load = {load}",
            "let iout = i(Vsense)",
            f"wrdata {table} load iout",
            "destroy all",
        ]
    return lines


def surface_control(table, binary):
    lines = ["pre_osdi " + binary, f"shell rm -f {table}", "set appendwrite"]
    for iw in SURFACE_IW:
        lines += [
            f"alter Iiw dc = {iw:.6g}",
            f"dc Iix 0 15u {SURFACE_STEP:.6g} Iiy 0 15u {SURFACE_STEP:.6g}",
            "let ix = i(Vmix)",
            "let iy = i(Vmiy)",
            f"let iw = ix*0 + {iw:.6g}",
            "let iout = i(Vsense)",
            f"wrdata {table} ix iy iw iout",
            "destroy all",
        ]
    return lines


def line_control(table, binary):
    period = 1 / LINE_HZ
    step = 2 * period / LINE_POINTS
    return [
        "pre_osdi " + binary,
        f"tran {step:.6g} {2 * period:.6g} 0 {step:.6g}",
        "linearize",
        "let ix = i(Vmix)",
        "let iout = i(Vsense)",
        f"wrdata {table} ix iout",
    ]


# Netlist of the core

def cut_core(text):
    """The netlist with the core's copies and cell outputs on ports of their own, and nf brought out.

    The new ports follow the core's own, in the order of cut_ports().
    """
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and [field.lower() for field in line.split()[:2]] == [".subckt", CORE]]
    if len(starts) != 1:
        raise ValueError(f"core fixture: the netlist defines {CORE} {len(starts)} times")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if first_field(lines[index]) == ".ends"), None)
    if end is None:
        raise ValueError(f"core fixture: {CORE} has no .ends")

    found = {name: 0 for name in cut_names()}
    for index in range(start + 1, end):
        fields = lines[index].split()
        if not fields or element_nodes(fields) is None:
            continue
        first, last = element_nodes(fields)
        nodes = [field.lower() for field in fields[first:last]]
        instance = fields[0].lower()
        moves = [(name, node) for name, node, source in COPY_CUTS if node in nodes and source in nodes]
        moves += [(name, node) for name, node in CELL_CUTS if node in nodes
                  and (instance == f"x{name}" or any(net.startswith(f"x{name}_") for net in nodes))]
        for name, node in moves:
            fields[first:last] = [f"cut_{name}" if net == node else field
                                  for net, field in zip(nodes, fields[first:last])]
            found[name] += 1
        lines[index] = " ".join(fields)

    missing = [name for name, count in found.items() if count == 0]
    if missing:
        raise ValueError(f"core fixture: no element of {CORE} to cut for {', '.join(missing)}")
    lines[start] += " " + " ".join(cut_ports())
    return "\n".join(lines) + "\n"


def core_fixture(text):
    """The cut core without its cells, and the fixture's line that instances it.

    Every element is kept that reaches nf, n or a cut copy through nets of its own, where
    the core's ports other than n are not followed, because they lead into the cells.
    """
    lines = logical_lines(cut_core(text))
    start = next(index for index, line in enumerate(lines)
                 if [field.lower() for field in line.split()[:2]] == [".subckt", CORE])
    end = next(index for index in range(start + 1, len(lines)) if first_field(lines[index]) == ".ends")
    ports = lines[start].split()[2:]
    shared = {port.lower() for port in ports[:len(ports) - len(cut_ports())]} - {"n"}
    reached = {"nf", "n"} | {f"cut_{name}" for name, *_ in COPY_CUTS}
    elements = {}
    for index in range(start + 1, end):
        fields = lines[index].split()
        if fields and element_nodes(fields) is not None:
            first, last = element_nodes(fields)
            elements[index] = {net.lower() for net in fields[first:last]}

    kept, growing = set(), True
    while growing:
        growing = False
        for index, nets in elements.items():
            if index not in kept and nets & reached:
                kept.add(index)
                reached |= nets - shared
                growing = True

    live = set().union(*(elements[index] for index in kept))
    body = []
    for index in range(start + 1, end):
        fields = lines[index].split()
        if index in kept or (fields and fields[0][0].lower() in "cr"
                             and {net.lower() for net in fields[1:3]} <= live):
            body.append(lines[index])
    ports = [port for port in ports if port.lower() in live]
    lines[start:end] = [f".subckt {CORE} " + " ".join(ports)] + body
    instance = CORE_INSTANCE.capitalize() + " " + " ".join(CORE_NETS.get(port.lower(), port) for port in ports) + f" {CORE}"
    return "\n".join(lines) + "\n", instance


def cut_names():
    return [name for name, *_ in COPY_CUTS + CELL_CUTS]


def cut_ports():
    return [f"cut_{name}" for name in cut_names()] + ["nf", "af", "ag", "ah"]


def diode_units(text, instance=OUTPUT_INSTANCE):
    """ngspice vectors of the drain current of every unit of the n diode in the output mirror.

    The output units share the diode's gate, so the diode is told apart by its own
    drain net, which an extraction may give as either diffusion.
    """
    cells = subcircuits(text)
    if OUTPUT_MIRROR not in cells:
        raise ValueError(f"n diode: the netlist has no {OUTPUT_MIRROR}")
    vectors = []
    for fields in cells[OUTPUT_MIRROR][1]:
        first, last = element_nodes(fields)
        name, model = fields[0].lower(), fields[last].lower()
        nets = [net.lower() for net in fields[first:last]]
        if "pfet" in model and len(nets) == 4 and nets[1] == DIODE_GATE and DIODE_DRAIN in (nets[0], nets[2]):
            vectors.append(f"@m.{instance}.{name}.m{model}[id]")
    if not vectors:
        raise ValueError(f"n diode: no PMOS of {OUTPUT_MIRROR} has its gate on {DIODE_GATE} and a diffusion on "
                         f"{DIODE_DRAIN}")
    return vectors


# Fits

def fit_subtractor(table):
    fz, gh = column(table, "fz"), column(table, "i-sweep")
    ipn, iout = column(table, "ipn"), column(table, "iout")
    vn, vnf, vout = column(table, "vn"), column(table, "vnf"), column(table, "vout")
    load = column(table, "load")
    on = ipn > DIODE_ON
    for level in LOADS:
        if np.count_nonzero(on & (np.abs(load - level) < 1e-6)) < 10:
            raise ValueError(f"subtractor: the n diode carries current at fewer than 10 points at {level:g} V")

    # ipn = rflip fz - rgh gh + im
    basis = np.column_stack([fz[on], -gh[on], np.ones(np.count_nonzero(on))])
    (rflip, rgh, im), *_ = np.linalg.lstsq(basis, ipn[on], rcond=None)

    # iout = mirror_ratio ipn - isink - gout s^2 (vout - 0.5), with s = ipn / 10 uA, because
    # the 1:2 ratio bends and the output conductance grows as the mirror's headroom shrinks
    mirror = mirror_basis(ipn[on], vout[on])
    coefficients, *_ = np.linalg.lstsq(mirror, iout[on], rcond=None)
    fitted = dict(zip(MIRROR_TERMS, coefficients))

    # node voltages where n carries the standing current and half scale
    target = im + FULL_SCALE / 4
    near = on & (np.abs(fz - FLIP_LEVELS[1]) < 1e-9) & (np.abs(load - LOADS[0]) < 1e-6)
    order = np.argsort(ipn[near])
    held = (float(np.interp(target, ipn[near][order], vnf[near][order])),
            float(np.interp(target, ipn[near][order], vn[near][order])))
    parameters = dict(rflip=rflip, rgh=rgh, im=im, vnf=held[0], vn=held[1], **fitted)
    residual = max(np.max(np.abs(ipn[on] - (rflip * fz[on] - rgh * gh[on] + im))),
                   np.max(np.abs(iout[on] - mirror @ coefficients)))
    return parameters, float(residual)


def mirror_basis(ipn, vout):
    """Columns of the output mirror's equation, in the order of MIRROR_TERMS."""
    s = ipn / CONDUCTANCE_CURRENT
    swing = vout - LOADS[0]
    return np.column_stack([ipn, ipn * s, ipn * s ** 2, -np.ones(len(ipn)), -s ** 2 * swing])


def mirror_ratio(p, ipn):
    s = ipn / CONDUCTANCE_CURRENT
    return p["rout"] + p["rslope"] * s + p["rcurve"] * s ** 2


def fit_squarer(table, vnf, vn):
    u, iw, held = column(table, "u"), column(table, "iw"), column(table, "held")
    ic, out = column(table, "ic"), column(table, "out")
    parameters, residual = {}, 0.0

    # IC = I0 - slope u + a2 u^2 + a4 u^4 at each Iw, from the run held at n
    for level in IW_LEVELS:
        rows = (np.abs(iw - level) < 1e-9) & (np.abs(held - vn) < 1e-6)
        if np.count_nonzero(rows) < 10:
            raise ValueError(f"squarer: fewer than 10 points at Iw = {level * 1e6:g} uA")
        # in units of Iw, so that the columns are of one size
        v = u[rows] / level
        basis = np.column_stack([np.ones(len(v)), -v, v ** 2, v ** 4])
        coefficients, *_ = np.linalg.lstsq(basis, ic[rows] / level, rcond=None)
        beta, slope, c2, c4 = coefficients
        tag = f"{level * 1e6:.0f}"
        parameters.update({f"beta{tag}": beta, f"slope{tag}": slope, f"c2_{tag}": c2, f"c4_{tag}": c4})
        residual = max(residual, float(np.max(np.abs(basis @ coefficients - ic[rows] / level))) * level)

    # out = ksense (IC + ipedestal) (1 - lambda (held - vn)), over every Iw
    ratios = {}
    for level_held in (vnf, vn):
        rows = np.abs(held - level_held) < 1e-6
        slope_out, intercept = np.polyfit(ic[rows], out[rows], 1)
        ratios[level_held] = (slope_out, intercept / slope_out)
        fit = slope_out * ic[rows] + intercept
        residual = max(residual, float(np.max(np.abs(fit - out[rows]))))
    ksense, ipedestal = ratios[vn]
    lam = (1 - ratios[vnf][0] / ksense) / (vnf - vn) if abs(vnf - vn) > 1e-3 else 0.0
    parameters.update(ksense=ksense, ipedestal=ipedestal, **{"lambda": lam})
    return parameters, residual


def fit_splitter(table):
    """x = r Ix (1 - s Ix) for each copy, the compression shared by the copies of one line."""
    line = column(table, "line")
    sweep = column(table, "i-sweep")
    parameters = {}
    for number, copies, compression in ((1, ("xf", "xg"), "sx"), (2, ("yf", "yh"), "sy")):
        rows = line == number
        drive = sweep[rows]
        basis = np.column_stack([drive, -drive ** 2])
        shares = []
        for copy in copies:
            (ratio, squared), *_ = np.linalg.lstsq(basis, column(table, copy)[rows], rcond=None)
            parameters["r" + copy] = ratio
            shares.append(squared / ratio)
        parameters[compression] = float(np.mean(shares))
    return parameters


def corner_frequency(table, frequencies):
    gain = column(table, "gain")
    if len(gain) != len(frequencies):
        raise ValueError("pole: table and frequency list differ in length")
    low = gain[0]
    below = np.nonzero(gain < low / np.sqrt(2))[0]
    if len(below) == 0:
        raise ValueError("pole: the gain never falls by 3 dB")
    index = below[0]
    if index == 0:
        raise ValueError("pole: the gain is already 3 dB down at the first frequency")
    # log interpolation between the two points around the crossing
    f0, f1 = frequencies[index - 1], frequencies[index]
    g0, g1 = gain[index - 1], gain[index]
    share = (g0 - low / np.sqrt(2)) / (g0 - g1)
    return float(f0 * (f1 / f0) ** share)


def ac_frequencies(points_per_decade=20, start=1e3, stop=1e9):
    decades = int(round(np.log10(stop / start)))
    return start * 10 ** (np.arange(decades * points_per_decade + 1) / points_per_decade)


# The model in numbers, for the fit's own check and the records

def interpolate(values, iw):
    low, mid, high = values
    w = (iw - IW_LEVELS[1]) / (IW_LEVELS[2] - IW_LEVELS[1])
    return mid + w * (high - low) / 2 + w ** 2 * (high + low - 2 * mid) / 2


def model_output(p, ix, iy, iw, vout=LOADS[0]):
    """Static output of the model, the same equations as model/muldiv.va, on numbers or arrays.

    The budget may add the copies' currents at zero input as oxf, oxg, oyf and oyh,
    which the model leaves out.
    """
    offset = {name: p.get(name, 0.0) for name in ("oxf", "oxg", "oyf", "oyh")}
    x = ix * (1 - p["sx"] * ix)
    y = iy * (1 - p["sy"] * iy)
    f = cell_output(p, p["rxf"] * x + p["ryf"] * y + offset["oxf"] + offset["oyf"], iw, p["vnf"])
    g = cell_output(p, p["rxg"] * x + offset["oxg"], iw, p["vn"])
    h = cell_output(p, p["ryh"] * y + offset["oyh"], iw, p["vn"])
    z = cell_output(p, 0.0 * ix, iw, p["vnf"])
    return mirror_output(p, node_current(p, f, g, h, z), vout)


def cell_output(p, u, iw, held):
    beta, slope, c2, c4 = (interpolate(tuple(p[f"{name}{tag}"] for tag in ("10", "15", "20")), iw)
                           for name in ("beta", "slope", "c2_", "c4_"))
    ic = beta * iw - slope * u + c2 / iw * u ** 2 + c4 / iw ** 3 * u ** 4
    return p["ksense"] * (ic + p["ipedestal"]) * (1 - p["lambda"] * (held - p["vn"]))


def node_current(p, f, g, h, z):
    return np.maximum(p["rflip"] * (f + z) - p["rgh"] * (g + h) + p["im"], 0.0)


def mirror_output(p, ipn, vout):
    conductance = p["gout"] * (ipn / CONDUCTANCE_CURRENT) ** 2
    return mirror_ratio(p, ipn) * ipn - p["isink"] - conductance * (vout - LOADS[0])


def surface_error_pct(table):
    ix, iy, iw = column(table, "ix"), column(table, "iy"), column(table, "iw")
    iout = column(table, "iout")
    expected = len(SURFACE_IW) * (round(15e-6 / SURFACE_STEP) + 1) ** 2
    if len(iout) != expected:
        raise ValueError(f"surface: {len(iout)} points, expected {expected}")
    return float(np.max(np.abs(iout - ix * iy / iw))) / FULL_SCALE * 100


def line_figures(table):
    """Peak error over the line cycle, and the distortion of the unfolded output."""
    time, ix, iout = column(table, "time"), column(table, "ix"), column(table, "iout")
    if time[-1] < 2 / LINE_HZ * 0.999:
        raise ValueError("line: the run stopped before two line periods")
    error = float(np.max(np.abs(iout - ix * LINE_IY / LINE_IW))) / FULL_SCALE * 100

    # the second period, unfolded by the sign of the line, on a uniform grid
    period = 1 / LINE_HZ
    grid = period + np.arange(LINE_POINTS // 2) * period / (LINE_POINTS // 2)
    unfolded = np.interp(grid, time, iout) * np.sign(np.sin(2 * np.pi * LINE_HZ * grid))
    spectrum = np.abs(np.fft.rfft(unfolded))
    if spectrum[1] <= 0:
        raise ValueError("line: no fundamental")
    distortion = float(np.sqrt(np.sum(spectrum[2:HARMONICS + 1] ** 2)) / spectrum[1]) * 100
    return error, distortion


def model_card(p):
    values = " ".join(f"{name}={p[name]:.10g}" for name in PARAMETERS)
    return f".model mmd muldiv_model ({values})"


# Runs

def compile_model(folder):
    """The run's own build of the model, so that it always matches the source."""
    binary = os.path.join(folder, "muldiv.osdi")
    result = subprocess.run(["openvaf", os.path.abspath(MODEL_SOURCE), "-o", binary],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(binary):
        raise ValueError(f"openvaf failed on {MODEL_SOURCE}: {result.stderr.strip()}")
    return binary


def run_deck(folder, name, text, seed=None):
    """seed: alter lines to a point in the middle of the deck's sweeps, whose operating
    point becomes the nodesets of the whole deck (muldiv/seeded.py)."""
    if seed is not None:
        run_seeded(folder, name, text, seed)
        return
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as file:
        file.write(text)
    simulate(folder, path, f"{name}.log")


def measure():
    folder, header, netlist = command_files()
    vdd = setting("SIGNOFF_VDD")
    binary = compile_model(folder)
    text = open_text(netlist)
    blocks = [header, netlist] + upper_levels(INSIDE_CORE, text)
    values = dict(vdd=vdd, ibias=f"{IBIAS:.6g}")

    # the core cut open, for the subtractor and the splitter copies
    core = os.path.join(folder, "core_fixture.spice")
    fixture, instance = core_fixture(text)
    with open(core, "w") as file:
        file.write(fixture)
    opened = [header, core]
    core_values = dict(core=instance, **values)

    run_deck(folder, "model_subtractor",
             deck("model: subtractor and output mirror", opened,
                  CORE_FIXTURE.format(held=f"{COPIES_HELD:.6g}", **core_values),
                  subtractor_control("subtractor.txt", diode_units(text))),
             seed=SUBTRACTOR_SEED)
    parameters, residual_subtractor = fit_subtractor(read_table(os.path.join(folder, "subtractor.txt")))

    # rounded, so that the squarer's table can be split by them
    held = (round(parameters["vnf"], 4), round(parameters["vn"], 4))
    parameters["vnf"], parameters["vn"] = held
    run_deck(folder, "model_squarer",
             deck("model: squarer on the Iw bank", blocks, SQUARER.format(**values),
                  squarer_control("squarer.txt", held)),
             seed=squarer_seed(held[0]))
    squarer = read_table(os.path.join(folder, "squarer.txt"))
    fitted, residual_squarer = fit_squarer(squarer, *held)
    parameters.update(fitted)

    # a at mid-scale of the f and g cells, Iw = 10 uA
    u, iw, va = column(squarer, "u"), column(squarer, "iw"), column(squarer, "va")
    rows = np.abs(iw - IW_LEVELS[0]) < 1e-9
    held_a = float(np.mean(np.interp([7.5e-6, 15e-6], u[rows][:SQUARER_STEPS + 1],
                                     va[rows][:SQUARER_STEPS + 1])))
    run_deck(folder, "model_splitter",
             deck("model: splitter and its copies", opened,
                  CORE_FIXTURE.format(held=f"{held_a:.6g}", **core_values), splitter_control("splitter.txt")),
             seed=SPLITTER_SEED)
    parameters.update(fit_splitter(read_table(os.path.join(folder, "splitter.txt"))))

    run_deck(folder, "model_pole",
             deck("model: pole of the squarer output", blocks, SQUARER.format(**values),
                  pole_control("pole.txt", held[1], IW_LEVELS[0], 7.5e-6)))
    corner = corner_frequency(read_table(os.path.join(folder, "pole.txt")), ac_frequencies())
    parameters["tau"] = 1 / (2 * np.pi * corner)

    with open(os.path.join(folder, "model_parameters.txt"), "w") as file:
        file.writelines(f"{name} {parameters[name]:.10g}\n" for name in PARAMETERS)

    # the whole circuit and the model at the mc point
    ix, iy, iw = POINT
    point = dict(ix=f"{ix:.6g}", iy=f"{iy:.6g}", iw=f"{iw:.6g}", **values)
    includes = [header, netlist] + upper_levels(NON_LEAF, text)
    run_deck(folder, "model_top",
             deck("model: whole circuit at the mc point", includes,
                  TOP.format(device="Xdut vdd 0 ix iy iw ibias iout muldiv", **point), top_control("top.txt")))
    run_deck(folder, "model_model",
             deck("model: Verilog-A model at the mc point", [],
                  TOP.format(device=model_card(parameters) + "\nNmd vdd 0 ix iy iw ibias iout mmd", **point),
                  ["pre_osdi " + binary] + top_control("model.txt")))
    transistors = column(read_table(os.path.join(folder, "top.txt")), "iout")
    model = column(read_table(os.path.join(folder, "model.txt")), "iout")
    if len(transistors) != len(LOADS) or len(model) != len(LOADS):
        raise ValueError("top or model run lacks a load")
    agree = float(np.max(np.abs(model - transistors))) / FULL_SCALE * 100
    python_model = np.array([model_output(parameters, ix, iy, iw, load) for load in LOADS])
    consistency = float(np.max(np.abs(python_model - model))) / FULL_SCALE * 100

    # records that only the model runs
    record = dict(iw=f"{LINE_IW:.6g}", **values)
    card = model_card(parameters) + "\nNmd vdd 0 ix iy iw ibias iout mmd"
    run_deck(folder, "model_surface",
             deck("model: transfer surface", [],
                  RECORD.format(device=card, ix_source="Iix 0 ixs dc 0", iy="0", **record),
                  surface_control("model_surface.txt", binary)))
    surface = surface_error_pct(read_table(os.path.join(folder, "model_surface.txt")))
    rectified = f"Bix 0 ixs i = abs(15u*sin(2*pi*{LINE_HZ}*time))"
    run_deck(folder, "model_line",
             deck("model: rectified line into Ix", [],
                  RECORD.format(device=card, ix_source=rectified, iy=f"{LINE_IY:.6g}", **record),
                  line_control("model_line.txt", binary)))
    line_error, line_distortion = line_figures(read_table(os.path.join(folder, "model_line.txt")))

    return [
        ("agree_pct", agree),
        ("model_surface_err_pct", surface),
        ("model_line_err_pct", line_error),
        ("model_line_thd_pct", line_distortion),
        ("transistor_iout_ua", float(transistors[0]) * 1e6),
        ("model_iout_ua", float(model[0]) * 1e6),
        ("model_equations_pct", consistency),
        ("model_beta10", parameters["beta10"]),
        ("model_c2_10", parameters["c2_10"]),
        ("model_ksense", parameters["ksense"]),
        ("model_rflip", parameters["rflip"]),
        ("model_rout", parameters["rout"]),
        ("model_tau_ns", parameters["tau"] * 1e9),
        ("fit_residual_squarer_ua", residual_squarer * 1e6),
        ("fit_residual_subtractor_ua", residual_subtractor * 1e6),
    ]


# Node comparison at the mc point, on a finished model run

def core_instances(lines):
    """Indices of the lines that instance the core."""
    found = []
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and element_nodes(fields) is not None and fields[element_nodes(fields)[1]].lower() == CORE:
            found.append(index)
    return found


def meter_top(text):
    """The level above the core with the cut core in place and a 0 V meter on every cut."""
    lines = logical_lines(text)
    found = core_instances(lines)
    if len(found) != 1:
        raise ValueError(f"node comparison: {len(found)} instances of {CORE}, expected one")
    fields = lines[found[0]].split()
    last = element_nodes(fields)[1]
    lines[found[0]] = " ".join(fields[:last] + cut_ports() + fields[last:])
    meters = [f"Vcut_{name} cut_{name} {node} 0" for name, node, _ in COPY_CUTS]
    meters += [f"Vcut_{name} cut_{name} {node} 0" for name, node in CELL_CUTS]
    end = next(index for index in range(found[0], len(lines)) if first_field(lines[index]) == ".ends")
    lines[end:end] = meters
    return "\n".join(lines) + "\n"


def run_parts(folder):
    """Header, netlist, top levels and supply of the whole-circuit deck of a model run."""
    path = os.path.join(folder, "model_top.sp")
    lines = open_text(path).splitlines()
    includes = [line.split(None, 1)[1] for line in lines if line.lower().startswith(".include ")]
    supply = [line.split()[3] for line in lines if line.split()[:3] == ["Vdd", "vdd", "0"]]
    if len(includes) < 3 or len(supply) != 1:
        raise ValueError(f"{path}: not the whole-circuit deck of a model run")
    return includes[0], includes[1], includes[2:], supply[0]


def read_parameters(path):
    values = {}
    for line in open_text(path).splitlines():
        name, value = line.split()
        values[name] = float(value)
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ValueError(f"{path}: no value of {', '.join(missing)}")
    return values


def op_table(folder, name, title, includes, body, cases, columns):
    """One operating point for each case (a list of control lines), each written as a row of columns."""
    control = [f"shell rm -f {name}.txt", "set appendwrite"]
    for case in cases:
        control += case + ["op"] + [f"let {column} = {vector}" for column, vector in columns]
        control += [f"wrdata {name}.txt {' '.join(column for column, _ in columns)}", "destroy all"]
    run_deck(folder, name, deck(title, includes, body, control))
    table = read_table(os.path.join(folder, f"{name}.txt"))
    if len(column(table, columns[0][0])) != len(cases):
        raise ValueError(f"{name}: {len(column(table, columns[0][0]))} of {len(cases)} operating points")
    return {column_name: column(table, column_name) for column_name, _ in columns}


def nodes(folder):
    """Each block's share of the gap between the model and the whole circuit, in A at iout."""
    header, netlist, upper, vdd = run_parts(folder)
    p = read_parameters(os.path.join(folder, "model_parameters.txt"))
    text = open_text(netlist)
    out = os.path.abspath(os.path.join(folder, "nodes"))
    os.makedirs(out, exist_ok=True)
    core = os.path.join(out, "core_cut.spice")
    with open(core, "w") as file:
        file.write(cut_core(text))
    fixture, instance = core_fixture(text)
    pruned = os.path.join(out, "core_fixture.spice")
    with open(pruned, "w") as file:
        file.write(fixture)
    tops = []
    for number, name in enumerate(upper):
        tops.append(os.path.join(out, f"top{number}.spice"))
        with open(tops[-1], "w") as file:
            text_above = open_text(name)
            file.write(meter_top(text_above) if core_instances(logical_lines(text_above)) else text_above)
    values = dict(vdd=vdd, ibias=f"{IBIAS:.6g}")
    ix, iy, iw = POINT

    # the whole circuit, metered
    point = dict(ix=f"{ix:.6g}", iy=f"{iy:.6g}", iw=f"{iw:.6g}", **values)
    diode = " + ".join(f"abs({vector})" for vector in diode_units(text, f"xdut.{OUTPUT_INSTANCE}"))
    # v(iout) ahead of the iout vector, which would otherwise shadow the node
    columns = [("load", "v(load)"), ("vout", "v(iout)"), ("iout", "i(Vsense)"), ("ipn", diode),
               ("vn", "v(xdut.n)"), ("vnf", "v(xdut.nf)")]
    columns += [(name, f"v.xdut.vcut_{name}#branch") for name in cut_names()]
    whole = op_table(out, "whole", "nodes: whole circuit, metered", [header, core] + tops,
                     TOP.format(device="Xdut vdd 0 ix iy iw ibias iout muldiv", **point),
                     [[f"alter Vload dc = {load}"] for load in LOADS], columns)
    u = {"f": whole["xf"] + whole["yf"], "g": whole["xg"], "h": whole["yh"], "z": whole["xf"] * 0}
    held = {"f": whole["vnf"], "z": whole["vnf"], "g": whole["vn"], "h": whole["vn"]}

    # each cell on the bank at the whole circuit's u and output voltage
    cases = [[f"alter Iiw dc = {iw:.6g}", f"alter Iu dc = {max(u[cell][index], 0.0):.9g}",
              f"alter Vheld dc = {held[cell][index]:.9g}"] for index in range(len(LOADS)) for cell in "fghz"]
    cells = op_table(out, "cells", "nodes: cells at the whole circuit's inputs", [header, netlist],
                     SQUARER.format(**values), cases, [("out", "i(Vsense)")])["out"].reshape(len(LOADS), 4)

    # the core's subtractor at the whole circuit's f + z and g + h
    fz, gh = whole["f"] + whole["z"], whole["g"] + whole["h"]
    cases = [[f"alter Vload dc = {load}", f"alter Ifz dc = {fz[index]:.9g}", f"alter Igh dc = {gh[index]:.9g}"]
             for index, load in enumerate(LOADS)]
    diode = " + ".join(f"abs({vector})" for vector in diode_units(text))
    subtractor = op_table(out, "subtractor", "nodes: subtractor at the whole circuit's f + z and g + h",
                          [header, pruned], CORE_FIXTURE.format(held=f"{COPIES_HELD:.6g}", core=instance, **values),
                          cases, [("ipn", diode), ("vn", "v(n)"), ("vnf", "v(nf)")])

    # the splitter fixture's copies at Ix = Iy = 7.5 uA, from its own run
    splitter = read_table(os.path.join(folder, "splitter.txt"))
    line, sweep = column(splitter, "line"), column(splitter, "i-sweep")
    copies = {}
    for number, names in ((1, ("xf", "xg")), (2, ("yf", "yh"))):
        rows = (line == number) & (np.abs(sweep - ix) < 1e-12)
        if np.count_nonzero(rows) != 1:
            raise ValueError(f"{folder}/splitter.txt: no single point at 7.5 uA on line {number}")
        copies.update({name: float(column(splitter, name)[rows][0]) for name in names})

    # the model's chain, with its pins' share of each source current
    w = iw * PIN_SHARE
    x = ix * PIN_SHARE * (1 - p["sx"] * ix * PIN_SHARE)
    y = iy * PIN_SHARE * (1 - p["sy"] * iy * PIN_SHARE)
    fitted_u = {"f": p["rxf"] * x + p["ryf"] * y, "g": p["rxg"] * x, "h": p["ryh"] * y, "z": 0.0}
    fixture_u = {"f": copies["xf"] + copies["yf"], "g": copies["xg"], "h": copies["yh"], "z": 0.0}
    fit_held = {"f": p["vnf"], "z": p["vnf"], "g": p["vn"], "h": p["vn"]}

    def by_model(currents):
        return node_current(p, *(cell_output(p, currents[name], w, fit_held[name]) for name in "fghz"))

    rows = []
    for index, load in enumerate(LOADS):
        chain = [
            by_model(fitted_u),
            by_model(fixture_u),
            by_model({name: u[name][index] for name in "fghz"}),
            node_current(p, *cells[index]),
            node_current(p, *(whole[name][index] for name in "fghz")),
            subtractor["ipn"][index],
            whole["ipn"][index],
        ]
        outputs = [float(mirror_output(p, ipn, whole["vout"][index])) for ipn in chain]
        outputs.append(float(whole["iout"][index]))
        shares = [later - earlier for earlier, later in zip(outputs, outputs[1:])]
        rows.append((load, outputs[0], outputs[-1], shares))
    return rows, whole, cells, subtractor, (fitted_u, fixture_u)


NODE_ROWS = (
    "splitter, fit against its fixture",
    "splitter, whole circuit against the fixture",
    "cells, fit against their fixture",
    "cells, whole circuit against the fixture",
    "subtractor, fit against its fixture",
    "subtractor, whole circuit against the fixture",
    "output mirror, fit against the whole circuit",
)


def nodes_report(folder):
    rows, whole, cells, subtractor, (fitted_u, fixture_u) = nodes(folder)
    print(f"{'share of the gap at iout, nA':<48}" + "".join(f"{f'vload {load:g} V':>14}" for load, *_ in rows))
    for number, name in enumerate(NODE_ROWS):
        print(f"{name:<48}" + "".join(f"{shares[number] * 1e9:14.1f}" for *_, shares in rows))
    gaps = [(whole_iout - model_iout) * 1e9 for _, model_iout, whole_iout, _ in rows]
    print(f"{'sum, whole circuit less model':<48}" + "".join(f"{gap:14.1f}" for gap in gaps))
    print()
    print(f"{'node at vload 0.5 V':<24}{'whole':>12}{'fixture':>12}{'fit':>12}")
    for name in "fghz":
        print(f"{'u ' + name + ', uA':<24}{'':>12}{fixture_u[name] * 1e6:12.4f}{fitted_u[name] * 1e6:12.4f}")
    for number, name in enumerate("fghz"):
        print(f"{name + ', uA':<24}{whole[name][0] * 1e6:12.4f}{cells[0][number] * 1e6:12.4f}")
    print(f"{'ipn, uA':<24}{whole['ipn'][0] * 1e6:12.4f}{subtractor['ipn'][0] * 1e6:12.4f}")
    print(f"{'v(n), V':<24}{whole['vn'][0]:12.4f}{subtractor['vn'][0]:12.4f}")
    print(f"{'v(nf), V':<24}{whole['vnf'][0]:12.4f}{subtractor['vnf'][0]:12.4f}")
    print(f"{'iout, uA':<24}{whole['iout'][0] * 1e6:12.4f}")
    return 0


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments[:1] == ["nodes"]:
        if len(arguments) != 2:
            print("usage: python3 -m muldiv.model nodes MODEL_RUN_FOLDER", file=sys.stderr)
            return 2
        try:
            return nodes_report(arguments[1])
        except (OSError, ValueError) as error:
            print(f"model nodes: {error}", file=sys.stderr)
            return 1
    return run(measure, "model")


if __name__ == "__main__":
    sys.exit(main())
