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


def row_cells(table, function=True):
    rows = [line.split("\t") for line in table.read_text().splitlines()[1:] if line.strip()]
    return [fields[0] for fields in rows if bool(fields[1].strip()) == function]


def diode_cells(table):
    rows = [line.split("\t") for line in table.read_text().splitlines()[1:] if line.strip()]
    return [fields[0] for fields in rows if fields[2] == "antenna diode"]


def test_every_cell_with_a_function_twice(tmp_path):
    process, out = generate(tmp_path)
    assert process.returncode == 0, process.stdout
    masters = [master for master, _ in instances(out.read_text())]
    assert row_cells(CELLS)
    for cell in row_cells(CELLS):
        assert masters.count(cell) >= 2, cell


def test_a_cell_without_a_function_is_not_instantiated(tmp_path):
    # the committed tap, and a second one without a schematic, which the
    # generator must not even look for; antenna diodes are the exception
    table = tmp_path / "cells.tsv"
    table.write_text(CELLS.read_text().rstrip("\n") + "\ntwinsite__tapvpwrvgnd_extra_2\t\twell tap\trelaxed\t\n")
    process, out = generate(tmp_path, table)
    assert process.returncode == 0, process.stdout
    masters = [master for master, _ in instances(out.read_text())]
    without = [cell for cell in row_cells(table, function=False) if cell not in diode_cells(table)]
    assert "twinsite__tapvpwrvgnd_2" in without and "twinsite__tapvpwrvgnd_extra_2" in without
    for cell in without:
        assert cell not in masters, cell
    for cell in row_cells(CELLS):
        assert masters.count(cell) >= 2, cell


def test_a_new_cell_joins_without_an_edit(tmp_path):
    # a fifth cell in the table, with its schematic, is in the tree at the next run
    schematics = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", schematics)
    text = (schematics / "twinsite__a22oi_2.spice").read_text().replace("twinsite__a22oi_2", "twinsite__a22oi_extra_2")
    (schematics / "twinsite__a22oi_extra_2.spice").write_text(text)
    table = tmp_path / "cells.tsv"
    table.write_text(CELLS.read_text().rstrip("\n") + "\ntwinsite__a22oi_extra_2\tY = !((A1 & A2) | (B1 & B2))\tsingle stage\trelaxed\tsky130_fd_sc_hd__a22oi_2\n")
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


def diode_connections(text):
    # (attribute line before it, master, instance, pin, net) of every diode instance
    return re.findall(r"^ *(.*)\n *(\S+) (diode_\d+) \(\.(\w+)\(([^)]+)\)\);$", text, re.M)


def test_the_diode_sits_on_an_input_net_of_the_tree(tmp_path):
    process, out = generate(tmp_path)
    assert process.returncode == 0, process.stdout
    text = out.read_text()
    assert diode_cells(CELLS)
    found = diode_connections(text)
    assert [master for _, master, _, _, _ in found] == diode_cells(CELLS)
    tree_inputs = {net for master, pins in re.findall(r"^ +(twinsite__\w+) u1_\d+ \((.*)\);$", text, re.M)
                   for net in re.findall(r"\.[AB]\d\(([^)]+)\)", pins)}
    for attribute, master, name, pin, net in found:
        assert attribute == "(* keep *)", name
        assert pin == "DIODE" and net in tree_inputs and re.fullmatch(r"q\[\d\]", net), (name, net)


def test_two_diodes_take_two_input_nets(tmp_path):
    schematics = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", schematics)
    text = (schematics / "twinsite__diode_2.spice").read_text().replace("twinsite__diode_2", "twinsite__diode_extra_2")
    (schematics / "twinsite__diode_extra_2.spice").write_text(text)
    table = tmp_path / "cells.tsv"
    table.write_text(CELLS.read_text().rstrip("\n") + "\ntwinsite__diode_extra_2\t\tantenna diode\trelaxed\t\n")
    process, out = generate(tmp_path, table, schematics)
    assert process.returncode == 0, process.stdout
    found = diode_connections(out.read_text())
    assert [(master, net) for _, master, _, _, net in found] == [("twinsite__diode_2", "q[0]"),
                                                                 ("twinsite__diode_extra_2", "q[1]")]


