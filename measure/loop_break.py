"""Run a loop-gain deck on a copy of the netlists with one device's gate taken off its net.

A feedback loop inside a block has no port at which a testbench can open it, so the gate of one
device in the loop is moved to a net of its own and joined to the old one through an injection
voltage source (vbreak, driver side first) and fed by an injection current source (ibreak), both
with zero DC value. The deck then computes the loop gain by Middlebrook's method.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BreakError(Exception):
    pass


def break_gate(text, cell, device):
    """The netlist with device's gate in cell moved to <net>_load and the injection sources added."""
    lines = text.splitlines()
    inside = False
    found = []
    ends = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == cell
        elif keyword.startswith(".ends") and inside:
            ends = index
            inside = False
        elif inside and keyword == device:
            found.append(index)
    if ends is None:
        raise BreakError(f"no subcircuit {cell}")
    if len(found) != 1:
        raise BreakError(f"{len(found)} instances named {device} in {cell}, one needed")
    words = lines[found[0]].split()
    if len(words) < 5 or "=" in words[2]:
        raise BreakError(f"{device} in {cell} has no gate node")
    net = words[2]
    load = f"{net}_load"
    words[2] = load
    lines[found[0]] = " ".join(words)
    lines[ends:ends] = [f"vbreak {net} {load} dc 0 ac 0", f"ibreak 0 {load} dc 0 ac 0"]
    return "\n".join(lines) + "\n"


def deck(bench, header, cells):
    """The bench deck behind the header and the broken cells, with the header's parameters last."""
    text = bench.read_text()
    title, _, body = text.partition("\n")
    body = body.replace(".include harness.spice", f".include {bench.parent.resolve() / 'harness.spice'}")
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    params = [line for line in header.read_text().splitlines() if line.lower().startswith(".param")]
    return "\n".join([title, f".include {header}", f".include {cells}", body, *params, ".end"]) + "\n"


def run(args):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (args.deck, header, netlist):
        if not path.is_file():
            raise BreakError(f"{path}: missing")
    cells = folder / "cells_broken.spice"
    cells.write_text(break_gate(netlist.read_text(), args.cell.lower(), args.device.lower()))
    runfile = folder / "run.sp"
    runfile.write_text(deck(args.deck, header, cells))
    result = subprocess.run(["ngspice", "-b", str(runfile)], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BreakError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in args.expect if name not in figures]
    if missing:
        raise BreakError(f"{', '.join(missing)} not printed, see {folder / 'run.log'}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--deck", type=Path, required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--device", required=True, help="instance name as in the netlist, e.g. XMFEED")
    parser.add_argument("--expect", nargs="+", default=["phase_margin_deg"])
    args = parser.parse_args(argv)
    try:
        figures = run(args)
    except (BreakError, KeyError) as error:
        print(f"loop_break: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
