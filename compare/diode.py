import re
from dataclasses import dataclass
from pathlib import Path

from benches import kit_diode
from char import config, run
from compare.bench import BenchError, pin_capacitance, ports_of, simulate
from compare.figures import area

PIN = "DIODE"
SUPPLIES = {"VPWR": "vpwr{k}", "VPB": "vpwr{k}", "VGND": "0", "VNB": "0"}
# forward bias half a volt below VNB, reverse bias at VDD, and a ramp from 0 to
# VDD whose charge is counted to STOP, as in the diode bench
FORWARD = -0.5
START = 100e-12
RAMP = 1e-9
STOP = 2.1e-9
STEP = 10e-12
FIELDS = ("forward", "reverse", "charge")
# upper case, apart from the lower-case lines that meas prints
TAGS = [field.upper() for field in FIELDS]
BENCH = config.ROOT / "benches" / "diode.sp"
BENCH_CORNER = "tt"
BENCH_FIGURES = ("forward_current", "reverse_current")
# the bench binds its instance by position, in the kit's port order
BENCH_PORTS = ["DIODE", "VGND", "VNB", "VPB", "VPWR"]
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
JUNCTION = "sky130_fd_pr__diode_"
# the schematics write a junction's area 1e12 times its value in um2, as the
# kit's own netlist does; the extracted netlists write it in um2
SCHEMATIC_AREA = 1e-12
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
# ngspice's own gmin, where the options set none
GMIN = 1e-12


@dataclass(frozen=True)
class Pair:
    name: str
    cells: tuple
    kit: str

    @property
    def members(self):
        return [*self.cells, self.kit]


PAIRS = (Pair("diode", ("twinsite__diode_2",), "sky130_fd_sc_hd__diode_2"),)


def circuit(corner, cells, netlists, models, options):
    lines = [f"* antenna diodes at {corner.name}", *models]
    for cell in cells:
        lines.append(f".include {Path(netlists).resolve() / (cell + '.spice')}")
    lines += [f".temp {corner.temp:g}"]
    for k, cell in enumerate(cells):
        nodes = []
        for port in ports_of(netlists, cell):
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port].format(k=k))
            elif port == PIN:
                nodes.append(f"diode_{k}")
            else:
                raise BenchError(f"port {port} of {cell} is neither a supply nor {PIN}")
        if f"diode_{k}" not in nodes:
            raise BenchError(f"{cell} has no port {PIN}")
        lines += [f"vvpwr{k} vpwr{k} 0 {corner.vdd:g}", f"vdiode_{k} diode_{k} 0 pwl(0 0 1e-9 0)",
                  f"xdut{k} {' '.join(nodes)} {cell}"]
    lines += [f".option klu {' '.join(options)}".rstrip(), ".end"]
    return "\n".join(lines) + "\n"


def control(corners, cells, folder):
    lines = ["* comparison of the antenna diodes", ".control", "set num_threads=1"]
    for corner in corners:
        vdd = corner.vdd
        lines.append(f"source {folder / (corner.name + '.cir')}")
        for name, value in (("forward", FORWARD), ("reverse", vdd)):
            lines += [f"alter @vdiode_{k}[pwl] = [ 0 {value:g} 1e-9 {value:g} ]" for k in range(len(cells))]
            lines.append("op")
            for k in range(len(cells)):
                lines += [f"let current = i(vdiode_{k})", f'echo "{name.upper()} {corner.name} {k} $&current"']
            lines.append("destroy all")
        lines += [f"alter @vdiode_{k}[pwl] = [ 0 0 {START:g} 0 {START + RAMP:g} {vdd:g} ]" for k in range(len(cells))]
        lines.append(f"tran 1p {STOP:g} 0 {STEP:g}")
        for k in range(len(cells)):
            lines += [f"meas tran charge integ i(vdiode_{k}) from=0 to={STOP:g}",
                      f'echo "CHARGE {corner.name} {k} $&charge"']
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log, cells, corners):
    log = Path(log)
    if not log.is_file():
        raise BenchError(f"ngspice output {log} is missing")
    names = {corner.name for corner in corners}
    found = {}
    for number, line in enumerate(log.read_text().splitlines(), 1):
        where = f"{log} line {number}"
        if run.FAILED.search(line):
            raise BenchError(f"{where}: {line.strip()}")
        fields = line.split()
        if not fields or fields[0] not in TAGS:
            continue
        if len(fields) != 4 or fields[1] not in names or not fields[2].isdigit() or int(fields[2]) >= len(cells):
            raise BenchError(f"{where}: garbled result line '{line.strip()}'")
        key = (fields[1], int(fields[2]), fields[0].lower())
        if key in found:
            raise BenchError(f"{where}: {fields[0]} {fields[1]} {fields[2]} is repeated")
        try:
            found[key] = run.number(fields[3], where)
        except run.RunError as error:
            raise BenchError(str(error)) from None
    missing = [f"{name} of {cells[k]} at {corner}" for corner in sorted(names) for k in range(len(cells))
               for name in FIELDS if (corner, k, name) not in found]
    if missing:
        raise BenchError(f"{log}: no {missing[0]}, and {len(missing) - 1} more missing")
    return found


def figures(found, cells, corners):
    # forward current into DIODE, reverse current out of it and charge over the swing, each positive
    results = {}
    for corner in corners:
        for k, cell in enumerate(cells):
            values = {"forward_current": found[(corner.name, k, "forward")],
                      "reverse_current": -found[(corner.name, k, "reverse")],
                      "capacitance": -found[(corner.name, k, "charge")] / corner.vdd}
            for name, value in values.items():
                if value <= 0:
                    raise BenchError(f"{cell} at {corner.name}: {name} {value:g} has the wrong sign")
            results.setdefault(corner.name, {})[cell] = values
    return results