def test_a_table_without_a_diode_still_works(tmp_path):
    table = tmp_path / "cells.tsv"
    lines = CELLS.read_text().splitlines()
    table.write_text("\n".join(line for line in lines if "\tantenna diode\t" not in line) + "\n")
    process, out = generate(tmp_path, table)
    assert process.returncode == 0, process.stdout
    text = out.read_text()
    assert not diode_connections(text) and "(* keep *)" not in text
    masters = [master for master, _ in instances(text)]
    for cell in row_cells(table):
        assert masters.count(cell) >= 2, cell


HEADER = CELLS.read_text().splitlines()[0]
ROWS = CELLS.read_text().splitlines()[1:]
FUNCTION = "Y = !((A1 & A2) | (B1 & B2))"


def table_with(*rows):
    return "\n".join([HEADER] + ROWS + list(rows))


GARBLED = {
    "empty table": "",
    "header only": HEADER,
    "no function column": "\n".join([HEADER.replace("function", "logic")] + ROWS),
    "only cells without a function": "\n".join([HEADER] + [row for row in ROWS if not row.split("\t")[1]]),
    "a column short": table_with(f"twinsite__a22oi_extra_2\t{FUNCTION}\tsingle stage\trelaxed"),
    "a column over": table_with(f"twinsite__a22oi_extra_2\t{FUNCTION}\tsingle stage\trelaxed\tsky130_fd_sc_hd__a22oi_2\tmore"),
    "function without an output": table_with(f"twinsite__a22oi_extra_2\t{FUNCTION[4:]}\tsingle stage\trelaxed\tsky130_fd_sc_hd__a22oi_2"),
    "function without a right side": table_with("twinsite__a22oi_extra_2\tY =\tsingle stage\trelaxed\tsky130_fd_sc_hd__a22oi_2"),
    "row without a cell": table_with(f"\t{FUNCTION}\tsingle stage\trelaxed\tsky130_fd_sc_hd__a22oi_2"),
    "no topology column": "\n".join([HEADER.replace("topology", "shape")] + ROWS),
    "diode with a function": table_with("twinsite__diode_extra_2\tY = !DIODE\tantenna diode\trelaxed\t"),
    "diode a column short": table_with("twinsite__diode_extra_2\t\tantenna diode\trelaxed"),
}


@pytest.mark.parametrize("damage", sorted(GARBLED))
def test_garbled_table_fails(tmp_path, damage):
    table = tmp_path / "cells.tsv"
    table.write_text(GARBLED[damage] + "\n")
    process, out = generate(tmp_path, table)
    assert process.returncode == 1, process.stdout
    assert process.stdout.startswith("andor_tree: error: cell table")
    assert not out.exists()


@pytest.mark.parametrize("damage, message", [
    ("missing table", "cell table"),
    ("missing schematic", "schematic"),
    ("no output port", "has no port"),
    ("missing diode schematic", "schematic"),
    ("diode without its subckt", "has no .subckt twinsite__diode_2"),
    ("diode without a signal pin", "has 0 signal pins"),
    ("diode with two signal pins", "has 2 signal pins (DIODE EXTRA)"),
])
def test_broken_inputs_fail(tmp_path, damage, message):
    schematics = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", schematics)
    table = CELLS
    diode = schematics / "twinsite__diode_2.spice"
    if damage == "missing table":
        table = tmp_path / "none.tsv"
    elif damage == "missing schematic":
        (schematics / "twinsite__a22oi_2.spice").unlink()
    elif damage == "no output port":
        path = schematics / "twinsite__a22oi_2.spice"
        path.write_text(path.read_text().replace(" Y\n", " Z\n"))
    elif damage == "missing diode schematic":
        diode.unlink()
    elif damage == "diode without its subckt":
        diode.write_text(diode.read_text().replace(".subckt twinsite__diode_2", ".subckt twinsite__other_2"))
    elif damage == "diode without a signal pin":
        diode.write_text(diode.read_text().replace("twinsite__diode_2 DIODE ", "twinsite__diode_2 "))
    else:
        diode.write_text(diode.read_text().replace("twinsite__diode_2 DIODE ", "twinsite__diode_2 DIODE EXTRA "))
    process, out = generate(tmp_path, table, schematics)
    assert process.returncode == 1
    assert process.stdout.startswith("andor_tree: error:") and message in process.stdout
    assert not out.exists()


