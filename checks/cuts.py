#!/usr/bin/env python3
import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

try:
    import klayout.db as db
    import numpy as np
    from common import (ROOT, LAYERS, CheckError, report, hundredths, read_cells, read_layers, read_pending,
                        read_table, shown, table, whole_nm)
except ImportError as error:
    print(f"cut counter: error: {error}")
    sys.exit(2)

DRAWN = {name: LAYERS[name] for name in ("diff", "tap", "poly", "licon", "li1", "mcon", "met1", "psdm", "areaid_sc")}

# label layers that name the nets of each conductor
LABELS = {
    "li1": ((67, 5), (67, 16), (67, 20)),
    "met1": ((68, 5), (68, 16), (68, 20)),
}

KIT_CELLS = ("sky130_fd_sc_hd__a22oi_2", "sky130_fd_sc_hd__a22oi_4", "sky130_fd_sc_hd__a22o_2",
             "sky130_fd_sc_hd__a22o_4", "sky130_fd_sc_hd__o22ai_2", "sky130_fd_sc_hd__a32oi_2",
             "sky130_fd_sc_hd__a32o_2")
KIT_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


@dataclass(frozen=True)
class Kind:
    cut: str
    upper: str
    size: str
    spacing: str
    base: str
    onedir: str
    upper_enclosure: str
    upper_spacing: str
    keep_out: tuple


# lower conductor of each node kind: its cut rules, the upper conductor's
# enclosure and spacing, and the layers its cuts keep away from
KINDS = {
    "diff": Kind("licon", "li1", "licon.1", "licon.2", "licon.5a", "licon.5c", "", "li.3",
                 (("gate", "licon.11"), ("gate_sc", "licon.11sc"))),
    "tap": Kind("licon", "li1", "licon.1", "licon.2", "licon.5a", "licon.7", "", "li.3", ()),
    "poly": Kind("licon", "li1", "licon.1", "licon.2", "licon.8", "licon.8a", "", "li.3",
                 (("diff", "licon.14"), ("tap", "licon.14"), ("psdm", "licon.9"))),
    "li1": Kind("mcon", "met1", "ct.1", "ct.2", "ct.4", "ct.4", "m1.4", "m1.2", ()),
}

RULES = sorted({name for kind in KINDS.values()
                for name in (kind.size, kind.spacing, kind.base, kind.onedir,
                             kind.upper_enclosure, kind.upper_spacing)
                + tuple(rule for _, rule in kind.keep_out) if name})

PENDING_KEY = re.compile(r"cuts:([^:\s]+):([^/\s]+)/(-?\d+\.\d\d),(-?\d+\.\d\d)")

REPORT_COLUMNS = ("cell", "rules", "nodes", "two or more cuts", "misses", "kit only", "fraction redundant",
                  "fewest cuts")

NOT_JUDGED = {
    "min": "drawn at the kit's minimum rules as the study's control",
    "kit": "a cell of the kit, measured for the comparison",
}


@dataclass
class Node:
    kind: str
    name: str
    cuts: list
    room: dict

    @property
    def place(self):
        box = db.Box()
        for cut in self.cuts:
            box += cut
        return ",".join(hundredths(twice) for twice in (box.left + box.right, box.bottom + box.top))

    @property
    def label(self):
        return f"{self.name}/{self.place}"

    def status(self, own):
        if len(self.cuts) >= 2:
            return "redundant"
        if self.room[own] >= 2:
            return "miss"
        if self.room["min"] >= 2:
            return "kit only"
        return "single, no room"


@dataclass
class Count:
    cell: str
    rules: str
    judged: bool
    nodes: list

    @property
    def own(self):
        return "min" if self.rules in ("min", "kit") else "relaxed"

    def tally(self, status):
        return sum(1 for node in self.nodes if node.status(self.own) == status)

    @property
    def redundant(self):
        return self.tally("redundant")

    @property
    def fraction(self):
        return f"{self.redundant / len(self.nodes):.2f}"

    @property
    def fewest(self):
        node = min(self.nodes, key=lambda node: len(node.cuts))
        return f"{len(node.cuts)} ({node.label})"


