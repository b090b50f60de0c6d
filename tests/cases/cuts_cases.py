import csv
from pathlib import Path

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "psdm": (94, 20),
    "areaid_sc": (81, 4),
    "li1_label": (67, 5),
}

STEP = 5
CUT = 170

# copies of the pairs cell less some of its cuts, each in a folder of its own
PAIRS_LESS = {
    "lost_licon_pair": ("licon A0", "licon A1"),
    "lost_mcon_pair": ("mcon B0", "mcon B1"),
    "less_licon_A0": ("licon A0",),
    "less_licon_B1": ("licon B1",),
    "less_mcon_A1": ("mcon A1",),
    "less_mcon_B0": ("mcon B0",),
}


def read_rules(path, column):
    with open(path, newline="") as file:
        return {row["rule"]: int(row[column]) for row in csv.DictReader(file, delimiter="\t")}


class Cell:
    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1, tag=None):
        self.shapes.append((layer, db.Box(x0, y0, x1, y1), tag))

    def cut(self, layer, x, y, tag=None):
        self.box(layer, x, y, x + CUT, y + CUT, tag)

    def polygon(self, layer, points):
        self.shapes.append((layer, db.Polygon([db.Point(x, y) for x, y in points]), None))

    def moved(self, name, trans):
        # the same cell under a rotation or mirror about the origin
        cell = Cell(name)
        cell.shapes = [(layer, shape.transformed(trans), tag) for layer, shape, tag in self.shapes]
        for text, x, y in self.labels:
            point = trans * db.Point(x, y)
            cell.labels.append((text, point.x, point.y))
        return cell

    def without(self, *tags):
        # the same cell less the shapes of these tags
        cell = Cell(self.name)
        cell.shapes = [shape for shape in self.shapes if shape[2] not in tags]
        cell.labels = list(self.labels)
        return cell

    def label(self, text, x, y):
        self.labels.append((text, x, y))

    def write(self, folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.name)
        for layer, shape, _ in self.shapes:
            top.shapes(layout.layer(*LAYERS[layer])).insert(shape)
        for text, x, y in self.labels:
            top.shapes(layout.layer(*LAYERS["li1_label"])).insert(db.Text(text, db.Trans(x, y)))
        path = Path(folder) / f"{self.name}.gds"
        layout.write(str(path))
        return path