TAPS = ROOT / "blocks" / "andor_tree" / "taps.tcl"
PLATFORM = Path("/opt/orfs/flow/platforms/sky130hd/lef")
SITE = 460
BOUND = 14000
START = 5520
DOUBLE = 5440
KIT_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
FILL = "sky130_fd_sc_hd__fill_2"
WIDTHS = {KIT_TAP: 460, FILL: 920}
REPORT = """
foreach inst [[ord::get_db_block] getInsts] {
    if {[string match TAP_TWINSITE_* [$inst getName]]} {
        set box [$inst getBBox]
        puts "placed [$inst getName] [$box xMin] [$box yMin] [$box xMax] [$inst getPlacementStatus] [$inst getOrient]"
    }
}
"""


def place_taps(tmp_path, sites=108, obstacles=(), twinsite=True, flip=False,
               tap_lef=ROOT / "lef" / "twinsite__tapvpwrvgnd_2.lef"):
    # one double row over two single rows; obstacles are (master, site) in the lower single row
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on the path"
    rows = [f"ROW ROW_1 unithd {START} {DOUBLE} N DO {sites} BY 1 STEP {SITE} 0 ;",
            f"ROW ROW_2 unithd {START} {DOUBLE + 2720} FS DO {sites} BY 1 STEP {SITE} 0 ;"]
    if twinsite:
        rows.insert(0, f"ROW ROW_0 twinsite {START} {DOUBLE} {'FS' if flip else 'N'} DO {sites} BY 1 STEP {SITE} 0 ;")
    components = [f"- obstacle_{number} {master} + FIXED ( {START + site * SITE} {DOUBLE} ) N ;"
                  for number, (master, site) in enumerate(obstacles)]
    (tmp_path / "probe.def").write_text("\n".join([
        "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN probe ;",
        "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {2 * START + sites * SITE} {3 * DOUBLE} ) ;",
        *rows, f"COMPONENTS {len(components)} ;", *components, "END COMPONENTS", "END DESIGN", ""]))
    lefs = [PLATFORM / "sky130_fd_sc_hd.tlef", ROOT / "lef" / "twinsite_site.lef",
            PLATFORM / "sky130_fd_sc_hd_merged.lef", tap_lef]
    script = tmp_path / "probe.tcl"
    script.write_text("".join(f"read_lef {lef}\n" for lef in lefs if lef)
                      + f"read_def {tmp_path / 'probe.def'}\nsource {TAPS}\n" + REPORT)
    process = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                             timeout=120, cwd=tmp_path)
    output = process.stdout + process.stderr
    taps = [line.split()[1:] for line in output.splitlines() if line.startswith("placed ")]
    return process.returncode, output, [(name, int(left), int(bottom), int(right), status, orient)
                                        for name, left, bottom, right, status, orient in taps]


def assert_tapped(taps, sites, obstacles, orientation="R0"):
    end = START + sites * SITE
    lefts = sorted(left for _, left, _, _, _, _ in taps)
    edges = [START] + lefts + [end]
    assert max(after - before for before, after in zip(edges, edges[1:])) <= BOUND, edges
    for name, left, bottom, right, status, orient in taps:
        assert (bottom, status, orient) == (DOUBLE, "FIRM", orientation), name
        assert (left - START) % SITE == 0 and START <= left and right <= end, name
        for master, site in obstacles:
            low = START + site * SITE
            assert right <= low or low + WIDTHS[master] <= left, (name, master, site)
    names = [name for name, *_ in taps]
    assert len(set(names)) == len(names) and all(name.startswith("TAP_TWINSITE_ROW_0_") for name in names)


