"""Phase and gain margins of the feedback loops of muldiv, by double injection."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from muldiv.table import column, read_table, run

# Loop breaks, as the node and the instances whose gates move to the load side
BREAKS = (
    ("muldiv_squarer", "g", ("XP0", "XPA", "XP1", "XP2", "XP3", "XP4")),
    ("muldiv_squarer", "f", ("XMS",)),
    ("muldiv_squarer", "a", ("XMB1", "XMB2", "XMB3")),
    # the second cascode's gate diode, and the restart hold on f, which is off in range
    ("muldiv_squarer", "vcs2", ("XQB2",)),
    ("muldiv_squarer", "k", ("XHP",)),
    ("muldiv_splitter", "gx", ("XNX0", "XNX1")),
    ("muldiv_splitter", "gy", ("XNY0", "XNY1")),
    ("muldiv_splitter", "hx", ("XPX0",)),
    ("muldiv_splitter", "hy", ("XPY0",)),
    # The Iw input and the Iw PMOS line are plain diodes, whose loops close
    # through their wide-swing cascodes
    ("muldiv_iwbank", "iw", ("XNW0a", "XNW0b")),
    ("muldiv_iwbank", "pw", ("XPW1u", "XPW1l", "XPW2u", "XPW2l")),
    # the pull-down on pw, off in range
    ("muldiv_iwbank", "pwd", ("XPWP",)),
    ("muldiv_bias", "gr", ("XPR", "XPR2", "XPR3", "XPR4")),
    # diode lines, each a local loop through its cascode
    ("muldiv_bias", "vcp", ("XPCR", "XPCR2", "XPCR3", "XPCR4")),
    ("muldiv_bias", "vcn", ("XNCN",)),
    ("muldiv_outmirror", "gn", ("XPN0",)),
    # the f + z flip, a diode whose loop closes through its cascode
    ("muldiv_subtractor", "nf", tuple(f"XNF{side}{unit}{part}" for side in "01" for unit in "abcdefgh"
                                      for part in "12")),
    # the diodes of the feedthrough cancellation and of its DC return
    ("muldiv_subtractor", "rc", ("XNK0",)),
    ("muldiv_subtractor", "rb", ("XNKB0",)),
)
NON_LEAF = ("circuits/muldiv_core.spice", "circuits/muldiv.spice")

# Operating points: Ix = Iy at each level, and Ix and Iy apart so that one cell
# sits at an end of its range while another idles. The cascoded output keeps every
# loop from the load: in the CI run at 1c54b2a the 1.2 V load moved no margin by more
# than 0.11 deg at any corner, and the least margin by 0.001 deg (doc/notes.md, Run
# time, The loop at one load). So CI runs the 0.5 V load, and bench loop_loads of
# signoff/schematic.toml (make loop-loads) runs both for the record.
SOURCES = ("vload", "iiw", "iix", "iiy")
LOADS = (0.5,)
BOTH_LOADS = (0.5, 1.2)
IW_LEVELS = (10e-6, 20e-6)
INPUT_LEVELS = (0.0, 0.05e-6, 0.15e-6, 0.5e-6, 1.5e-6, 5e-6, 15e-6)
APART = ((15e-6, 0.0), (0.0, 15e-6), (15e-6, 1e-6), (1e-6, 15e-6))
REFERENCE_POINT = (0.5, 10e-6, 5e-6, 5e-6)

# Sense loops, whose crossovers are printed
SENSE = ("muldiv_squarer", "g")

# A positive-feedback loop this close to a gain of one is a miss
POSITIVE_LIMIT_DB = 1.0

POINTS_PER_DECADE = 20
START_HZ = 1e3
STOP_HZ = 1e9

VOLTAGE_TABLE = "loop_voltage.txt"
CURRENT_TABLE = "loop_current.txt"
MARGIN_TABLE = "loop_margins.txt"
OPERATING_POINT = "loop_op.txt"

# Log lines that mark a failed run, in lower case
FAILURE_WORDS = ("error", "abort", "fatal")

# A run at tt takes about three and a half minutes, so the limit only catches
# a simulator that hangs.
SIMULATION_TIMEOUT = 1800

BENCH = """\
* inputs through the upstream source impedance
Iix 0 ix dc 0
Rix ix 0 100meg
Cix ix 0 1p
Iiy 0 iy dc 0
Riy iy 0 100meg
Ciy iy 0 1p
Iiw 0 iw dc 10u
Riw iw 0 100meg
Ciw iw 0 1p
Iib 0 ibias dc 10u
Rib ibias 0 100meg
Cib ibias 0 1p

