import math
from xml.sax.saxutils import escape

from char import logic
from compare.bench import BESIDE
from compare.figures import curve, ratio, significant

# solid for an output rise, dashed for a fall
EDGES = {"rise": "", "fall": ' stroke-dasharray="6 4"'}
COLOURS = ["#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b"]
PLOT_CORNER = "tt"


def rows(corner, family, first):
    fanout = family["grids"][corner][1][family["fanout"][corner]] * 1000
    large = family["grids"][corner][1][-1] * 1000
    inputs = len(logic.Function(family["function"]).inputs)

    def arc(value):
        return f"{value['pin']} {value['edge']}"

    def timing(name, load):
        # each ratio below sets an arc against the kit's arc of the same output edge
        lines = [(f"worst delay, both output edges, at {load:.1f} fF (ps)",
                  lambda row: row[name]["worst"]["delay"] * 1e12, significant)]
        for out in ("rise", "fall"):
            lines += [
                (f"worst delay, output {out}, at {load:.1f} fF (ps)",
                 lambda row, out=out: row[name][out]["delay"] * 1e12, significant),
                ("its arc", lambda row, out=out: arc(row[name][out]), None),
                ("its output slew (ps)", lambda row, out=out: row[name][out]["slope"] * 1e12, significant),
            ]
        return lines

    def energy(name, load, out):
        return (f"energy per output {out} at {load:.1f} fF (fJ)", lambda row: row[name]["energy"][out] * 1e15,
                significant)

    critical = [("mean critical area, shorts and opens (um2)", lambda row: row["critical"], significant)]
    return [
        ("area (um2)", lambda row: row["area"], significant),
        *(critical if "critical" in first else []),
        ("nodes with two cuts or more", lambda row: row["fraction"], lambda value: f"{value:.2f}"),
        *timing("fanout", fanout),
        *timing("large", large),
        energy("fanout", fanout, "rise"),
        energy("fanout", fanout, "fall"),
        energy("large", large, "rise"),
        energy("large", large, "fall"),
        (f"leakage, mean of {2 ** inputs} states (pW)", lambda row: row["leakage"] * 1e12, significant),
        (f"input capacitance, mean of {inputs} pins (fF)",
         lambda row: sum(row["capacitance"].values()) / len(row["capacitance"]) * 1e15, significant),
        ("input capacitance, largest pin (fF)", lambda row: max(row["capacitance"].values()) * 1e15, significant),
    ]


def inside_rows(inputs, first):
    # figures of a cell with its diodes inside against the plain cell with a diode cell beside each input
    def edge(name, out, figure, scale):
        return lambda row: row[name][out][figure] * scale

    lines = [("area (um2)", lambda row: row["area"])]
    if "critical" in first:
        lines.append(("mean critical area, shorts and opens (um2)", lambda row: row["critical"]))
    lines += [(f"input capacitance of {pin} (fF)", lambda row, pin=pin: row["capacitance"][pin] * 1e15)
              for pin in inputs]
    for name, label in (("fanout", "fanout"), ("large", "large")):
        for out in ("rise", "fall"):
            lines.append((f"worst delay, output {out}, at the {label} load (ps)", edge(name, out, "delay", 1e12)))
        for out in ("rise", "fall"):
            lines.append((f"energy per output {out} at the {label} load (fJ)",
                          lambda row, name=name, out=out: row[name]["energy"][out] * 1e15))
    lines.append(("leakage, mean of all states (pW)", lambda row: row["leakage"] * 1e12))
    return lines


def inside_tables(table, data):
    lines = []
    for family in data["families"]:
        for name in family["cells"]:
            if name not in BESIDE:
                continue
            item = BESIDE[name]
            for corner in family["corners"]:
                grid = family["grids"][corner]
                lines += ["", f"{item.inside} against {name} at {corner}", "",
                          f"Fanout load {grid[1][family['fanout'][corner]] * 1000:.1f} fF and large load "
                          f"{grid[1][-1] * 1000:.1f} fF of the {family['kit']} grid, input slew "
                          f"{grid[0][family['slew'][corner]] * 1000:.1f} ps. The ratio is the cell with its diodes "
                          f"inside over the plain cell with a diode cell beside each input.", "",
                          f"| figure | {item.inside} | {name} | ratio |", "|---|---|---|---|"]
                inside = table[(family["family"], corner, item.inside)]
                outside = table[(family["family"], corner, name)]
                for label, value in inside_rows(sorted(inside["capacitance"]), inside):
                    lines.append(f"| {label} | {significant(value(inside))} | {significant(value(outside))} "
                                 f"| {ratio(value(inside), value(outside))} |")
    return lines