def test_taps_beside_the_kit_taps(tmp_path):
    # the kit taps where the platform's tapcell puts them in the block
    obstacles = [(KIT_TAP, 30), (KIT_TAP, 60), (KIT_TAP, 90)]
    code, output, taps = place_taps(tmp_path, obstacles=obstacles)
    assert code == 0, output
    assert len(taps) == 4
    assert_tapped(taps, 108, obstacles)


def test_taps_in_a_mirrored_row(tmp_path):
    obstacles = [(KIT_TAP, 30), (KIT_TAP, 60), (KIT_TAP, 90)]
    code, output, taps = place_taps(tmp_path, obstacles=obstacles, flip=True)
    assert code == 0, output
    assert len(taps) == 4
    assert_tapped(taps, 108, obstacles, "MX")


@pytest.mark.parametrize("obstacles, left", [
    ([(FILL, 28)], 30),
    ([(FILL, 27), (KIT_TAP, 29)], 30),
    ([(KIT_TAP, 29), (FILL, 27)], 30),
    ([(KIT_TAP, 0)], 1),
    ([(FILL, 0)], 2),
])
def test_a_blocked_tap_shifts_right_within_the_bound(tmp_path, obstacles, left):
    code, output, taps = place_taps(tmp_path, sites=40, obstacles=obstacles)
    assert code == 0, output
    assert_tapped(taps, 40, obstacles)
    assert START + left * SITE in [tap[1] for tap in taps]


@pytest.mark.parametrize("obstacles", [
    [(FILL, 28), (KIT_TAP, 30)],
    [(KIT_TAP, 30), (FILL, 28)],
    [(FILL, site) for site in range(0, 30, 2)] + [(KIT_TAP, 30)],
])
def test_a_shift_past_the_bound_fails(tmp_path, obstacles):
    # the tap would have to go to 31 sites, 14.26 um from the one before or the row's start
    code, output, taps = place_taps(tmp_path, sites=40, obstacles=obstacles)
    assert code != 0 and "taps: no room for a tap in ROW_0" in output, output


@pytest.mark.parametrize("sites, count", [(30, 1), (31, 2), (58, 2), (59, 3)])
def test_the_row_end_within_the_bound(tmp_path, sites, count):
    code, output, taps = place_taps(tmp_path, sites=sites)
    assert code == 0, output
    assert len(taps) == count
    assert_tapped(taps, sites, [])


def test_no_room_at_the_row_end_fails(tmp_path):
    # 13.8 um from the first tap, but past the row's end
    code, output, taps = place_taps(tmp_path, sites=31, obstacles=[(FILL, 28)])
    assert code != 0 and "taps: no room for a tap in ROW_0" in output, output


def test_a_missing_tap_master_fails(tmp_path):
    code, output, taps = place_taps(tmp_path, tap_lef=None)
    assert code != 0 and "taps: no master twinsite__tapvpwrvgnd_2" in output, output
    assert not taps


def test_a_tap_of_the_wrong_height_fails(tmp_path):
    lef = tmp_path / "tap.lef"
    lef.write_text((ROOT / "lef" / "twinsite__tapvpwrvgnd_2.lef").read_text().replace("BY 5.440", "BY 2.720"))
    code, output, taps = place_taps(tmp_path, tap_lef=lef)
    assert code != 0 and "does not fit the sites of ROW_0" in output, output
    assert not taps


def test_a_block_without_twinsite_rows_fails(tmp_path):
    code, output, taps = place_taps(tmp_path, twinsite=False)
    assert code != 0 and "taps: the block has no twinsite row" in output, output
