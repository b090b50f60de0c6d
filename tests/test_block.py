import os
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


def assert_driven_and_read(out):
    connections = re.findall(r"\.(\w+)\(([^)]+)\)", out.read_text())
    drivers = {net for pin, net in connections if pin in ("X", "Y", "Q")}
    loads = {net for pin, net in connections if pin not in ("X", "Y", "Q")}
    inner = {net for net in drivers | loads if not net.startswith(("in[", "out[", "clk"))}
    assert inner and inner <= drivers and inner <= loads, sorted(inner - drivers) + sorted(inner - loads)


def test_every_net_is_driven_and_read(tmp_path):
    process, out = generate(tmp_path)
    assert process.returncode == 0, process.stdout
    assert_driven_and_read(out)


@pytest.mark.parametrize("first", [True, False])
def test_cells_of_four_and_five_inputs_read_every_level_one_output(tmp_path, first):
    # a five-input cell beside four-input ones, first or last in the table
    schematics = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", schematics)
    text = (schematics / "twinsite__a22oi_2.spice").read_text().replace("twinsite__a22oi_2 A1 A2 B1",
                                                                        "twinsite__five_2 A1 A2 A3 B1")
    (schematics / "twinsite__five_2.spice").write_text(text.replace("twinsite__a22oi_2", "twinsite__five_2"))
    row = "twinsite__five_2\tY = !((A1 & A2 & A3) | (B1 & B2))\tsingle stage\trelaxed\tsky130_fd_sc_hd__a32oi_2"
    lines = CELLS.read_text().rstrip("\n").splitlines()
    lines = [lines[0], row] + lines[1:] if first else lines + [row]
    table = tmp_path / "cells.tsv"
    table.write_text("\n".join(lines) + "\n")
    process, out = generate(tmp_path, table, schematics)
    assert process.returncode == 0, process.stdout
    assert_driven_and_read(out)
    assert [master for master, _ in instances(out.read_text())].count("twinsite__five_2") >= 2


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
SINGLE = 2720
DOUBLE = 2 * SINGLE
TAP_WIDTH = 920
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


def kit(site, row=0):
    return KIT_TAP, site * SITE, row


def fill(site, row=0):
    return FILL, site * SITE, row


def both_rows(*sites):
    return [kit(site, row) for row in (0, 1) for site in sites]


def place_taps(tmp_path, sites=108, obstacles=(), doubles=1, twinsite=True, singles=True, flip=False,
               tap_lef=ROOT / "lef" / "twinsite__tapvpwrvgnd_2.lef", kit_name=KIT_TAP):
    # doubles double rows, each over two single rows; an obstacle is (master,
    # offset from the rows' start in nm, single row counted from the bottom)
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on the path"
    rows = []
    if twinsite:
        rows += [f"ROW ROW_{number} twinsite {START} {DOUBLE + number * DOUBLE} {'FS' if (number % 2) != flip else 'N'} "
                 f"DO {sites} BY 1 STEP {SITE} 0 ;" for number in range(doubles)]
    if singles:
        rows += [f"ROW ROW_{doubles + number} unithd {START} {DOUBLE + number * SINGLE} {'FS' if number % 2 else 'N'} "
                 f"DO {sites} BY 1 STEP {SITE} 0 ;" for number in range(2 * doubles)]
    components = [f"- obstacle_{number} {master} + FIXED ( {START + offset} {DOUBLE + row * SINGLE} ) {'FS' if row % 2 else 'N'} ;"
                  for number, (master, offset, row) in enumerate(obstacles)]
    (tmp_path / "probe.def").write_text("\n".join([
        "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN probe ;",
        "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {2 * START + sites * SITE} {(doubles + 2) * DOUBLE} ) ;",
        *rows, f"COMPONENTS {len(components)} ;", *components, "END COMPONENTS", "END DESIGN", ""]))
    lefs = [PLATFORM / "sky130_fd_sc_hd.tlef", ROOT / "lef" / "twinsite_site.lef",
            PLATFORM / "sky130_fd_sc_hd_merged.lef", tap_lef]
    script = tmp_path / "probe.tcl"
    script.write_text("".join(f"read_lef {lef}\n" for lef in lefs if lef)
                      + f"read_def {tmp_path / 'probe.def'}\nsource {TAPS}\n" + REPORT)
    environment = {name: value for name, value in os.environ.items() if name != "TAP_CELL_NAME"}
    if kit_name is not None:
        environment["TAP_CELL_NAME"] = kit_name
    process = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                             timeout=120, cwd=tmp_path, env=environment)
    output = process.stdout + process.stderr
    taps = [line.split()[1:] for line in output.splitlines() if line.startswith("placed ")]
    return process.returncode, output, [(name, int(left), int(bottom), int(right), status, orient)
                                        for name, left, bottom, right, status, orient in taps]


