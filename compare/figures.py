import math
import re
from pathlib import Path

from char import config, logic
from compare.bench import BESIDE, BenchError

KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
CUTS_ROW = re.compile(r"^(\S+)\s+(min|relaxed|kit)\s+(\d+)\s+(\d+)\s+\d+\s+\d+\s+(\d\.\d\d)\s")


def worst(arcs):
    # the arc with the largest delay; ties keep the first
    if not arcs:
        raise BenchError("no arc to pick from")
    return max(arcs, key=lambda arc: arc["delay"])


def slowest(arcs, out):
    # the worst arc whose output moves in the given direction
    picked = [arc for arc in arcs if arc["out"] == out]
    if not picked:
        raise BenchError(f"no arc with an output {out}")
    return worst(picked)


def timing(arcs):
    # each output edge keeps its own worst arc, because a rising slew set against a falling one describes no arc
    energy = {}
    for out in ("rise", "fall"):
        values = [arc["energy"] for arc in arcs if arc["out"] == out]
        if not values:
            raise BenchError(f"no arc with an output {out}")
        energy[out] = sum(values) / len(values)
    return {"worst": worst(arcs), "rise": slowest(arcs, "rise"), "fall": slowest(arcs, "fall"),
            "energy": energy, "arcs": arcs}


def arcs_of(data, corner, load, k):
    # per input and input edge, the side state with the largest delay, which a timing tool takes from the Liberty
    vdd = data["corners"][corner]["vdd"]
    picked = {}
    for number, cell, value in data["results"]:
        run = data["runs"][number]
        if cell != k or run["corner"] != corner or run["load"] != load:
            continue
        key = (run["pin"], run["edge"])
        out_edge = "rise" if value["vend"] > value["vstart"] else "fall"
        arc = {"pin": run["pin"], "edge": run["edge"], "out": out_edge, "side": run["side"],
               "delay": value["delay"], "slope": value["slope"], "energy": -value["charge"] * vdd,
               "gate": abs(value["gate"])}
        if key not in picked or arc["delay"] > picked[key]["delay"]:
            picked[key] = arc
    if not picked:
        raise BenchError(f"no runs of cell {k} at {corner}, load {load}")
    return sorted(picked.values(), key=lambda arc: (arc["pin"], arc["edge"]))


def capacitance(data, corner, load, k):
    # charge over swing of each input under its first side state, mean of both edges, in F
    vdd = data["corners"][corner]["vdd"]
    charges = {}
    for number, cell, value in data["results"]:
        run = data["runs"][number]
        if cell == k and run["corner"] == corner and run["load"] == load and run["side"] == 0:
            charges.setdefault(run["pin"], []).append(abs(value["gate"]) / vdd)
    return {pin: sum(values) / len(values) for pin, values in sorted(charges.items())}


def leakage(data, corner, k):
    values = [value for name, state, cell, value in data["leakage"] if name == corner and cell == k]
    if not values:
        raise BenchError(f"no leakage of cell {k} at {corner}")
    return sum(values) / len(values)


def area(cell, lef_dir, pdk_root):
    path = Path(pdk_root) / KIT_LEF if cell.startswith("sky130_fd_sc_hd__") else Path(lef_dir) / f"{cell}.lef"
    try:
        return config.lef_area(path, cell)
    except config.ConfigError as error:
        raise BenchError(str(error)) from None


def fractions(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"cut counts {path} are missing; run make checks")
    found = {}
    for line in path.read_text().splitlines():
        match = CUTS_ROW.match(line)
        if match:
            found[match.group(1)] = (int(match.group(3)), int(match.group(4)), float(match.group(5)))
    return found


def counted_parts(cell, inputs):
    # a plain cell with a diode cell on each input is made of all of them
    if cell in BESIDE:
        return [(BESIDE[cell].cell, 1), (BESIDE[cell].diode, inputs)]
    return [(cell, 1)]


def whole_area(cell, lef_dir, pdk_root, inputs):
    return sum(area(part, lef_dir, pdk_root) * number for part, number in counted_parts(cell, inputs))


def whole_fraction(cell, counts, inputs):
    # nodes with two cuts or more over all nodes, of the plain cell and its diode cells together
    parts = counted_parts(cell, inputs)
    for part, _ in parts:
        if part not in counts:
            raise BenchError(f"the cut counts have no row for {part}")
    if len(parts) == 1:
        return counts[cell][2]
    nodes = sum(counts[part][0] * number for part, number in parts)
    redundant = sum(counts[part][1] * number for part, number in parts)
    return round(redundant / nodes, 2)


def critical_areas(path):
    # total mean critical area of each cell, from the table "In all" of the critical-area report
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"critical-area report {path} is missing; run make critical-area")
    lines = path.read_text().splitlines()
    headers = [number for number, line in enumerate(lines)
               if line.startswith("| cell |") and "| total |" in line]
    if len(headers) != 1:
        raise BenchError(f"{path} has {len(headers)} tables with a total column, not one")
    columns = [field.strip() for field in lines[headers[0]].strip().strip("|").split("|")]
    found = {}
    for number, line in enumerate(lines[headers[0] + 2:], headers[0] + 3):
        if not line.startswith("|"):
            break
        fields = [field.strip() for field in line.strip().strip("|").split("|")]
        if len(fields) != len(columns):
            raise BenchError(f"{path} line {number}: {len(fields)} fields where the header has {len(columns)}")
        row = dict(zip(columns, fields))
        try:
            found[row["cell"]] = float(row["total"])
        except ValueError:
            raise BenchError(f"{path} line {number}: total '{row['total']}' is not a number") from None
    if not found:
        raise BenchError(f"{path}: the table with a total column has no rows")
    return found


def whole_critical(cell, areas, inputs):
    parts = counted_parts(cell, inputs)
    for part, _ in parts:
        if part not in areas:
            raise BenchError(f"the critical-area report has no row for {part}")
    return sum(areas[part] * number for part, number in parts)


def summarise(data, lef_dir, pdk_root, cuts, critical=None):
    # rows keyed by family, corner and cell, each from its own family's runs and grid
    counts = fractions(cuts)
    areas = critical_areas(critical) if critical is not None else None
    table = {}
    for family in data["families"]:
        for corner in family["corners"]:
            fanout = family["fanout"][corner]
            large = len(family["grids"][corner][1]) - 1
            inputs = len(logic.Function(family["function"]).inputs)
            for k, cell in enumerate(family["cells"]):
                row = {"area": whole_area(cell, lef_dir, pdk_root, inputs),
                       "fraction": whole_fraction(cell, counts, inputs), "leakage": leakage(family, corner, k)}
                if areas is not None:
                    row["critical"] = whole_critical(cell, areas, inputs)
                for name, load in (("fanout", fanout), ("large", large)):
                    row[name] = timing(arcs_of(family, corner, load, k))
                row["capacitance"] = capacitance(family, corner, fanout, k)
                table[(family["family"], corner, cell)] = row
    return table


def curve(family, corner, k, out):
    # worst delay of one output edge at each load that was run
    points = []
    for load in family["loads"][corner]:
        points.append((family["grids"][corner][1][load], slowest(arcs_of(family, corner, load, k), out)["delay"]))
    return points


def ratio(value, reference):
    return "-" if reference == 0 else f"{value / reference:.2f}"


def significant(value, digits=3):
    if value == 0:
        return "0"
    return f"{value:.{max(digits - 1 - int(math.floor(math.log10(abs(value)))), 0)}f}"