# the NAND-NAND cell of two and of three inputs, each against the kit cell of its family
TOPOLOGY = (("a22o", "twinsite__a22o_nand_2"), ("a32o", "twinsite__a32o_nand_2"))


def topology(table, data, corner="tt"):
    # whether the NAND-NAND cell's penalty grows or shrinks from two inputs to three
    families = {family["family"]: family for family in data["families"]}
    if any(name not in families or cell not in families[name]["cells"] for name, cell in TOPOLOGY):
        return []
    figures = (("area", lambda row: row["area"]),
               ("energy per output rise at the fanout load", lambda row: row["fanout"]["energy"]["rise"]),
               ("energy per output fall at the fanout load", lambda row: row["fanout"]["energy"]["fall"]))
    ratios = {}
    for name, cell in TOPOLOGY:
        kit = families[name]["kit"]
        ratios[name] = [value(table[(name, corner, cell)]) / value(table[(name, corner, kit)])
                        for _, value in figures]
    lines = ["", f"The NAND-NAND cell from two inputs to three at {corner}", "",
             "Each ratio is the NAND-NAND cell over the kit cell of its own family. The penalty grows where the "
             "three-input ratio is the larger.", "",
             f"| figure | {TOPOLOGY[0][1]} to {families['a22o']['kit']} | {TOPOLOGY[1][1]} to "
             f"{families['a32o']['kit']} | penalty |", "|---|---|---|---|"]
    for number, (label, _) in enumerate(figures):
        two, three = ratios["a22o"][number], ratios["a32o"][number]
        trend = "grows" if three > two else "shrinks" if three < two else "stays"
        lines.append(f"| {label} | {two:.2f} | {three:.2f} | {trend} |")
    return lines


def heading(family, corner):
    return f"{family['family']} ({family['function']}) beside {family['kit']} at {corner}"


def diode_rows():
    return [
        ("area (um2)", "area", 1.0),
        ("junction area, from the schematic (um2)", "junction", 1.0),
        ("capacitance at DIODE (fF)", "capacitance", 1e15),
        ("forward current at DIODE = -0.5 V (nA)", "forward_current", 1e9),
        ("reverse current at DIODE = VDD (fA)", "reverse_current", 1e15),
    ]