def open_points(sites, obstacles, taps, double):
    # points of the double row farther than BOUND from a kit tap in either
    # single row and from every twinsite tap of the row, found between the
    # ends of the reaches, where coverage can change
    end = START + sites * SITE
    levels = [[(START + offset - BOUND, START + offset + WIDTHS[master] + BOUND)
               for master, offset, row in obstacles if master == KIT_TAP and row == single]
              for single in (2 * double, 2 * double + 1)]
    own = [(left - BOUND, right + BOUND) for _, left, bottom, right, _, _ in taps if bottom == DOUBLE + double * DOUBLE]
    edges = sorted({START, end} | {edge for reach in levels + [own] for span in reach for edge in span if START <= edge <= end})
    points = edges + [(before + after) / 2 for before, after in zip(edges, edges[1:])]

    def within(point, reach):
        return any(low <= point <= high for low, high in reach)

    return sorted(point for point in points
                  if not (all(within(point, reach) for reach in levels) or within(point, own)))


def assert_tapped(taps, sites, obstacles, doubles=1, flip=False):
    end = START + sites * SITE
    for name, left, bottom, right, status, orient in taps:
        double = int(re.fullmatch(r"TAP_TWINSITE_ROW_(\d+)_\d+", name)[1])
        orientation = "MX" if (double % 2) != flip else "R0"
        assert (bottom, right - left, status, orient) == (DOUBLE + double * DOUBLE, TAP_WIDTH, "FIRM", orientation), name
        assert (left - START) % SITE == 0 and START <= left and right <= end, name
        for master, offset, row in obstacles:
            low = START + offset
            if row // 2 == double:
                assert right <= low or low + WIDTHS[master] <= left, (name, master, offset, row)
        for other, other_left, other_bottom, other_right, _, _ in taps:
            if other != name and other_bottom == bottom:
                assert right <= other_left or other_right <= left, (name, other)
    names = [name for name, *_ in taps]
    assert len(set(names)) == len(names)
    for double in range(doubles):
        assert not open_points(sites, obstacles, taps, double), double


