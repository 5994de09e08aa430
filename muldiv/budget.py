"""Mismatch budget at the mc point, from the Vth sensitivity of every device."""

import csv
import os
import re
import sys

import numpy as np

from muldiv.loop import command_files, placed_lines, setting
from muldiv.netlist import upper_levels
from muldiv.seeded import run_seeded
from muldiv.systematic import pin_figures, well_figures
from muldiv.table import run

FULL_SCALE = 22.5e-6
STEP_V = 1e-3

# Pelgrom coefficients of the g5v0d10v5 devices, V um
AVT = {"nfet": 8.2e-3, "pfet": 12e-3}
DEVICE = re.compile(r"sky130_fd_pr__([np]fet)_g5v0d10v5$")

# Groups of the architecture's mismatch table, first match wins. Patterns are
# matched against the instance path below the testbench's xdut.
GROUPS = (
    ("flip", "subtractor f + z NMOS flip", 0.5, (r"xcore\.xsub\.xnf",)),
    ("bank_id", "bank ID copies", 0.5, (r"xbank\.xd[fghz]",)),
    ("sense_diode", "sense diodes XP0", 0.5, (r"xcore\.x[fghz]\.xp0",)),
    ("sense_out", "sense output copies", 0.45, (r"xcore\.x[fghz]\.xp[1-9]",)),
    ("sense_a", "sense copies into a", 0.4, (r"xcore\.x[fghz]\.xpa",)),
    ("splitter", "splitter copies", 0.4, (r"xcore\.xp[xy][fgh]", r"xsplit\.xp[xy]0")),
    ("bank_ib", "bank IB copies", 0.35, (r"xbank\.xb[fghz]",)),
    ("loop", "loop devices MA, MB, MC, MD", 0.35, (r"xcore\.x[fghz]\.xm[abcd]",)),
    ("other", "everything else", 0.3, (r".",)),
)
TOTAL_TARGET = 1.3

# the sensitivity deck, which muldiv.seeded runs as budget.sp into budget.log
SENSITIVITY_DECK = "budget"
# the results go to their own file, because ngspice's notes on stderr can land
# inside a printed line of the log
SENSITIVITY_TABLE = "budget_values.txt"
GROUP_TABLE = "budget_groups.txt"
RESULT = re.compile(r"^\s*budget_(base|\d+)\s*=\s*(\S+)\s*$")


def devices(text, bench):
    """Every kit FET under the testbench, as (path, kind, w, l)."""
    found = []
    for cell, fields, placements in placed_lines(text, bench):
        if fields[0][0].lower() != "x":
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        match = DEVICE.match(nodes[-1].lower()) if nodes else None
        if not match:
            continue
        values = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        if "m" in values or "mult" in values:
            raise ValueError(f"{cell}: {fields[0]} has a multiplier, which shares one mismatch draw")
        width, length = float(values["w"]), float(values["l"])
        for path, _ in placements:
            found.append((f"{path}.{fields[0].lower()}", match.group(1), width, length))
    if not found:
        raise ValueError("no kit transistors under the testbench")
    return found


def parameter(path, kind):
    return f"@m.{path}.msky130_fd_pr__{kind}_g5v0d10v5[delvto]"