* output load
Viout iout sense 0
Rload sense load 1k
Vload load 0 0.5
Cload iout 0 5p

Vdd vdd 0 {vdd}
Xdut vdd 0 ix iy iw ibias iout muldiv
"""


def operating_points(loads=LOADS, iw_levels=IW_LEVELS, input_levels=INPUT_LEVELS, apart=APART):
    inputs = [(level, level) for level in input_levels] + list(apart)
    return [(load, iw, ix, iy) for load in loads for iw in iw_levels for ix, iy in inputs]


@dataclass(frozen=True)
class Probe:
    path: str
    node: str
    driver: str

    @property
    def name(self):
        return f"{self.path.split('.', 1)[-1]}.{self.node}"

    @property
    def load(self):
        return f"{self.path}.{self.node}_lb"

    @property
    def series(self):
        return f"v.{self.path}.vlb_{self.node}"

    @property
    def shunt(self):
        return f"i.{self.path}.ilb_{self.node}"


# Netlist text

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("*"):
            lines.append(line)
            continue
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()
        if line.startswith("+"):
            code = [index for index, previous in enumerate(lines) if not previous.startswith("*")]
            if not code:
                raise ValueError(f"continuation line without a card: {line}")
            lines[code[-1]] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def first_field(line):
    fields = line.split()
    return fields[0].lower() if fields else ""


def subcircuit_spans(lines):
    spans = {}
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if start is not None:
                raise ValueError(f"subcircuit {fields[1]} opens inside {name}")
            name, start = fields[1].lower(), index
        elif keyword == ".ends" and start is not None:
            if name in spans:
                raise ValueError(f"subcircuit {name} is defined twice")
            spans[name] = (start, index)
            start = None
    if start is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return spans


def break_loops(text, breaks):
    lines = logical_lines(text)
    spans = subcircuit_spans(lines)
    insertions = {}

    for cell, node, instances in breaks:
        if cell.lower() not in spans:
            raise ValueError(f"subcircuit {cell} not found in the netlist")
        start, end = spans[cell.lower()]
        body = range(start + 1, end)
        load = f"{node}_lb"
        if any(load in lines[index].lower().split() for index in body):
            raise ValueError(f"{cell}: node {load} is already in use")

        for instance in instances:
            matches = [index for index in body if first_field(lines[index]) == instance.lower()]
            if len(matches) != 1:
                raise ValueError(f"{cell}: found {len(matches)} instances named {instance}")
            fields = lines[matches[0]].split()
            if len(fields) < 3 or fields[2].lower() != node.lower():
                raise ValueError(f"{cell}: gate of {instance} is not on node {node}")
            fields[2] = load
            lines[matches[0]] = " ".join(fields)

        insertions.setdefault(end, []).extend([
            f"Vlb_{node} {load} {node} dc 0 ac 0",
            f"Ilb_{node} 0 {load} dc 0 ac 0",
        ])

    edited = []
    for index, line in enumerate(lines):
        edited.extend(insertions.get(index, []))
        edited.append(line)
    return "\n".join(edited) + "\n"


def instances(text, bench):
    lines = logical_lines(text)
    spans = subcircuit_spans(lines)
    found = {}

    # Port nodes take the name of the net they are connected to, as ngspice
    # flattens them, so a probe at a port reads the parent's net.
    def walk(body, path, nets):
        for line in body:
            fields = line.split()
            if not fields or fields[0][0].lower() != "x":
                continue
            nodes = [field.lower() for field in fields[1:] if "=" not in field]
            if not nodes or nodes[-1] not in spans:
                continue
            cell = nodes[-1]
            start, end = spans[cell]
            ports = [field.lower() for field in lines[start].split()[2:] if "=" not in field]
            if len(nodes) - 1 != len(ports):
                raise ValueError(f"{fields[0]} has {len(nodes) - 1} nodes, {cell} has {len(ports)} ports")
            child = f"{path}.{fields[0].lower()}".lstrip(".")
            connected = {port: nets.get(node, node if node == "0" or not path else f"{path}.{node}")
                         for port, node in zip(ports, nodes)}
            found.setdefault(cell, []).append((child, connected))
            walk(lines[start + 1:end], child, connected)

    walk(logical_lines(bench), "", {})
    return found


def placed_lines(text, bench):
    """Each element line of every subcircuit under the testbench, with the cell's placements."""
    lines = logical_lines(text)
    spans = subcircuit_spans(lines)
    for cell, placements in instances(text, bench).items():
        start, end = spans[cell]
        for line in lines[start + 1:end]:
            fields = line.split()
            if fields and not fields[0].startswith("*"):
                yield cell, fields, placements


