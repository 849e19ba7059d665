"""A small-signal bench whose operating point Newton cannot find from zero: python3 -m aco.settle BENCH.

Pass 1 solves the operating point by a pseudo-transient (optran) and writes every node voltage. Pass 2 runs
the bench's own deck with those voltages as nodesets, so that each of its analyses starts Newton next to
the solution. An AC analysis is never run on the pseudo-transient's own operating point: at tt, core_port
read Z_dev +16.5-18.5j ohm there against -51.1-36.9j ohm after Newton (doc/failures.md, Benches).
"""

import argparse
import os
import re
import sys
from pathlib import Path

from aco import trim

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
IC_LINE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$")

PASS1_CONTROL = """.control
set num_threads=1
option gmin=1e-9
* straight to the pseudo-transient: 500 ns in steps of at most 50 ps, the sources ramped over the
* first 200 ns (300 ns, 100 ps and 100 ns stopped with timestep too small at ff, 3.6 V, wcs passives)
optran 1 0 0 50p 500n 200n
op
wrnodev settle.ic
.endc
.end"""


def split_at_control(deck):
    """The deck's lines before its one .control section, and the lines from it on."""
    lines = Path(deck).read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise trim.SimulationError(f"{deck}: expected one .control section")
    return lines[:starts[0]], lines[starts[0]:]


def pass1_deck(deck):
    """The bench's circuit with a control section that only settles it and writes its node voltages."""
    circuit, _ = split_at_control(deck)
    return "\n".join(circuit + [PASS1_CONTROL]) + "\n"


def nodesets(path):
    """.ic lines of wrnodev as .nodeset lines; device-internal nodes (with '#') are left out."""
    if not path.exists():
        raise trim.SimulationError(f"{path}: the settling pass wrote no node voltages")
    out = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = IC_LINE.match(line)
        if not match:
            raise trim.SimulationError(f"{path}: unparsed line {line!r}")
        node, value = match.groups()
        if "#" not in node:
            out.append(f".nodeset v({node})={value}")
    if not out:
        raise trim.SimulationError(f"{path}: no node voltages")
    return out


def pass2_deck(deck, nodeset_file):
    """The bench's deck with the nodesets included before its control section."""
    circuit, control = split_at_control(deck)
    return "\n".join(circuit + [f".include {nodeset_file}"] + control) + "\n"


def figures(log):
    """The 'name = number' lines that the deck printed, in order, the last of a name kept."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def run(deck, base, name, code=0):
    """Both passes of a deck at a trim code; returns the folder of the second."""
    first = base / "settle"
    first.mkdir(parents=True, exist_ok=True)
    (first / "settle.sp").write_text(pass1_deck(deck))
    trim.simulate("settle", first, code, decks=first)
    ns = base / "nodesets.inc"
    ns.write_text("* node voltages of the settling pass (aco/settle.py)\n" + "\n".join(nodesets(first / "settle.ic")) + "\n")
    second = base / name
    second.mkdir(parents=True, exist_ok=True)
    (second / f"{name}.sp").write_text(pass2_deck(deck, ns))
    trim.simulate(name, second, code, decks=second)
    return second


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    args = parser.parse_args(argv)
    base = Path(os.environ["SIGNOFF_DIR"])
    second = run(trim.ROOT / "benches" / f"{args.bench}.sp", base, args.bench)
    found = figures(second / "run.log")
    if not found:
        raise trim.SimulationError(f"{second / 'run.log'}: no figures printed")
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
