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
    "li1_label": (67, 5),
}

STEP = 5
CUT = 170


def read_rules(path, column):
    with open(path, newline="") as file:
        return {row["rule"]: int(row[column]) for row in csv.DictReader(file, delimiter="\t")}


class Cell:
    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, db.Box(x0, y0, x1, y1)))

    def cut(self, layer, x, y):
        self.box(layer, x, y, x + CUT, y + CUT)

    def label(self, text, x, y):
        self.labels.append((text, x, y))

    def write(self, folder):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.name)
        for layer, box in self.shapes:
            top.shapes(layout.layer(*LAYERS[layer])).insert(box)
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


def generate(folder, rules_path, column="relaxed_nm"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rule = read_rules(rules_path, column)
    cells = dict(limits(rule))
    for cell in (one_cut_terminal(rule), least("two_first"), least("three_first")):
        cells[cell.name] = cell
    for cell in cells.values():
        cell.write(folder)
    table = folder / "cells.tsv"
    table.write_text("cell\tfunction\ttopology\trules\n"
                     + "".join(f"{name}\t-\t-\trelaxed\n" for name in cells))
    return folder, list(cells)
