#!/usr/bin/env python3
import argparse
import math
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
OUT = ROOT / "build" / "tests" / "relaxed"

# GDS numbers as Magic writes them with the sky130A tech file
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nwell": (64, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
}

WIDTH = 1380
HEIGHT = 5440
CUT = 170


def relaxed_value(table, kind, layers):
    lines = [line.split("\t") for line in Path(table).read_text().splitlines() if line.strip()]
    header = lines[0]
    for fields in lines[1:]:
        row = dict(zip(header, fields))
        if row["kind"] == kind and row["layers"] == layers:
            return int(row["relaxed_nm"])
    raise ValueError(f"{table} has no {kind} row for {layers}")


def half_gaps(spacing):
    # nearest grid gap at or above half the spacing, and one grid step below it
    clean = math.ceil(spacing / 2 / 5) * 5
    return clean, clean - 5


def rails(width=WIDTH):
    shapes = []
    for y in (0, HEIGHT // 2, HEIGHT):
        shapes.append(("met1", (0, y - 240, width, y + 240)))
    for y in (0, HEIGHT):
        shapes.append(("li1", (0, y - 85, width, y + 85)))
    return shapes


def cut_in(layer, x, y, left, bottom, right, top):
    return [("licon", (x, y, x + CUT, y + CUT)),
            (layer, (x - left, y - bottom, x + CUT + right, y + CUT + top))]


def transistor(cap, extension):
    # vertical poly across a horizontal diffusion, gate 150 by 650
    x, y = 600, 1000
    return [("diff", (x - extension, y, x + 150 + extension, y + 650)),
            ("poly", (x, y - cap, x + 150, y + 650 + cap))]


def bars(layer, x, width, gaps, y0=1000, y1=2000):
    shapes = []
    for gap in [None] + list(gaps):
        if gap is not None:
            x += width + gap
        shapes.append((layer, (x, y0, x + width, y1)))
    return shapes


def near_side(layer, side, gap):
    # a shape gap nm from one side, away from the rails
    return {
        "left": (layer, (gap, 1000, gap + 300, 2000)),
        "right": (layer, (WIDTH - gap - 300, 1000, WIDTH - gap, 2000)),
        "bottom": (layer, (400, gap, 1000, gap + 300)),
        "top": (layer, (400, HEIGHT - gap - 300, 1000, HEIGHT - gap)),
    }[side]


def side_cases(real_rules):
    # li1 and met1 this near the top or bottom would join the rail, so those cells have no rails
    cells = {}
    gaps = {}
    for layer in ("li1", "met1", "poly"):
        half, close = half_gaps(relaxed_value(real_rules, "spacing", layer))
        gaps[f"{layer}_half"] = half
        gaps[f"{layer}_close"] = close
        for side in ("left", "right", "bottom", "top"):
            frame = rails() if side in ("left", "right") or layer == "poly" else []
            cells[f"{layer}_{side}_half"] = frame + [near_side(layer, side, half)]
            cells[f"{layer}_{side}_close"] = frame + [near_side(layer, side, close)]
    return cells, gaps


def cases(real_rules):
    li_space = relaxed_value(real_rules, "spacing", "li1")
    poly_space = relaxed_value(real_rules, "spacing", "poly")
    li_clean, li_close = half_gaps(li_space)
    poly_clean, poly_close = half_gaps(poly_space)
    middle = HEIGHT // 2

    cells = {
        # width, li.1 at 180
        "width_180": [("li1", (400, 1000, 580, 2000))],
        "width_175": [("li1", (400, 1000, 575, 2000))],

        # one-layer spacing, li.3 at 180
        "space_180": bars("li1", 300, 200, [180]),
        "space_175": bars("li1", 300, 200, [175]),

        # two-layer spacing, poly.4 at 85; the poly over the diffusion is a gate, not a spacing
        "separation_85": transistor(140, 260) + [("poly", (1095, 900, 1245, 1800))],
        "separation_80": transistor(140, 260) + [("poly", (1090, 900, 1240, 1800))],

        # enclosure, licon.5a at 50
        "enclosure_50": cut_in("diff", 500, 1000, 50, 50, 50, 50),
        "enclosure_45": cut_in("diff", 500, 1000, 50, 50, 45, 50),

        # enclosure on one of two adjacent sides, li.5 at 90
        "adjacent_90": cut_in("li1", 500, 1000, 90, 90, 90, 90),
        "adjacent_85": cut_in("li1", 500, 1000, 85, 85, 85, 85),
        "adjacent_x_sides": cut_in("li1", 500, 1000, 90, 50, 90, 50),
        "adjacent_y_sides": cut_in("li1", 500, 1000, 85, 90, 85, 90),
        "adjacent_corner": cut_in("li1", 500, 1000, 85, 85, 90, 90),

        # extensions, poly.8 at 140 and poly.7 at 260
        "transistor": transistor(140, 260),
        "cap_135": transistor(135, 260),
        "extension_255": transistor(140, 255),

        # two gaps under the spacing, the smaller one first and last
        "unequal_left": bars("li1", 200, 200, [170, 175]),
        "unequal_right": bars("li1", 200, 200, [175, 170]),

        # li1 and poly near a side, against the project's rule table
        "side_li_half": rails() + [("li1", (WIDTH - li_clean - 300, 1000, WIDTH - li_clean, 2000))],
        "side_li_close": rails() + [("li1", (WIDTH - li_close - 300, 1000, WIDTH - li_close, 2000))],
        "side_poly_half": [("poly", (poly_clean, 600, poly_clean + 150, 4800)),
                           ("poly", (WIDTH - poly_clean - 150, 600, WIDTH - poly_clean, 4800))],
        "side_poly_close": [("poly", (poly_close, 600, poly_close + 150, 4800)),
                            ("poly", (WIDTH - poly_close - 150, 600, WIDTH - poly_close, 4800))],
        "top_poly_half": rails() + [("poly", (400, HEIGHT - poly_clean - 150, 1000, HEIGHT - poly_clean))],
        "top_poly_close": rails() + [("poly", (400, HEIGHT - poly_close - 150, 1000, HEIGHT - poly_close))],
        "side_li_touch": rails() + [("li1", (WIDTH - 300, 1000, WIDTH, 2000))],

        # rails, the VPWR li1 pieces and stubs joined to them, all left as drawn
        "rail_stubs": rails() + [("li1", (400, 0, 700, 800)), ("li1", (400, HEIGHT - 800, 700, HEIGHT)),
                                 ("li1", (0, middle - 85, 500, middle + 85)),
                                 ("li1", (900, middle - 85, WIDTH, middle + 85)),
                                 ("met1", (800, 1500, 1100, middle))],

        # a stub of the bottom strip on the left side, and li1 short of the strip height in the middle band
        "rail_stub_side": rails() + [("li1", (0, 0, 300, 800))],
        "middle_li_short": rails() + [("li1", (0, middle - 50, 300, middle + 50))],

        # a shape 60 and 80 nm from the right side, the nearer part first and last
        "steps_near_low": rails() + [("li1", (WIDTH - 300, 1000, WIDTH - 60, 1500)),
                                     ("li1", (WIDTH - 300, 1500, WIDTH - 80, 2000))],
        "steps_near_high": rails() + [("li1", (WIDTH - 300, 1000, WIDTH - 80, 1500)),
                                      ("li1", (WIDTH - 300, 1500, WIDTH - 60, 2000))],

        # a min-rule cell, drawn at the kit's li1 spacing
        "control_min": bars("li1", 300, 200, [170]),
    }
    gaps = {"li_clean": li_clean, "li_close": li_close, "poly_clean": poly_clean, "poly_close": poly_close}

    sides, side_gaps = side_cases(real_rules)
    cells.update(sides)
    gaps.update(side_gaps)
    return cells, gaps


def write_gds(path, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*box))
    layout.write(str(path))


