#!/usr/bin/env python3
import argparse
import math
import re
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

try:
    import klayout.db as db
    from common import (ROOT, LAYERS, CheckError as DeckError, report, hundredths, read_cells, read_layers,
                        read_table, shown, table, whole_nm)
    from common import read_pending as read_keys
except ImportError as error:
    print(f"relaxed deck: error: {error}")
    sys.exit(2)

DRAWN = {name: LAYERS[name] for name in
         ("diff", "tap", "poly", "licon", "li1", "mcon", "met1", "nwell", "nsdm", "psdm", "hvtp", "npc")}

DERIVED = {
    "gate": lambda layers: layers["poly"] & layers["diff"],
    "difflicon": lambda layers: layers["licon"] & layers["diff"],
    "taplicon": lambda layers: layers["licon"] & layers["tap"],
    "polylicon": lambda layers: (layers["licon"] & layers["poly"]) - layers["diff"],
    "ndiff": lambda layers: layers["diff"] & layers["nsdm"],
    "pdiff": lambda layers: layers["diff"] & layers["psdm"],
    "ntap": lambda layers: layers["tap"] & layers["nsdm"],
    "ptap": lambda layers: layers["tap"] & layers["psdm"],
}

# layer counts allowed per kind
KINDS = {
    "width": (1,),
    "spacing": (1, 2),
    "enclosure": (2,),
    "enclosure_adjacent": (2,),
    "extension": (2,),
}

RULE_COLUMNS = ("rule", "layers", "kind", "kit_nm", "reference_nm", "relaxed_nm")
SMALLEST_MARGIN = 10

NOT_JUDGED = "drawn at the kit's minimum rules as the study's control; the kit's DRC in signoff judges it"

# the copy that abuts a cell of width w and height h: its mirror, then its shift
PAIRS = (
    ("R0|R0", lambda w, h: ("R0", w, 0)),
    ("R0|MY", lambda w, h: ("MY", 2 * w, 0)),
    ("MY|R0", lambda w, h: ("MY", 0, 0)),
    ("MX above", lambda w, h: ("MX", 0, 2 * h)),
    ("MX below", lambda w, h: ("MX", 0, 0)),
)

# a signal shape of these layers must keep half its spacing rule from every side
SIDE_LAYERS = ("li1", "met1", "poly")
SIDES = ("left side", "right side", "bottom side", "top side")

# half heights of the sky130_fd_sc_hd met1 rails and of the li1 strips under them
RAIL_HALF = {"met1": 240, "li1": 85}

PENDING_KEY = re.compile(r"relaxed:([^:\s]+):([^/\s]+)/(-?\d+\.\d\d),(-?\d+\.\d\d)")


@dataclass
class Rule:
    name: str
    layers: tuple
    kind: str
    kit: int
    reference: int
    relaxed: int

    @property
    def margin(self):
        return self.relaxed - self.kit


@dataclass
class Finding:
    cell: str
    rule: str
    centre: tuple
    value: float
    source: str
    listed: bool = False

    @property
    def place(self):
        return ",".join(hundredths(twice) for twice in self.centre)

    @property
    def key(self):
        return f"relaxed:{self.cell}:{self.rule}/{self.place}"