def probes_for(breaks, found):
    probes = []
    for cell, node, _ in breaks:
        if not found.get(cell.lower()):
            raise ValueError(f"subcircuit {cell} has no instance in the testbench")
        node = node.lower()
        probes.extend(Probe(path, node, nets.get(node, f"{path}.{node}")) for path, nets in found[cell.lower()])
    return probes


# Deck

def sweep_frequencies():
    decades = math.log10(STOP_HZ / START_HZ)
    count = round(decades * POINTS_PER_DECADE) + 1
    return START_HZ * 10 ** (np.arange(count) / POINTS_PER_DECADE)


def point_vectors(sources, point):
    return [f"let at_{source} = real(frequency)*0 + {value:g}" for source, value in zip(sources, point)]


def point_names(sources):
    return " ".join(f"at_{source}" for source in sources)


def probe_runs(index, probe, sources, point):
    analysis = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    label = f"let probe = real(frequency)*0 + {index}"
    return [
        f"* {probe.name}",
        f"alter {probe.series} acmag = 1",
        analysis,
        label,
        *point_vectors(sources, point),
        f"let vn_re = real(v({probe.driver}))",
        f"let vn_im = imag(v({probe.driver}))",
        f"let vl_re = real(v({probe.load}))",
        f"let vl_im = imag(v({probe.load}))",
        f"wrdata {VOLTAGE_TABLE} probe {point_names(sources)} vn_re vn_im vl_re vl_im",
        "destroy all",
        f"alter {probe.series} acmag = 0",
        f"alter {probe.shunt} acmag = 1",
        analysis,
        label,
        *point_vectors(sources, point),
        f"let is = i({probe.series})",
        "let il = 1 - is",
        "let is_re = real(is)",
        "let is_im = imag(is)",
        "let il_re = real(il)",
        "let il_im = imag(il)",
        f"wrdata {CURRENT_TABLE} probe {point_names(sources)} is_re is_im il_re il_im",
        "destroy all",
        f"alter {probe.shunt} acmag = 0",
    ]


def header_lines(title, includes, bench):
    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines += ["", bench.rstrip(), ""]
    return lines


def alter_lines(sources, point):
    return [f"alter {source} dc = {value:g}" for source, value in zip(sources, point)]


