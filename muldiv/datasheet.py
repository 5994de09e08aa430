"""doc/datasheet.md and its plots, from the last signoff run of signoff/muldiv.toml."""

import argparse
import csv
import fnmatch
import hashlib
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib

from muldiv import lef, plots

CONFIG = "signoff/muldiv.toml"
PENDING = "signoff/pending"
RUN = "build/signoff/muldiv"
MACRO_CONFIG = "signoff/muldiv_macro.toml"
MACRO_RUN = "build/signoff/muldiv_macro"
NODES = "build/datasheet/nodes"
DOC = "doc"
LEF = "build/layout/muldiv.lef"
MACRO = "muldiv"
LAYOUT_PNG = "muldiv_core_layout.png"
MACRO_PNG = "muldiv_layout.png"

# Commits searched for the one whose files the run read
COMMITS_SEARCHED = 200

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NODE_COLUMNS = ["node", "net", "about", "driver", "point", "c_pf", "g_us", "tau_ns"]
BRANCH_COLUMNS = ["branch", "idd_ua"]
NODE_CORNERS = ("ss_hot", "tt")

UNITS = {"%FS": "% FS"}

# Benches whose rows hold the behaviour outside the operating ranges. Each
# such row gives the reason for its limit in the configuration.
OUT_OF_RANGE = ("powerup", "iwrange", "overrange", "nobias")

# Rows of CONFIG that MACRO_CONFIG judges again on the whole macro extracted, the
# wires between the blocks among it, under a name of its own
MACRO_ROWS = {"zero_output": "zero_output_macro", "psrr_1mhz": "psrr_1mhz_macro"}

# Rows of CONFIG whose bench was run once on the whole macro extracted, outside the
# configurations, with the worst figure of that run and, where it misses, its
# pending key
MACRO_RECORDS = {
    "psrr_1mhz_mismatch": {"value": 5.016, "where": "tt vload=0.5", "pending": "psrr_1mhz_mismatch_macro"},
    "nobias_output": {"value": 0.01493, "where": "ff_hot vload=1.2"},
    "nobias_arrival_peak": {"value": 56.1, "where": "ff_cold vload=0.5", "pending": "nobias_arrival_peak_macro"},
    "nobias_recovery": {"value": 7.639, "where": "ff_hot vload=0.5"},
    "nobias_lost_peak": {"value": 26.48, "where": "ss_hot vload=0.5"},
}
MACRO_RECORDS_RUN = ("`signoff sim` of their benches at commit 0ab2bbb, on the cell and library of "
                     "signoff/muldiv_macro.toml with the rows' own corners, loads and samples")

# Items that signoff adds to the spec check of a configuration without the locked
# limits, which are not rows; one that fails stops the datasheet
SIGNOFF_ITEMS = ("corners",)

# Figures of the model bench, printed at every corner
MODEL_FIGURES = (
    ("agree_pct", "Agreement with the transistors, % FS"),
    ("transistor_iout_ua", "Transistors at the mc point, uA"),
    ("model_iout_ua", "Model at the mc point, uA"),
    ("model_surface_err_pct", "Model transfer error, dense surface, % FS"),
    ("model_line_err_pct", "Model error over the line cycle, % FS"),
    ("model_line_thd_pct", "Model THD of the line-cycle output, %"),
)

# Operating points of the nodes bench, in words
POINT_WORDS = {"iy_low": "Iy = 1 uA", "idd": "Iy = 15 uA"}


class Missing(ValueError):
    pass


# Inputs

def existing(path, hint=""):
    if not os.path.isfile(path):
        raise Missing(f"missing {path}{hint}")
    return path


def load_config(path):
    with open(existing(path), "rb") as file:
        own = tomllib.load(file)
    included = {}
    if "include" in own:
        with open(existing(own["include"]), "rb") as file:
            included = tomllib.load(file)
    rows = []
    for source, table in (("specification", included), ("own", own)):
        for row in table.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise ValueError(f"{path}: a [[spec]] row without a name or figure")
            if "min" not in row and "max" not in row:
                raise ValueError(f"{path}: row {row['name']} has no limit")
            rows.append({**row, "source": source})
    names = [row["name"] for row in rows]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{path}: rows {', '.join(repeated)} are defined twice")
    if not rows:
        raise ValueError(f"{path}: no [[spec]] rows")
    corners = [corner["name"] for corner in included.get("corner", []) + own.get("corner", [])]
    name = own.get("name", os.path.splitext(os.path.basename(path))[0])
    return {"name": name, "path": path, "rows": rows,
            "corners": corners}


