import math
import re
from dataclasses import dataclass
from pathlib import Path

from char import config, deck, logic, run

A22OI = "Y = !((A1 & A2) | (B1 & B2))"
A22O = "X = (A1 & A2) | (B1 & B2)"
O22AI = "Y = !((A1 | A2) & (B1 | B2))"
A32OI = "Y = !((A1 & A2 & A3) | (B1 & B2))"
A32O = "X = (A1 & A2 & A3) | (B1 & B2)"


@dataclass(frozen=True)
class Family:
    name: str
    function: str
    cells: tuple
    kit: str

    @property
    def members(self):
        return [*self.cells, self.kit]


@dataclass(frozen=True)
class Beside:
    # a plain cell with a separate diode cell on each of its inputs, as a designer would place them
    cell: str
    diode: str
    inside: str

    @property
    def name(self):
        return f"{self.cell} with {self.diode} on each input"


DIODE = "twinsite__diode_2"
BESIDE_2 = Beside("twinsite__a22oi_2", DIODE, "twinsite__a22oi_ad_2")
BESIDE_4 = Beside("twinsite__a22oi_4", DIODE, "twinsite__a22oi_ad_4")
BESIDE = {item.name: item for item in (BESIDE_2, BESIDE_4)}

# one row per function and drive, each run on its own kit cell's grid
FAMILIES = (
    Family("a22oi", A22OI, ("twinsite__a22oi_min_2", "twinsite__a22oi_2", BESIDE_2.inside, BESIDE_2.name),
           "sky130_fd_sc_hd__a22oi_2"),
    Family("a22oi_4", A22OI, ("twinsite__a22oi_4", BESIDE_4.inside, BESIDE_4.name), "sky130_fd_sc_hd__a22oi_4"),
    Family("a22o", A22O, ("twinsite__a22o_nand_2", "twinsite__a22o_aoi_2"), "sky130_fd_sc_hd__a22o_2"),
    Family("a22o_4", A22O, ("twinsite__a22o_nand_4", "twinsite__a22o_aoi_4"), "sky130_fd_sc_hd__a22o_4"),
    Family("o22ai", O22AI, ("twinsite__o22ai_2",), "sky130_fd_sc_hd__o22ai_2"),
    Family("a32oi", A32OI, ("twinsite__a32oi_2",), "sky130_fd_sc_hd__a32oi_2"),
    Family("a32o", A32O, ("twinsite__a32o_nand_2", "twinsite__a32o_aoi_2"), "sky130_fd_sc_hd__a32o_2"),
)
SUPPLIES = {"VPWR": "vpwr{k}", "VPB": "vpwr{k}", "VGND": "0", "VNB": "0"}
DELAY = 20e-12
# the slew is the kit grid's fourth point; a run lasts long enough for the
# slowest output and its inner nodes to settle, with steps of a 500th of it
SLEW_INDEX = 3
SETTLE = 2e-9
SETTLE_PER_PF = 50e-9
STEPS = 500
FIELDS = ("delay", "slope", "charge", "gate", "vstart", "vend")
FANOUT = 4
FANOUT_PIN = "A1"


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    corner: str
    load: int
    pin: str
    side: int
    edge: str


def nearest(loads, target):
    # index of the load nearest to the target as a ratio, a tie keeping the lower index
    if not loads or not (math.isfinite(target) and target > 0) or min(loads) <= 0:
        raise BenchError(f"no load nearest to {target} among {loads}")
    return min(range(len(loads)), key=lambda index: abs(math.log(loads[index] / target)))


def pin_capacitance(pdk_root, corner, cell, pin):
    path, text = config.kit_cell(pdk_root, corner, cell)
    # the pin's own attributes come before its first group, in any order (the ff library puts input_voltage first)
    match = re.search(rf'pin \("{re.escape(pin)}"\)\s*\{{[^{{}}]*?\bcapacitance\s*:([^;]*);', text)
    if not match:
        raise BenchError(f"kit library {path} has no capacitance of {cell} {pin}")
    try:
        return float(match.group(1).strip())
    except ValueError:
        raise BenchError(f"kit library {path}: capacitance of {cell} {pin} is not a number") from None


def family_grid(family, pdk_root, corner, plot_corner):
    # slew, loads and fanout point from the family's own kit cell at the corner
    grid = config.kit_grid(pdk_root, corner, family.kit)
    if len(grid[0]) <= SLEW_INDEX:
        raise BenchError(f"{family.kit} has {len(grid[0])} slews at {corner.name}, fewer than {SLEW_INDEX + 1}")
    capacitance = pin_capacitance(pdk_root, corner, family.kit, FANOUT_PIN)
    fanout = nearest(grid[1], FANOUT * capacitance)
    large = len(grid[1]) - 1
    loads = list(range(len(grid[1]))) if corner.name == plot_corner else sorted({fanout, large})
    return {"grid": grid, "slew": SLEW_INDEX, "fanout": fanout, "loads": loads, "capacitance": capacitance}