def bench_deck(corner, models, options, netlist, cell, text):
    # the deck that make kit-diode runs, which is the diode bench as signoff runs it
    try:
        return kit_diode.deck(corner, models, options, netlist, cell, text)
    except kit_diode.KitError as error:
        raise BenchError(str(error)) from None


def bench_figures(log):
    log = Path(log)
    if not log.is_file():
        raise BenchError(f"ngspice output {log} is missing")
    found = {}
    for number, line in enumerate(log.read_text().splitlines(), 1):
        if run.FAILED.search(line):
            raise BenchError(f"{log} line {number}: {line.strip()}")
        match = FIGURE.match(line)
        if match and match.group(1) in BENCH_FIGURES:
            try:
                found[match.group(1)] = run.number(match.group(2), f"{log} line {number}")
            except run.RunError as error:
                raise BenchError(str(error)) from None
    missing = [name for name in BENCH_FIGURES if name not in found]
    if missing:
        raise BenchError(f"{log} has no {', '.join(missing)}")
    return found


def gmin(options):
    # ngspice puts gmin across every junction, which shows in the reverse current
    values = [option.split("=", 1)[1] for option in options if option.lower().startswith("gmin=")]
    if len(values) > 1:
        raise BenchError(f"the [spice] options set gmin {len(values)} times")
    try:
        return float(values[0]) if values else GMIN
    except ValueError:
        raise BenchError(f"the [spice] options' gmin {values[0]!r} is not a number") from None


def junction(path, cell, scale):
    # sum of the area parameters of the cell's diodes, in um2, and their count
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"netlist {path} is missing")
    inside = False
    total = 0.0
    count = 0
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            inside = True
            continue
        if inside and fields and fields[0].lower() == ".ends":
            break
        if inside and fields and fields[0][0].lower() == "x" and any(field.startswith(JUNCTION) for field in fields):
            areas = [field.split("=", 1)[1] for field in fields if field.lower().startswith("area=")]
            if len(areas) != 1:
                raise BenchError(f"{path}: diode {fields[0]} of {cell} has no area parameter")
            try:
                total += float(areas[0]) * scale
            except ValueError:
                raise BenchError(f"{path}: area of diode {fields[0]} of {cell} is not a number") from None
            count += 1
    if not inside:
        raise BenchError(f"netlist {path} has no .subckt {cell}")
    if not count:
        raise BenchError(f"{path}: {cell} has no diode")
    return total, count


def schematic(cell, pdk_root):
    if cell.startswith("sky130_fd_sc_hd__"):
        return Path(pdk_root) / KIT_SPICE
    return config.ROOT / "cells" / f"{cell}.spice"


def measure(folder, netlists, pdk_root, settings, pairs=PAIRS):
    # every deck is written before the first run, as for the families
    folder = Path(folder)
    corners = list(config.corners(settings).values())
    options = config.spice_options(settings)
    conductance = gmin(options)
    models = {corner.name: config.model_lines(pdk_root, corner.process) for corner in corners}
    if BENCH_CORNER not in models:
        raise BenchError(f"the diode bench runs at {BENCH_CORNER}, which the configuration does not name")
    bench_corner = next(corner for corner in corners if corner.name == BENCH_CORNER)
    if not BENCH.is_file():
        raise BenchError(f"the diode bench {BENCH} is missing")
    planned = []
    for pair in pairs:
        place = folder / pair.name
        place.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            (place / f"{corner.name}.cir").write_text(
                circuit(corner, pair.members, netlists, models[corner.name], options))
        capacitance = {corner.name: pin_capacitance(pdk_root, corner, pair.kit, PIN) for corner in corners}
        benches = {}
        for cell in pair.members:
            if ports_of(netlists, cell) != BENCH_PORTS:
                raise BenchError(f"{cell} has the ports {' '.join(ports_of(netlists, cell))}, but the diode bench "
                                 f"binds {' '.join(BENCH_PORTS)} in that order")
            netlist = (Path(netlists) / f"{cell}.spice").resolve()
            benches[cell] = bench_deck(bench_corner, models[BENCH_CORNER], options, netlist, cell, BENCH.read_text())
        planned.append((pair, place, control(corners, pair.members, place.resolve()), benches, capacitance))

    results = []
    for pair, place, text, benches, capacitance in planned:
        found = parse(simulate(place, text), pair.members, corners)
        second = {}
        for cell, deck in benches.items():
            second[cell] = bench_figures(simulate(place / "bench" / cell, deck))
        results.append({
            "name": pair.name, "cells": pair.members, "kit": pair.kit,
            "corners": {corner.name: {"vdd": corner.vdd, "temp": corner.temp} for corner in corners},
            "results": figures(found, pair.members, corners), "kit_capacitance": capacitance, "gmin": conductance,
            "bench": {"corner": BENCH_CORNER, "results": second},
        })
    return results


def rows(data, netlists, lef_dir, pdk_root):
    # keyed by pair, corner and cell; the junction area is the same at every corner
    table = {}
    for pair in data:
        for cell in pair["cells"]:
            extracted, count = junction(Path(netlists) / f"{cell}.spice", cell, 1.0)
            drawn = {"area": area(cell, lef_dir, pdk_root),
                     "junction": junction(schematic(cell, pdk_root), cell, SCHEMATIC_AREA)[0],
                     "extracted_junction": extracted, "junctions": count}
            for corner in pair["corners"]:
                table[(pair["name"], corner, cell)] = {**drawn, **pair["results"][corner][cell]}
    return table
