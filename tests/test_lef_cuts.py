import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "lef_cuts.py"
CELL = "probe_cell"
MCON = (67, 44)
LI1 = (67, 20)
CUTS = [(145, -85), (605, -85), (705, 640)]

LEF = """VERSION 5.7 ;
MACRO probe_cell
  CLASS CORE ;
  SIZE 0.920 BY 5.440 ;
  PIN Y
    PORT
      LAYER li1 ;
        RECT 0.625 0.640 0.995 0.810 ;
{pin}    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
{obs}  END
END probe_cell
END LIBRARY
"""


def rect(x, y):
    return f"        RECT {x / 1000:.3f} {y / 1000:.3f} {(x + 170) / 1000:.3f} {(y + 170) / 1000:.3f} ;\n"


def write_gds(folder, cuts=CUTS):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    top.shapes(layout.layer(*LI1)).insert(db.Box(0, -85, 920, 85))
    for x, y in cuts:
        top.shapes(layout.layer(*MCON)).insert(db.Box(x, y, x + 170, y + 170))
    layout.write(str(folder / f"{CELL}.gds"))


def write_lef(folder, obs_cuts=CUTS, pin_cuts=(), text=None):
    pin = "      LAYER mcon ;\n" + "".join(rect(*cut) for cut in pin_cuts) if pin_cuts else ""
    obs = "      LAYER mcon ;\n" + "".join(rect(*cut) for cut in obs_cuts) if obs_cuts else ""
    (folder / f"{CELL}.lef").write_text(text if text is not None else LEF.format(pin=pin, obs=obs))


def check(tmp_path, cell=CELL):
    table = tmp_path / "cells.tsv"
    table.write_text(f"cell\trules\n{CELL}\trelaxed\n")
    out = tmp_path / "lef_cuts.txt"
    process = subprocess.run([sys.executable, str(CHECK), "--cells", str(table), "--gds-dir", str(tmp_path),
                              "--lef-dir", str(tmp_path), "--out", str(out), cell],
                             capture_output=True, text=True, timeout=120)
    assert process.stderr == ""
    assert out.read_text() == process.stdout
    return process.returncode, process.stdout.splitlines()


def test_every_cut_in_obs(tmp_path):
    write_gds(tmp_path)
    write_lef(tmp_path)
    code, lines = check(tmp_path)
    assert code == 0 and lines[-1] == "lef cuts: clean, 1 cells", lines


def test_cuts_split_between_pin_and_obs(tmp_path):
    write_gds(tmp_path)
    write_lef(tmp_path, obs_cuts=CUTS[:2], pin_cuts=CUTS[2:])
    code, lines = check(tmp_path)
    assert code == 0, lines


@pytest.mark.parametrize("left_out", range(len(CUTS)))
def test_one_cut_left_out_fails(tmp_path, left_out):
    write_gds(tmp_path)
    write_lef(tmp_path, obs_cuts=[cut for number, cut in enumerate(CUTS) if number != left_out])
    code, lines = check(tmp_path)
    x, y = CUTS[left_out]
    assert code == 1, lines
    assert f"{CELL}: mcon at {x / 1000:.3f},{y / 1000:.3f} um is not in its LEF" in lines
    assert lines[-1] == "lef cuts: 1 cuts differ"


def test_a_cut_5_nm_off_fails(tmp_path):
    write_gds(tmp_path)
    write_lef(tmp_path, obs_cuts=CUTS[:2] + [(CUTS[2][0] + 5, CUTS[2][1])])
    code, lines = check(tmp_path)
    assert code == 1 and lines[-1] == "lef cuts: 2 cuts differ", lines


def test_a_cut_only_in_the_lef_fails(tmp_path):
    write_gds(tmp_path, cuts=CUTS[:2])
    write_lef(tmp_path)
    code, lines = check(tmp_path)
    assert code == 1, lines
    assert f"{CELL}: LEF mcon at 0.705,0.640 um is not a cut of its GDS" in lines


def test_a_lef_without_cuts_fails(tmp_path):
    write_gds(tmp_path)
    write_lef(tmp_path, obs_cuts=())
    code, lines = check(tmp_path)
    assert code == 1 and lines[-1] == f"lef cuts: {len(CUTS)} cuts differ", lines


@pytest.mark.parametrize("damage, message", [
    ("missing lef", "is missing"),
    ("missing gds", "is missing"),
    ("other macro", "has no MACRO probe_cell"),
    ("no end", "has no END"),
    ("short rect", "cannot read"),
    ("word in rect", "is not a number"),
    ("rect before layer", "RECT before any LAYER"),
    ("polygon", "POLYGON is not read"),
    ("cell not in table", "is not in"),
])
def test_broken_inputs_fail(tmp_path, damage, message):
    write_gds(tmp_path)
    write_lef(tmp_path)
    lef = tmp_path / f"{CELL}.lef"
    text = lef.read_text()
    cell = CELL
    if damage == "missing lef":
        lef.unlink()
    elif damage == "missing gds":
        (tmp_path / f"{CELL}.gds").unlink()
    elif damage == "other macro":
        lef.write_text(text.replace("probe_cell", "other_cell"))
    elif damage == "no end":
        lef.write_text(text.replace("END probe_cell\n", ""))
    elif damage == "short rect":
        lef.write_text(text.replace("RECT 0.145 -0.085 0.315 0.085 ;", "RECT 0.145 -0.085 0.315 ;"))
    elif damage == "word in rect":
        lef.write_text(text.replace("RECT 0.145 -0.085", "RECT 0.14x -0.085"))
    elif damage == "rect before layer":
        lef.write_text(text.replace("  OBS\n      LAYER li1 ;\n", "  OBS\n"))
    elif damage == "polygon":
        lef.write_text(text.replace("        RECT 0.000 -0.085", "        POLYGON 0 0 1 0 1 1 ;\n        RECT 0.000 -0.085"))
    else:
        cell = "absent_cell"
    code, lines = check(tmp_path, cell)
    assert code == 2 and lines[-1].startswith("lef cuts: error:") and message in lines[-1], lines
