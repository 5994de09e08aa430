"""Fit of the Verilog-A model from block runs, and its agreement with the transistors."""

import os
import subprocess
import sys

import numpy as np

from muldiv.budget import upper_levels
from muldiv.loop import command_files, setting, simulate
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

# the output conductance is given at this current in n
CONDUCTANCE_CURRENT = 10e-6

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
MODEL_SOURCE = "model/muldiv.va"

NFET = "msky130_fd_pr__nfet_g5v0d10v5"
PFET = "msky130_fd_pr__pfet_g5v0d10v5"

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

# The core's XPXF, XCXF and the rest, into nodes held at the voltage of a
SPLITTER = BIAS + """\
Iix 0 ix dc 0
Rix ix 0 100meg
Iiy 0 iy dc 0
Riy iy 0 100meg
Xsplit vdd 0 ix iy hx hy vcn ibias muldiv_splitter
XPXF qxf hx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XCXF mxf vcp qxf vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPXG qxg hx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XCXG mxg vcp qxg vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPYF qyf hy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XCYF myf vcp qyf vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPYH qyh hy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XCYH myh vcp qyh vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
Vxf mxf held 0
Vxg mxg held 0
Vyf myf held 0
Vyh myh held 0
Vheld held 0 {held}
"""

# f + z into nf and g + h into n from ideal sources, so that the n diode
# carries their difference and the output mirror copies it into the load
SUBTRACTOR = BIAS + """\
Ifz vdd nf dc 70u
Igh vdd n dc 70u
Xsub vdd 0 nf n vcp gr vcn ibias muldiv_subtractor
Xout vdd 0 n vcp vcn ibias iout muldiv_outmirror
Vsense iout pin 0
Rload pin load 1k
Vload load 0 0.5
"""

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
    "rflip", "rgh", "im", "rout", "isink", "gout",
    "tau",
)


# Decks