def nanometres(value):
    tenths = math.floor(value * 10 + 1e-4)
    if tenths % 10 == 0:
        return str(tenths // 10)
    return f"{tenths / 10:.1f}"


def read_rules(path):
    rules = []
    names = set()
    for number, record in read_table(path, RULE_COLUMNS, "rule table"):
        where = f"{shown(path)} line {number}"
        name = record["rule"].strip()
        if not name or name in names:
            raise DeckError(f"{where}: rule name '{name}' is empty or repeated")
        names.add(name)
        where = f"{where} ({name})"

        kind = record["kind"].strip()
        if kind not in KINDS:
            raise DeckError(f"{where}: unknown kind '{kind}'")
        layers = tuple(record["layers"].split())
        for layer in layers:
            if layer not in DRAWN and layer not in DERIVED:
                raise DeckError(f"{where}: unknown layer '{layer}'")
        if len(layers) not in KINDS[kind] or len(set(layers)) != len(layers):
            raise DeckError(f"{where}: kind {kind} cannot take layers '{record['layers']}'")

        kit = whole_nm(record["kit_nm"].strip(), where, "kit_nm")
        reference = whole_nm(record["reference_nm"].strip(), where, "reference_nm", empty=True)
        relaxed = whole_nm(record["relaxed_nm"].strip(), where, "relaxed_nm")
        if relaxed < kit:
            raise DeckError(f"{where}: relaxed value {relaxed} is below the kit value {kit}")
        if 0 < relaxed - kit < SMALLEST_MARGIN:
            raise DeckError(f"{where}: margin {relaxed - kit} nm is under {SMALLEST_MARGIN} nm")
        rules.append(Rule(name, layers, kind, kit, reference, relaxed))
    return rules


def read_pending(path):
    return read_keys(path, "relaxed:", PENDING_KEY, "relaxed:CELL:RULE/X,Y")


def read_cell(path, cell):
    return read_layers(path, cell, DRAWN)[3]


def read_size(path, cell):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"LEF {shown(path)} of {cell} is missing")
    text = path.read_text()
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      text, re.S | re.M)
    if not macro:
        raise DeckError(f"LEF {shown(path)} has no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not size:
        raise DeckError(f"LEF {shown(path)} has no SIZE line for {cell}")
    values = []
    for text in size.groups():
        try:
            value = Decimal(text) * 1000
        except InvalidOperation:
            raise DeckError(f"LEF {shown(path)}: SIZE value '{text}' is not a number") from None
        if value <= 0 or value != value.to_integral_value():
            raise DeckError(f"LEF {shown(path)}: SIZE value '{text}' is not a positive whole number of nm")
        values.append(int(value))
    return tuple(values)


class Layers:
    def __init__(self, drawn):
        self.cache = dict(drawn)
        self.boundaries = {}

    def __getitem__(self, name):
        if name not in self.cache:
            self.cache[name] = DERIVED[name](self)
        return self.cache[name]

    def edges(self, name):
        if name not in self.boundaries:
            self.boundaries[name] = self[name].edges()
        return self.boundaries[name]


def transformed(drawn, mirror, dx, dy):
    axis = {"R0": db.Trans.R0, "MY": db.Trans.M90, "MX": db.Trans.M0}[mirror]
    trans = db.Trans(db.Vector(dx, dy)) * axis
    return {name: region.transformed(trans) for name, region in drawn.items()}


def segment_distance(first, second):
    if first.intersects(second):
        return 0.0

    def to_segment(point, edge):
        dx = edge.p2.x - edge.p1.x
        dy = edge.p2.y - edge.p1.y
        length = dx * dx + dy * dy
        t = 0.0
        if length:
            t = max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
        return math.hypot(edge.p1.x + t * dx - point.x, edge.p1.y + t * dy - point.y)

    return min(to_segment(first.p1, second), to_segment(first.p2, second),
               to_segment(second.p1, first), to_segment(second.p2, first))


@dataclass
class Hit:
    edges: list
    value: float

    @property
    def centre(self):
        box = db.Box()
        for edge, _ in self.edges:
            box += edge.bbox()
        return (box.left + box.right, box.bottom + box.top)


def pair_hits(pairs, roles):
    hits = []
    for pair in pairs.each():
        hits.append(Hit([(pair.first, roles[0]), (pair.second, roles[1])],
                        segment_distance(pair.first, pair.second)))
    return hits


def check_width(rule, layers):
    region = layers[rule.layers[0]]
    return pair_hits(region.width_check(rule.relaxed, False, db.Region.Euclidian), "aa")


def check_spacing(rule, layers):
    first = layers[rule.layers[0]]
    if len(rule.layers) == 1:
        return pair_hits(first.space_check(rule.relaxed, False, db.Region.Euclidian), "aa")

    # overlapping shapes of the two layers are no spacing finding, so each
    # shape that overlaps the other layer is checked against the rest of it
    other = layers[rule.layers[1]]
    hits = pair_hits(first.not_overlapping(other).separation_check(
        other, rule.relaxed, False, db.Region.Euclidian), "ab")
    for polygon in first.overlapping(other).each():
        shape = db.Region(polygon)
        rest = other.not_overlapping(shape)
        hits += pair_hits(shape.separation_check(rest, rule.relaxed, False, db.Region.Euclidian), "ab")
    return hits


def outside_hits(inner, outer):
    # a shape that crosses the outer layer's edge has no enclosure at all
    hits = []
    for polygon in (inner - outer).each():
        edges = [(edge, "a") for edge in polygon.each_edge()]
        hits.append(Hit(edges, 0.0))
    return hits


def check_enclosure(rule, layers):
    outer = layers[rule.layers[1]]
    inner = layers[rule.layers[0]].overlapping(outer)
    pairs = outer.enclosing_check(inner, rule.relaxed, False, db.Region.Euclidian)
    return pair_hits(pairs, "ba") + outside_hits(inner, outer)


def check_enclosure_adjacent(rule, layers):
    outer = layers[rule.layers[1]]
    inner = layers[rule.layers[0]].overlapping(outer)

    # sides are measured by projection, as the kit's deck does for li.5 and m1.5
    short = []
    for pair in outer.enclosing_check(inner, rule.relaxed, False, db.Region.Projection).each():
        short.append((pair.second, segment_distance(pair.first, pair.second), [(pair.first, "b")]))
    for edge in inner.edges().outside_part(outer).each():
        short.append((edge, 0.0, []))

    # a corner fails where two short sides meet
    ends = {}
    for record in short:
        edge = record[0]
        for point in (edge.p1, edge.p2):
            ends.setdefault((point.x, point.y), []).append(record)
    corners = {}
    for point, records in ends.items():
        for index, first in enumerate(records):
            for second in records[index + 1:]:
                if first[0].is_parallel(second[0]):
                    continue
                value = max(first[1], second[1])
                edges = [(first[0], "a"), (second[0], "a")] + first[2] + second[2]
                corners.setdefault(point, []).append(Hit(edges, value))

    # one finding per shape, at its worst corner
    hits = []
    for polygon in inner.each():
        found = []
        for point in polygon.each_point_hull():
            found += corners.get((point.x, point.y), [])
        if found:
            hits.append(min(found, key=lambda hit: (hit.value, hit.centre)))
    return hits


def check_extension(rule, layers):
    outer = layers[rule.layers[0]]
    inner = layers[rule.layers[1]]
    crossing = inner.edges() - outer.edges()
    pairs = outer.edges().enclosing_check(crossing, rule.relaxed, False, db.Region.Euclidian)
    return pair_hits(pairs, "ab")


CHECKS = {
    "width": check_width,
    "spacing": check_spacing,
    "enclosure": check_enclosure,
    "enclosure_adjacent": check_enclosure_adjacent,
    "extension": check_extension,
}


def owner(edge, role, rule, copies):
    name = rule.layers[0] if role == "a" or len(rule.layers) == 1 else rule.layers[1]
    owners = []
    for index, copy in enumerate(copies):
        boundary = copy.edges(name)
        if edge.length() == 0:
            probe = db.Region(db.Box(edge.p1, edge.p1).enlarged(1, 1))
            if not boundary.interacting(probe).is_empty():
                owners.append(index)
        elif (db.Edges([edge]) & boundary).length() >= edge.length() - 2:
            owners.append(index)
    return owners


def spans_seam(hit, rule, copies):
    sides = set()
    for edge, role in hit.edges:
        owners = owner(edge, role, rule, copies)
        if len(owners) == 1:
            sides.add(owners[0])
    return len(sides) > 1


def side_rules(rules):
    found = {}
    for rule in rules:
        if rule.kind != "spacing" or len(rule.layers) != 1 or rule.layers[0] not in SIDE_LAYERS:
            continue
        layer = rule.layers[0]
        if layer in found:
            raise DeckError(f"rules {found[layer].name} and {rule.name} are both spacings of {layer}")
        found[layer] = rule
    return found


def rails(region, layer, width, height):
    # a rail is the layer where it fills a rail band's whole height
    found = {}
    half = RAIL_HALF.get(layer)
    extent = region.bbox() + db.Box(0, 0, width, height)
    for band, y in (("bottom", 0), ("middle", height // 2), ("top", height)):
        part = db.Region()
        if half:
            box = db.Box(extent.left, y - half, extent.right, y + half)
            for polygon in (region & db.Region(box)).each():
                if polygon.bbox().bottom == box.bottom and polygon.bbox().top == box.top:
                    part.insert(polygon)
        found[band] = part
    return found


def side_hits(region, side, need, width, height):
    # one hit per piece of a shape that comes closer than need to the side
    if region.is_empty():
        return []
    far = (region.bbox() + db.Box(0, 0, width, height)).enlarged(1, 1)
    strip = {
        "left side": db.Box(far.left, far.bottom, need, far.top),
        "right side": db.Box(width - need, far.bottom, far.right, far.top),
        "bottom side": db.Box(far.left, far.bottom, far.right, need),
        "top side": db.Box(far.left, height - need, far.right, far.top),
    }[side]

    hits = []
    for piece in (region & db.Region(strip)).each():
        box = piece.bbox()
        clearance, centre = {
            "left side": (box.left, (0, box.bottom + box.top)),
            "right side": (width - box.right, (2 * width, box.bottom + box.top)),
            "bottom side": (box.bottom, (box.left + box.right, 0)),
            "top side": (height - box.top, (box.left + box.right, 2 * height)),
        }[side]
        hits.append((centre, 2.0 * max(clearance, 0)))
    return hits


def check_sides(cell, drawn, size, rules):
    # a shape on or over a side merges with its mirror and no pair shows it. the clearance
    # is measured to the side instead and reported doubled, as the spacing to the mirror
    width, height = size
    findings = []
    for layer, rule in rules.items():
        region = drawn[layer].merged()
        rail = rails(region, layer, width, height)
        rest = region - (rail["bottom"] + rail["middle"] + rail["top"])
        shapes = {
            "left side": rest,
            "right side": rest,
            "bottom side": rest.not_interacting(rail["bottom"]),
            "top side": rest.not_interacting(rail["top"]),
        }
        need = (rule.relaxed + 1) // 2
        for side in SIDES:
            for centre, value in side_hits(shapes[side], side, need, width, height):
                findings.append(Finding(cell, rule.name, centre, value, side))
    return findings


def judge(cell, drawn, size, rules):
    width, height = size
    findings = check_sides(cell, drawn, size, side_rules(rules))
    alone = Layers(drawn)
    for rule in rules:
        for hit in CHECKS[rule.kind](rule, alone):
            findings.append(Finding(cell, rule.name, hit.centre, hit.value, "alone"))

    for label, placement in PAIRS:
        copy = transformed(drawn, *placement(width, height))
        both = Layers({name: drawn[name] + copy[name] for name in drawn})
        copies = (alone, Layers(copy))
        for rule in rules:
            for hit in CHECKS[rule.kind](rule, both):
                if spans_seam(hit, rule, copies):
                    findings.append(Finding(cell, rule.name, hit.centre, hit.value, label))

    # corner pairs of a Euclidean check come twice with one centre
    unique = {}
    for finding in findings:
        unique.setdefault((finding.rule, finding.source, finding.centre, round(finding.value, 3)), finding)
    return list(unique.values())


def run(arguments, say):
    rules = read_rules(arguments.rules)
    cells = read_cells(arguments.cells)
    pending = read_pending(arguments.pending)

    for name in arguments.cell:
        if name not in cells:
            raise DeckError(f"cell {name} is not in {shown(arguments.cells)}")
    chosen = list(dict.fromkeys(arguments.cell)) or list(cells)

    margins = [rule for rule in rules if rule.margin > 0]
    say(f"relaxed deck: rules {shown(arguments.rules)} ({len(rules)} rows, {len(margins)} with a margin), "
        f"cells {shown(arguments.cells)}")
    if not margins:
        raise DeckError(f"rule table {shown(arguments.rules)} has no row with a margin")
    sides = side_rules(margins)
    for layer in SIDE_LAYERS:
        if layer not in sides:
            raise DeckError(f"rule table {shown(arguments.rules)} has no {layer} spacing row with a margin, "
                            f"so the cell sides cannot be judged on {layer}")
    say("sides: " + ", ".join(f"{layer} at half of {sides[layer].name}" for layer in SIDE_LAYERS))

    for key in pending:
        cell = PENDING_KEY.fullmatch(key).group(1)
        if cells.get(cell) != "relaxed":
            raise DeckError(f"{shown(arguments.pending)}: {key} names {cell}, which is not a relaxed cell")

    judged = []
    skipped = []
    findings = []
    for cell in chosen:
        say("")
        if cells[cell] == "min":
            skipped.append(cell)
            say(f"{cell}: not judged, {NOT_JUDGED}")
            continue
        size = read_size(Path(arguments.lef_dir) / f"{cell}.lef", cell)
        drawn = read_cell(Path(arguments.gds_dir) / f"{cell}.gds", cell)
        found = judge(cell, drawn, size, margins)
        judged.append(cell)
        findings += found

        say(f"{cell}: {size[0] / 1000:.2f} by {size[1] / 1000:.2f} um, judged alone, at its sides and abutted "
            + ", ".join(label for label, _ in PAIRS))
        rows = [("rule", "kind", "layers", "relaxed", "findings", "smallest")]
        for rule in margins:
            values = [finding.value for finding in found if finding.rule == rule.name]
            smallest = nanometres(min(values)) if values else "-"
            rows.append((rule.name, rule.kind, " ".join(rule.layers), rule.relaxed, len(values), smallest))
        for line in table(rows):
            say(line)

    # listed misses, and rows under which nothing fails
    order = {rule.name: index for index, rule in enumerate(margins)}
    sources = ["alone", *SIDES] + [label for label, _ in PAIRS]
    findings.sort(key=lambda finding: (chosen.index(finding.cell), order[finding.rule],
                                       sources.index(finding.source), finding.centre, finding.value))
    matched = set()
    for finding in findings:
        if finding.key in pending:
            finding.listed = True
            matched.add(finding.key)

    say("")
    if findings:
        rows = [("cell", "rule", "place (um)", "measured (nm)", "from", "signoff/pending")]
        for finding in findings:
            rows.append((finding.cell, finding.rule, finding.place, nanometres(finding.value),
                         finding.source, "listed" if finding.listed else "not listed"))
        for line in table(rows):
            say(line)
    else:
        say("findings: none")

    stale = [key for key in pending if PENDING_KEY.fullmatch(key).group(1) in judged and key not in matched]
    if stale:
        raise DeckError(f"{shown(arguments.pending)} lists {', '.join(stale)}, which matches no finding")

    missed = [finding for finding in findings if not finding.listed]
    listed = len(findings) - len(missed)
    if listed:
        say(f"{listed} findings listed in {shown(arguments.pending)}")
    if missed:
        say(f"relaxed deck: {len(missed)} findings not listed in {shown(arguments.pending)}")
        return 1
    say(f"relaxed deck: clean, {len(judged)} cells judged, {len(skipped)} not judged")
    return 0


def parse(argv):
    parser = argparse.ArgumentParser(description="relaxed-rule deck of the twinsite cells")
    parser.add_argument("--rules", default=ROOT / "rules" / "sky130_rules.tsv")
    parser.add_argument("--cells", default=ROOT / "cells" / "cells.tsv")
    parser.add_argument("--pending", default=ROOT / "signoff" / "pending")
    parser.add_argument("--gds-dir", default=ROOT / "build" / "gds")
    parser.add_argument("--lef-dir", default=ROOT / "build" / "lef")
    parser.add_argument("--out", default=ROOT / "build" / "checks" / "relaxed.txt")
    parser.add_argument("cell", nargs="*", help="judge only these cells")
    return parser.parse_args(argv)


def main(argv=None):
    return report("relaxed deck", run, parse(argv))


if __name__ == "__main__":
    sys.exit(main())
