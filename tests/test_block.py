import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "blocks" / "andor_tree" / "generate.py"
CELLS = ROOT / "cells" / "cells.tsv"


def generate(tmp_path, cells=CELLS, schematics=ROOT / "cells"):
    out = tmp_path / "andor_tree.v"
    process = subprocess.run([sys.executable, str(GENERATOR), "--cells", str(cells), "--schematics", str(schematics),
                              "--out", str(out)], capture_output=True, text=True)
    return process, out


def instances(text):
    return re.findall(r"^\s+(\S+) (\S+) \(", text, re.M)


def row_cells(table):
    return [line.split("\t")[0] for line in table.read_text().splitlines()[1:] if line.strip()]


def test_every_row_cell_twice(tmp_path):
    process, out = generate(tmp_path)
    assert process.returncode == 0, process.stdout
    masters = [master for master, _ in instances(out.read_text())]
    for cell in row_cells(CELLS):
        assert masters.count(cell) >= 2, cell


def test_a_new_cell_joins_without_an_edit(tmp_path):
    # a fifth cell in the table, with its schematic, is in the tree at the next run
    schematics = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", schematics)
    text = (schematics / "twinsite__a22oi_2.spice").read_text().replace("twinsite__a22oi_2", "twinsite__a22oi_extra_2")
    (schematics / "twinsite__a22oi_extra_2.spice").write_text(text)
    table = tmp_path / "cells.tsv"
    table.write_text(CELLS.read_text().rstrip("\n") + "\ntwinsite__a22oi_extra_2\tY = !((A1 & A2) | (B1 & B2))\tsingle stage\trelaxed\n")
    process, out = generate(tmp_path, table, schematics)
    assert process.returncode == 0, process.stdout
    masters = [master for master, _ in instances(out.read_text())]
    assert masters.count("twinsite__a22oi_extra_2") >= 2
    for cell in row_cells(CELLS):
        assert masters.count(cell) >= 2, cell


def test_every_net_is_driven_and_read(tmp_path):
    process, out = generate(tmp_path)
    connections = re.findall(r"\.(\w+)\(([^)]+)\)", out.read_text())
    drivers = {net for pin, net in connections if pin in ("X", "Y", "Q")}
    loads = {net for pin, net in connections if pin not in ("X", "Y", "Q")}
    inner = {net for net in drivers | loads if not net.startswith(("in[", "out[", "clk"))}
    assert inner and inner <= drivers and inner <= loads, sorted(inner - drivers) + sorted(inner - loads)


@pytest.mark.parametrize("damage, message", [
    ("missing table", "cell table"),
    ("missing schematic", "schematic"),
    ("no output port", "has no port"),
])
def test_broken_inputs_fail(tmp_path, damage, message):
    schematics = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", schematics)
    table = CELLS
    if damage == "missing table":
        table = tmp_path / "none.tsv"
    elif damage == "missing schematic":
        (schematics / "twinsite__a22oi_2.spice").unlink()
    else:
        path = schematics / "twinsite__a22oi_2.spice"
        path.write_text(path.read_text().replace(" Y\n", " Z\n"))
    process, out = generate(tmp_path, table, schematics)
    assert process.returncode == 1
    assert process.stdout.startswith("andor_tree: error:") and message in process.stdout
    assert not out.exists()