def read_rules(path):
    values = {}
    for number, record in read_table(path, ("rule", "kit_nm", "relaxed_nm"), "rule table"):
        name = record["rule"].strip()
        if name not in RULES:
            continue
        where = f"{shown(path)} line {number} ({name})"
        if name in values:
            raise CheckError(f"{where}: rule {name} is repeated")
        kit = whole_nm(record["kit_nm"].strip(), where, "kit_nm")
        relaxed = whole_nm(record["relaxed_nm"].strip(), where, "relaxed_nm")
        if relaxed < kit:
            raise CheckError(f"{where}: relaxed value {relaxed} is below the kit value {kit}")
        values[name] = {"min": kit, "relaxed": relaxed}
    missing = [name for name in RULES if name not in values]
    if missing:
        raise CheckError(f"rule table {shown(path)} has no row for {', '.join(missing)}")
    for kind in KINDS.values():
        for column in ("min", "relaxed"):
            if values[kind.size][column] % 10:
                raise CheckError(f"rule table {shown(path)}: cut size {kind.size} is not a whole number of 10 nm")
    return values


def read_labels(layout, top, scale):
    labels = {}
    for conductor, pairs in LABELS.items():
        found = []
        for layer, datatype in pairs:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            shapes = top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    text = shape.text.transformed(shapes.trans()).transformed(scale)
                    found.append((text.string, text.trans.disp))
                shapes.next()
        labels[conductor] = found
    return labels


class Nets:
    def __init__(self):
        self.parent = {}

    def root(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)


def holder(pieces, cut, what):
    # the one piece that holds the whole cut
    centre = cut.center()
    for index, piece in enumerate(pieces):
        if piece.bbox().contains(centre) and piece.inside(centre):
            if not (db.Region(cut) - db.Region(piece)).is_empty():
                raise CheckError(f"cut at {cut} crosses the edge of its {what}")
            return index
    return None


def boxes_of(region, what):
    # a rectilinear region as rows of left, bottom, right, top in nm
    rows = []
    for polygon in region.each_merged():
        for trapezoid in polygon.decompose_trapezoids():
            if not trapezoid.is_box():
                raise CheckError(f"{what} {trapezoid} is not rectilinear")
            box = trapezoid.bbox()
            rows.append((box.left, box.bottom, box.right, box.top))
    return np.array(rows, dtype=np.int64).reshape(-1, 4)


