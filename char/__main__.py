import argparse
import json
import os
import sys
import time
from pathlib import Path

from char import config, deck, logic, run, tables

ERRORS = (config.ConfigError, logic.LogicError, run.RunError, tables.TableError, ValueError)


def characterise(cell, corner_name, arguments):
    settings = config.read_toml(arguments.config)
    corners = config.corners(settings)
    if corner_name not in corners:
        raise config.ConfigError(f"corner {corner_name} is not in {arguments.config} ({', '.join(corners)})")
    corner = corners[corner_name]
    functions = config.cell_functions(arguments.cells)
    if cell not in functions:
        raise config.ConfigError(f"cell {cell} is not in {arguments.cells}")
    function = logic.Function(functions[cell])
    kit = config.cell_kits(arguments.cells)[cell]
    if not kit:
        raise config.ConfigError(f"cell {cell} names no kit cell in {arguments.cells}, so it has no grid")
    netlist = Path(arguments.netlists) / f"{cell}.spice"
    ports = config.ports(netlist, cell)
    grid = config.kit_grid(arguments.pdk_root, corner, kit)
    models = config.model_lines(arguments.pdk_root, corner.process)
    options = config.spice_options(settings)
    area = config.lef_area(Path(arguments.lef) / f"{cell}.lef", cell)

    text, states, points = deck.build(cell, netlist.resolve(), ports, function, corner, grid, models, options)
    folder = Path(arguments.out) / cell / corner.name
    started = time.monotonic()
    log = run.simulate(folder, text)
    seconds = time.monotonic() - started
    leak, arcs = run.parse(log, states, points, corner.vdd)

    result = {
        "cell": cell, "corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
        "area": area, "output": function.output, "function": function.expression, "inputs": function.inputs,
        "index_1": grid[0], "index_2": grid[1],
        "pins": tables.capacitance(function, points, arcs, corner.vdd),
        "leakage": tables.leakage(function, states, leak),
        "arcs": tables.assemble(function, grid, corner.vdd, states, leak, points, arcs),
        "transients": len(points), "seconds": round(seconds, 3),
    }
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def parse(argv):
    parser = argparse.ArgumentParser(description="characterise one extracted cell at one corner")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--config", default=config.ROOT / "signoff" / "twinsite.toml")
    parser.add_argument("--cells", default=config.ROOT / "cells" / "cells.tsv")
    parser.add_argument("--netlists", default=config.ROOT / "build" / "extracted")
    parser.add_argument("--lef", default=config.ROOT / "build" / "lef")
    parser.add_argument("--out", default=config.ROOT / "build" / "char")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    try:
        result = characterise(arguments.cell, arguments.corner, arguments)
    except ERRORS as error:
        print(f"char: error: {error}")
        return 1
    print(f"char: {result['cell']} at {result['corner']}: {result['transients']} transients in "
          f"{result['seconds']:.1f} s, {1000 * result['seconds'] / result['transients']:.1f} ms each")
    return 0


if __name__ == "__main__":
    sys.exit(main())
