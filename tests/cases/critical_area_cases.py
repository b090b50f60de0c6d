import csv
from pathlib import Path

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_pin": (68, 16),
    "areaid_sc": (81, 4),
    "li1_label": (67, 5),
    "met1_label": (68, 5),
}

CUT = 170

# pairs of lines: length inside the outline, width, and how far each line and
# the outline run on past the gap
LENGTH = 3000
WIDTH = 300
BEYOND = 1000
MARGIN = 1000
TALL = 50000


def read_rules(path):
    with open(path, newline="") as file:
        return {row["rule"]: int(row["kit_nm"]) for row in csv.DictReader(file, delimiter="\t")}


class Cell:
    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, db.Box(x0, y0, x1, y1)))

    def cut(self, layer, x, y):
        self.box(layer, x, y, x + CUT, y + CUT)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def pad(self, x, y, name=None, pin=False):
        # an mcon at x, y under a met1 pad, optionally a pin of the named net
        self.cut("mcon", x, y)
        self.box("met1", x - 30, y - 30, x + CUT + 30, y + CUT + 30)
        if pin:
            self.box("met1_pin", x - 30, y - 30, x + CUT + 30, y + CUT + 30)
        if name:
            self.label("met1_label", name, x + CUT // 2, y + CUT // 2)

    def without(self, name, *layers):
        cell = Cell(name)
        cell.shapes = [(layer, shape) for layer, shape in self.shapes if layer not in layers]
        cell.labels = list(self.labels)
        return cell

    def reversed(self, name):
        cell = Cell(name)
        cell.shapes = list(reversed(self.shapes))
        cell.labels = list(reversed(self.labels))
        return cell

    def write(self, folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.name)
        for layer, shape in self.shapes:
            top.shapes(layout.layer(*LAYERS[layer])).insert(shape)
        for layer, text, x, y in self.labels:
            top.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(x, y)))
        path = Path(folder) / f"{self.name}.gds"
        layout.write(str(path))
        return path


def pair(name, spacing, one_net=False, margin=MARGIN):
    # two li1 lines of one length inside the outline, spacing apart, that run
    # on past both ends of the outline; the outline reaches margin beyond each
    # line's inner edge, so its height is twice that plus the spacing
    cell = Cell(name)
    left = -BEYOND
    right = LENGTH + BEYOND
    lines = (("A", -WIDTH, 0), ("B", spacing, spacing + WIDTH))
    for net, bottom, top in lines:
        cell.box("li1", left, bottom, right, top)
        cell.label("li1_label", net, 0, (bottom + top) // 2)
        for x in (left + 50, right - 50 - CUT):
            cell.pad(x, bottom + (WIDTH - CUT) // 2)
    if one_net:
        cell.box("met1", left + 20, -WIDTH + 35, left + 250, spacing + WIDTH - 35)
        cell.labels = []
    cell.box("areaid_sc", 0, -margin, LENGTH, spacing + margin)
    return cell


def line(name, width, margin=MARGIN):
    # one vertical li1 line between a pin at its foot and a junction at its
    # head, both beyond the outline, which spans the line's length and reaches
    # margin beyond each of its edges
    cell = Cell(name)
    foot = -BEYOND
    head = LENGTH + BEYOND
    cell.box("li1", 0, foot, width, head)
    for y in (foot - 400, head):
        cell.box("li1", width // 2 - 200, y, width // 2 + 200, y + 400)
    cell.pad(width // 2 - CUT // 2, foot - 400 + 115, "A", pin=True)
    cell.box("diff", width // 2 - 250, head, width // 2 + 250, head + 400)
    cell.cut("licon", width // 2 - CUT // 2, head + 115)
    cell.label("li1_label", "A", width // 2, 0)
    cell.box("areaid_sc", -margin, 0, width + margin, LENGTH)
    return cell


def strip(name, tied):
    # an li1 strip with an mcon at each end and a junction at its middle; its
    # met1 either runs its length or is two pads, with the pin on the first
    cell = Cell(name)
    cell.box("li1", 0, 0, 3000, 400)
    cell.box("diff", 1250, -100, 1750, 500)
    cell.cut("licon", 1415, 115)
    cell.pad(115, 115, "A", pin=True)
    cell.pad(3000 - 115 - CUT, 115)
    if tied:
        cell.box("met1", 85, 85, 2915, 315)
    cell.box("areaid_sc", -500, -1000, 3500, 1400)
    return cell


def corners(name, gap):
    # two li1 squares of two nets whose corners face each other diagonally,
    # gap apart in x and in y
    cell = Cell(name)
    cell.box("li1", -1000, -1000, 0, 0)
    cell.box("li1", gap, gap, gap + 1000, gap + 1000)
    cell.pad(-900, -900)
    cell.pad(gap + 1000 - 100 - CUT, gap + 1000 - 100 - CUT)
    cell.box("areaid_sc", -1000, -1000, gap + 1000, gap + 1000)
    return cell


def nfet(name, extension):
    # one gate across a diffusion, its poly running extension past both
    # edges, with a licon and li1 on source and drain
    cell = Cell(name)
    cell.box("diff", 0, 0, 1000, 650)
    cell.box("poly", 425, -extension, 575, 650 + extension)
    for x in (130, 700):
        cell.cut("licon", x, 240)
        cell.box("li1", x - 40, 160, x + CUT + 40, 490)
    cell.box("met1", 0, 2000, 1000, 2300)
    cell.box("areaid_sc", -1500, -1500, 2500, 2150 + extension)
    return cell


def generate(folder, rules_path):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    x0 = read_rules(rules_path)["li.3"]
    cells = {}
    for spacing in (x0 - 5, x0 + 5, 250, 400, 1500):
        cells[f"pair_{spacing}"] = pair(f"pair_{spacing}", spacing)
    # outlines so tall that they take under 0.5% off the unclipped figures
    for spacing in (x0 - 5, 250, 400):
        cells[f"pair_{spacing}_tall"] = pair(f"pair_{spacing}_tall", spacing, margin=TALL)
        cells[f"line_{spacing}_wide"] = line(f"line_{spacing}_wide", spacing, margin=TALL)
    cells["pair_250_reversed"] = pair("pair_250_reversed", 250).reversed("pair_250_reversed")
    cells["pair_250_one_net"] = pair("pair_250_one_net", 250, one_net=True)
    for width in (x0 - 5, x0 + 5, 250, 400):
        cells[f"line_{width}"] = line(f"line_{width}", width)
    cells["strip_tied"] = strip("strip_tied", True)
    cells["strip_apart"] = strip("strip_apart", False)
    cells["corners_200"] = corners("corners_200", 200)
    cells["nfet"] = nfet("nfet", 1000)
    cells["pair_250_no_met1"] = pair("pair_250", 250).without("pair_250_no_met1", "met1", "met1_pin", "mcon")
    cells["pair_250_no_outline"] = pair("pair_250", 250).without("pair_250_no_outline", "areaid_sc")
    for cell in cells.values():
        cell.write(folder)
    table = folder / "cells.tsv"
    table.write_text("cell\tfunction\ttopology\trules\tkit\n"
                     + "".join(f"{name}\t-\t-\trelaxed\t\n" for name in cells))
    return folder, list(cells)


def netlist(folder, cell, nets):
    # a netlist of the form that signoff extract writes, with these nets as ports
    path = Path(folder) / f"{cell}.spice"
    path.write_text(f"* {cell}, written for the test\n.subckt {cell} {' '.join(nets)}\n.ends {cell}\n")
    return path