def operating_point_text(title, includes, bench, point=REFERENCE_POINT, sources=SOURCES):
    lines = header_lines(title, includes, bench) + [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *alter_lines(sources, point),
        "op",
        f"wrdata {OPERATING_POINT} all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_nodesets(path):
    with open(path) as file:
        lines = file.read().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path}: no operating point")
    names, values = lines[0].split(), lines[1].split()
    if len(names) != len(values):
        raise ValueError(f"{path}: {len(values)} values for {len(names)} names")

    # The scale of an op plot is its first vector, so that name comes twice
    voltages = {}
    for name, value in zip(names, values):
        if "#" in name:
            continue
        if voltages.setdefault(name, value) != value:
            raise ValueError(f"{path}: two values for {name}")
    if not voltages:
        raise ValueError(f"{path}: no node voltages")
    return [f".nodeset v({name})={value}" for name, value in voltages.items()]


def deck_text(title, includes, bench, probes, nodesets=(), points=None, sources=SOURCES):
    points = operating_points() if points is None else points
    lines = header_lines(title, includes, bench)

    # Start every operating point from the reference solution. From its
    # default guess ngspice falls back to gmin stepping at each point, about
    # 0.5 s a point at tt. A nodeset only sets the first guess, so the
    # solution is the same.
    lines += [*nodesets, ""]

    # Probe vectors only, to keep every AC plot small
    for probe in probes:
        lines.append(f".save v({probe.driver}) v({probe.load}) i({probe.series})")

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
    ]
    for point in points:
        lines += alter_lines(sources, point)
        for index, probe in enumerate(probes):
            lines += probe_runs(index, probe, sources, point)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, deck, log):
    log = os.path.join(folder, log)
    try:
        with open(log, "w") as output:
            result = subprocess.run(
                ["ngspice", "-b", deck], cwd=folder, stdin=subprocess.DEVNULL,
                stdout=output, stderr=subprocess.STDOUT, timeout=SIMULATION_TIMEOUT,
            )
    except subprocess.TimeoutExpired:
        raise ValueError(f"ngspice did not finish in {SIMULATION_TIMEOUT} s, see {log}")
    if result.returncode != 0:
        raise ValueError(f"ngspice exited with {result.returncode}, see {log}")

    with open(log) as file:
        for line in file:
            if any(word in line.lower() for word in FAILURE_WORDS):
                raise ValueError(f"ngspice reported: {line.strip()} (see {log})")


# Loop gain

def loop_gain(driver, load, series, shunt):
    # Middlebrook's combination of the voltage and current ratios
    voltage_ratio = -driver / load
    current_ratio = series / shunt
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def read_runs(folder, probes, points=None, sources=SOURCES):
    points = operating_points() if points is None else points
    voltage = read_table(os.path.join(folder, VOLTAGE_TABLE))
    current = read_table(os.path.join(folder, CURRENT_TABLE))
    expected = sweep_frequencies()

    for table, name in ((voltage, VOLTAGE_TABLE), (current, CURRENT_TABLE)):
        count = len(column(table, "frequency"))
        if count != len(probes) * len(points) * len(expected):
            raise ValueError(f"{name} has {count} rows, expected "
                             f"{len(probes)} probes x {len(points)} points x {len(expected)} frequencies")

    gains = {}
    for index, probe in enumerate(probes):
        for point in points:
            runs = []
            for table, name in ((voltage, VOLTAGE_TABLE), (current, CURRENT_TABLE)):
                rows = np.rint(column(table, "probe")) == index
                for source, value in zip(sources, point):
                    rows &= np.isclose(column(table, f"at_{source}"), value, rtol=1e-6, atol=1e-15)
                frequency = column(table, "frequency")[rows]
                if len(frequency) != len(expected) or not np.allclose(frequency, expected, rtol=1e-6):
                    raise ValueError(f"{name}: {probe.name} at {describe(point, sources)} has "
                                     f"{len(frequency)} AC points, expected {len(expected)}")
                runs.append({key: values[rows] for key, values in table.items()})

            driver = column(runs[0], "vn_re") + 1j * column(runs[0], "vn_im")
            load = column(runs[0], "vl_re") + 1j * column(runs[0], "vl_im")
            series = column(runs[1], "is_re") + 1j * column(runs[1], "is_im")
            shunt = column(runs[1], "il_re") + 1j * column(runs[1], "il_im")
            gains[probe, point] = loop_gain(driver, load, series, shunt)
    return expected, gains