def grid_points(boxes, grid):
    # grid points in the boxes, edges included; a point on a shared edge
    # comes twice, which the extent does not mind
    xs = [np.zeros(0, dtype=np.int64)]
    ys = [np.zeros(0, dtype=np.int64)]
    for left, bottom, right, top in boxes.tolist():
        columns = np.arange(-(-left // grid) * grid, right // grid * grid + 1, grid, dtype=np.int64)
        rows = np.arange(-(-bottom // grid) * grid, top // grid * grid + 1, grid, dtype=np.int64)
        xs.append(np.tile(columns, rows.size))
        ys.append(np.repeat(rows, columns.size))
    return np.concatenate(xs), np.concatenate(ys)


def clear_of(xs, ys, boxes, spacing):
    # centres whose squared distance to every box is at least the spacing
    # squared, in whole nm so that a centre at the limit is kept
    if not xs.size or not boxes.size:
        return xs, ys
    near = ((boxes[:, 0] - spacing < xs.max()) & (boxes[:, 2] + spacing > xs.min())
            & (boxes[:, 1] - spacing < ys.max()) & (boxes[:, 3] + spacing > ys.min()))
    limit = spacing * spacing
    for left, bottom, right, top in boxes[near].tolist():
        dx = np.maximum(np.maximum(left - xs, xs - right), 0)
        dy = np.maximum(np.maximum(bottom - ys, ys - top), 0)
        keep = dx * dx + dy * dy >= limit
        xs = xs[keep]
        ys = ys[keep]
        if not xs.size:
            break
    return xs, ys


def room(body, piece, keep_out, size, pitch, base, onedir):
    # centres in the piece whose cut the body encloses; a diffusion runs on
    # under its gates and a poly pad into its line, so the body is the whole
    # shape. cut centres lie on the 5 nm grid and these edges 1 nm off it
    half = size // 2
    inside = db.Region()
    for ex, ey in ((base, onedir), (onedir, base)):
        inside += body.sized(-(half + ex - 1), -(half + ey - 1), 2)
    xs, ys = grid_points(boxes_of(inside & piece, "room"), 5)

    # keep-outs, grown square by the cut and measured round corners
    for boxes, spacing in keep_out:
        xs, ys = clear_of(xs, ys, boxes, spacing)
    if not xs.size:
        return 0
    return 2 if xs.max() - xs.min() >= pitch or ys.max() - ys.min() >= pitch else 1


def grown(boxes, margin):
    return boxes + np.array([-margin, -margin, margin, margin], dtype=np.int64)


def pieces_of(region):
    return [polygon for polygon in region.merged().each()]


def whole(piece, shapes):
    # the drawn shape that a piece was cut from
    for shape in shapes:
        if not (db.Region(piece) & db.Region(shape)).is_empty():
            return shape
    raise CheckError(f"piece {piece} lies in no drawn shape")


def count(cell, gds, rules):
    layout, top, scale, drawn = read_layers(gds, cell, DRAWN)
    # nodes form only where there are cuts, so a cut layer lost as a whole
    # would pass as a cell with fewer nodes
    if drawn["licon"].is_empty() and not (drawn["diff"] + drawn["tap"] + drawn["poly"]).is_empty():
        raise CheckError(f"{cell} has diff, tap or poly and no licon shape ({layer_text('licon')})")
    if drawn["mcon"].is_empty() and not (drawn["li1"] & drawn["met1"]).is_empty():
        raise CheckError(f"{cell} has li1 under met1 and no mcon shape ({layer_text('mcon')})")
    labels = read_labels(layout, top, scale)
    # gates of the standard-cell FET types lie inside areaid.sc
    gates = drawn["poly"] & drawn["diff"]
    drawn["gate"] = gates - drawn["areaid_sc"]
    drawn["gate_sc"] = gates & drawn["areaid_sc"]
    lower = {
        "diff": pieces_of(drawn["diff"] - drawn["poly"]),
        "tap": pieces_of(drawn["tap"]),
        "poly": pieces_of(drawn["poly"] - drawn["diff"] - drawn["tap"]),
        "li1": pieces_of(drawn["li1"]),
    }
    upper = {"li1": lower["li1"], "met1": pieces_of(drawn["met1"])}
    lines = pieces_of(drawn["poly"])
    shapes = {"diff": pieces_of(drawn["diff"]), "tap": lower["tap"], "poly": lines, "li1": lower["li1"]}
    body = {kind: [whole(piece, shapes[kind]) for piece in pieces] for kind, pieces in lower.items()}
    layers = {layer for kind in KINDS.values() for layer, _ in kind.keep_out}
    layer_boxes = {layer: boxes_of(drawn[layer], f"{layer} shape of {cell}") for layer in layers}
    upper_boxes = {conductor: [boxes_of(db.Region(piece), f"{conductor} shape of {cell}") for piece in pieces]
                   for conductor, pieces in upper.items()}

    nets = Nets()
    groups = {}
    for cut_layer in ("licon", "mcon"):
        for cut in drawn[cut_layer].merged().each():
            box = cut.bbox()
            size = rules[KINDS["li1" if cut_layer == "mcon" else "diff"].size]["min"]
            if not cut.is_box() or box.width() != size or box.height() != size:
                raise CheckError(f"{cut_layer} shape {cut} of {cell} is not one {size} nm square cut")
            if cut_layer == "licon":
                if not (db.Region(box) & gates).is_empty():
                    raise CheckError(f"licon at {box} of {cell} lies on a gate")
                kinds = ("diff", "tap", "poly")
            else:
                kinds = ("li1",)
            found = [(kind, holder(lower[kind], box, kind)) for kind in kinds]
            found = [(kind, index) for kind, index in found if index is not None]
            if len(found) != 1:
                raise CheckError(f"{cut_layer} at {box} of {cell} lies on {len(found)} lower conductors")
            kind, index = found[0]
            conductor = KINDS[kind].upper
            top_index = holder(upper[conductor], box, conductor)
            if top_index is None:
                raise CheckError(f"{cut_layer} at {box} of {cell} has no {conductor} over it")
            nets.join((kind, index), (conductor, top_index))
            groups.setdefault((kind, index, top_index), []).append(box)

    for index, pad in enumerate(lower["poly"]):
        nets.join(("poly", index), ("line", lines.index(body["poly"][index])))

    names = {}
    for conductor, found in labels.items():
        for text, point in found:
            for index, piece in enumerate(upper[conductor]):
                if piece.inside(point):
                    names.setdefault(nets.root((conductor, index)), set()).add(text)

    nodes = []
    for (kind, index, top_index), cuts in groups.items():
        rule = KINDS[kind]
        net = nets.root((kind, index))
        others = np.concatenate([np.zeros((0, 4), dtype=np.int64)]
                                + [boxes for number, boxes in enumerate(upper_boxes[rule.upper])
                                   if nets.root((rule.upper, number)) != net])
        name = "+".join(sorted(names.get(net, ()))) or kind
        counts = {}
        for column in ("min", "relaxed"):
            value = {name: rules[name][column] for name in RULES}
            size = value[rule.size]
            half = size // 2
            keep_out = [(grown(layer_boxes[layer], half), value[name_of_rule])
                        for layer, name_of_rule in rule.keep_out]
            enclosure = value[rule.upper_enclosure] if rule.upper_enclosure else 0
            keep_out.append((grown(others, half + enclosure), value[rule.upper_spacing]))
            counts[column] = room(db.Region(body[kind][index]), db.Region(lower[kind][index]), keep_out, size,
                                  size + value[rule.spacing], value[rule.base], value[rule.onedir])
        nodes.append(Node(kind, name, sorted(cuts, key=lambda box: (box.bottom, box.left)), counts))

    if not nodes:
        raise CheckError(f"{cell} has no cuts")
    nodes.sort(key=lambda node: (list(KINDS).index(node.kind), node.cuts[0].bottom, node.cuts[0].left))
    return nodes


def layer_text(name):
    return "/".join(str(number) for number in LAYERS[name])


def row_fields(line):
    fields = [field.strip() for field in line.strip().split("|")]
    if len(fields) < 3 or fields[0] or fields[-1]:
        return None
    return fields[1:-1]


def read_committed(path):
    # node count of each cell in the committed cut report
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"committed cut report {shown(path)} is missing")
    lines = path.read_text().splitlines()
    headers = [number for number, line in enumerate(lines) if row_fields(line) == list(REPORT_COLUMNS)]
    if len(headers) != 1:
        raise CheckError(f"committed cut report {shown(path)} has {len(headers)} tables of node counts, not one")
    start = headers[0]
    if start + 1 >= len(lines) or row_fields(lines[start + 1]) != ["---"] * len(REPORT_COLUMNS):
        raise CheckError(f"{shown(path)} line {start + 2}: the table's header rule is missing")

    nodes = {}
    ended = False
    for number, line in enumerate(lines[start + 2:], start + 3):
        where = f"{shown(path)} line {number}"
        if not line.strip():
            ended = True
            continue
        if ended:
            if line.lstrip().startswith("|"):
                raise CheckError(f"{where}: table row after the end of the table")
            continue
        fields = row_fields(line)
        if fields is None or len(fields) != len(REPORT_COLUMNS):
            raise CheckError(f"{where}: not a row of {len(REPORT_COLUMNS)} fields")
        row = dict(zip(REPORT_COLUMNS, fields))
        cell = row["cell"]
        if not cell or cell in nodes:
            raise CheckError(f"{where}: cell name '{cell}' is empty or repeated")
        if row["rules"] not in ("min", "relaxed", "kit"):
            raise CheckError(f"{where}: rules '{row['rules']}' of {cell} is not min, relaxed or kit")
        if not re.fullmatch(r"[1-9]\d*", row["nodes"]):
            raise CheckError(f"{where}: nodes '{row['nodes']}' of {cell} is not a whole number above zero")
        nodes[cell] = int(row["nodes"])
    if not nodes:
        raise CheckError(f"committed cut report {shown(path)} has no rows")
    return nodes


def room_text(value):
    return "2+" if value >= 2 else str(value)


def markdown(counts, command, commit):
    lines = [
        f"Generated by checks/cuts.py at commit {commit} (`{command}`); do not edit.",
        "",
        "Cuts per node of every built cell and of the kit's cells, counted from their GDS as doc/cuts.rst "
        "describes. A miss is a node with one cut and room for two at the cell's own rules, and kit only is "
        "one with room for two at the kit's rules only. Relaxed cells are judged, and min and kit cells are "
        "counted only.",
        "",
        "| " + " | ".join(REPORT_COLUMNS) + " |",
        "|" + "---|" * len(REPORT_COLUMNS),
    ]
    for item in counts:
        lines.append(f"| {item.cell} | {item.rules} | {len(item.nodes)} | {item.redundant} | {item.tally('miss')} "
                     f"| {item.tally('kit only')} | {item.fraction} | {item.fewest} |")
    return lines


def run(arguments, say):
    rules = read_rules(arguments.rules)
    cells = read_cells(arguments.cells)
    pending = read_pending(arguments.pending, "cuts:", PENDING_KEY, "cuts:CELL:NET/X,Y")
    for name in arguments.cell:
        if name not in cells:
            raise CheckError(f"cell {name} is not in {shown(arguments.cells)}")
    for key in pending:
        cell = PENDING_KEY.fullmatch(key).group(1)
        if cells.get(cell) != "relaxed":
            raise CheckError(f"{shown(arguments.pending)}: {key} names {cell}, which is not a relaxed cell")

    chosen = [(cell, cells[cell], Path(arguments.gds_dir) / f"{cell}.gds")
              for cell in (list(dict.fromkeys(arguments.cell)) or list(cells))]
    kit = [] if arguments.no_kit else (arguments.kit or list(KIT_CELLS))
    if kit:
        gds = arguments.kit_gds
        if gds is None:
            if not os.environ.get("PDK_ROOT"):
                raise CheckError("PDK_ROOT is not set and no --kit-gds is given")
            gds = Path(os.environ["PDK_ROOT"]) / KIT_GDS
        chosen += [(cell, "kit", Path(gds)) for cell in kit]

    # the report being remade is not held to the one it replaces
    committed = None if arguments.report else read_committed(arguments.committed)

    say(f"cut counter: rules {shown(arguments.rules)}, cells {shown(arguments.cells)}")
    counts = []
    for cell, rule_set, gds in chosen:
        item = Count(cell, rule_set, rule_set == "relaxed", count(cell, gds, rules))
        counts.append(item)
        say("")
        reason = "judged" if item.judged else f"not judged, {NOT_JUDGED[rule_set]}"
        say(f"{cell}: {rule_set} rules from {shown(gds)}, {reason}")
        rows = [("node", "kind", "cuts", "room, own rules", "room, kit rules", "status")]
        for node in item.nodes:
            rows.append((node.label, node.kind, len(node.cuts), room_text(node.room[item.own]),
                         room_text(node.room["min"]), node.status(item.own)))
        for line in table(rows):
            say(line)

    say("")
    rows = [("cell", "rules", "nodes", "two or more", "misses", "kit only", "fraction", "fewest cuts")]
    for item in counts:
        rows.append((item.cell, item.rules, len(item.nodes), item.redundant, item.tally("miss"),
                     item.tally("kit only"), item.fraction, item.fewest))
    for line in table(rows):
        say(line)

    misses = [(item.cell, node) for item in counts if item.judged
              for node in item.nodes if node.status(item.own) == "miss"]
    keys = {f"cuts:{cell}:{node.label}" for cell, node in misses}
    judged = {item.cell for item in counts if item.judged}
    stale = [key for key in pending if PENDING_KEY.fullmatch(key).group(1) in judged and key not in keys]
    if stale:
        raise CheckError(f"{shown(arguments.pending)} lists {', '.join(stale)}, which matches no miss")

    if arguments.report:
        if not arguments.commit:
            raise CheckError("--report needs --commit, the commit that the report is made at")
        command = " ".join(["checks/cuts.py"] + arguments.argv)
        report = Path(arguments.report)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text("\n".join(markdown(counts, command, arguments.commit)) + "\n")

    say("")
    unlisted = 0
    for cell, node in misses:
        key = f"cuts:{cell}:{node.label}"
        listed = key in pending
        unlisted += not listed
        say(f"miss: {key}, one cut with room for two, {'listed' if listed else 'not listed'} in {shown(arguments.pending)}")

    # a node that lost every cut is no node at all, so only the count shows it
    differ = 0
    if committed is None:
        say(f"node counts: not compared, {shown(arguments.report)} is remade")
    else:
        source = shown(arguments.committed)
        for item in counts:
            had = committed.get(item.cell)
            if had == len(item.nodes):
                continue
            differ += 1
            if had is None:
                say(f"node count: {item.cell} has {len(item.nodes)} nodes and no row in {source}, "
                    "so the report must be remade (make report)")
            else:
                say(f"node count: {item.cell} has {len(item.nodes)} nodes where {source} has {had}, "
                    "so a node lost its cuts or the report is out of date (make report)")
        if not differ:
            say(f"node counts: as in {source}")

    failures = []
    if unlisted:
        failures.append(f"{unlisted} misses not listed in {shown(arguments.pending)}")
    if differ:
        failures.append(f"{differ} node counts not as in {shown(arguments.committed)}")
    if failures:
        say(f"cut counter: {', '.join(failures)}")
        return 1
    say(f"cut counter: clean, {len(judged)} cells judged, {len(counts) - len(judged)} not judged")
    return 0


def parse(argv):
    parser = argparse.ArgumentParser(description="cuts per node of the twinsite cells and the kit's")
    parser.add_argument("--rules", default=ROOT / "rules" / "sky130_rules.tsv")
    parser.add_argument("--cells", default=ROOT / "cells" / "cells.tsv")
    parser.add_argument("--pending", default=ROOT / "signoff" / "pending")
    parser.add_argument("--gds-dir", default=ROOT / "build" / "gds")
    parser.add_argument("--kit-gds", default=None, help="default: the kit's GDS under $PDK_ROOT")
    parser.add_argument("--kit", action="append", help=f"kit cell to measure (default: {', '.join(KIT_CELLS)})")
    parser.add_argument("--no-kit", action="store_true", help="measure no kit cell")
    parser.add_argument("--committed", default=ROOT / "reports" / "cuts.md",
                        help="report whose node counts every counted cell must have")
    parser.add_argument("--out", default=ROOT / "build" / "checks" / "cuts.txt")
    parser.add_argument("--report", default=None, help="also write the summary as markdown")
    parser.add_argument("--commit", default=None, help="the commit named in the report")
    parser.add_argument("cell", nargs="*", help="count only these cells of the cell table")
    arguments = parser.parse_args(argv)
    arguments.argv = list(sys.argv[1:] if argv is None else argv)
    return arguments


def main(argv=None):
    return report("cut counter", run, parse(argv))


if __name__ == "__main__":
    sys.exit(main())
