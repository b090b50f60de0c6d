import argparse
import itertools
import json
import os
import sys
import time
from pathlib import Path

from char import config, run
from char.deck import power

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
SUPPLY = "vvpwr"
# the pin ramps from rail to rail between START and START + RAMP, and its
# charge is counted up to STOP, as in the diode bench
START = 100e-12
RAMP = 1e-9
STOP = 2.1e-9
STEP = 10e-12
FIELDS = {"LEAK": 2, "CAP": 3}


class PinError(Exception):
    pass


def signal_pins(ports, cell):
    pins = [port for port in ports if port not in SUPPLIES]
    if not pins:
        raise PinError(f"{cell} has no port besides its supplies")
    if len(set(ports)) != len(ports):
        raise PinError(f"{cell} names a port twice: {' '.join(ports)}")
    return pins


def states(pins):
    return [dict(zip(pins, values)) for values in itertools.product((False, True), repeat=len(pins))]


def when(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def source(pin):
    return f"v{pin.lower()}"


def level(state, pin, vdd):
    return vdd if state[pin] else 0.0


def build(cell, netlist, ports, corner, models, options):
    vdd = corner.vdd
    pins = signal_pins(ports, cell)
    nodes = [SUPPLIES.get(port, port.lower()) for port in ports]
    lines = [f"* pin capacitance and leakage of {cell} at {corner.name}", *models, f".include {netlist}",
             f".temp {corner.temp:g}", f"{SUPPLY} vpwr 0 {vdd:g}"]
    lines += [f"{source(pin)} {pin.lower()} 0 pwl(0 0 1e-9 0)" for pin in pins]
    lines += [f"xdut {' '.join(nodes)} {cell}", f".option klu {' '.join(options)}".rstrip(), ".control",
              "set num_threads=1", "let leak = 0"]

    # leakage: power from every source at an operating point per state
    every = states(pins)
    for number, state in enumerate(every):
        for pin in pins:
            value = level(state, pin, vdd)
            lines.append(f"alter @{source(pin)}[pwl] = [ 0 {value:g} 1e-9 {value:g} ]")
        delivered = [(SUPPLY, vdd)] + [(source(pin), level(state, pin, vdd)) for pin in pins]
        lines += ["op", f"let leak = {power(delivered)}", f'echo "LEAK {number} $&leak"', "destroy all"]

    # capacitance: the source's charge over a full swing, the other pins low
    for pin in pins:
        for other in pins:
            if other != pin:
                lines.append(f"alter @{source(other)}[pwl] = [ 0 0 1e-9 0 ]")
        for edge, (first, last) in (("rise", (0.0, vdd)), ("fall", (vdd, 0.0))):
            lines += [f"alter @{source(pin)}[pwl] = [ 0 {first:g} {START:g} {first:g} {START + RAMP:g} {last:g} ]",
                      f"tran 1p {STOP:g} 0 {STEP:g}",
                      f"meas tran charge integ i({source(pin)}) from=0 to={STOP:g}",
                      f'echo "CAP {pin} {edge} $&charge"', "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", pins, every


def parse(log, pins, every):
    log = Path(log)
    if not log.is_file():
        raise run.RunError(f"ngspice output {log} is missing")
    leak = {}
    charges = {}
    for number, line in enumerate(log.read_text().splitlines(), 1):
        where = f"{log} line {number}"
        if run.FAILED.search(line):
            raise run.RunError(f"{where}: {line.strip()}")
        fields = line.split()
        if not fields or fields[0] not in FIELDS:
            continue
        kind = fields[0]
        if len(fields) != 1 + FIELDS[kind]:
            raise run.RunError(f"{where}: garbled result line '{line.strip()}'")
        if kind == "LEAK":
            if not fields[1].isdigit() or int(fields[1]) >= len(every):
                raise run.RunError(f"{where}: no state {fields[1]}")
            key, table = int(fields[1]), leak
        else:
            if fields[1] not in pins or fields[2] not in ("rise", "fall"):
                raise run.RunError(f"{where}: no pin {fields[1]} with an edge {fields[2]}")
            key, table = (fields[1], fields[2]), charges
        if key in table:
            raise run.RunError(f"{where}: {kind} {' '.join(fields[1:-1])} is repeated")
        table[key] = run.number(fields[-1], where)

    missing = [str(number) for number in range(len(every)) if number not in leak]
    if missing:
        raise run.RunError(f"{log}: no leakage for states {', '.join(missing)}")
    missing = [f"{pin} {edge}" for pin in pins for edge in ("rise", "fall") if (pin, edge) not in charges]
    if missing:
        raise run.RunError(f"{log}: no charge for {', '.join(missing)}")
    return leak, charges


def capacitance(pins, charges, vdd):
    # in pF; the source delivers charge on a rise and takes it back on a fall
    found = {}
    for pin in pins:
        for edge, sign in (("rise", -1), ("fall", 1)):
            value = sign * charges[(pin, edge)] / vdd * 1e12
            if value <= 0:
                raise run.RunError(f"{pin} {edge}: the source's charge {charges[(pin, edge)]:g} C has the wrong sign")
            found.setdefault(pin, {})[f"{edge}_capacitance"] = value
    return found


def characterise(cell, corner_name, arguments):
    settings = config.read_toml(arguments.config)
    corners = config.corners(settings)
    if corner_name not in corners:
        raise config.ConfigError(f"corner {corner_name} is not in {arguments.config} ({', '.join(corners)})")
    corner = corners[corner_name]
    functions = config.cell_functions(arguments.cells)
    if cell not in functions:
        raise config.ConfigError(f"cell {cell} is not in {arguments.cells}")
    if functions[cell]:
        raise config.ConfigError(f"cell {cell} has a function, so python -m char characterises it")
    netlist = Path(arguments.netlists) / f"{cell}.spice"
    ports = config.ports(netlist, cell)
    models = config.model_lines(arguments.pdk_root, corner.process)
    options = config.spice_options(settings)
    area = config.lef_area(Path(arguments.lef) / f"{cell}.lef", cell)

    text, pins, every = build(cell, netlist.resolve(), ports, corner, models, options)
    folder = Path(arguments.out) / cell / corner.name
    started = time.monotonic()
    log = run.simulate(folder, text)
    seconds = time.monotonic() - started
    leak, charges = parse(log, pins, every)

    result = {
        "cell": cell, "kind": "pins", "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
        "temp": corner.temp, "area": area, "inputs": pins,
        "pins": capacitance(pins, charges, corner.vdd),
        "leakage": [{"when": when(state), "value": leak[number] * 1e9} for number, state in enumerate(every)],
        "transients": 2 * len(pins), "seconds": round(seconds, 3),
    }
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m char.pin",
                                     description="pin capacitance and leakage of one extracted cell without logic")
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
    arguments = parse_arguments(argv)
    try:
        result = characterise(arguments.cell, arguments.corner, arguments)
    except (config.ConfigError, run.RunError, PinError) as error:
        print(f"char.pin: error: {error}")
        return 1
    pins = ", ".join(f"{pin} {(values['rise_capacitance'] + values['fall_capacitance']) / 2 * 1000:.4f} fF"
                     for pin, values in result["pins"].items())
    print(f"char.pin: {result['cell']} at {result['corner']}: {pins}, in {result['seconds']:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