# Margins

@dataclass(frozen=True)
class Margins:
    positive: bool
    unity: float      # the crossover with the least phase margin, 0 without one
    phase: float      # least phase margin over the unity crossings, None without one
    gain: float       # least gain margin in dB where the phase reaches 180 degrees, None if it never does

    @property
    def judged(self):
        """The phase margin that the row holds, None for a loop that can't ring or latch."""
        if self.phase is not None:
            return self.phase
        if self.positive and self.gain is not None and self.gain < POSITIVE_LIMIT_DB:
            return 0.0
        return None

    @property
    def crossover(self):
        return self.unity if self.phase is not None else None


def crossing_fractions(values, edges):
    return values[edges] / (values[edges] - values[edges + 1])


def margins(frequency, gain):
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(gain)) or np.any(magnitude == 0):
        raise ValueError("loop gain is zero or not finite")
    if magnitude[-1] >= 1:
        raise ValueError(f"loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:.4g} Hz")

    # Reference the phase so that a negative-feedback loop starts at 0 degrees
    # and a positive-feedback one at 180.
    level = np.log(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    positive = abs(phase[0]) > 90

    # Unity crossings. A margin above 180 is folded, so that a positive-feedback
    # loop reads near zero rather than near 360.
    above = level >= 0
    edges = np.flatnonzero(above[1:] != above[:-1])
    unity, least_phase = 0.0, None
    if len(edges):
        fraction = crossing_fractions(level, edges)
        logarithm = np.log(frequency[edges]) + fraction * np.log(frequency[edges + 1] / frequency[edges])
        values = 180 + phase[edges] + fraction * (phase[edges + 1] - phase[edges])
        values = np.where(values > 180, values - 360, values)
        worst = int(np.argmin(values))
        unity, least_phase = float(np.exp(logarithm[worst])), float(values[worst])

    # Gain margin wherever the phase passes an odd multiple of 180 degrees,
    # and at DC for a positive-feedback loop
    turns = np.floor((phase + 180) / 360)
    edges = np.flatnonzero(turns[1:] != turns[:-1])
    gains = []
    for edge in edges:
        target = 360 * max(turns[edge], turns[edge + 1]) - 180
        fraction = (target - phase[edge]) / (phase[edge + 1] - phase[edge])
        gains.append(-(level[edge] + fraction * (level[edge + 1] - level[edge])) * 20 / np.log(10))
    if positive:
        gains.append(-level[0] * 20 / np.log(10))
    least_gain = float(min(gains)) if gains else None
    return Margins(positive, unity, least_phase, least_gain)


def phase_margin(frequency, gain):
    """Crossover and least phase margin, (0, None) for a loop that never crosses one."""
    found = margins(frequency, gain)
    return found.unity, found.phase


def least_margin(rows):
    judged = [row for row in rows if row[-1].judged is not None]
    if not judged:
        raise ValueError("no loop has a phase margin to judge")
    return min(judged, key=lambda row: row[-1].judged)


def sense_crossovers(rows, cell_node=SENSE):
    crossovers = [row[-1].crossover for row in rows
                  if row[0].endswith(f".{cell_node[1]}") and row[-1].crossover is not None]
    if not crossovers:
        raise ValueError("no sense loop crosses a gain of one")
    return min(crossovers), max(crossovers)


# Bench

def describe(point, sources=SOURCES):
    return ", ".join(f"{source} = {value:g}" for source, value in zip(sources, point))


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set")
    return value


def existing_file(name):
    path = os.path.abspath(setting(name))
    if not os.path.isfile(path):
        raise ValueError(f"{name}: no file {path}")
    return path


def command_files():
    """Run folder, header and netlist that signoff gives a command bench, the folder made."""
    folder = os.path.abspath(setting("SIGNOFF_DIR"))
    header = existing_file("SIGNOFF_HEADER")
    netlist = existing_file("SIGNOFF_NETLIST")
    os.makedirs(folder, exist_ok=True)
    return folder, header, netlist


def write_margins(path, rows, sources=SOURCES):
    def number(value, digits):
        return f"{value:.{digits}g}" if value is not None else "none"

    with open(path, "w") as file:
        file.write(" ".join([f"{'probe':<16}", *(f"{source:>8}" for source in sources),
                             f"{'sign':>8}", f"{'unity_hz':>12}", f"{'pm_deg':>8}", f"{'gm_db':>8}"]) + "\n")
        for name, point, found in rows:
            file.write(" ".join([f"{name:<16}", *(f"{value:8.4g}" for value in point),
                                 f"{'positive' if found.positive else 'negative':>8}",
                                 f"{found.unity:12.4e}", f"{number(found.phase, 5):>8}",
                                 f"{number(found.gain, 4):>8}"]) + "\n")


def measure(loads=LOADS):
    points = operating_points(loads)
    folder, header, netlist = command_files()
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")
    temperature = setting("SIGNOFF_TEMP")

    # ngspice appends to the tables, so old ones must go first
    for name in (OPERATING_POINT, VOLTAGE_TABLE, CURRENT_TABLE, MARGIN_TABLE):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)

    with open(netlist) as file:
        leaves = file.read()
    upper = []
    for name in NON_LEAF:
        with open(os.path.abspath(name)) as file:
            upper.append(file.read())
    bench = BENCH.format(vdd=f"{vdd:g}")
    probes = probes_for(BREAKS, instances("\n".join([leaves, *upper]), bench))

    cells = os.path.join(folder, "loop_cells.spice")
    with open(cells, "w") as file:
        file.write(break_loops(leaves, BREAKS))

    title = f"loop: phase margin of the feedback loops at {corner}, {vdd:g} V, {temperature} C"
    includes = [header, cells, *(os.path.abspath(name) for name in NON_LEAF)]
    deck = os.path.join(folder, "loop_op.sp")
    with open(deck, "w") as file:
        file.write(operating_point_text(title, includes, bench))
    simulate(folder, deck, "loop_op.log")
    nodesets = read_nodesets(os.path.join(folder, OPERATING_POINT))

    deck = os.path.join(folder, "loop.sp")
    with open(deck, "w") as file:
        file.write(deck_text(title, includes, bench, probes, nodesets, points))
    simulate(folder, deck, "loop.log")

    frequency, gains = read_runs(folder, probes, points)
    rows = [(probe.name, point, margins(frequency, gain)) for (probe, point), gain in gains.items()]
    write_margins(os.path.join(folder, MARGIN_TABLE), rows)

    name, point, worst = least_margin(rows)
    where = f"at {worst.unity / 1e6:.4g} MHz" if worst.phase is not None else "positive feedback near one"
    print(f"muldiv.loop: worst loop {name}, {worst.judged:.4g} deg {where}, {describe(point)}", file=sys.stderr)
    slowest, fastest = sense_crossovers(rows)
    figures = [("pm_deg", worst.judged), ("slow_sense_mhz", slowest / 1e6), ("fast_sense_mhz", fastest / 1e6)]
    gain_margins = [row[-1].gain for row in rows if row[-1].gain is not None]
    if gain_margins:
        figures.append(("gm_db", min(gain_margins)))
    else:
        print("muldiv.loop: no loop reaches 180 degrees, so no gain margin is printed", file=sys.stderr)
    return figures


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments not in ([], ["--both-loads"]):
        print("usage: python3 -m muldiv.loop [--both-loads]", file=sys.stderr)
        return 2
    loads = BOTH_LOADS if arguments else LOADS
    return run(lambda: measure(loads), "muldiv.loop")


if __name__ == "__main__":
    sys.exit(main())
