"""Write the ngspice lines that track the collector-emitter voltage of every npn13G2.

The netlists are read as the simulator sees them, from the top cell down, so a device added to any
block is probed without editing a testbench.
"""

import argparse
import sys
from pathlib import Path

DEVICE = "npn13g2"


class NetlistError(Exception):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(texts):
    """Subcircuits as {name: (ports, [(instance, nodes, cell)])}."""
    cells = {}
    current = None
    for text in texts:
        for line in _logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit {words[1]} opened inside {current}")
                current = words[1].lower()
                ports = [w.lower() for w in words[2:] if "=" not in w]
                cells[current] = (ports, [])
            elif keyword.startswith(".ends"):
                current = None
            elif keyword.startswith("x") and current is not None:
                fields = [w.lower() for w in words[1:] if "=" not in w]
                if not fields:
                    raise NetlistError(f"instance {words[0]} names no cell")
                cells[current][1].append((keyword, fields[:-1], fields[-1]))
    return cells


def probes(cells, top, prefix):
    """(device path, collector node, emitter node) of every npn13G2 under top."""
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    found = []

    def walk(cell, path, nets):
        ports, instances = cells[cell]
        for instance, nodes, child in instances:
            def outer(node):
                return nets.get(node, f"{path}.{node}" if path else node)

            if child == DEVICE:
                if len(nodes) != 4:
                    raise NetlistError(f"{path}.{instance}: npn13G2 with {len(nodes)} nodes")
                found.append((f"{path}.{instance}".lstrip("."), outer(nodes[0]), outer(nodes[2])))
            elif child in cells:
                child_ports = cells[child][0]
                if len(child_ports) != len(nodes):
                    raise NetlistError(f"{path}.{instance}: {len(nodes)} nodes for {child}'s {len(child_ports)} ports")
                walk(child, f"{path}.{instance}".lstrip("."), {p: outer(n) for p, n in zip(child_ports, nodes)})

    top_ports = cells[top][0]
    walk(top, prefix, {p: p for p in top_ports})
    if not found:
        raise NetlistError(f"no npn13G2 under {top}")
    return found


def lines(found):
    text = ["* written by measure/vce_probes.py from the netlists, do not edit"]
    nodes = sorted({node for _, c, e in found for node in (c, e)})
    text.append(".save " + " ".join(f"v({n})" for n in nodes))
    text.append(".control")
    names = []
    for index, (device, collector, emitter) in enumerate(found):
        name = f"vce_{index}"
        names.append(name)
        text.append(f"* {device}")
        text.append(f"let {name} = vecmax(v({collector}) - v({emitter}))")
    text.append(f"let vce_max_v = {names[0]}")
    for name in names[1:]:
        text.append(f"if {name} > vce_max_v")
        text.append(f"let vce_max_v = {name}")
        text.append("end")
    text.append('echo "vce_max_v = $&vce_max_v"')
    text.append(".endc")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--top", default="citep")
    parser.add_argument("--instance", default="xdut", help="the top cell's instance in the testbench")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        texts = []
        for path in args.netlists:
            if not path.is_file():
                raise NetlistError(f"{path}: netlist missing")
            texts.append(path.read_text())
        found = probes(parse(texts), args.top.lower(), args.instance.lower())
    except NetlistError as error:
        print(f"vce_probes: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(lines(found))
    print(f"vce_probes: {len(found)} npn13G2 devices probed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