def diode_tables(diodes, data):
    lines = ["", "The antenna diodes are compared in pairs, each twinsite diode beside the kit's diode of the same "
             "drive, on the same extracted netlists. Forward current is the current into DIODE at an operating "
             "point with DIODE at -0.5 V against VNB, and reverse current the current out of it with DIODE at VDD. "
             "Capacitance is the charge that DIODE takes over a ramp from 0 to VDD in 1 ns, divided by VDD, "
             "which is how the Liberty files and the diode bench measure it. Junction area is the sum of the area "
             "parameters of the cell's diodes in its schematic (cells/ for twinsite, the kit's netlist for the kit). "
             "ngspice puts gmin across every junction, so gmin times VDD of each reverse current, per junction, "
             "is the simulator's and not the junction's."]
    for pair in data:
        cells, kit = pair["cells"], pair["kit"]
        for corner in pair["corners"]:
            header = ["figure"]
            for cell in cells:
                header.append(cell)
                if cell != kit:
                    header.append("to kit")
            vdd = pair["corners"][corner]["vdd"]
            shares = []
            for cell in cells:
                current = pair["gmin"] * vdd * diodes[(pair["name"], corner, cell)]["junctions"]
                shares.append(f"{current * 1e15:.2f} fA in {cell}")
            note = (f"Reverse bias {vdd:.2f} V. Of the reverse current, gmin ({pair['gmin']:g} S) carries "
                    f"{', '.join(shares[:-1])} and {shares[-1]}.")
            lines += ["", f"{pair['name']} (antenna diode on DIODE) beside {kit} at {corner}", "", note, "",
                      "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
            for label, key, scale in diode_rows():
                row = [label]
                reference = diodes[(pair["name"], corner, kit)][key] * scale
                for cell in cells:
                    figure = diodes[(pair["name"], corner, cell)][key] * scale
                    row.append(significant(figure))
                    if cell != kit:
                        row.append(ratio(figure, reference))
                lines.append("| " + " | ".join(row) + " |")
    return lines


def conditions(family, corner):
    grid = family["grids"][corner]
    slew = grid[0][family["slew"][corner]] * 1000
    fanout = grid[1][family["fanout"][corner]] * 1000
    capacitance = family["capacitance"][corner] * 1000
    return (f"Input slew {slew:.1f} ps, the fourth of the {family['kit']} tables. Fanout load {fanout:.1f} fF, "
            f"the point of its grid nearest four times its A1 capacitance of {capacitance:.3f} fF. "
            f"Large load {grid[1][-1] * 1000:.1f} fF, the last point of its grid.")


def markdown(table, data, commit, command, diodes=None):
    corners = list(data["corners"])
    corner_list = " and ".join([", ".join(corners[:-1]), corners[-1]]) if len(corners) > 1 else corners[0]
    lines = [
        f"Made by compare/ at commit {commit} (`{command}`); the lines below are generated, do not edit.",
        "",
        "Each cell is the netlist that `signoff extract signoff/twinsite.toml` writes, the kit's cells too, so "
        "that every cell passes through the same Magic extraction. The cells are compared in families. A family "
        "holds the twinsite cells of one function and drive beside the kit cell of the same function and drive, "
        "and runs at the slew and loads of that kit cell's own Liberty tables, so no figure of one family is "
        f"taken on another family's grid. One ngspice process per family loads its {corner_list} circuits and runs "
        "them in turn with one thread. The input is a straight ramp whose 20 to 80 percent time is the fourth "
        "slew of the kit cell's tables at the corner. Delay is 50 to 50 percent, output slew 20 to 80 percent. "
        "For each input and edge the side state with the largest delay is taken. The Liberty files hold a table for each side state, and a timing tool takes the worst of them. "
        "Of these arcs the worst whose output rises and the worst whose output falls are shown, each with its "
        "output slew, and their ratios are taken to the kit's arc of the same output edge. The worst delay over "
        "both edges is shown against the kit's worst over both edges, without a slew. "
        "Energy is the charge from the cell's own VPWR over the whole run times VDD, the load's charge included, "
        "as a mean over the arcs whose output rises or falls. Leakage is the power that VPWR and the input "
        "sources deliver at an operating point in each input state, as a mean over the states. "
        "Input capacitance is the input source's charge over the swing under the first side state. "
        "Area is the LEF's width times height, the share of nodes with two cuts or more comes from "
        "checks/cuts.py, and the mean critical area for shorts and opens of every layer comes from "
        "reports/critical_area.md. Ratios are to the family's kit cell. Not measured: other slews, hold "
        f"and setup (the cells are combinational), noise, mismatch, temperature or supply beyond the "
        f"{len(corners)} corners, and any yield figure; the report sets no target.",
    ]
    if BESIDE.keys() & {cell for family in data["families"] for cell in family["cells"]}:
        lines += ["", "A cell named with a diode cell on each input is the plain twinsite cell with a separate "
                  "twinsite__diode_2 on each input, as a designer would place them beside it, each diode's DIODE "
                  "joined to its input. Its area is the plain cell's and the diode cells' together, and its share "
                  "of nodes with two cuts or more is counted over all of their nodes. Its other figures come from "
                  "the same runs as every other cell's. The tables after the families set each cell with its "
                  "diodes inside against it."]
    for family in data["families"]:
        cells, kit = family["cells"], family["kit"]
        for corner in family["corners"]:
            header = ["figure"]
            for cell in cells:
                header.append(cell)
                if cell != kit:
                    header.append("to kit")
            lines += ["", heading(family, corner), "", conditions(family, corner), "",
                      "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
            for label, value, form in rows(corner, family, table[(family["family"], corner, kit)]):
                row = [label]
                reference = value(table[(family["family"], corner, kit)])
                for cell in cells:
                    figure = value(table[(family["family"], corner, cell)])
                    row.append(figure if form is None else form(figure))
                    if cell != kit:
                        row.append("" if form is None else ratio(figure, reference))
                lines.append("| " + " | ".join(row) + " |")
    lines += topology(table, data)
    lines += inside_tables(table, data)
    if diodes is not None:
        lines += diode_tables(diodes, data["diodes"])
    return "\n".join(lines) + "\n"


def panel(family, corner, top_edge):
    # one family on its own logarithmic load axis, since the families' grids differ
    width, height, left, bottom, top, right = 640, 400, 70, 50, 40, 200
    curves = [(cell, out, curve(family, corner, k, out)) for k, cell in enumerate(family["cells"]) for out in EDGES]
    loads = [load for _, _, points in curves for load, _ in points]
    delays = [delay for _, _, points in curves for _, delay in points]
    low, high = math.log10(min(loads)), math.log10(max(loads))
    peak = max(delays) * 1e12 * 1.05

    def x(load):
        return left + (math.log10(load) - low) / (high - low) * (width - left - right)

    def y(delay):
        return height - bottom - delay * 1e12 / peak * (height - bottom - top)

    parts = [f'<g id="{family["family"]}" transform="translate(0 {top_edge})">',
             f'<text x="{left}" y="{top - 14}" font-weight="bold">'
             f'{escape(heading(family, corner))}</text>',
             f'<line x1="{left}" y1="{height - bottom}" x2="{width - right}" y2="{height - bottom}" stroke="black"/>',
             f'<line x1="{left}" y1="{top}" x2="{left}" y2="{height - bottom}" stroke="black"/>']
    for load in sorted(set(loads)):
        parts.append(f'<text x="{x(load):.1f}" y="{height - bottom + 15}" text-anchor="middle">{load * 1000:.3g}</text>')
    parts.append(f'<text x="{(left + width - right) / 2:.1f}" y="{height - 12}" text-anchor="middle">'
                 f'load (fF), grid of {family["kit"]}</text>')
    step = 10 ** math.floor(math.log10(peak / 4))
    tick = 0.0
    while tick <= peak:
        parts.append(f'<text x="{left - 6}" y="{y(tick * 1e-12) + 4:.1f}" text-anchor="end">{tick:.0f}</text>')
        tick += step * math.ceil(peak / 5 / step)
    middle = (top + height - bottom) / 2
    parts.append(f'<text x="15" y="{middle:.1f}" transform="rotate(-90 15 {middle:.1f})" '
                 f'text-anchor="middle">worst delay per output edge (ps)</text>')
    for cell, out, points in curves:
        colour = COLOURS[family["cells"].index(cell) % len(COLOURS)]
        path = " ".join(f"{x(load):.1f},{y(delay):.1f}" for load, delay in points)
        parts.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="1.5"{EDGES[out]}>'
                     f"<title>{cell}, output {out}</title></polyline>")

    # legend
    legend = width - right + 10
    for number, cell in enumerate(family["cells"]):
        parts.append(f'<text x="{legend}" y="{top + 15 + 16 * number}" fill="{COLOURS[number % len(COLOURS)]}">'
                     f"{cell}</text>")
    for number, out in enumerate(EDGES):
        row = top + 15 + 16 * (len(family["cells"]) + 1 + number)
        parts.append(f'<line x1="{legend}" y1="{row - 4}" x2="{legend + 30}" y2="{row - 4}" stroke="black" '
                     f'stroke-width="1.5"{EDGES[out]}/>')
        parts.append(f'<text x="{legend + 36}" y="{row}">output {out}</text>')
    parts.append("</g>")
    return parts, height


def svg(data, commit):
    # worst delay of each output edge against load at tt, one panel per family
    width = 640
    body = []
    top_edge = 0
    for family in data["families"]:
        parts, height = panel(family, PLOT_CORNER, top_edge)
        body += parts
        top_edge += height
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{top_edge}" font-family="sans-serif" '
             f'font-size="11">',
             f"<!-- generated by compare/ (python -m compare) at commit {commit}; do not edit -->",
             f'<rect width="{width}" height="{top_edge}" fill="white"/>',
             *body, "</svg>"]
    return "\n".join(parts) + "\n"
