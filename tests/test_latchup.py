"""LU.b of the kit, read for every part of the N+Activ, on the drawn core and on small layouts.

The reading runs under the python that has the klayout module, as the layout build does.
"""
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "latchup.py"
CORE = ROOT / "build" / "layout" / "nlqsi_core.gds"
PATCH = ROOT / "tests" / "cases" / "faults" / "sink_ties_missing.patch"
PYTHON = os.environ.get("PYTHON_EXE") or shutil.which("python3")

# a small layout in the kit's layers: rectangles in um as {layer/datatype: [boxes]}
DRAW = """
import sys, json
import klayout.db as db
shapes = json.loads(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for key, boxes in shapes.items():
    layer, datatype = (int(v) for v in key.split("/"))
    for box in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
layout.write(sys.argv[1])
"""


def read(gds):
    run = subprocess.run([PYTHON, str(CHECK), str(gds)], capture_output=True, text=True,
                         env=dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk")))
    return run.returncode, run.stdout, run.stderr


def draw(path, shapes):
    subprocess.run([PYTHON, "-", str(path), json.dumps(shapes)], input=DRAW, text=True, check=True)
    return path


def misses(stdout):
    last = stdout.strip().splitlines()[-1]
    assert last.startswith("LU.b: "), stdout
    return int(last.split()[1])


def shapes_read(stdout):
    """N+Activ shapes outside NWell and ties that the reading took in, from its last line"""
    found = re.search(r"read on (\d+) N\+Activ shapes outside NWell and (\d+) ties$",
                      stdout.strip().splitlines()[-1])
    assert found, stdout
    return int(found.group(1)), int(found.group(2))


def finger(x, y1, y2):
    """N+ Activ of an NMOS finger: Activ without pSD"""
    return [x, y1, x + 3.0, y2]


def tie(x1, y1, x2, y2):
    return {"1/0": [[x1, y1, x2, y2]], "14/0": [[x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03]]}


def merge(*parts):
    out = {}
    for part in parts:
        for key, boxes in part.items():
            out.setdefault(key, []).extend(boxes)
    return out


def test_drawn_core_keeps_every_part_of_its_nactiv_near_a_tie():
    code, out, err = read(CORE)
    assert code == 0, out + err
    assert misses(out) == 0
    nactiv, ties = shapes_read(out)
    assert nactiv > 0 and ties > 0, out


def test_far_end_of_a_long_finger_is_a_miss(tmp_path):
    gds = draw(tmp_path / "long.gds", merge({"1/0": [finger(0, 0, 100)]}, tie(0, -2.0, 3.0, -1.0)))
    code, out, err = read(gds)
    assert code == 1, out + err
    assert misses(out) == 1
    # the miss starts near 20 um above the tie and runs to the finger's top
    x1, y1, x2, y2 = (float(v) for v in out.splitlines()[0].split()[1:])
    assert 18.5 < y1 < 19.5 and y2 == 100.0


def test_tie_strip_beside_the_finger_covers_it(tmp_path):
    gds = draw(tmp_path / "strip.gds",
               merge({"1/0": [finger(0, 0, 100)]}, tie(0, -2.0, 3.0, -1.0), tie(3.7, -2.0, 4.16, 99.5)))
    code, out, err = read(gds)
    assert code == 0, out + err
    assert misses(out) == 0


def test_tie_does_not_reach_across_an_nwell(tmp_path):
    # a tie 2 um from the finger but behind an NWell that runs the finger's whole length and more
    shapes = merge({"1/0": [finger(0, 0, 10)], "31/0": [[3.5, -60.0, 6.5, 70.0]]}, tie(7.0, 0, 7.5, 10))
    code, out, err = read(draw(tmp_path / "well.gds", shapes))
    assert code == 1, out + err
    assert misses(out) == 1


def test_nactiv_inside_an_nwell_is_not_read(tmp_path):
    shapes = {"1/0": [finger(0, 0, 100)], "31/0": [[-1.0, -1.0, 4.0, 101.0]]}
    code, out, err = read(draw(tmp_path / "tap.gds", shapes))
    assert code == 0, out + err


def test_missing_layout_cannot_pass(tmp_path):
    code, out, err = read(tmp_path / "none.gds")
    assert code == 2
    assert "no layout" in err


def test_layout_without_activ_cannot_pass(tmp_path):
    # a GDS whose shapes are all on another layer gives the reading nothing to read
    code, out, err = read(draw(tmp_path / "empty.gds", {"8/0": [[0, 0, 10, 10]]}))
    assert code == 2, out + err
    assert "no Activ" in err


def test_planted_sink_without_tie_strips_is_found(tmp_path):
    # the layout script and the planted patch, on a copy
    work = tmp_path / "copy"
    (work / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "nlqsi_core.tcl", work / "layout")
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=work, check=True)
    out_dir = tmp_path / "build"
    out_dir.mkdir()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    magicrc = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    env = dict(os.environ, NLQSI_OUT=str(out_dir), PDK_ROOT=pdk, PYTHON_EXE=PYTHON)
    build = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc),
                            str(work / "layout" / "nlqsi_core.tcl")],
                           cwd=work, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert "wrote " in build.stdout, build.stdout[-2000:] + build.stderr[-2000:]
    code, out, err = read(out_dir / "nlqsi_core.gds")
    assert code == 1, out + err
    # each of the 29 sink columns and MTD keep a part beyond the row tie
    assert misses(out) >= 30