def limits(rule):
    # each case at its limit and one grid step short of it; the drawn cut sits
    # at the lower left of its room, and the room for a second lies to its right
    cells = {}
    pitch_licon = CUT + rule["licon.2"]
    pitch_mcon = CUT + rule["ct.2"]

    def diff_case(name, width, gate=None, other_li=None):
        cell = Cell(name)
        height = CUT + 2 * rule["licon.5c"]
        right = width
        if gate is not None:
            right = gate + 150 + 400
        if other_li is not None:
            right = other_li + 170
        cell.box("diff", 0, 0, right, height)
        if gate is not None:
            cell.box("poly", gate, -200, gate + 150, height + 200)
        x = rule["licon.5a"]
        cell.cut("licon", x, rule["licon.5c"])
        cell.box("li1", x, rule["licon.5c"], x + CUT, rule["licon.5c"] + CUT)
        if other_li is not None:
            cell.box("li1", other_li, 0, other_li + 170, height)
        cells[name] = cell

    width = 2 * CUT + rule["licon.2"] + 2 * rule["licon.5a"]
    diff_case("diff_width_at", width)
    diff_case("diff_width_short", width - STEP)
    gate = rule["licon.5a"] + CUT + pitch_licon + rule["licon.11"]
    diff_case("diff_gate_at", 2000, gate=gate)
    diff_case("diff_gate_short", 2000, gate=gate - STEP)
    other = rule["licon.5a"] + CUT + pitch_licon + rule["li.3"]
    diff_case("diff_li_at", 2000, other_li=other)
    diff_case("diff_li_short", 2000, other_li=other - STEP)

    def poly_case(name, width, diff=None, psdm=None):
        cell = Cell(name)
        height = CUT + 2 * rule["licon.8a"]
        for edge in (diff, psdm):
            if edge is not None:
                width = edge + 300
        cell.box("poly", 0, 0, width, height)
        x = rule["licon.8"]
        cell.cut("licon", x, rule["licon.8a"])
        cell.box("li1", x, rule["licon.8a"], x + CUT, rule["licon.8a"] + CUT)
        if diff is not None:
            cell.box("diff", diff, 0, diff + 300, height)
        if psdm is not None:
            cell.box("psdm", psdm, 0, psdm + 300, height)
        cells[name] = cell

    width = 2 * CUT + rule["licon.2"] + 2 * rule["licon.8"]
    poly_case("poly_width_at", width)
    poly_case("poly_width_short", width - STEP)
    edge = rule["licon.8"] + CUT + pitch_licon
    poly_case("poly_diff_at", 2000, diff=edge + rule["licon.14"])
    poly_case("poly_diff_short", 2000, diff=edge + rule["licon.14"] - STEP)
    poly_case("poly_psdm_at", 2000, psdm=edge + rule["licon.9"])
    poly_case("poly_psdm_short", 2000, psdm=edge + rule["licon.9"] - STEP)

    def tap_case(name, width):
        cell = Cell(name)
        height = CUT + 2 * rule["licon.7"]
        cell.box("tap", 0, 0, width, height)
        x = rule["licon.5a"]
        cell.cut("licon", x, rule["licon.7"])
        cell.box("li1", x, rule["licon.7"], x + CUT, rule["licon.7"] + CUT)
        cells[name] = cell

    width = 2 * CUT + rule["licon.2"] + 2 * rule["licon.5a"]
    tap_case("tap_width_at", width)
    tap_case("tap_width_short", width - STEP)

    def mcon_case(name, width, other_met1=None):
        cell = Cell(name)
        height = CUT + 2 * rule["m1.4"]
        if other_met1 is not None:
            width = other_met1 + 200
        cell.box("li1", 0, 0, width, height)
        cell.cut("mcon", 0, rule["m1.4"])
        cell.box("met1", 0, 0, CUT + rule["m1.4"], height)
        if other_met1 is not None:
            cell.box("met1", other_met1, 0, other_met1 + 200, height)
        cells[name] = cell

    width = 2 * CUT + rule["ct.2"]
    mcon_case("mcon_width_at", width)
    mcon_case("mcon_width_short", width - STEP)
    edge = CUT + pitch_mcon
    mcon_case("mcon_met1_at", 2000, other_met1=edge + rule["m1.4"] + rule["m1.2"])
    mcon_case("mcon_met1_short", 2000, other_met1=edge + rule["m1.4"] + rule["m1.2"] - STEP)
    return cells


# turns of a corner case: as drawn, with the other shape above and right of
# the node, turned half round so that it lies below and left, and mirrored
# about the diagonal so that the room runs in y
TURNS = {"above": db.Trans.R0, "below": db.Trans.R180, "beside": db.Trans.M45}

# corner cases: name, the other shape and its spacing rule
CORNERS = (
    ("diff_li_corner", "li1", "li.3"),
    ("diff_gate_corner", "gate", "licon.11"),
    ("diff_gate_sc_corner", "gate_sc", "licon.11sc"),
    ("mcon_met1_corner", "met1", "m1.2"),
)