def deck(title, includes, body, control):
    lines = [title] + [f".include {path}" for path in includes] + [body]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def subtractor_control(table):
    pn = f"@m.xsub.xpn0.{PFET}[id]"
    lines = [f"shell rm -f {table}", "set appendwrite"]
    for load in LOADS:
        for level in FLIP_LEVELS:
            lines += [
                f"alter Vload dc = {load}",
                f"alter Ifz dc = {level:.6g}",
                f"save i(Vsense) v(n) v(nf) v(iout) {pn}",
                f"dc Igh {level - FLIP_SPAN:.6g} {level:.6g} {FLIP_STEP:.6g}",
                f"let fz = v(n)*0 + {level:.6g}",
                f"let ipn = {pn}",
                "let vout = v(iout)",
                "let iout = i(Vsense)",
                "let vn = v(n)",
                "let vnf = v(nf)",
                f"wrdata {table} fz ipn iout vn vnf vout",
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


# Fits

def fit_subtractor(table):
    fz, gh = column(table, "fz"), column(table, "i-sweep")
    ipn, iout = column(table, "ipn"), column(table, "iout")
    vn, vnf, vout = column(table, "vn"), column(table, "vnf"), column(table, "vout")
    on = ipn > DIODE_ON
    if np.count_nonzero(on) < 10:
        raise ValueError("subtractor: the n diode carries current at fewer than 10 points")

    # ipn = rflip fz - rgh gh + im
    basis = np.column_stack([fz[on], -gh[on], np.ones(np.count_nonzero(on))])
    (rflip, rgh, im), *_ = np.linalg.lstsq(basis, ipn[on], rcond=None)

    # iout = rout ipn - isink - gout (ipn / 10 uA)^2 (vout - 0.5), because the
    # output's conductance grows with its current as its headroom shrinks
    conductance = -(ipn[on] / CONDUCTANCE_CURRENT) ** 2 * (vout[on] - LOADS[0])
    basis = np.column_stack([ipn[on], -np.ones(np.count_nonzero(on)), conductance])
    (rout, isink, gout), *_ = np.linalg.lstsq(basis, iout[on], rcond=None)

    # node voltages where n carries the standing current and half scale
    target = im + FULL_SCALE / 4
    near = on & (np.abs(fz - FLIP_LEVELS[1]) < 1e-9)
    order = np.argsort(ipn[near])
    held = (float(np.interp(target, ipn[near][order], vnf[near][order])),
            float(np.interp(target, ipn[near][order], vn[near][order])))
    parameters = dict(rflip=rflip, rgh=rgh, im=im, rout=rout, isink=isink, gout=gout,
                      vnf=held[0], vn=held[1])
    residual = max(np.max(np.abs(ipn[on] - (rflip * fz[on] - rgh * gh[on] + im))),
                   np.max(np.abs(iout[on] - basis @ np.array([rout, isink, gout]))))
    return parameters, float(residual)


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
    beta = interpolate((p["beta10"], p["beta15"], p["beta20"]), iw)
    slope = interpolate((p["slope10"], p["slope15"], p["slope20"]), iw)
    c2 = interpolate((p["c2_10"], p["c2_15"], p["c2_20"]), iw)
    c4 = interpolate((p["c4_10"], p["c4_15"], p["c4_20"]), iw)

    def cell(u, held):
        ic = beta * iw - slope * u + c2 / iw * u ** 2 + c4 / iw ** 3 * u ** 4
        return p["ksense"] * (ic + p["ipedestal"]) * (1 - p["lambda"] * (held - p["vn"]))

    offset = {name: p.get(name, 0.0) for name in ("oxf", "oxg", "oyf", "oyh")}
    x = ix * (1 - p["sx"] * ix)
    y = iy * (1 - p["sy"] * iy)
    f = cell(p["rxf"] * x + p["ryf"] * y + offset["oxf"] + offset["oyf"], p["vnf"])
    g = cell(p["rxg"] * x + offset["oxg"], p["vn"])
    h = cell(p["ryh"] * y + offset["oyh"], p["vn"])
    z = cell(0.0 * ix, p["vnf"])
    ipn = np.maximum(p["rflip"] * (f + z) - p["rgh"] * (g + h) + p["im"], 0.0)
    conductance = p["gout"] * (ipn / CONDUCTANCE_CURRENT) ** 2
    return p["rout"] * ipn - p["isink"] - conductance * (vout - LOADS[0])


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


def run_deck(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as file:
        file.write(text)
    simulate(folder, path, f"{name}.log")


def measure():
    folder, header, netlist = command_files()
    vdd = setting("SIGNOFF_VDD")
    binary = compile_model(folder)
    blocks = [header, netlist]
    values = dict(vdd=vdd, ibias=f"{IBIAS:.6g}")

    run_deck(folder, "model_subtractor",
             deck("model: subtractor and output mirror", blocks, SUBTRACTOR.format(**values),
                  subtractor_control("subtractor.txt")))
    parameters, residual_subtractor = fit_subtractor(read_table(os.path.join(folder, "subtractor.txt")))

    # rounded, so that the squarer's table can be split by them
    held = (round(parameters["vnf"], 4), round(parameters["vn"], 4))
    parameters["vnf"], parameters["vn"] = held
    run_deck(folder, "model_squarer",
             deck("model: squarer on the Iw bank", blocks, SQUARER.format(**values),
                  squarer_control("squarer.txt", held)))
    squarer = read_table(os.path.join(folder, "squarer.txt"))
    fitted, residual_squarer = fit_squarer(squarer, *held)
    parameters.update(fitted)

    # a at mid-scale of the f and g cells, Iw = 10 uA
    u, iw, va = column(squarer, "u"), column(squarer, "iw"), column(squarer, "va")
    rows = np.abs(iw - IW_LEVELS[0]) < 1e-9
    held_a = float(np.mean(np.interp([7.5e-6, 15e-6], u[rows][:SQUARER_STEPS + 1],
                                     va[rows][:SQUARER_STEPS + 1])))
    run_deck(folder, "model_splitter",
             deck("model: splitter and its copies", blocks, SPLITTER.format(held=f"{held_a:.6g}", **values),
                  splitter_control("splitter.txt")))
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
    includes = [header, netlist] + upper_levels(NON_LEAF, open_text(netlist))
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


def open_text(path):
    with open(path) as file:
        return file.read()


def main():
    return run(measure, "model")


if __name__ == "__main__":
    sys.exit(main())