def lefts(taps, double=0):
    return sorted((left - START) // SITE for _, left, bottom, _, _, _ in taps if bottom == DOUBLE + double * DOUBLE)


@pytest.mark.parametrize("flip", [False, True])
def test_taps_beside_the_kit_taps(tmp_path, flip):
    # the kit taps as the platform's tapcell puts them in the block's inner
    # rows: 13.8 and 41.4 um from the start in the lower row, 27.6 in the upper
    obstacles = [kit(30, 0), kit(90, 0), kit(60, 1)]
    code, output, taps = place_taps(tmp_path, obstacles=obstacles, flip=flip)
    assert code == 0, output
    assert_tapped(taps, 108, obstacles, flip=flip)
    assert lefts(taps) == [28, 106]
    assert "taps: 2 twinsite__tapvpwrvgnd_2 in 1 twinsite rows beside 3 sky130_fd_sc_hd__tapvpwrvgnd_1" in output


def test_a_row_within_reach_of_the_kit_taps_gets_no_tap(tmp_path):
    # the lower double row is within reach in both single rows, the upper one has no kit tap
    obstacles = both_rows(30, 60, 90)
    code, output, taps = place_taps(tmp_path, obstacles=obstacles, doubles=2)
    assert code == 0, output
    assert_tapped(taps, 108, obstacles, doubles=2)
    assert lefts(taps, 0) == [] and lefts(taps, 1) == [30, 92]


@pytest.mark.parametrize("obstacles, left", [
    (both_rows(30, 60, 90), 0),
    (both_rows(30, 60, 90) + [fill(0, 1)], 2),
    (both_rows(0, 30, 60, 90), 1),
])
def test_a_block_within_reach_keeps_one_tap(tmp_path, obstacles, left):
    # the first free place of the lowest double row
    code, output, taps = place_taps(tmp_path, obstacles=obstacles)
    assert code == 0, output
    assert_tapped(taps, 108, obstacles)
    assert [name for name, *_ in taps] == ["TAP_TWINSITE_ROW_0_0"] and lefts(taps) == [left]


def test_the_kept_tap_goes_to_the_lowest_row(tmp_path):
    obstacles = [kit(site, row) for row in range(4) for site in (30, 60, 90)]
    code, output, taps = place_taps(tmp_path, obstacles=obstacles, doubles=2)
    assert code == 0, output
    assert [name for name, *_ in taps] == ["TAP_TWINSITE_ROW_0_0"] and lefts(taps) == [0]


def test_no_room_for_the_kept_tap_fails(tmp_path):
    obstacles = both_rows(0) + [fill(site, 1) for site in range(1, 19, 2)] + [kit(19, 1)]
    code, output, taps = place_taps(tmp_path, sites=20, obstacles=obstacles)
    assert code != 0 and "taps: no room for a tap in any twinsite row" in output, output


@pytest.mark.parametrize("row", [0, 1])
@pytest.mark.parametrize("missing, left", [(90, 106), (30, 28)])
def test_a_kit_tap_missing_in_one_single_row(tmp_path, row, missing, left):
    # the same gap whichever single row lacks the kit tap; at the start the
    # tap steps left past the kit tap of the other row
    obstacles = [obstacle for obstacle in both_rows(30, 60, 90) if obstacle != kit(missing, row)]
    code, output, taps = place_taps(tmp_path, obstacles=obstacles)
    assert code == 0, output
    assert_tapped(taps, 108, obstacles)
    assert lefts(taps) == [left]


@pytest.mark.parametrize("offset, count", [
    (14000, 1), (14005, 2), (14000 + SITE, 2),
    (80 * SITE - 14000 - 460, 1), (80 * SITE - 14005 - 460, 2), (80 * SITE - 14000 - 2 * 460, 2),
])
def test_a_kit_tap_at_the_distance(tmp_path, offset, count):
    # kit taps in both single rows exactly 14 um from the row's start (or end)
    # reach it, 5 nm or one site farther they do not; the rest of the row takes one tap
    obstacles = [(KIT_TAP, offset, 0), (KIT_TAP, offset, 1)]
    code, output, taps = place_taps(tmp_path, sites=80, obstacles=obstacles)
    assert code == 0, output
    assert_tapped(taps, 80, obstacles)
    assert len(taps) == count


@pytest.mark.parametrize("singles", [True, False])
@pytest.mark.parametrize("sites, expected", [(62, [30]), (63, [30, 61]), (108, [30, 92])])
def test_a_row_without_kit_taps(tmp_path, singles, sites, expected):
    # a tap on the rightmost site within 14 um of the row's start reaches
    # 28.72 um; a row one site longer takes a second one
    code, output, taps = place_taps(tmp_path, sites=sites, singles=singles)
    assert code == 0, output
    assert_tapped(taps, sites, [])
    assert lefts(taps) == expected


@pytest.mark.parametrize("obstacles, expected", [
    ([kit(30, 0)], [28]),
    ([fill(29, 1)], [27]),
    ([fill(29, 0), kit(28, 1)], [26]),
    ([kit(28, 1), fill(29, 0)], [26]),
    ([fill(29, 1), kit(28, 0)], [26]),
    ([fill(site, 1) for site in range(2, 31, 2)], [0, 38]),
])
def test_a_blocked_tap_moves_left(tmp_path, obstacles, expected):
    code, output, taps = place_taps(tmp_path, sites=40, obstacles=obstacles)
    assert code == 0, output
    assert_tapped(taps, 40, obstacles)
    assert lefts(taps) == expected


@pytest.mark.parametrize("sites, obstacles", [
    (40, [fill(site, 1) for site in range(0, 31, 2)]),
    (40, [fill(site, 0) for site in range(0, 31, 2)]),
    (108, [fill(site, 0) for site in range(31, 92, 2)]),
])
def test_no_room_within_the_distance_fails(tmp_path, sites, obstacles):
    # every free place of the first tap, or of the second after the first, lies farther than 14 um
    code, output, taps = place_taps(tmp_path, sites=sites, obstacles=obstacles)
    assert code != 0 and "taps: no room for a tap in ROW_0 within 14.00 um" in output, output


def test_the_last_place_within_the_distance(tmp_path):
    obstacles = [fill(site, 0) for site in range(31, 90, 2)]
    code, output, taps = place_taps(tmp_path, obstacles=obstacles)
    assert code == 0, output
    assert_tapped(taps, 108, obstacles)
    assert lefts(taps) == [29, 91]


def test_no_room_at_the_row_end_fails(tmp_path):
    # a row narrower than the tap
    code, output, taps = place_taps(tmp_path, sites=1)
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


@pytest.mark.parametrize("kit_name, message", [
    (None, "taps: TAP_CELL_NAME does not name the platform's tap"),
    ("", "taps: TAP_CELL_NAME does not name the platform's tap"),
    ("sky130_fd_sc_hd__tapvpwrvgnd_9", "taps: no master sky130_fd_sc_hd__tapvpwrvgnd_9"),
])
def test_a_missing_kit_tap_fails(tmp_path, kit_name, message):
    code, output, taps = place_taps(tmp_path, kit_name=kit_name)
    assert code != 0 and message in output, output
    assert not taps


def test_a_block_without_twinsite_rows_fails(tmp_path):
    code, output, taps = place_taps(tmp_path, twinsite=False)
    assert code != 0 and "taps: the block has no twinsite row" in output, output