def read_values(path):
    """values.csv of a run, as {row: [(where, value, unit, netlist)]}."""
    with open(existing(path, ", so run make signoff first")) as file:
        text = file.read()
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line is cut off")
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUE_COLUMNS:
        raise ValueError(f"{path}: header is {header}, expected {VALUE_COLUMNS}")
    values = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUE_COLUMNS)}")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: value {value!r} of row {row} is not a number") from None
        if not math.isfinite(number_value):
            raise ValueError(f"{path}:{number}: value of row {row} is not finite")
        values.setdefault(row, []).append((where, number_value, unit, netlist))
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def read_pending(path):
    """signoff/pending, as [(key, reason)]."""
    entries = []
    with open(existing(path)) as file:
        for number, line in enumerate(file, start=1):
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split(None, 1)
            if len(fields) != 2 or not fields[1].strip():
                raise ValueError(f"{path}:{number}: an entry without a reason: {line.strip()!r}")
            entries.append((fields[0], fields[1].strip()))
    return entries


def pending_reason(entries, config, row):
    key = f"{config}:spec:{row}"
    for pattern, reason in entries:
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


def read_report(path):
    with open(existing(path, ", so run make signoff first")) as file:
        try:
            report = json.load(file)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
    if "verdict" not in report:
        raise ValueError(f"{path}: no verdict")
    return report


def read_csv(path, columns):
    with open(existing(path, ", so run make datasheet, which runs the nodes bench")) as file:
        text = file.read()
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line is cut off")
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != columns:
        raise ValueError(f"{path}: header is {header}, expected {columns}")
    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(columns):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        rows.append(dict(zip(columns, fields)))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}: {what} is not finite")
    return value


def read_nodes(path):
    """The nodes bench's table, as {node: (about, driver, worst tau row)}."""
    nodes = {}
    for row in read_csv(path, NODE_COLUMNS):
        for key in ("c_pf", "g_us", "tau_ns"):
            row[key] = number(row[key], path, f"{key} of {row['node']}")
        if row["point"] not in POINT_WORDS:
            raise ValueError(f"{path}: unknown operating point {row['point']}")
        known = nodes.get(row["node"])
        if known is None or row["tau_ns"] > known["tau_ns"]:
            nodes[row["node"]] = row
    return nodes


def read_branches(path):
    branches = {}
    for row in read_csv(path, BRANCH_COLUMNS):
        if row["branch"] in branches:
            raise ValueError(f"{path}: branch {row['branch']} is listed twice")
        branches[row["branch"]] = number(row["idd_ua"], path, f"current of {row['branch']}")
    if "total" not in branches:
        raise ValueError(f"{path}: no total")
    return branches


def node_folder(root, corner):
    return os.path.join(root, corner, "spec", "nodes", corner)


def mc_samples(run, bench="mc", figure="err_pct"):
    folder = os.path.join(run, "spec", bench)
    if not os.path.isdir(folder):
        raise Missing(f"missing {folder}")
    pattern = re.compile(rf"^\s*{figure}\s*=\s*(\S+)\s*$")
    samples = []
    for name in sorted(os.listdir(folder)):
        path = os.path.join(folder, name, "run.log")
        with open(existing(path)) as file:
            found = [match.group(1) for match in map(pattern.match, file.read().splitlines()) if match]
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} values of {figure}, expected 1")
        samples.append(number(found[0], path, figure))
    return samples


# Row results

def margin(row, value):
    margins = []
    if "max" in row:
        margins.append(row["max"] - value)
    if "min" in row:
        margins.append(value - row["min"])
    return min(margins)


def report_items(report, check="spec"):
    items = report.get("checks", {}).get(check, {}).get("items")
    if items is None:
        raise ValueError(f"the report has no items of check {check}")
    return {item["name"]: item for item in items}


def row_results(config, values, pending, report):
    items = report_items(report)
    results = []
    for row in config["rows"]:
        reason = pending_reason(pending, config["name"], row["name"])
        item = items.get(row["name"])
        found = values.get(row["name"])

        # A row whose bench is missing has no value, and the report says why
        if not found:
            if item is None or item["status"] == "pass":
                raise ValueError(f"values.csv has no value of row {row['name']}, which {config['path']} lists")
            results.append({"row": row, "where": "", "value": None, "unit": row.get("unit", ""), "margin": None,
                            "status": "not measured", "reason": reason, "text": item["text"], "values": [],
                            "macro": False, "other": None})
            continue

        units = {unit for _, _, unit, _ in found}
        if "unit" in row and units != {row["unit"]}:
            raise ValueError(f"row {row['name']}: values in {', '.join(sorted(units))}, "
                             f"the configuration says {row['unit']}")
        where, value, unit, _ = min(found, key=lambda item: margin(row, item[1]))
        worst = margin(row, value)
        if item is not None and (item["status"] == "pass") != (worst >= 0):
            raise ValueError(f"row {row['name']}: the report says {item['status']} for a worst margin of {worst:.4g}")
        results.append({"row": row, "where": where, "value": value, "unit": unit, "margin": worst,
                        "status": status_of(row, worst, reason), "reason": reason,
                        "text": item["text"] if item else "", "values": [item[1] for item in found],
                        "macro": False, "other": None})

    listed = {row["name"] for row in config["rows"]}
    own = {name for name, item in items.items() if name in SIGNOFF_ITEMS and item["status"] == "pass"}
    unknown = sorted((set(values) | set(items) - own) - listed)
    if unknown:
        raise ValueError(f"the run has rows {', '.join(unknown)}, which {config['path']} does not list")
    return results


