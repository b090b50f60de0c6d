#!/usr/bin/env python3
import argparse
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

try:
    import klayout.db as db
    from common import ROOT, LAYERS, CheckError, report, read_cells, read_layers, shown, table
except ImportError as error:
    print(f"lef cuts: error: {error}")
    sys.exit(2)

# the cut layer's name in the platform's technology LEF
LEF_LAYER = "mcon"


def nanometres(text, where):
    try:
        value = Decimal(text) * 1000
    except InvalidOperation:
        raise CheckError(f"{where}: '{text}' is not a number") from None
    if value != value.to_integral_value():
        raise CheckError(f"{where}: {text} um is not a whole number of nm")
    return int(value)


def lef_shapes(path, cell):
    # rectangles per layer of one macro, pins and obstructions alike, in nm
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"LEF {shown(path)} of {cell} is missing")
    shapes = {}
    inside = False
    found = False
    layer = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{shown(path)} line {number}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "MACRO":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            layer = None
            continue
        if not inside:
            continue
        if words == ["END", cell]:
            inside = False
        elif words[0] == "LAYER":
            if len(words) != 3 or words[2] != ";":
                raise CheckError(f"{where}: cannot read '{line.strip()}'")
            layer = words[1]
        elif words[0] in ("PORT", "OBS"):
            layer = None
        elif words[0] == "RECT":
            if len(words) != 6 or words[5] != ";":
                raise CheckError(f"{where}: cannot read '{line.strip()}'")
            if layer is None:
                raise CheckError(f"{where}: RECT before any LAYER")
            x0, y0, x1, y1 = (nanometres(word, where) for word in words[1:5])
            if x1 <= x0 or y1 <= y0:
                raise CheckError(f"{where}: RECT has no positive size")
            shapes.setdefault(layer, []).append(db.Box(x0, y0, x1, y1))
        elif words[0] in ("POLYGON", "PATH", "VIA"):
            raise CheckError(f"{where}: {words[0]} is not read, only RECT")
    if not found:
        raise CheckError(f"LEF {shown(path)} has no MACRO {cell}")
    if inside:
        raise CheckError(f"LEF {shown(path)}: MACRO {cell} has no END")
    return shapes


def gds_cuts(path, cell):
    _, _, _, drawn = read_layers(path, cell, {"mcon": LAYERS["mcon"], "li1": LAYERS["li1"], "met1": LAYERS["met1"]})
    cuts = []
    for polygon in drawn["mcon"].merged().each():
        if not polygon.is_box():
            raise CheckError(f"GDS {shown(path)}: mcon {polygon} of {cell} is not a rectangle")
        cuts.append(polygon.bbox())
    return cuts


def place(box):
    return f"{box.left / 1000:.3f},{box.bottom / 1000:.3f}"


def run(arguments, say):
    cells = read_cells(arguments.cells)
    for name in arguments.cell:
        if name not in cells:
            raise CheckError(f"cell {name} is not in {shown(arguments.cells)}")
    chosen = list(dict.fromkeys(arguments.cell)) or list(cells)

    say(f"lef cuts: every mcon of {shown(arguments.gds_dir)} against layer {LEF_LAYER} of {shown(arguments.lef_dir)}")
    rows = [("cell", "mcon in GDS", "in LEF", "not in LEF", "only in LEF")]
    faults = []
    for cell in chosen:
        drawn = gds_cuts(Path(arguments.gds_dir) / f"{cell}.gds", cell)
        listed = lef_shapes(Path(arguments.lef_dir) / f"{cell}.lef", cell).get(LEF_LAYER, [])
        missing = sorted(set(drawn) - set(listed), key=lambda box: (box.left, box.bottom))
        extra = sorted(set(listed) - set(drawn), key=lambda box: (box.left, box.bottom))
        rows.append((cell, len(drawn), len(listed), len(missing), len(extra)))
        faults += [f"{cell}: mcon at {place(box)} um is not in its LEF" for box in missing]
        faults += [f"{cell}: LEF {LEF_LAYER} at {place(box)} um is not a cut of its GDS" for box in extra]
    for line in table(rows):
        say(line)
    for fault in faults:
        say(fault)
    if faults:
        say(f"lef cuts: {len(faults)} cuts differ")
        return 1
    say(f"lef cuts: clean, {len(chosen)} cells")
    return 0


def parse(argv):
    parser = argparse.ArgumentParser(description="mcon of each built cell against its LEF")
    parser.add_argument("--cells", default=ROOT / "cells" / "cells.tsv")
    parser.add_argument("--gds-dir", default=ROOT / "build" / "gds")
    parser.add_argument("--lef-dir", default=ROOT / "build" / "lef")
    parser.add_argument("--out", default=ROOT / "build" / "checks" / "lef_cuts.txt")
    parser.add_argument("cell", nargs="*", help="only these cells of the cell table")
    return parser.parse_args(argv)


def main(argv=None):
    return report("lef cuts", run, parse(argv))


if __name__ == "__main__":
    sys.exit(main())
