#!/usr/bin/env python3
import argparse
import math
import multiprocessing
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

try:
    import klayout.db as db
    from common import (ROOT, LAYERS, CheckError, read_cells, read_kits, read_layers, read_table, report, shown,
                        table, whole_nm)
    from cuts import KIT_CELLS, KIT_GDS, LABELS, count as count_cuts, read_rules as read_cut_rules
except ImportError as error:
    print(f"critical area: error: {error}")
    sys.exit(2)

NAME = "critical area"

# database units per nm; at 0.1 nm the polygon's corners lie within 0.05 nm of the circle
UNIT = 10
SIDES = 64
STEPS = 40
SPAN = 20
# steps in all before a layer whose critical area never covers the outline is an error
LIMIT = 100

# each conductor and the kit's spacing rule that gives its x0
CONDUCTORS = {"diff": "difftap.3", "poly": "poly.2", "li1": "li.3", "met1": "m1.2"}

DRAWN = {name: LAYERS[name] for name in ("diff", "tap", "poly", "licon", "li1", "mcon", "met1", "areaid_sc")}
DRAWN.update({"li1_pin": (67, 16), "met1_pin": (68, 16)})

# wells and substrate, which have no shape on any conductor measured here
BODIES = ("VNB", "VPB")

REFERENCE = "twinsite__a22oi_min_2"


def layer_text(name):
    return "/".join(str(number) for number in DRAWN[name])


def diameter(x0, step):
    # the fixed list in nm, geometric from x0 to SPAN x0 in STEPS steps, each
    # on the grid of whole radii in database units
    return 2 * round(x0 * UNIT * SPAN ** (step / (STEPS - 1)) / 2) / UNIT


def diameters(x0):
    return [diameter(x0, step) for step in range(STEPS)]


def mean(sizes, areas, x0):
    # mean of A over f(x) = 2 x0^2 / x^3, with A linear between the listed
    # diameters and f integrated exactly on each interval; beyond the last
    # diameter A is held at its last value
    total = 0.0
    for a, b, area_a, area_b in zip(sizes, sizes[1:], areas, areas[1:]):
        weight = x0 * x0 * (1 / (a * a) - 1 / (b * b))
        moment = 2 * x0 * x0 * (1 / a - 1 / b)
        slope = (area_b - area_a) / (b - a)
        total += area_a * weight + slope * (moment - a * weight)
    tail = areas[-1] * (x0 / sizes[-1]) ** 2
    return total + tail, tail


