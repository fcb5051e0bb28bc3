"""Latch-up rule LU.b of the kit, read for every part of the N+Activ.

LU.b of the SG13G2 layout rules: no part of N+Activ outside NWell may lie further than 20 um
from a substrate tie. The kit's KLayout deck flags a whole N+Activ shape only when no tie lies
within the distance of any of it, so a 100 um finger with a tie at one end passes there. This
reads the rule for each part: the substrate ties, p+ Activ in the substrate as the kit's deck
derives them, grow in steps through the substrate outside NWell, up to the kit's LU_b value, and
whatever N+Activ is left is a miss.

    latchup.py GDS [--cell NAME]

Prints one line per miss with its box in um, then a last line 'LU.b: N misses ...' that also
gives how many N+Activ shapes outside NWell and how many ties were read. Exit 0 when there is no
miss, 1 when there are misses, 2 when the check cannot run (no kit, no value, no GDS, no cell, or
a cell with no Activ at all, which leaves nothing to read).
"""
import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as db

RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# layers of the kit's layer table: name -> (layer, datatype)
LAYERS = {
    "activ": (1, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "digisub": (16, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
}

STEP_UM = 0.25  # growth step through the substrate; a tie does not reach across an NWell


def kit_limit_um():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("latchup: PDK_ROOT is not set")
    path = Path(root) / RULES
    try:
        rules = json.loads(path.read_text())
    except (OSError, ValueError) as err:
        raise SystemExit(f"latchup: cannot read the kit's rule values: {err}")
    value = rules.get("drc_rules", rules).get("LU_b") if isinstance(rules, dict) else None
    if value is None:
        raise SystemExit(f"latchup: no LU_b in {path}")
    return float(value)


def misses(layout, cell, limit_um):
    """N+Activ outside NWell that no substrate tie reaches within limit_um, with the N+Activ
    outside NWell and the ties that were read."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    activ, psd = region("activ"), region("psd")
    if activ.is_empty():
        raise SystemExit(f"latchup: no Activ in {cell.name}, nothing to read")
    nwell = region("nwell")
    chip = db.Region(cell.bbox()).sized(int(round((limit_um + 1.0) / layout.dbu)))
    digisub = region("digisub")
    digisub_gap = digisub - digisub.sized(-1)
    substrate = chip - region("pwell_block") - nwell - digisub_gap

    nactiv = activ - (psd + region("nsd_block"))
    target = nactiv - nwell
    ties = (activ & psd) & substrate

    reach = ties
    step = int(round(STEP_UM / layout.dbu))
    steps = int(round(limit_um / STEP_UM))
    for _ in range(steps):
        reach = (reach.sized(step) & substrate).merged()
    return (target - reach).merged(), target, ties


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", default=None)
    args = parser.parse_args(argv)

    limit = kit_limit_um()
    if not Path(args.gds).is_file():
        raise SystemExit(f"latchup: no layout {args.gds}")
    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    if cell is None:
        raise SystemExit(f"latchup: no cell {args.cell} in {args.gds}")

    found, target, ties = misses(layout, cell, limit)
    dbu = layout.dbu
    for polygon in found.each():
        box = polygon.bbox()
        print("miss %.3f %.3f %.3f %.3f" % (box.left * dbu, box.bottom * dbu,
                                          box.right * dbu, box.top * dbu))
    count = found.count()
    print(f"LU.b: {count} misses: parts of N+Activ outside NWell further than {limit} um "
          f"from a substrate tie in {cell.name}, read on {target.count()} N+Activ shapes "
          f"outside NWell and {ties.count()} ties")
    return 1 if count else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SystemExit as stop:
        if isinstance(stop.code, str):
            print(stop.code, file=sys.stderr)
            sys.exit(2)
        raise