def write_lef(path, name, width=WIDTH, height=HEIGHT):
    path.write_text(
        "VERSION 5.7 ;\n"
        f"MACRO {name}\n"
        "  CLASS CORE ;\n"
        f"  SIZE {width / 1000:.3f} BY {height / 1000:.3f} ;\n"
        "  SITE twinsite ;\n"
        f"END {name}\n"
        "END LIBRARY\n")


def write_rule_variants(folder, rules):
    text = rules.read_text()
    variants = {
        "rules_not_integer.tsv": ("180\tli.3", "18O\tli.3"),
        "rules_fraction.tsv": ("180\tli.3", "180.5\tli.3"),
        "rules_unknown_layer.tsv": ("li.3\tli1\tspacing", "li.3\tli2\tspacing"),
        "rules_unknown_kind.tsv": ("li.3\tli1\tspacing", "li.3\tli1\tspace"),
        "rules_below_kit.tsv": ("170\t\t180\tli.3", "170\t\t165\tli.3"),
        "rules_small_margin.tsv": ("170\t\t180\tli.3", "170\t\t175\tli.3"),
        "rules_missing_column.tsv": ("\tkit_nm\t", "\tkit\t"),
        "rules_short_row.tsv": ("\tli.3\tli.3\n", "\n"),
        "rules_two_li_spacings.tsv": ("li.3\tli.3\n", "li.3\tli.3\nli.3b\tli1\tspacing\t170\t\t200\tli.3\tli.3\n"),
    }
    for name, (old, new) in variants.items():
        if old not in text:
            raise ValueError(f"{rules} has no '{old!r}' to write {name} from")
        (folder / name).write_text(text.replace(old, new, 1))