def status_of(row, worst, reason):
    if worst >= 0:
        return "met"
    if row.get("stretch"):
        return "not met (stretch)"
    if reason:
        return "not met, pending"
    return "not met"


def on_whole_macro(results, macro_results, pending):
    """Each row that the whole macro runs too, judged on the worse of the two figures."""
    rows, records = MACRO_ROWS, MACRO_RECORDS
    macro = {result["row"]["name"]: result for result in macro_results}
    names = {result["row"]["name"] for result in results}
    unknown = sorted((set(rows) | set(records)) - names)
    if unknown:
        raise ValueError(f"rows {', '.join(unknown)} are set beside the whole macro, but the configuration has none")
    for result in results:
        name = result["row"]["name"]
        if name in rows:
            if rows[name] not in macro:
                raise ValueError(f"the whole macro's run has no row {rows[name]}, which stands for {name}")
            found = macro[rows[name]]
            if found["value"] is None:
                raise ValueError(f"the whole macro's row {rows[name]} has no value")
            if found["unit"] != result["unit"]:
                raise ValueError(f"row {rows[name]} is in {found['unit']}, row {name} in {result['unit']}")
            value, where, reason = found["value"], found["where"], found["reason"]
        elif name in records:
            record = records[name]
            value, where = record["value"], record["where"]
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"the whole macro's record of row {name} has no figure")
            reason = dict(pending).get(record["pending"]) if "pending" in record else None
        else:
            continue
        if result["value"] is None:
            raise ValueError(f"row {name} has no value on the blocks to set beside the whole macro's")
        worst = margin(result["row"], value)
        if worst < result["margin"]:
            result["other"] = (result["value"], False)
            result.update(value=value, where=where, margin=worst, reason=reason, values=[value], macro=True,
                          status=status_of(result["row"], worst, reason))
        else:
            result["other"] = (value, True)
    return results


def parse_where(where):
    """A values.csv place, "tt vload=0.5" or "tt, 3sigma of 100 samples", as (corner, {name: value})."""
    head = where.split(",", 1)[0].split()
    if not head or "=" in head[0]:
        raise ValueError(f"no corner in {where!r}")
    settings = {}
    for field in head[1:]:
        if field.count("=") != 1:
            raise ValueError(f"{where!r}: {field!r} is not a setting")
        name, value = field.split("=")
        settings[name] = value
    return head[0], settings


# Text

def figure(value):
    return f"{value:.4g}"


def unit_text(unit):
    return UNITS.get(unit, unit)


def limit_text(row):
    unit = unit_text(row.get("unit", ""))
    if "min" in row and "max" in row:
        if row["min"] == -row["max"]:
            return f"within ±{figure(row['max'])} {unit}"
        return f"{figure(row['min'])} to {figure(row['max'])} {unit}"
    if "max" in row:
        return f"≤ {figure(row['max'])} {unit}"
    return f"≥ {figure(row['min'])} {unit}"


def row_label(row):
    label = row.get("about", row["name"])
    if row["source"] == "own":
        label += " (our own row)"
    return label