def corners(radius):
    # the 64-gon of this radius, corner 0 on the x axis, anticlockwise and closed
    points = []
    for step in range(SIDES + 1):
        angle = 2 * math.pi * step / SIDES
        points.append((round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return points


def rounded(box, disk):
    # the box's Minkowski sum with the polygon: each quarter of the polygon
    # moved out to its own corner of the box
    quarter = SIDES // 4
    points = []
    for turn, (x, y) in enumerate(((box.right, box.top), (box.left, box.top),
                                   (box.left, box.bottom), (box.right, box.bottom))):
        for dx, dy in disk[turn * quarter:(turn + 1) * quarter + 1]:
            points.append(db.Point(x + dx, y + dy))
    return db.Polygon(points)


def grow(boxes, disk):
    region = db.Region()
    for box in boxes:
        region.insert(rounded(box, disk))
    return region.merged()


def boxes_of(region, what):
    boxes = []
    for polygon in region.each_merged():
        for trapezoid in polygon.decompose_trapezoids():
            if not trapezoid.is_box():
                raise CheckError(f"{what} {polygon} is not rectilinear")
            boxes.append(trapezoid.bbox())
    return boxes


def window(box, margin):
    return db.Box(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)


def intervals_less(spans, cuts):
    for low, high in cuts:
        kept = []
        for left, right in spans:
            if high <= left or low >= right:
                kept.append((left, right))
                continue
            if low > left:
                kept.append((left, low))
            if high < right:
                kept.append((high, right))
        spans = kept
    return spans


def intervals_and(first, second):
    spans = []
    for left, right in first:
        for low, high in second:
            if min(right, high) > max(left, low):
                spans.append((max(left, low), min(right, high)))
    return spans


class Sets:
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


@dataclass
class Piece:
    layer: str
    net: int
    polygon: db.Polygon
    stops: db.Region = field(default_factory=db.Region)


class Cell:
    def __init__(self, name, gds):
        self.name = name
        self.gds = gds
        layout, top, _, drawn = read_layers(gds, name, DRAWN)
        fine = db.ICplxTrans(UNIT)
        drawn = {layer: region.transformed(fine).merged() for layer, region in drawn.items()}
        self.drawn = drawn

        if drawn["areaid_sc"].is_empty():
            raise CheckError(f"{name} has no areaid.sc shape ({layer_text('areaid_sc')}), which gives its outline")
        shapes = list(drawn["areaid_sc"].each())
        if len(shapes) != 1 or not shapes[0].is_box():
            raise CheckError(f"the areaid.sc outline of {name} is not one rectangle")
        self.box = shapes[0].bbox()
        self.outline = db.Region(self.box)
        self.area = self.box.area() / UNIT ** 2 / 1e6
        for layer in ("li1", "met1"):
            if drawn[layer].is_empty():
                raise CheckError(f"{name} has no {layer} shape ({layer_text(layer)})")
        for layer in ("diff", "tap", "poly", "li1", "met1"):
            boxes_of(drawn[layer], f"{layer} shape of {name}")

        self.gates = drawn["poly"] & drawn["diff"]
        self.boxes = {}
        self.spans = {}
        self.gate_list = None
        self.form_nets(layout, top, db.ICplxTrans(layout.dbu / 0.001 * UNIT))
        self.form_pieces()

    def form_nets(self, layout, top, fine):
        # nets as LVS forms them: diffusion less poly, so that each channel
        # parts its source from its drain, joined through licon and mcon, and
        # nets of one label joined by name
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layers = {name: extractor.make_polygon_layer(layout.layer(*DRAWN[name]))
                  for name in ("diff", "tap", "poly", "licon", "li1", "mcon", "met1")}
        layers["sd"] = layers["diff"] - layers["poly"]
        extractor.register(layers["sd"], "sd")
        for name in ("sd", "tap", "poly", "licon", "li1", "mcon", "met1"):
            extractor.connect(layers[name])
        for lower, upper in (("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li1"),
                             ("li1", "mcon"), ("mcon", "met1")):
            extractor.connect(layers[lower], layers[upper])
        for conductor, pairs in LABELS.items():
            for pair in pairs:
                index = layout.find_layer(*pair)
                if index is not None:
                    extractor.connect(layers[conductor], extractor.make_text_layer(index))
        extractor.join_net_names("*")
        extractor.extract_netlist()
        circuit = extractor.netlist().circuit_by_name(self.name)
        if circuit is None:
            raise CheckError(f"no netlist could be formed for {self.name}")

        self.nets = []
        for net in circuit.each_net():
            shapes = {}
            for name in ("sd", "tap", "poly", "li1", "met1"):
                region = extractor.shapes_of_net(net, layers[name], True).transformed(fine).merged()
                if not region.is_empty():
                    shapes[name] = region
            if shapes:
                self.nets.append(shapes)
        self.nets.sort(key=lambda shapes: min((region.bbox().left, region.bbox().bottom)
                                              for region in shapes.values()))

    def conductor(self, net, layer):
        if layer == "diff":
            return net.get("sd", db.Region()) + net.get("tap", db.Region())
        return net.get(layer, db.Region())

    def form_pieces(self):
        # every connected shape of each conductor, with the regions where it
        # meets something else: the cuts, the gates, the pins and the rail ends
        drawn = self.drawn
        self.pieces = []
        for number, net in enumerate(self.nets):
            for layer in ("sd", "tap", "poly", "li1", "met1"):
                for polygon in net.get(layer, db.Region()).each():
                    self.pieces.append(Piece(layer, number, polygon))

        margin = db.Box(self.box.left + 1, self.box.bottom - 10 ** 9, self.box.right - 1, self.box.top + 10 ** 9)
        sides = db.Region(window(self.box, 10 ** 8)) - db.Region(margin)
        self.links = []
        for cut, lower in (("licon", ("sd", "tap", "poly")), ("mcon", ("li1",))):
            upper = "li1" if cut == "licon" else "met1"
            for shape in drawn[cut].each():
                region = db.Region(shape)
                held = [index for index, piece in enumerate(self.pieces)
                        if piece.layer in lower + (upper,) and not region.overlapping(db.Region(piece.polygon)).is_empty()]
                self.links.append((region, held))
                for index in held:
                    self.pieces[index].stops += region

        self.needed = []
        for index, piece in enumerate(self.pieces):
            shape = db.Region(piece.polygon)
            if piece.layer == "sd":
                edges = shape.edges()
                gates = [db.Region(gate) for gate in self.gates.each()
                         if not (db.Region(gate).edges() & edges).is_empty()]
                for gate in gates:
                    self.needed.append((index, gate, False))
                    piece.stops += gate
                if not gates:
                    self.needed.append((index, None, False))
            elif piece.layer == "tap":
                self.needed.append((index, None, False))
            elif piece.layer == "poly":
                for gate in (self.gates & shape).each():
                    self.needed.append((index, db.Region(gate), False))
                    piece.stops += db.Region(gate)
            else:
                for part in (drawn[f"{piece.layer}_pin"] & shape).each():
                    self.needed.append((index, db.Region(part), True))
                    piece.stops += db.Region(part)
                for part in (sides & shape).each():
                    self.needed.append((index, db.Region(part), True))
                    piece.stops += db.Region(part)

    def groups(self, net, split=None):
        # groups of the net's needed terminals that stay joined, with one
        # piece replaced by its parts where a cut across it is tried
        sets = Sets()
        parts = []
        if split is not None:
            parts = [db.Region(part) for part in split[1].each()]

        def node(index, region):
            if split is None or index != split[0]:
                return index
            if region is None:
                return None
            for number, part in enumerate(parts):
                if not part.interacting(region).is_empty():
                    return (index, number)
            return None

        for region, held in self.links:
            nodes = [node(index, region) for index in held if self.pieces[index].net == net]
            nodes = [item for item in nodes if item is not None]
            for first, second in zip(nodes, nodes[1:]):
                sets.join(first, second)
        # pins and rail ends are joined outside the cell, by the router or the
        # abutting row, which may reach any of them
        outside = [node(index, region) for index, region, joined in self.needed
                   if joined and self.pieces[index].net == net]
        outside = [item for item in outside if item is not None]
        for first, second in zip(outside, outside[1:]):
            sets.join(first, second)
        found = set()
        for index, region, _ in self.needed:
            if self.pieces[index].net != net:
                continue
            if split is not None and index == split[0] and region is None:
                # a tap or junction cut in two keeps its parts that hold a cut
                for link, held in self.links:
                    if index in held:
                        item = node(index, link)
                        if item is not None:
                            found.add(sets.root(item))
                continue
            item = node(index, region)
            if item is not None:
                found.add(sets.root(item))
        return len(found)

    def channels(self, layer):
        # pairs of facing free edges across a piece whose cut parts needed
        # terminals of its net, as (bottom, top) edges
        kinds = ("sd", "tap") if layer == "diff" else (layer,)
        found = []
        base = {}
        for index, piece in enumerate(self.pieces):
            if piece.layer not in kinds:
                continue
            if piece.net not in base:
                base[piece.net] = self.groups(piece.net)
            shape = db.Region(piece.polygon)
            free = shape.edges() - piece.stops.edges()
            for turn in (db.Trans(), db.Trans(db.Trans.M45)):
                back = turn.inverted()
                spans = across(piece.polygon.transformed(turn), piece.stops.transformed(turn),
                               free.transformed(turn))
                merged = {}
                for low, high, bottom, top in spans:
                    slab = db.Box((low + high) // 2 - 1, bottom, (low + high) // 2 + 1, top).transformed(back)
                    split = (shape - db.Region(slab)).merged()
                    if split.count() < 2:
                        continue
                    if self.groups(piece.net, (index, split)) <= base[piece.net]:
                        continue
                    merged.setdefault((bottom, top), []).append((low, high))
                for (bottom, top), runs in sorted(merged.items()):
                    runs.sort()
                    joined = [list(runs[0])]
                    for low, high in runs[1:]:
                        if low <= joined[-1][1]:
                            joined[-1][1] = max(joined[-1][1], high)
                        else:
                            joined.append([low, high])
                    for low, high in joined:
                        found.append((db.Box(low, bottom, high, bottom).transformed(back),
                                      db.Box(low, top, high, top).transformed(back)))
        return found

    def short_area(self, layer, diameter):
        # area in um2 in the outline covered by two or more nets, each grown
        # by the polygon of this diameter in nm
        radius = round(diameter * UNIT / 2)
        disk = corners(radius)
        if layer not in self.boxes:
            self.boxes[layer] = [(number, boxes_of(self.conductor(net, layer), f"{layer} shape of {self.name}"))
                                 for number, net in enumerate(self.nets)
                                 if not self.conductor(net, layer).is_empty()]
        grown = {number: grow(boxes, disk) for number, boxes in self.boxes[layer]}
        cover = db.Region()
        multi = db.Region()
        for region in grown.values():
            multi += cover & region
            cover += region
        if layer == "diff":
            if self.gate_list is None:
                self.gate_list = self.gate_sides()
            multi -= self.split_by_gates(grown, radius, disk)
        return (multi & self.outline).area() / UNIT ** 2 / 1e6

    def gate_sides(self):
        # each gate with its column of poly and the nets beside it on either side
        found = []
        reach = window(self.box, SPAN * 300 * UNIT)
        sd = [(piece.net, db.Region(piece.polygon)) for piece in self.pieces if piece.layer == "sd"]
        for gate in self.gates.each():
            box = gate.bbox()
            for turn in (db.Trans(), db.Trans(db.Trans.M45)):
                back = turn.inverted()
                moved = box.transformed(turn)
                left = db.Region(db.Box(moved.left - 1, moved.bottom, moved.left, moved.top).transformed(back))
                right = db.Region(db.Box(moved.right, moved.bottom, moved.right + 1, moved.top).transformed(back))
                before = {net for net, region in sd if not region.overlapping(left).is_empty()}
                after = {net for net, region in sd if not region.overlapping(right).is_empty()}
                if not before or not after:
                    continue
                span = reach.transformed(turn)
                column = db.Box(moved.left, span.bottom, moved.right, span.top).transformed(back)
                clear = db.Region(column) - self.drawn["poly"]
                pairs = {(first, second) for first in before for second in after if first != second}
                found.append((turn, moved, span, boxes_of(clear, "poly beside a gate"), pairs))
                break
        return found

    def split_by_gates(self, grown, radius, disk):
        # a defect that touches the nets on both sides of a gate, and whose
        # part over the gate's column lies wholly on the poly, is cut in two
        # by the gate and shorts nothing unless it also touches a third net
        removed = db.Region()
        for turn, moved, span, clear, pairs in self.gate_list:
            if 2 * radius <= moved.width():
                continue
            back = turn.inverted()
            crossing = db.Region(db.Box(moved.right - radius, span.bottom, moved.left + radius, span.top)
                                 .transformed(back))
            split = crossing - grow(clear, disk)
            if split.is_empty():
                continue
            for first, second in sorted(pairs):
                both = split & grown[first] & grown[second]
                if both.is_empty():
                    continue
                others = db.Region()
                for number, region in grown.items():
                    if number not in (first, second) and region.bbox().overlaps(both.bbox()):
                        others += region
                removed += both - others
        return removed

    def open_area(self, layer, diameter):
        # area in um2 in the outline where a defect of this diameter in nm
        # covers a piece across its width and parts needed terminals of its net
        radius = round(diameter * UNIT / 2)
        disk = corners(radius)
        if layer not in self.spans:
            self.spans[layer] = self.channels(layer)
        region = db.Region()
        for bottom, top in self.spans[layer]:
            gap = max(top.left - bottom.left, top.bottom - bottom.bottom)
            if 2 * radius <= gap:
                continue
            region += db.Region(rounded(bottom, disk)) & db.Region(rounded(top, disk))
        return (region.merged() & self.outline).area() / UNIT ** 2 / 1e6


def across(polygon, stops, free):
    # runs of vertical chords across the piece, from a free bottom edge to a
    # free top edge, that pass no stop, as (left, right, bottom, top)
    level = {}
    for edge in free.each():
        if edge.dy() == 0:
            level.setdefault(edge.y1, []).append((min(edge.x1, edge.x2), max(edge.x1, edge.x2)))
    xs = sorted({point.x for point in polygon.each_point_hull()}
                | {point.x for hole in range(polygon.holes()) for point in polygon.each_point_hole(hole)})
    region = db.Region(polygon)
    bound = polygon.bbox()
    spans = []
    for left, right in zip(xs, xs[1:]):
        column = region & db.Region(db.Box(left, bound.bottom - 1, right, bound.top + 1))
        for part in column.each():
            box = part.bbox()
            runs = intervals_and(intervals_and(level.get(box.bottom, []), [(left, right)]),
                                 intervals_and(level.get(box.top, []), [(left, right)]))
            blocked = [(stop.bbox().left, stop.bbox().right) for stop in (stops & db.Region(box)).each()]
            for low, high in intervals_less(runs, blocked):
                spans.append((low, high, box.bottom, box.top))
    return spans


@dataclass
class Estimate:
    cell: str
    rules: str
    kit: str
    area: float
    nets: int
    shorts: dict
    opens: dict
    tails: dict
    last: dict
    nodes: int
    single: int

    @property
    def short(self):
        return sum(self.shorts.values())

    @property
    def open(self):
        return sum(self.opens.values())

    @property
    def total(self):
        return self.short + self.open


def figures(item, layer, spacing):
    # mean short and open critical area of one layer, the short tail, and the
    # last diameter of the list over x0
    sizes = diameters(spacing)
    shorts = [item.short_area(layer, size) for size in sizes]
    opens = [item.open_area(layer, size) for size in sizes]
    # the list runs on in the same steps until every centre is critical, so
    # that the tail beyond it is exact
    while any(0 < areas[-1] < item.area * (1 - 1e-9) for areas in (shorts, opens)):
        if len(sizes) == LIMIT:
            raise CheckError(f"{layer} critical area of {item.name} does not cover the outline at {sizes[-1]:.0f} nm")
        sizes.append(diameter(spacing, len(sizes)))
        shorts.append(item.short_area(layer, sizes[-1]))
        opens.append(item.open_area(layer, sizes[-1]))
    short, tail = mean(sizes, shorts, spacing)
    return short, tail, sizes[-1] / spacing, mean(sizes, opens, spacing)[0]


def estimate(cell, rules_set, kit, gds, x0, cut_rules):
    item = Cell(cell, gds)
    nodes = count_cuts(cell, gds, cut_rules)
    shorts, opens, tails, last = {}, {}, {}, {}
    for layer, spacing in x0.items():
        shorts[layer], tails[layer], last[layer], opens[layer] = figures(item, layer, spacing)
    return Estimate(cell, rules_set, kit, item.area, len(item.nets), shorts, opens, tails, last, len(nodes),
                    sum(1 for node in nodes if len(node.cuts) == 1))


def read_spacings(path):
    wanted = set(CONDUCTORS.values())
    values = {}
    for number, record in read_table(path, ("rule", "kit_nm"), "rule table"):
        name = record["rule"].strip()
        if name not in wanted:
            continue
        where = f"{shown(path)} line {number} ({name})"
        if name in values:
            raise CheckError(f"{where}: rule {name} is repeated")
        value = whole_nm(record["kit_nm"].strip(), where, "kit_nm")
        if value <= 0:
            raise CheckError(f"{where}: kit_nm is zero")
        values[name] = value
    missing = sorted(wanted - set(values))
    if missing:
        raise CheckError(f"rule table {shown(path)} has no row for {', '.join(missing)}")
    return {layer: values[rule] for layer, rule in CONDUCTORS.items()}


def read_cell_table(path):
    kits = read_kits(path)
    return {cell: (rules, kits[cell]) for cell, rules in read_cells(path).items()}


def read_netlist(path, cell):
    # nets of the cell's subcircuit, less the wells and the substrate
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"netlist {shown(path)} of {cell} is missing")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    nets = None
    for number, text in lines:
        fields = text.split()
        where = f"{shown(path)} line {number}"
        head = fields[0].lower()
        if head == ".subckt":
            if nets is not None:
                raise CheckError(f"{where}: a second .subckt inside {cell}")
            if len(fields) < 2 or fields[1] != cell:
                continue
            nets = set(fields[2:])
        elif nets is None:
            continue
        elif head == ".ends":
            return nets - set(BODIES)
        elif head[0] in "xm":
            # nodes, then the model, then the parameters
            names = []
            for item in fields[1:]:
                if "=" in item:
                    break
                names.append(item)
            if len(names) < 3:
                raise CheckError(f"{where}: cannot read '{text}'")
            nets.update(names[:-1])
        elif head[0] in "crd":
            if len(fields) < 4:
                raise CheckError(f"{where}: cannot read '{text}'")
            nets.update(fields[1:3])
        else:
            raise CheckError(f"{where}: cannot read '{text}'")
    if nets is None:
        raise CheckError(f"netlist {shown(path)} has no .subckt {cell}")
    raise CheckError(f"netlist {shown(path)}: .subckt {cell} has no .ends")


def figure(value):
    return f"{value:.3f}"


def ratio(value, base):
    if base is None or base <= 0:
        return "-"
    return f"{value / base:.2f}"


def markdown(estimates, x0, command, commit, reference):
    layers = list(CONDUCTORS)
    totals = {item.cell: item.total for item in estimates}
    lines = [
        f"Generated by checks/critical_area.py at commit {commit} (`{command}`); do not edit.",
        "",
        "Mean critical area of every built cell and of the kit's cells, estimated from their GDS as the chapter "
        "Critical-area estimate describes, over defects of diameter x from x0 with density 2 x0^2 / x^3. x0 is the kit's minimum spacing: "
        + ", ".join(f"{layer} {x0[layer] / 1000:.2f} um ({CONDUCTORS[layer]})" for layer in layers)
        + ". Areas are in um2. Single-cut nodes are counted by checks/cuts.py.",
        "",
        "Shorts:",
        "",
        "| cell | rules | " + " | ".join(layers) + " | all |",
        "|---|---|" + "---|" * (len(layers) + 1),
    ]
    for item in estimates:
        lines.append(f"| {item.cell} | {item.rules} | " + " | ".join(figure(item.shorts[layer]) for layer in layers)
                     + f" | {figure(item.short)} |")
    lines += ["", "Opens:", "",
              "| cell | rules | " + " | ".join(layers) + " | all |",
              "|---|---|" + "---|" * (len(layers) + 1)]
    for item in estimates:
        lines.append(f"| {item.cell} | {item.rules} | " + " | ".join(figure(item.opens[layer]) for layer in layers)
                     + f" | {figure(item.open)} |")
    lines += ["", "In all:", "",
              f"| cell | rules | area | shorts | opens | total | single-cut nodes | nodes | kit cell | ratio to kit "
              f"| ratio to {reference} |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in estimates:
        kit = item.kit or "-"
        lines.append(f"| {item.cell} | {item.rules} | {item.area:.2f} | {figure(item.short)} | {figure(item.open)} "
                     f"| {figure(item.total)} | {item.single} | {item.nodes} | {kit} "
                     f"| {ratio(item.total, totals.get(item.kit))} | {ratio(item.total, totals.get(reference))} |")
    return lines


def compare(made, committed, say):
    # the committed report against the one just made, less the first line, which names the run
    committed = Path(committed)
    if not committed.is_file():
        raise CheckError(f"committed report {shown(committed)} is missing")
    had = committed.read_text().splitlines()[1:]
    if had == made[1:]:
        say(f"report: as in {shown(committed)}")
        return 0
    differ = 0
    for number in range(max(len(had), len(made) - 1)):
        old = had[number] if number < len(had) else "(none)"
        new = made[number + 1] if number + 1 < len(made) else "(none)"
        if old != new:
            differ += 1
            if differ <= 5:
                say(f"report line {number + 2}: {shown(committed)} has '{old}', the estimate gives '{new}'")
    return differ


def work(job):
    return estimate(*job)


def run(arguments, say):
    start = time.monotonic()
    x0 = read_spacings(arguments.rules)
    cut_rules = read_cut_rules(arguments.rules)
    cells = read_cell_table(arguments.cells)
    for name in arguments.cell:
        if name not in cells:
            raise CheckError(f"cell {name} is not in {shown(arguments.cells)}")

    jobs = [(cell, cells[cell][0], cells[cell][1], Path(arguments.gds_dir) / f"{cell}.gds")
            for cell in (list(dict.fromkeys(arguments.cell)) or list(cells))]
    kit = [] if arguments.no_kit else (arguments.kit or list(KIT_CELLS))
    if kit:
        gds = arguments.kit_gds
        if gds is None:
            if not os.environ.get("PDK_ROOT"):
                raise CheckError("PDK_ROOT is not set and no --kit-gds is given")
            gds = Path(os.environ["PDK_ROOT"]) / KIT_GDS
        jobs += [(cell, "kit", "", Path(gds)) for cell in kit]
        names = {cell for cell, *_ in jobs}
        for cell, _, named, _ in jobs:
            if named and named not in names:
                raise CheckError(f"{shown(arguments.cells)} names {named} as the kit cell of {cell}, "
                                 "which is not estimated")
    if arguments.report and not arguments.commit:
        raise CheckError("--report needs --commit, the commit that the report is made at")

    say(f"{NAME}: rules {shown(arguments.rules)}, cells {shown(arguments.cells)}, {STEPS} diameters from x0 "
        f"to {SPAN} x0, {arguments.jobs} workers")
    say("x0: " + ", ".join(f"{layer} {x0[layer]} nm ({CONDUCTORS[layer]})" for layer in CONDUCTORS))
    tasks = [(cell, rules_set, named, gds, x0, cut_rules) for cell, rules_set, named, gds in jobs]
    if arguments.jobs > 1 and len(tasks) > 1:
        with ProcessPoolExecutor(arguments.jobs, mp_context=multiprocessing.get_context("fork")) as pool:
            estimates = list(pool.map(work, tasks))
    else:
        estimates = [work(task) for task in tasks]
    seconds = time.monotonic() - start

    differ = 0
    for item, (_, _, _, gds) in zip(estimates, jobs):
        say("")
        say(f"{item.cell}: {item.rules} rules from {shown(gds)}, outline {item.area:.2f} um2, {item.nets} nets")
        rows = [("layer", "short", "tail share", "last diameter / x0", "open")]
        for layer in CONDUCTORS:
            share = item.tails[layer] / item.shorts[layer] if item.shorts[layer] > 0 else 0.0
            rows.append((layer, figure(item.shorts[layer]), f"{share:.3f}", f"{item.last[layer]:.1f}",
                         figure(item.opens[layer])))
        for line in table(rows):
            say(line)
        say(f"single-cut nodes: {item.single} of {item.nodes}")
        if arguments.no_netlists:
            say("nets: not compared, --no-netlists")
            continue
        netlist = Path(arguments.netlists) / f"{item.cell}.spice"
        listed = len(read_netlist(netlist, item.cell))
        if listed == item.nets:
            say(f"nets: {item.nets}, as in {shown(netlist)}")
        else:
            differ += 1
            say(f"net count: {item.cell} has {item.nets} nets where {shown(netlist)} has {listed}")

    say("")
    rows = [("cell", "rules", "short", "open", "total", "single-cut", "nodes")]
    for item in estimates:
        rows.append((item.cell, item.rules, figure(item.short), figure(item.open), figure(item.total), item.single,
                     item.nodes))
    for line in table(rows):
        say(line)
    say("")
    say(f"time: {seconds:.1f} s for {len(estimates)} cells with {arguments.jobs} workers")

    command = " ".join(["checks/critical_area.py"] + arguments.argv)
    made = markdown(estimates, x0, command, arguments.commit or "-", arguments.reference)
    if arguments.report:
        path = Path(arguments.report)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(made) + "\n")
    changed = 0
    if arguments.report and Path(arguments.report).resolve() == Path(arguments.committed).resolve():
        say(f"report: not compared, {shown(arguments.committed)} is remade")
    else:
        changed = compare(made, arguments.committed, say)

    failures = []
    if differ:
        failures.append(f"{differ} net counts not as in the extracted netlists")
    if changed:
        failures.append(f"{changed} report lines not as in {shown(arguments.committed)}")
    if failures:
        say(f"{NAME}: {', '.join(failures)}")
        return 1
    say(f"{NAME}: clean, {len(estimates)} cells estimated")
    return 0


def parse(argv):
    parser = argparse.ArgumentParser(description="mean critical area of the twinsite cells and the kit's")
    parser.add_argument("--rules", default=ROOT / "rules" / "sky130_rules.tsv")
    parser.add_argument("--cells", default=ROOT / "cells" / "cells.tsv")
    parser.add_argument("--gds-dir", default=ROOT / "build" / "gds")
    parser.add_argument("--kit-gds", default=None, help="default: the kit's GDS under $PDK_ROOT")
    parser.add_argument("--kit", action="append", help=f"kit cell to estimate (default: {', '.join(KIT_CELLS)})")
    parser.add_argument("--no-kit", action="store_true", help="estimate no kit cell")
    parser.add_argument("--netlists", default=ROOT / "build" / "extracted",
                        help="folder of the netlists of signoff extract, whose net counts each cell must have")
    parser.add_argument("--no-netlists", action="store_true", help="compare no net count")
    parser.add_argument("--reference", default=REFERENCE, help="cell that the last column divides by")
    parser.add_argument("--committed", default=ROOT / "reports" / "critical_area.md",
                        help="report whose figures the estimate must give")
    parser.add_argument("--out", default=ROOT / "build" / "checks" / "critical_area.txt")
    parser.add_argument("--report", default=None, help="also write the report as markdown")
    parser.add_argument("--commit", default=None, help="the commit named in the report")
    parser.add_argument("--jobs", type=int, default=2, help="worker processes, one thread each")
    parser.add_argument("cell", nargs="*", help="estimate only these cells of the cell table")
    arguments = parser.parse_args(argv)
    arguments.argv = list(sys.argv[1:] if argv is None else argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    return arguments


def main(argv=None):
    return report(NAME, run, parse(argv))


if __name__ == "__main__":
    sys.exit(main())