def generate(out=OUT, rules=HERE / "relaxed_rules.tsv", real_rules=ROOT / "rules" / "sky130_rules.tsv"):
    out = Path(out)
    gds = out / "gds"
    lef = out / "lef"
    for folder in (gds, lef):
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.iterdir():
            old.unlink()

    cells, gaps = cases(real_rules)
    table = ["cell\tfunction\ttopology\trules"]
    for name, shapes in cells.items():
        write_gds(gds / f"{name}.gds", name, shapes)
        write_lef(lef / f"{name}.lef", name)
        table.append(f"{name}\tnone\ttest case\t{'min' if name.startswith('control') else 'relaxed'}")

    # broken inputs
    bad = {
        "no_gds": None,
        "empty_gds": "empty",
        "zero_gds": "zero",
        "garbled_gds": "garbled",
        "other_cell": "other",
        "no_lef": "nolef",
        "bad_size": "size",
    }
    for name, fault in bad.items():
        table.append(f"{name}\tnone\ttest case\trelaxed")
        if fault == "size":
            text = (lef / "width_180.lef").read_text().replace("width_180", name)
            (lef / f"{name}.lef").write_text(text.replace("SIZE 1.380 BY", "SIZE 1.38O BY"))
        elif fault != "nolef":
            write_lef(lef / f"{name}.lef", name)
        path = gds / f"{name}.gds"
        if fault == "empty":
            layout = db.Layout()
            layout.write(str(path))
        elif fault == "zero":
            path.write_bytes(b"")
        elif fault == "garbled":
            path.write_text("not a stream file\n")
        elif fault == "other":
            write_gds(path, "another_cell", cells["width_180"])
        elif fault in ("nolef", "size"):
            write_gds(path, name, cells["width_180"])

    (out / "cells.tsv").write_text("\n".join(table) + "\n")
    (out / "cells_bad_rules.tsv").write_text(
        "\n".join(table[:2] + [table[2].replace("\trelaxed", "\tmaximum")]) + "\n")
    write_rule_variants(out, Path(rules))
    return gaps


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="writes the relaxed deck's test cells")
    parser.add_argument("--out", default=OUT)
    arguments = parser.parse_args()
    print(generate(arguments.out))