def corners(rule):
    # a node exactly two cuts wide, with another shape's corner diagonally off
    # the upper right corner of its second cut's place, at 3/5 and 4/5 of the
    # spacing in x and y. the square measure takes the larger of the two, so
    # it finds no room at the spacing or 5 nm short of it
    cells = {}
    pitch_licon = CUT + rule["licon.2"]
    pitch_mcon = CUT + rule["ct.2"]

    def diff_case(keep, spacing):
        cell = Cell(keep)
        width = 2 * CUT + rule["licon.2"] + 2 * rule["licon.5a"]
        height = CUT + 2 * rule["licon.5c"]
        x = rule["licon.5a"]
        y = rule["licon.5c"]
        left = x + pitch_licon + CUT + 3 * spacing // 5
        bottom = y + CUT + 4 * spacing // 5
        cell.box("diff", 0, 0, width, height)
        cell.cut("licon", x, y)
        cell.box("li1", x, y, x + CUT, y + CUT)
        if keep == "li1":
            cell.box("li1", left, bottom, left + 170, bottom + 400)
        else:
            # the poly line ends inside the diffusion, so that the gate has a
            # corner within the cut's enclosure
            cell.box("poly", left, bottom, left + 150, height + 200)
        if keep == "gate_sc":
            cell.box("areaid_sc", -500, -500, width + 500, height + 500)
        return cell

    def mcon_case(keep, spacing):
        cell = Cell(keep)
        width = 2 * CUT + rule["ct.2"]
        enclosure = rule["m1.4"]
        left = pitch_mcon + CUT + enclosure + 3 * spacing // 5
        bottom = CUT + enclosure + 4 * spacing // 5
        cell.box("li1", 0, 0, width, CUT)
        cell.cut("mcon", 0, 0)
        cell.box("met1", -enclosure, -enclosure, CUT + enclosure, CUT + enclosure)
        cell.box("met1", left, bottom, left + 200, bottom + 400)
        return cell

    for case, keep, name_of_rule in CORNERS:
        make = mcon_case if keep == "met1" else diff_case
        for at, step in (("at", 0), ("short", STEP)):
            drawn = make(keep, rule[name_of_rule] - step)
            for turn, trans in TURNS.items():
                name = f"{case}_{turn}_{at}"
                cells[name] = drawn.moved(name, trans)
    return cells


def slanted(rule):
    # a node beside another net's li1 that has a 45 degree edge
    cell = Cell("slanted_li1")
    width = 2 * CUT + rule["licon.2"] + 2 * rule["licon.5a"]
    height = CUT + 2 * rule["licon.5c"]
    cell.box("diff", 0, 0, width, height)
    cell.cut("licon", rule["licon.5a"], rule["licon.5c"])
    cell.box("li1", rule["licon.5a"], rule["licon.5c"], rule["licon.5a"] + CUT, rule["licon.5c"] + CUT)
    cell.polygon("li1", [(width + 300, 0), (width + 700, 0), (width + 700, 400)])
    return cell


def one_cut_terminal(rule):
    # a 0.65 um terminal between two gates, with li1 drawn round one cut only
    cell = Cell("terminal_one_cut")
    cell.box("diff", 0, 0, 1000, 650)
    cell.box("poly", 200, -200, 350, 850)
    cell.box("poly", 700, -200, 850, 850)
    x = 350 + rule["licon.11"]
    y = rule["licon.5c"]
    cell.cut("licon", x, y)
    cell.box("li1", x, y, x + CUT, y + CUT)
    return cell


def least(order):
    # two nodes on one li1 strip, two and three cuts, in either order
    cell = Cell(f"least_{order}")
    counts = (2, 3) if order == "two_first" else (3, 2)
    pitch = CUT + 250
    for row, count in enumerate(counts):
        y = row * 1000
        cell.box("diff", 0, y, count * pitch + 200, y + 400)
        cell.box("li1", 0, y, count * pitch + 200, y + 400)
        for index in range(count):
            cell.cut("licon", 100 + index * pitch, y + 115)
        cell.label(f"N{row}", 50, y + 50)
    return cell


def pairs():
    # two nets, each a diffusion node of two licon and an li1 node of two mcon
    cell = Cell("pairs")
    pitch = CUT + 250
    for net, x in (("A", 0), ("B", 2000)):
        cell.box("diff", x, 0, x + 800, 400)
        cell.box("li1", x, 0, x + 800, 1000)
        cell.box("met1", x + 50, 500, x + 750, 900)
        for index in range(2):
            cell.cut("licon", x + 105 + index * pitch, 115, f"licon {net}{index}")
            cell.cut("mcon", x + 105 + index * pitch, 615, f"mcon {net}{index}")
        cell.label(net, x + 50, 50)
    return cell