def control_lines(devices):
    lines = [
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"shell rm -f {SENSITIVITY_TABLE}",
        "op",
        "let budget_base = i(vsense)",
        f"print budget_base >> {SENSITIVITY_TABLE}",
        "destroy all",
    ]
    for index, (path, kind, _, _) in enumerate(devices):
        name = parameter(path, kind)
        lines += [
            f"let start = {name}",
            f"alter {name} = $&start + {STEP_V:g}",
            "op",
            f"let budget_{index} = i(vsense)",
            f"print budget_{index} >> {SENSITIVITY_TABLE}",
            f"alter {name} = $&start",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return lines


def read_results(path, count):
    with open(path) as file:
        text = file.read()
    values = {}
    for line in text.splitlines():
        match = RESULT.match(line)
        if not match:
            continue
        key = match.group(1)
        if key in values:
            raise ValueError(f"{path}: budget_{key} is printed twice")
        values[key] = float(match.group(2))
    if "base" not in values:
        raise ValueError(f"{path}: no base operating point")
    missing = [index for index in range(count) if str(index) not in values]
    if missing:
        raise ValueError(f"{path}: {len(missing)} of {count} perturbed runs are missing")
    if len(values) != count + 1:
        raise ValueError(f"{path}: {len(values) - 1} perturbed runs for {count} devices")
    base = values["base"]
    return np.array([(values[str(index)] - base) / STEP_V for index in range(count)])


def device_sigma_pct(devices, sensitivities):
    avt = np.array([AVT[kind] for _, kind, _, _ in devices])
    area = np.array([width * length for _, _, width, length in devices])
    return np.abs(sensitivities) * avt / np.sqrt(area) / FULL_SCALE * 100


def group_of(path):
    local = path.split(".", 1)[-1]
    for key, _, _, patterns in GROUPS:
        if any(re.match(pattern, local) for pattern in patterns):
            return key
    raise ValueError(f"{path} is in no group")


def group_shares(devices, sigma):
    shares = {key: 0.0 for key, _, _, _ in GROUPS}
    for (path, _, _, _), value in zip(devices, sigma):
        shares[group_of(path)] += value ** 2
    shares = {key: float(np.sqrt(value)) for key, value in shares.items()}
    total = float(np.sqrt(sum(value ** 2 for value in shares.values())))
    return shares, total


# Deck, from the mc bench with its control block replaced

def bench_parts(path):
    with open(path) as file:
        lines = file.read().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    title, body, includes = lines[0], [], []
    inside = False
    for line in lines[1:]:
        lowered = line.strip().lower()
        if lowered.startswith(".include"):
            includes.append(line.split(None, 1)[1].strip().strip("'\""))
        elif lowered == ".control":
            inside = True
        elif lowered == ".endc":
            inside = False
        elif lowered != ".end" and not inside:
            body.append(line)
    return title, includes, "\n".join(body) + "\n"


def measure():
    folder, header, netlist = command_files()
    vdd = setting("SIGNOFF_VDD")

    _, includes, bench = bench_parts("benches/mc.sp")
    bench = bench.replace("{vdd}", vdd)
    with open(netlist) as file:
        leaves = file.read()
    upper = upper_levels(includes, leaves)
    texts = [leaves]
    for path in upper:
        with open(path) as file:
            texts.append(file.read())
    text = "\n".join(texts)
    found = devices(text, bench)

    # One operating point first, whose node voltages start every perturbed
    # one. From the default guess each falls back to gmin stepping.
    lines = ["budget: Vth sensitivity of Iout at the mc point", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in upper]
    lines += [bench]
    run_seeded(folder, SENSITIVITY_DECK, "\n".join(lines + control_lines(found)) + "\n")

    sigma = device_sigma_pct(found, read_results(os.path.join(folder, SENSITIVITY_TABLE), len(found)))
    with open(os.path.join(folder, "budget_devices.txt"), "w") as file:
        for (path, kind, width, length), value in sorted(zip(found, sigma), key=lambda item: -item[1]):
            file.write(f"{path:<32} {kind} w={width:g} l={length:g} sigma_pct={value:.4f}\n")

    shares, total = group_shares(found, sigma)
    figures = [(f"sigma_{key}_pct", value) for key, value in shares.items()] + [("sigma_rss_pct", total)]
    with open(os.path.join(folder, GROUP_TABLE), "w") as file:
        file.writelines(f"{name} {value:.6g}\n" for name, value in figures)

    return figures + pin_figures(folder, header, netlist, vdd) + well_figures(folder, header, netlist, vdd)


# Report of make budget, from its two runs

def read_groups(path):
    with open(path) as file:
        pairs = [line.split() for line in file.read().splitlines()]
    if any(len(pair) != 2 for pair in pairs):
        raise ValueError(f"{path}: not a table of name and value")
    values = {name: float(value) for name, value in pairs}
    expected = [f"sigma_{key}_pct" for key, _, _, _ in GROUPS] + ["sigma_rss_pct"]
    if sorted(values) != sorted(expected):
        raise ValueError(f"{path}: groups are {', '.join(values)}")
    return values


def mc_sigma(path):
    """Sigma of the mc row, from the mean - 3 sigma and mean + 3 sigma that signoff lists."""
    with open(path) as file:
        rows = [row for row in csv.DictReader(file) if row["row"] == "mismatch"]
    if len(rows) != 2:
        raise ValueError(f"{path}: {len(rows)} values of the mismatch row, expected 2")
    values = sorted(float(row["value"]) for row in rows)
    samples = re.search(r"of (\d+) samples", rows[0]["where"])
    if not samples:
        raise ValueError(f"{path}: no sample count in {rows[0]['where']!r}")
    return (values[1] - values[0]) / 6, int(samples.group(1))


def report_lines(groups, sigma, samples):
    lines = [f"{'group':<30} {'target':>8} {'now':>8}   (sigma, % FS at Ix = Iy = 7.5 uA, Iw = 10 uA, tt)"]
    for key, label, target, _ in GROUPS:
        value = groups[f"sigma_{key}_pct"]
        lines.append(f"{label:<30} {target:8.2f} {value:8.2f}{'' if value <= target else '   over'}")
    total = groups["sigma_rss_pct"]
    lines.append(f"{'root-sum-square':<30} {TOTAL_TARGET:8.2f} {total:8.2f}{'' if total <= TOTAL_TARGET else '   over'}")
    lines.append(f"{'mc row, ' + str(samples) + ' samples':<30} {'':>8} {sigma:8.2f}")
    return lines


def report(groups_path, values_path):
    sigma, samples = mc_sigma(values_path)
    for line in report_lines(read_groups(groups_path), sigma, samples):
        print(line)
    return 0


def main(arguments=sys.argv[1:]):
    if arguments[:1] == ["report"]:
        if len(arguments) != 3:
            print("usage: python3 -m muldiv.budget report GROUP_TABLE VALUES_CSV", file=sys.stderr)
            return 2
        try:
            return report(*arguments[1:])
        except (OSError, ValueError, KeyError) as error:
            print(f"muldiv.budget: {error}", file=sys.stderr)
            return 1
    return run(measure, "muldiv.budget")


if __name__ == "__main__":
    sys.exit(main())
