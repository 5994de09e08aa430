"""Decks run from one solved operating point as the first guess of every other.

The kit runs ngspice in HSPICE compatibility (ngbehavior=hsa), where every
point of a DC sweep is solved afresh like an op. From ngspice's default guess
each such point of muldiv falls back to gmin stepping, about 740 Newton
iterations. From the nodesets of an operating point in the middle of a sweep's
range every point takes about ten. A nodeset only sets the first guess, and the
solutions agree within the simulator's tolerances (doc/notes.md, Seeded
operating points).

    python3 -m muldiv.seeded DECK MODULE

runs a plain bench deck this way in $SIGNOFF_DIR: its circuit once at the
source values written in it, then the whole deck with that operating point as
.nodeset lines. It then prints the figures of MODULE's measure(), which reads
what the deck wrote.
"""

import importlib
import os
import re
import sys

from muldiv.loop import command_files, read_nodesets, setting, simulate
from muldiv.netlist import open_text, upper_levels
from muldiv.table import run

# signoff's header sets vdd; the others come from the row's at = {...}
HEADER_PARAMETERS = ("vdd",)


def control_start(lines):
    starts = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".control"]
    if len(starts) != 1:
        raise ValueError(f"the deck has {len(starts)} .control sections, expected one")
    return starts[0]


def seed_text(text, table, alters=()):
    """The deck's circuit with a control section that solves one point and writes it."""
    lines = text.splitlines()
    circuit = lines[:control_start(lines)]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               *alters, "op", f"wrdata {table} all", ".endc", ".end"]
    return "\n".join(circuit + control) + "\n"


def with_nodesets(text, nodesets):
    lines = text.splitlines()
    start = control_start(lines)
    return "\n".join(lines[:start] + list(nodesets) + lines[start:]) + "\n"


def run_seeded(folder, name, text, alters=()):
    """Runs NAME_seed.sp, an op after the alter lines, then NAME.sp with its nodesets."""
    table = f"{name}_seed_op.txt"
    seed = os.path.join(folder, f"{name}_seed.sp")
    with open(seed, "w") as file:
        file.write(seed_text(text, table, alters))
    simulate(folder, seed, f"{name}_seed.log")

    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as file:
        file.write(with_nodesets(text, read_nodesets(os.path.join(folder, table))))
    simulate(folder, path, f"{name}.log")


# A plain bench deck under signoff

def split_deck(text):
    """Title, included paths, and the other lines of a plain deck."""
    lines = text.splitlines()
    if not lines:
        raise ValueError("empty deck")
    includes, rest = [], []
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            includes.append(line.split(None, 1)[1].strip().strip("'\""))
        else:
            rest.append(line)
    return lines[0], includes, rest


def deck_parameters(lines, environment=os.environ):
    """A .param line for every {name} in the deck that signoff's header leaves out."""
    names = sorted({name.lower() for line in lines if not line.startswith("*")
                    for name in re.findall(r"\{(\w+)\}", line)})
    parameters = []
    for name in names:
        if name in HEADER_PARAMETERS:
            continue
        value = environment.get(f"SIGNOFF_{name.upper()}")
        if not value:
            raise ValueError(f"the deck uses {{{name}}} and SIGNOFF_{name.upper()} is not set")
        parameters.append(f".param {name}={value}")
    return parameters


def bench_text(deck, header, netlist):
    title, own, rest = split_deck(open_text(deck))
    includes = [header, netlist] + upper_levels(own, open_text(netlist))
    lines = [title, *(f".include {path}" for path in includes), *deck_parameters(rest), *rest]
    return "\n".join(lines) + "\n"


def measure_module(name):
    try:
        module = importlib.import_module(name)
    except ImportError as error:
        raise ValueError(f"can't import {name}: {error}")
    if not hasattr(module, "measure"):
        raise ValueError(f"{name} has no measure()")
    return module.measure


def measure(deck, module):
    folder, header, netlist = command_files()
    setting("SIGNOFF_VDD")
    measure_figures = measure_module(module)
    text = bench_text(deck, header, netlist)
    run_seeded(folder, "run", text)
    return measure_figures()


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python3 -m muldiv.seeded DECK MODULE", file=sys.stderr)
        return 2
    deck, module = arguments
    return run(lambda: measure(deck, module), "muldiv.seeded")


if __name__ == "__main__":
    sys.exit(main())