def guards(rule):
    # cells with one cut layer missing, and with one cut of it only
    cells = []
    side = CUT + 2 * rule["licon.5a"]
    height = CUT + 2 * rule["licon.5c"]
    x = rule["licon.5a"]
    y = rule["licon.5c"]

    def stack(name, lower, licon=True, mcon=True, met1_beside=False):
        cell = Cell(name)
        cell.box(lower, 0, 0, side, height)
        cell.box("li1", 0, 0, side, height)
        if licon:
            cell.cut("licon", x, y)
        if met1_beside:
            cell.box("met1", side, 0, side + 300, height)
        else:
            cell.box("met1", x - rule["m1.4"], y - rule["m1.4"], x + CUT + rule["m1.4"], y + CUT + rule["m1.4"])
        if mcon:
            cell.cut("mcon", x, y)
        cells.append(cell)

    stack("one_licon_one_mcon", "diff")
    stack("no_licon_diff", "diff", licon=False)
    stack("no_licon_tap", "tap", licon=False)
    stack("no_licon_poly", "poly", licon=False)
    stack("no_mcon", "diff", mcon=False)
    stack("met1_beside_li1", "diff", mcon=False, met1_beside=True)
    return cells


def write_report(path, nodes):
    # a committed cut report with its node counts given here; the counter
    # reads its cell, rules and nodes columns only
    lines = ["Cut report of the test cases.", "",
             "| cell | rules | nodes | two or more cuts | misses | kit only | fraction redundant | fewest cuts |",
             "|---|---|---|---|---|---|---|---|"]
    lines += [f"| {cell} | {rules} | {count} | - | - | - | - | - |" for cell, (rules, count) in nodes.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def generate(folder, rules_path, column="relaxed_nm"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rule = read_rules(rules_path, column)
    cells = dict(limits(rule))
    cells.update(corners(rule))
    for cell in (one_cut_terminal(rule), slanted(rule), least("two_first"), least("three_first"), pairs(),
                 *guards(rule)):
        cells[cell.name] = cell
    for cell in cells.values():
        cell.write(folder)
    for variant, tags in PAIRS_LESS.items():
        cells["pairs"].without(*tags).write(folder / variant)
    table = folder / "cells.tsv"
    table.write_text("cell\tfunction\ttopology\trules\n"
                     + "".join(f"{name}\t-\t-\trelaxed\n" for name in cells))

    # node counts by construction, and the kit cell's from its node list
    nodes = {name: ("relaxed", 1) for name in cells}
    nodes.update({"least_two_first": ("relaxed", 2), "least_three_first": ("relaxed", 2), "pairs": ("relaxed", 4),
                  "one_licon_one_mcon": ("relaxed", 2)})
    with open(Path(__file__).resolve().parent / "cuts_hand_a22oi_2.tsv", newline="") as file:
        nodes["sky130_fd_sc_hd__a22oi_2"] = ("kit", sum(1 for _ in csv.DictReader(file, delimiter="\t")))
    write_report(folder / "cuts.md", nodes)
    return folder, list(cells)


def copy_less(source, cell, layer, window, folder):
    # a copy of one cell of a GDS less the cuts whose centre lies in the
    # window (x0, y0, x1, y1 in nm); returns the path and the cuts removed
    layout = db.Layout()
    layout.read(str(source))
    index = layout.find_layer(*LAYERS[layer])
    top = layout.cell(cell)
    for other in [item.cell_index() for item in layout.top_cells() if item.name != cell]:
        layout.delete_cell_rec(other)
    top.flatten(True)
    x0, y0, x1, y1 = (value / 1000 / layout.dbu for value in window)
    shapes = top.shapes(index)
    doomed = [shape for shape in shapes.each()
              if x0 <= shape.bbox().center().x <= x1 and y0 <= shape.bbox().center().y <= y1]
    for shape in doomed:
        shapes.erase(shape)
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / f"{cell}.gds"
    layout.write(str(path))
    return path, len(doomed)