def ports_of(netlists, cell):
    if cell in BESIDE:
        return ports_of(netlists, BESIDE[cell].cell)
    try:
        return config.ports(Path(netlists) / f"{cell}.spice", cell)
    except config.ConfigError as error:
        raise BenchError(str(error)) from None


def parts(cell):
    return [BESIDE[cell].cell, BESIDE[cell].diode] if cell in BESIDE else [cell]


def beside(netlists, name, number, function):
    # the plain cell and one diode cell on each input, under the ports of the plain cell
    item = BESIDE[name]
    ports = ports_of(netlists, item.cell)
    diode_ports = ports_of(netlists, item.diode)
    signals = [port for port in diode_ports if port not in SUPPLIES]
    if len(signals) != 1:
        raise BenchError(f"{item.diode} has {len(signals)} signal pins, expected one")
    lines = [f".subckt beside_{number} {' '.join(ports)}", f"xcell {' '.join(ports)} {item.cell}"]
    for pin in function.inputs:
        nodes = [pin if port == signals[0] else port for port in diode_ports]
        lines.append(f"xdiode_{pin.lower()} {' '.join(nodes)} {item.diode}")
    return lines + [".ends"], f"beside_{number}"


def circuit(corner, cells, netlists, models, options, function):
    lines = [f"* comparison at {corner.name}", *models]
    for part in dict.fromkeys(part for cell in cells for part in parts(cell)):
        lines.append(f".include {Path(netlists).resolve() / (part + '.spice')}")
    lines += [f".temp {corner.temp:g}"]
    names = {}
    for k, cell in enumerate(cells):
        if cell in BESIDE:
            text, names[cell] = beside(netlists, cell, k, function)
            lines += text
    for k, cell in enumerate(cells):
        nodes = []
        for port in ports_of(netlists, cell):
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port].format(k=k))
            elif port in function.inputs or port == function.output:
                # bound by name, so that any port order of the netlist is right
                nodes.append(f"{port.lower()}_{k}")
            else:
                raise BenchError(f"port {port} of {cell} is neither a supply, an input nor {function.output}")
        for pin in function.inputs + [function.output]:
            if f"{pin.lower()}_{k}" not in nodes:
                raise BenchError(f"{cell} has no port {pin}")
        lines.append(f"vvpwr{k} vpwr{k} 0 {corner.vdd:g}")
        for pin in function.inputs:
            lines.append(f"v{pin.lower()}_{k} {pin.lower()}_{k} 0 pwl(0 0 1e-9 0)")
        lines += [f"xdut{k} {' '.join(nodes)} {names.get(cell, cell)}", f"cload{k} {function.output.lower()}_{k} 0 1e-15"]
    lines += [f".option klu {' '.join(options)}".rstrip(), ".end"]
    return "\n".join(lines) + "\n"


def pwl(name, points):
    return f"alter @{name}[pwl] = [ {' '.join(f'{value:.6g}' for point in points for value in point)} ]"


def leakage(corner, count, function):
    # an operating point per input state, the power that VPWR and the input sources deliver
    vdd = corner.vdd
    lines = []
    for number, state in enumerate(function.states()):
        levels = {pin: vdd if value else 0.0 for pin, value in state.items()}
        for k in range(count):
            for pin, level in levels.items():
                lines.append(pwl(f"v{pin.lower()}_{k}", [(0, level), (1e-9, level)]))
        lines.append("op")
        for k in range(count):
            delivered = [(f"vvpwr{k}", vdd)] + [(f"v{pin.lower()}_{k}", level) for pin, level in levels.items()]
            lines += [f"let leak = {deck.power(delivered)}", f'echo "LEAK {corner.name} {number} {k} $&leak"']
        lines.append("destroy all")
    return lines


def control(title, corners, cells, function, grids, slews, loads, folder):
    lines = [f"* comparison of the {title} family", ".control", "set num_threads=1"]
    runs = []
    for corner in corners:
        vdd = corner.vdd
        lines.append(f"source {folder / (corner.name + '.cir')}")

        lines += leakage(corner, len(cells), function)

        slew = grids[corner.name][0][slews[corner.name]]
        ramp = slew * 1e-9 / 0.6
        out = function.output.lower()
        for load in loads[corner.name]:
            cload = grids[corner.name][1][load]
            stop = SETTLE + SETTLE_PER_PF * cload
            for k in range(len(cells)):
                lines.append(f"alter cload{k} {cload}p")
            for pin in function.inputs:
                for side_number, side in enumerate(function.sides(pin)):
                    for edge in ("rise", "fall"):
                        case = Run(corner.name, load, pin, side_number, edge)
                        start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
                        after = function.evaluate({**side, pin: edge == "rise"})
                        out_edge = "rise" if after else "fall"
                        low, high = (0.2 * vdd, 0.8 * vdd) if out_edge == "rise" else (0.8 * vdd, 0.2 * vdd)
                        for k in range(len(cells)):
                            for other, value in side.items():
                                level = vdd if value else 0.0
                                lines.append(pwl(f"v{other.lower()}_{k}", [(0, level), (1e-9, level)]))
                            lines.append(pwl(f"v{pin.lower()}_{k}", [(0, start), (DELAY, start), (DELAY + ramp, end)]))
                        lines.append(f"tran 1p {stop:g} 0 {stop / STEPS:g}")
                        for k in range(len(cells)):
                            lines += [
                                f"meas tran delay trig v({pin.lower()}_{k}) val={vdd / 2:g} {edge}=1 "
                                f"targ v({out}_{k}) val={vdd / 2:g} {out_edge}=1",
                                f"meas tran slope trig v({out}_{k}) val={low:g} {out_edge}=1 "
                                f"targ v({out}_{k}) val={high:g} {out_edge}=1",
                                f"meas tran charge integ i(vvpwr{k}) from=0 to={stop:g}",
                                f"meas tran gate integ i(v{pin.lower()}_{k}) from=0 to={stop:g}",
                                f"let vstart = v({out}_{k})[0]",
                                f"let vend = v({out}_{k})[length(time) - 1]",
                                f'echo "RUN {len(runs)} {k} $&delay $&slope $&charge $&gate $&vstart $&vend"',
                            ]
                        lines.append("destroy all")
                        runs.append(case)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", runs