def git(*arguments, text=True):
    try:
        result = subprocess.run(["git", *arguments], capture_output=True, text=text, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return None
    if result.returncode != 0:
        return None
    return result.stdout.strip() if text else result.stdout


def run_commit(report, history=COMMITS_SEARCHED):
    """The newest commit whose tracked inputs match the hashes that the run recorded, or None."""
    inputs = report.get("inputs")
    if not inputs:
        raise ValueError("the report lists no inputs")
    tracked = [path for path in sorted(inputs) if git("ls-files", "--error-unmatch", path)]
    if not tracked:
        return None
    commits = (git("rev-list", f"--max-count={history}", "HEAD") or "").split()
    for commit in commits:
        if all(hashlib.sha256(git("show", f"{commit}:{path}", text=False) or b"").hexdigest() == inputs[path]
               for path in tracked):
            return commit
    return None


def provenance(report, config):
    """The run, named for a caption."""
    commit = run_commit(report)
    if commit is None:
        return (f"`signoff run {config['path']}` on circuits and benches that match none of the last "
                f"{COMMITS_SEARCHED} commits")
    return f"`signoff run {config['path']}` at commit {commit[:7]}"


def series(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def whole_macro_words(config, report):
    """The runs on the whole macro, named for the results."""
    rows, records = MACRO_ROWS, MACRO_RECORDS
    text = (f"{provenance(report, config)} judges rows {series(rows)} again on the whole macro, extracted "
            f"with those wires, as {series(rows.values())}.")
    if records:
        text += f" Rows {series(records)} were run on the whole macro once, by {MACRO_RECORDS_RUN}."
    return text


def nodes_words(config):
    """The nodes bench's runs, which make datasheet makes from the working tree."""
    head = git("rev-parse", "--short", "HEAD")
    if head is None:
        return f"`signoff sim {config['path']} nodes` at ss_hot and tt, on a tree that git does not name"
    changed = git("status", "--porcelain", "--", "circuits", "muldiv/nodes.py")
    return (f"`signoff sim {config['path']} nodes` at ss_hot and tt, run by make datasheet at commit {head}"
            f"{' with changed circuits' if changed else ''}")


def netlist_words(run):
    folder = os.path.join(run, "netlists")
    if not os.path.isdir(folder):
        raise Missing(f"missing {folder}")
    extracted, drawn = [], []
    for name in sorted(os.listdir(folder)):
        if name.endswith(".schematic.spice"):
            drawn.append(name[:-len(".schematic.spice")])
        elif name.endswith(".spice"):
            extracted.append(name[:-len(".spice")])
    if not extracted:
        return "every block as a schematic"
    return (f"{', '.join(extracted)} extracted from the layout, the blocks drawn inside them with them, "
            "and the top level as its schematic")


def where_text(where, macro=False):
    corner, settings = parse_where(where)
    text = corner + setting_words(settings) if settings else where
    return text + ", whole macro" if macro else text


def worst_text(result):
    unit = unit_text(result["unit"])
    text = f"{figure(result['value'])} {unit}"
    others = [value for value in result["values"] if value != result["value"]]
    if result["row"].get("statistic") and others:
        text += " (" + ", ".join(f"{value:+.4g}" for value in others) + ")"
    if result["other"] is not None:
        value, macro = result["other"]
        text += f" ({figure(value)} {'on the whole macro' if macro else 'on the blocks without the wires between them'})"
    return text


def results_table(results):
    lines = ["| Row | Limit | Worst | Where | Margin | Status |", "|---|---|---|---|---|---|"]
    for result in results:
        row, unit = result["row"], unit_text(result["unit"])
        if result["value"] is None:
            lines.append(f"| {row_label(row)} | {limit_text(row)} | | | | {result['status']} |")
            continue
        lines.append(f"| {row_label(row)} | {limit_text(row)} | {worst_text(result)} | "
                     f"{where_text(result['where'], result['macro'])} | {result['margin']:+.4g} {unit} | {result['status']} |")
    return lines


def unmet_lines(results):
    unmet = [result for result in results if result["status"] != "met"]
    if not unmet:
        return ["Every row is met."]
    lines = []
    for result in unmet:
        row = result["row"]
        if result["value"] is None:
            sentence = f"- {row.get('about', row['name'])} (row {row['name']}) is not measured, because {result['text']}."
            if result["reason"]:
                sentence += f" Pending: {result['reason']}."
            lines.append(sentence)
            continue
        sentence = (f"- {row.get('about', row['name'])} (row {row['name']}) is not met. Its worst figure is "
                    f"{worst_text(result)} at {where_text(result['where'], result['macro'])}, against a limit of {limit_text(row)}.")
        if row.get("stretch"):
            sentence += " It is a stretch row, so it gates nothing."
        if result["reason"]:
            sentence += f" Pending: {result['reason']}."
        lines.append(sentence)
    return lines


def out_of_range_lines(config, benches=OUT_OF_RANGE):
    rows = [row for row in config["rows"] if bench_of(row) in benches]
    if not rows:
        raise ValueError(f"{config['path']} has no row of the benches {', '.join(benches)}")
    lines = ["| Row | Condition | Limit | Reason |", "|---|---|---|---|"]
    for row in rows:
        if not row.get("reason") or not row.get("about"):
            raise ValueError(f"row {row['name']} lacks the about or reason of its limit")
        lines.append(f"| {row['name']} | {row['about']} | {limit_text(row)} | {row['reason']} |")
    return lines


def model_lines(run, corners, figures=MODEL_FIGURES):
    """The model bench's figures at every corner, from each run's command log."""
    table = {}
    for corner in corners:
        path = os.path.join(run, "spec", "model", corner, "command.log")
        printed = {}
        with open(existing(path)) as file:
            for line in file:
                if "=" in line:
                    name, _, value = line.partition("=")
                    printed[name.strip()] = number(value.strip(), path, name.strip())
        missing = [name for name, _ in figures if name not in printed]
        if missing:
            raise Missing(f"{path} lacks {', '.join(missing)}")
        table[corner] = printed
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name, words in figures:
        lines.append(f"| {words} | " + " | ".join(figure(table[corner][name]) for corner in corners) + " |")
    return lines


def node_lines(corners):
    first = corners[NODE_CORNERS[0]]
    lines = ["| Node | Set by | C (pF) | gm (uS) | C/gm (ns) | At | " +
             " | ".join(f"C/gm at {corner} (ns)" for corner in NODE_CORNERS[1:]) + " |",
             "|---|---|---|---|---|---|" + "---|" * (len(NODE_CORNERS) - 1)]
    for key, row in first.items():
        others = []
        for corner in NODE_CORNERS[1:]:
            if key not in corners[corner]:
                raise ValueError(f"node {key} is missing at {corner}")
            others.append(figure(corners[corner][key]["tau_ns"]))
        lines.append(f"| {row['about']} | {row['driver']} | {row['c_pf']:.3g} | {row['g_us']:.4g} | "
                     f"{row['tau_ns']:.4g} | {POINT_WORDS[row['point']]} | " + " | ".join(others) + " |")
    return lines


def branch_lines(corners):
    names = list(corners[NODE_CORNERS[0]])
    for corner in NODE_CORNERS[1:]:
        if list(corners[corner]) != names:
            raise ValueError(f"branches at {corner} differ from those at {NODE_CORNERS[0]}")
    lines = ["| Branch | " + " | ".join(f"{corner} (uA)" for corner in NODE_CORNERS) + " |",
             "|---|" + "---|" * len(NODE_CORNERS)]
    for name in names:
        label = "Total, from the supply source" if name == "total" else name[0].upper() + name[1:]
        lines.append(f"| {label} | " + " | ".join(f"{corners[corner][name]:.1f}" for corner in NODE_CORNERS) + " |")
    return lines


def length(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def macro_lines(path, name=MACRO):
    """Size and pin table of the macro, from its LEF abstract."""
    macro = lef.read_macro(existing(path, ", so run make layout first"), name)
    width, height = macro.size
    lines = [f"The macro measures {length(width)} x {length(height)} um (width x height), as read from the "
             f"SIZE of its LEF abstract {path}. Each pin is given with the layer and the edge of the outline "
             "that its shapes reach, which is where the chip's router connects to it.",
             "",
             "| Pin | Direction | Layer | Edge |", "|---|---|---|---|"]
    for pin in lef.pin_table(macro):
        lines.append(f"| {pin['name']} | {pin['direction']} | {', '.join(pin['layers'])} | "
                     f"{', '.join(pin['edges'])} |")
    return lines


# Plots

def bench_of(row):
    return row["figure"].split(".", 1)[0]


def run_folder(run, bench, corner, settings):
    name = corner + "".join(f"_{key}_{value}" for key, value in settings.items())
    folder = os.path.join(run, "spec", bench, name)
    if not os.path.isdir(folder):
        raise Missing(f"missing {folder}, the run of the worst value")
    return folder


def setting_words(settings):
    return "".join(f", {key} = {value} V" if key.startswith("v") else f", {key} = {value}"
                   for key, value in settings.items())


def result_of(results, name):
    for result in results:
        if result["row"]["name"] == name:
            return result
    raise ValueError(f"the configuration has no row {name}")


def corner_values(config, values, name, corner):
    """The worst value of one row at one corner, as its where text."""
    row = next(row for row in config["rows"] if row["name"] == name)
    found = [item for item in values.get(name, []) if parse_where(item[0])[0] == corner]
    if not found:
        raise ValueError(f"row {name} has no value at {corner}")
    return min(found, key=lambda item: margin(row, item[1]))[0]


def check_spread(samples, result, tolerance=1e-6):
    """The samples read here must give the mean and 3 sigma that the run judged."""
    if result["row"].get("statistic") != "3sigma":
        return
    mean, sigma = statistics.mean(samples), statistics.stdev(samples)
    expected = sorted(result["values"])
    found = [mean - 3 * sigma, mean + 3 * sigma]
    if len(expected) != 2 or any(abs(a - b) > tolerance * max(1.0, abs(b)) for a, b in zip(found, expected)):
        raise ValueError(f"the samples give mean and 3 sigma of {found[0]:.6g} and {found[1]:.6g}, "
                         f"values.csv has {', '.join(f'{value:.6g}' for value in expected)}")


def make_plots(config, values, results, run, doc):
    """Every plot, as {name: (file, caption facts)}."""
    made = {}

    typical = parse_where(result_of(results, "transfer_typical")["where"])
    worst = parse_where(result_of(results, "transfer")["where"])
    runs = [(f"{corner}{setting_words(settings)}", os.path.join(run_folder(run, "grid", corner, settings), "grid.txt"))
            for corner, settings in (typical, worst)]
    plots.transfer_error(runs, os.path.join(doc, "transfer_error.png"))
    made["transfer"] = ("transfer_error.png", [label for label, _ in runs])

    slowest = parse_where(result_of(results, "settling")["where"])
    typical = parse_where(corner_values(config, values, "settling", "tt"))
    runs = [(f"{corner}{setting_words(settings)}", os.path.join(run_folder(run, "step", corner, settings), "step.txt"))
            for corner, settings in (typical, slowest)]
    plots.step_response(runs, os.path.join(doc, "step_response.png"))
    made["step"] = ("step_response.png", [label for label, _ in runs])

    row = result_of(results, "psrr_1mhz")["row"]
    loads = row.get("at", {}).get("vload", [])
    styles = ("-", "--", ":", "-.")
    if not loads or len(loads) > len(styles):
        raise ValueError(f"row psrr_1mhz has loads {loads}")
    runs = []
    for corner in config["corners"]:
        for load, style in zip(loads, styles):
            settings = {"vload": f"{load:g}"}
            path = os.path.join(run_folder(run, "psrr", corner, settings), "psrr_ac.txt")
            runs.append((f"{corner}{setting_words(settings)}", path, style))
    marks = [(1e6, result_of(results, "psrr_1mhz")["row"]["max"]),
             (10e6, result_of(results, "psrr_10mhz")["row"]["max"])]
    plots.supply_rejection(runs, os.path.join(doc, "supply_rejection.png"), marks)
    made["psrr"] = ("supply_rejection.png", [label for label, _, _ in runs])

    row = result_of(results, "mismatch")["row"]
    samples = mc_samples(run, bench_of(row), row["figure"].split(".", 1)[1])
    if len(samples) != row.get("samples", len(samples)):
        raise ValueError(f"{len(samples)} mismatch samples in the run, the row asks for {row['samples']}")
    check_spread(samples, result_of(results, "mismatch"))
    plots.mismatch_histogram(samples, os.path.join(doc, "mismatch.png"), row["min"], row["max"])
    made["mismatch"] = ("mismatch.png", [f"{len(samples)} samples at tt"])
    return made


# Document

DESIGN = """\
bamvale-muldiv is a current-mode multiplier/divider, Iout = Ix·Iy/Iw, for the average-current-mode PFC \
controller of a power-management chip. It runs on SKY130 5 V MOS (g5v0d10v5) from a 3.0 to 3.6 V rail over \
-40 to 125 C, with no logic and no trim, so every figure below is untrimmed. Full scale (FS) is 22.5 uA, \
the output at Ix = Iy = 15 uA and Iw = 10 uA, so 1% FS is 0.225 uA.

We use the quadratic-translinear identity (x+y)² − x² − y² = 2xy. A cascoded splitter copies Ix and Iy \
into three NMOS squarer cells, which make (x+y)²/4Iw, x²/4Iw and y²/4Iw from bias currents that an Iw \
mirror bank scales with Iw. A fourth cell with no input carries the standing current that the others leave \
after subtraction. The subtractor forms the difference at a PMOS diode node that always carries a standing \
current of 5 uA, and a cascoded 1:2 output mirror sources the result into iout after a matched sink has \
removed twice the standing current. The f + z side reaches that node through a cascoded NMOS diode flip, \
and a replica of the f and z output cascodes cancels the supply's feedthrough into the flip's input. \
Every cell's output has two cascodes, so its current does not depend on whether it sits on the diode node \
or on the flip's input, and every cell holds its own nodes while it is unbiased, so that the four start \
again together when Iw or ibias returns.
"""

PORTS = """\
| Port | Direction | Range |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | 0 V |
| ix, iy | current into the pin, pin at two gate-source drops above vss, highest at cold, slow corners | 0 to 15 uA |
| iw | current into the pin, pin below 1.5 V | 10 to 20 uA |
| ibias | current into the pin | 10 uA |
| iout | current sourced from the pin | 0 to 45 uA into 0.5 to 1.2 V |

Every row of the results below was measured with ix, iy, iw and ibias each driven through 100 MOhm and 1 pF \
to vss. The input loops of ix and iy (the follower XFX around XNX0, and XFY around XNY0) take their phase \
margin from the capacitance at the pin, so a source with much less or much more capacitance than 1 pF needs \
its own check of those loops. At 15 uA the ix and iy pins sit at 1.36 V at ff_hot, 1.48 V at ss_hot, \
1.66 V at tt, 1.76 V at ff_cold and 1.88 V at ss_cold, from the budget bench on the schematics \
(`signoff sim signoff/schematic.toml budget` at commit 0ab2bbb).
"""


def document(config, report, results, made, nodes, branches, run_words, netlist, run_root, macro,
             macro_words):
    lines = [
        "<!-- Generated by make datasheet (muldiv/datasheet.py) from the last signoff run. -->",
        "",
        "# bamvale-muldiv datasheet",
        "",
        DESIGN,
        "The top subcircuit is `muldiv vdd vss ix iy iw ibias iout` in circuits/muldiv.spice.",
        "",
        "## Ports and operating ranges",
        "",
        PORTS,
        "## Results",
        "",
        f"Every figure in this table comes from {run_words}, whose verdict was {report['verdict']}. "
        "The run does not record its commit, so the commit named is the newest one whose circuits and benches "
        "match the hashes that the run recorded. "
        f"That run simulated {netlist}, so it has no wires between the blocks. {macro_words} "
        "Where a row was also run on the whole macro, it is judged on the worse of the two worst figures, "
        "and the other follows in brackets. "
        "The loop bench opens loops at named devices, which an extraction renumbers, so its row is measured "
        "on the blocks' schematics in signoff/schematic.toml and is open here with a 'tool:' reason. "
        "The worst figure is the one with the least margin over every corner, load and sample of the row, "
        "and a negative margin means the row is not met.",
        "",
        *results_table(results),
        "",
        "## What is not met",
        "",
        *unmet_lines(results),
        "",
        "## Transfer error",
        "",
        f"![Transfer error against Ix at each Iw]({made['transfer'][0]})",
        "",
        f"The error Iout − Ix·Iy/Iw of the grid bench, in % FS, at {made['transfer'][1][0]} (top) and at the "
        f"worst corner of the transfer row, {made['transfer'][1][1]} (bottom). From {run_words}, with {netlist}.",
        "",
        "## Step response",
        "",
        f"![Step response]({made['step'][0]})",
        "",
        f"Iout after the Iy step from 1 to 15 uA and back (Ix = 15 uA, Iw = 10 uA) at {made['step'][1][0]} and at "
        f"the slowest corner, {made['step'][1][1]}. The dotted lines are the 1% FS band around each final value. "
        f"From {run_words}, with {netlist}.",
        "",
        "## Supply rejection",
        "",
        f"![Supply rejection against frequency]({made['psrr'][0]})",
        "",
        "The magnitude of ΔIout/ΔVdd at Ix = Iy = Iw = 10 uA at every corner, solid at vload = 0.5 V and "
        "dashed at 1.2 V. The triangles mark the limits at 1 and 10 MHz. "
        f"From {run_words}, with {netlist}.",
        "",
        "## Mismatch",
        "",
        f"![Mismatch histogram]({made['mismatch'][0]})",
        "",
        f"The transfer error at Ix = Iy = 7.5 uA, Iw = 10 uA over the {made['mismatch'][1][0]} of the mc bench, "
        f"with fixed seeds. From {run_words}, with {netlist}.",
        "",
        "## Node time constants",
        "",
        "Settling is set by the nodes that run at low current on large gates. The table gives each node's "
        "capacitance, the gm of the device that drives it and their ratio at ss_hot, at whichever end of the "
        "step bench's Iy (Ix = 15 uA, Iw = 10 uA) it is slower. The capacitance is every device's terminal "
        "capacitance on the net, from the operating point, plus the drawn and estimated wire capacitors. "
        f"These are schematic figures, from {nodes_words(config)}. "
        "The flip's units are two devices in series with one gate, so nf takes the stack's transconductance, "
        "and rc is the diode that carries the cancellation of the supply's feedthrough into nf. "
        "Each node's time constant is taken with every "
        "other node held still, so a loop around it is not counted.",
        "",
        *node_lines(nodes),
        "",
        "## Supply current by branch",
        "",
        "The current that each block draws from vdd at the idd point (Ix = Iy = 15 uA, Iw = 10 uA, "
        "vload = 0.5 V), from the drain currents of the devices on vdd in the same schematic runs. "
        "The row of the specification holds the total at tt, where the run above measured "
        f"{figure(result_of(results, 'supply_current')['value'])} uA with the core extracted.",
        "",
        *branch_lines(branches),
        "",
        "## Out-of-range behaviour",
        "",
        "Each row below runs at every corner and both loads, with the inputs fed through the same source "
        "impedance as in the other testbenches and clamped one diode above vdd, as an upstream source would be. "
        "These rows were measured on the blocks, with no wires between them, and only the four of the nobias "
        "bench were also run on the whole macro, where the peak after ibias arrives late exceeds its bound "
        "(row nobias_arrival_peak in the results). "
        "The limits are our own, and their reasons are given once, here.",
        "",
        *out_of_range_lines(config),
        "",
        "## Model",
        "",
        "model/muldiv.va is the block's behavioural view (ports as the top, `make model` builds it with OpenVAF "
        "into build/muldiv.osdi). Its parameters are fitted by the model bench at each corner from block runs "
        "alone: the squarer swept over u at Iw = 10, 15 and 20 uA, the splitter with its copies, and the "
        "subtractor with the output mirror. The whole circuit and the model then run at Ix = Iy = 7.5 uA, "
        "Iw = 10 uA, and the model alone runs the records that the transistors do not: the transfer error "
        "over a 0.5 uA grid of Ix and Iy at 11 levels of Iw, and two periods of a 50 Hz line rectified into Ix "
        "(15 uA peak, Iy = Iw = 10 uA). Every figure but the first two rows comes from the model. "
        f"From {run_words}.",
        "",
        *model_lines(run_root, config["corners"]),
        "",
        "## Macro",
        "",
        *macro,
        "",
        f"![Layout of the macro with its pins]({MACRO_PNG})",
        "",
        "The whole macro as drawn by `make layout`, with only nwell and the metals shown and the names of the "
        "top cell's pin labels drawn outside the outline. `make picture` renders it with layout/render_png.py "
        "and writes the commit that it was made at in the lower left corner.",
        "",
        "## Layout of the core",
        "",
        f"![Layout of the core]({LAYOUT_PNG})",
        "",
        "The core (four squarers, the splitter's matched copies and the subtractor) as drawn by "
        "layout/muldiv_core.tcl and rendered by layout/render_png.py.",
        "",
    ]
    return "\n".join(lines)


def generate(config_path, run, nodes_root, pending_path, doc, lef_path=LEF, macro_config_path=MACRO_CONFIG,
             macro_run=MACRO_RUN):
    config = load_config(config_path)
    report = read_report(os.path.join(run, "report.json"))
    values = read_values(os.path.join(run, "spec", "values.csv"))
    pending = read_pending(pending_path)
    results = row_results(config, values, pending, report)

    macro_config = load_config(macro_config_path)
    macro_report = read_report(os.path.join(macro_run, "report.json"))
    macro_results = row_results(macro_config, read_values(os.path.join(macro_run, "spec", "values.csv")),
                                pending, macro_report)

    nodes, branches = {}, {}
    for corner in NODE_CORNERS:
        folder = node_folder(nodes_root, corner)
        nodes[corner] = read_nodes(os.path.join(folder, "nodes.csv"))
        branches[corner] = read_branches(os.path.join(folder, "branches.csv"))
    existing(os.path.join(doc, LAYOUT_PNG), ", which make layout and layout/render_png.py draw")
    existing(os.path.join(doc, MACRO_PNG), ", which make picture draws")
    macro = macro_lines(lef_path)

    made = make_plots(config, values, results, run, doc)
    on_whole_macro(results, macro_results, pending)
    text = document(config, report, results, made, nodes, branches, provenance(report, config),
                    netlist_words(run), run, macro,
                    whole_macro_words(macro_config, macro_report))
    with open(os.path.join(doc, "datasheet.md"), "w") as file:
        file.write(text)
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m muldiv.datasheet")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--run", default=RUN)
    parser.add_argument("--nodes", default=NODES)
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--lef", default=LEF)
    parser.add_argument("--macro-config", default=MACRO_CONFIG)
    parser.add_argument("--macro-run", default=MACRO_RUN)
    options = parser.parse_args(arguments)
    try:
        results = generate(options.config, options.run, options.nodes, options.pending, options.doc, options.lef,
                           options.macro_config, options.macro_run)
    except (OSError, ValueError, KeyError) as error:
        print(f"muldiv.datasheet: {error}", file=sys.stderr)
        return 1
    unmet = sum(result["status"] != "met" for result in results)
    print(f"muldiv.datasheet: {options.doc}/datasheet.md, {len(results)} rows, {unmet} not met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
