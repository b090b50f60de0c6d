import math

from compare.figures import curve, families, ratio, significant


def rows(corner, data):
    fanout = data["grids"][corner][1][data["fanout"][corner]] * 1000
    large = data["grids"][corner][1][-1] * 1000

    def arc(value):
        return f"{value['pin']} {value['edge']}"

    return [
        ("area (um2)", lambda row: row["area"], significant),
        ("nodes with two cuts or more", lambda row: row["fraction"], lambda value: f"{value:.2f}"),
        (f"worst delay at {fanout:.1f} fF (ps)", lambda row: row["fanout"]["worst"]["delay"] * 1e12, significant),
        ("its arc", lambda row: arc(row["fanout"]["worst"]), None),
        (f"its output slew (ps)", lambda row: row["fanout"]["worst"]["slope"] * 1e12, significant),
        (f"worst delay at {large:.1f} fF (ps)", lambda row: row["large"]["worst"]["delay"] * 1e12, significant),
        ("its arc", lambda row: arc(row["large"]["worst"]), None),
        (f"energy per output rise at {fanout:.1f} fF (fJ)", lambda row: row["fanout"]["rise"] * 1e15, significant),
        (f"energy per output fall at {fanout:.1f} fF (fJ)", lambda row: row["fanout"]["fall"] * 1e15, significant),
        (f"energy per output rise at {large:.1f} fF (fJ)", lambda row: row["large"]["rise"] * 1e15, significant),
        (f"energy per output fall at {large:.1f} fF (fJ)", lambda row: row["large"]["fall"] * 1e15, significant),
        ("leakage, mean of 16 states (pW)", lambda row: row["leakage"] * 1e12, significant),
        ("input capacitance, mean of 4 pins (fF)",
         lambda row: sum(row["capacitance"].values()) / len(row["capacitance"]) * 1e15, significant),
        ("input capacitance, largest pin (fF)", lambda row: max(row["capacitance"].values()) * 1e15, significant),
    ]


def markdown(table, data, commit, command):
    lines = [
        f"Made by compare/ at commit {commit} (`{command}`); the lines below are generated, do not edit.",
        "",
        "Each cell is the netlist that `signoff extract signoff/twinsite.toml` writes, the kit's two cells "
        "too, so that all six are extracted by the same Magic flow. One ngspice process loads the tt and the ss "
        "circuit, each with all six cells, and runs them in turn with one thread. The input is a straight "
        "ramp whose 20 to 80 percent time is the fourth slew of the kit's a22oi_2 tables at the corner. "
        "Delay is 50 to 50 percent, output slew 20 to 80 percent. For each input and edge the side state with "
        "the largest delay is taken, as the Liberty files take it, and the worst of these arcs is shown. "
        "Energy is the charge from the cell's own VPWR over the whole run times VDD, the load's charge included, "
        "as a mean over the arcs whose output rises or falls. Leakage is the mean of an operating point in each "
        "input state. Input capacitance is the input source's charge over the swing under the first side state. "
        "Area is the LEF's width times height, and the share of nodes with two cuts or more comes from "
        "checks/cuts.py. Ratios are to the kit cell of the same function. Not measured: other slews, hold "
        "and setup (the cells are combinational), noise, mismatch, temperature or supply beyond the two corners, "
        "and any yield figure; the report sets no target.",
    ]
    for family, cells, kit, function in families():
        for corner in data["corners"]:
            header = ["figure"]
            for cell in cells:
                header.append(cell)
                if cell != kit:
                    header.append("to kit")
            lines += ["", f"{family} ({function}) at {corner}", "", "| " + " | ".join(header) + " |",
                      "|" + "---|" * len(header)]
            for label, value, form in rows(corner, data):
                row = [label]
                reference = value(table[(corner, kit)])
                for cell in cells:
                    figure = value(table[(corner, cell)])
                    row.append(figure if form is None else form(figure))
                    if cell != kit:
                        row.append("" if form is None else ratio(figure, reference))
                lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n"


def svg(data, commit):
    # worst delay against load at tt, one line per cell, logarithmic load axis
    corner = "tt"
    width, height, left, bottom, top, right = 640, 400, 70, 50, 20, 200
    curves = [(cell, curve(data, corner, k)) for k, cell in enumerate(data["cells"])]
    loads = [load for _, points in curves for load, _ in points]
    delays = [delay for _, points in curves for _, delay in points]
    low, high = math.log10(min(loads)), math.log10(max(loads))
    peak = max(delays) * 1e12 * 1.05

    def x(load):
        return left + (math.log10(load) - low) / (high - low) * (width - left - right)

    def y(delay):
        return height - bottom - delay * 1e12 / peak * (height - bottom - top)

    colours = ["#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b"]
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="11">',
             f"<!-- generated by compare/ (python -m compare) at commit {commit}; do not edit -->",
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<line x1="{left}" y1="{height - bottom}" x2="{width - right}" y2="{height - bottom}" stroke="black"/>',
             f'<line x1="{left}" y1="{top}" x2="{left}" y2="{height - bottom}" stroke="black"/>']
    for load in sorted(set(loads)):
        parts.append(f'<text x="{x(load):.1f}" y="{height - bottom + 15}" text-anchor="middle">{load * 1000:.3g}</text>')
    parts.append(f'<text x="{(left + width - right) / 2:.1f}" y="{height - 12}" text-anchor="middle">load (fF), tt</text>')
    step = 10 ** math.floor(math.log10(peak / 4))
    tick = 0.0
    while tick <= peak:
        parts.append(f'<text x="{left - 6}" y="{y(tick * 1e-12) + 4:.1f}" text-anchor="end">{tick:.0f}</text>')
        tick += step * math.ceil(peak / 5 / step)
    parts.append(f'<text x="15" y="{(top + height - bottom) / 2:.1f}" transform="rotate(-90 15 {(top + height - bottom) / 2:.1f})" '
                 f'text-anchor="middle">worst delay (ps)</text>')
    for number, (cell, points) in enumerate(curves):
        colour = colours[number % len(colours)]
        path = " ".join(f"{x(load):.1f},{y(delay):.1f}" for load, delay in points)
        parts.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
        parts.append(f'<text x="{width - right + 10}" y="{top + 15 + 16 * number}" fill="{colour}">{cell}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"