def parse(log, runs, cells, corners):
    log = Path(log)
    if not log.is_file():
        raise BenchError(f"ngspice output {log} is missing")
    leak = {}
    results = {}
    for number, line in enumerate(log.read_text().splitlines(), 1):
        where = f"{log} line {number}"
        if run.FAILED.search(line):
            raise BenchError(f"{where}: {line.strip()}")
        fields = line.split()
        if not fields or fields[0] not in ("LEAK", "RUN"):
            continue
        size = 5 if fields[0] == "LEAK" else 3 + len(FIELDS)
        if len(fields) != size:
            raise BenchError(f"{where}: garbled result line '{line.strip()}'")
        try:
            if fields[0] == "LEAK":
                key = (fields[1], int(fields[2]), int(fields[3]))
                value = float(fields[4])
            else:
                key = (int(fields[1]), int(fields[2]))
                value = dict(zip(FIELDS, (float(text) for text in fields[3:])))
        except ValueError:
            raise BenchError(f"{where}: '{line.strip()}' holds a field that is not a number") from None
        table = leak if fields[0] == "LEAK" else results
        if key in table:
            raise BenchError(f"{where}: {fields[0]} {key} is repeated")
        table[key] = value
    expected = {(number, k) for number in range(len(runs)) for k in range(len(cells))}
    missing = sorted(expected - set(results))
    if missing:
        raise BenchError(f"{log}: no result for run {missing[0][0]} of cell {cells[missing[0][1]]}, and {len(missing) - 1} more")
    for corner in corners:
        for k in range(len(cells)):
            if not any(key[0] == corner.name and key[2] == k for key in leak):
                raise BenchError(f"{log}: no leakage of {cells[k]} at {corner.name}")
    return leak, results


def simulate(folder, text):
    try:
        return run.simulate(folder, text, "run.sp")
    except run.RunError as error:
        raise BenchError(str(error)) from None


def by_corner(points, key):
    return {name: point[key] for name, point in points.items()}


def measure(folder, netlists, pdk_root, settings, plot_corner="tt", families=FAMILIES):
    # every deck is written before the first run, so a missing netlist or kit cell stops nothing half done
    folder = Path(folder)
    corners = list(config.corners(settings).values())
    options = config.spice_options(settings)
    models = {corner.name: config.model_lines(pdk_root, corner.process) for corner in corners}
    names = [family.name for family in families]
    if len(set(names)) != len(names):
        raise BenchError(f"family names repeat: {', '.join(names)}")
    corner_data = {corner.name: {"vdd": corner.vdd, "temp": corner.temp} for corner in corners}

    grids = [{corner.name: family_grid(family, pdk_root, corner, plot_corner) for corner in corners}
             for family in families]
    planned = []
    for family, points in zip(families, grids):
        function = logic.Function(family.function)
        cells = family.members
        place = folder / family.name
        place.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            text = circuit(corner, cells, netlists, models[corner.name], options, function)
            (place / f"{corner.name}.cir").write_text(text)
        text, runs = control(family.name, corners, cells, function, by_corner(points, "grid"),
                             by_corner(points, "slew"), by_corner(points, "loads"), place.resolve())
        planned.append((family, place, text, runs, points))

    results = []
    for family, place, text, runs, points in planned:
        log = simulate(place, text)
        leak, values = parse(log, runs, family.members, corners)
        results.append({
            "family": family.name, "function": family.function, "kit": family.kit, "cells": family.members,
            "corners": corner_data, "grids": by_corner(points, "grid"), "slew": by_corner(points, "slew"),
            "fanout": by_corner(points, "fanout"), "capacitance": by_corner(points, "capacitance"),
            "loads": by_corner(points, "loads"),
            "runs": [case.__dict__ for case in runs],
            "leakage": [[corner, state, k, value] for (corner, state, k), value in sorted(leak.items())],
            "results": [[number, k, value] for (number, k), value in sorted(values.items())],
        })
    return {"corners": corner_data, "families": results}
