import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import config, run  # noqa: E402

from benches.diode_ratio import RatioError, figures  # noqa: E402

DECK = ROOT / "benches" / "diode.sp"
CELL = "twinsite__diode_2"
KIT = "sky130_fd_sc_hd__diode_2"
PORTS = ["DIODE", "VGND", "VNB", "VPB", "VPWR"]
FIGURES = ("forward_current", "reverse_current", "capacitance")
# the limits of twinsite__diode_2 as multiples of the kit's figures
LIMITS = {"forward_current": ("at least", 1), "reverse_current": ("at most", 10), "capacitance": ("at most", 3)}


class KitError(Exception):
    pass


def deck(corner, models, options, netlist, cell, text):
    # the bench as signoff runs it, with the instance pointed at cell
    lines = text.splitlines()
    body = []
    instances = 0
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0][0].lower() == "x" and fields[-1] == CELL:
            line = " ".join(fields[:-1] + [cell])
            instances += 1
        if fields and fields[0].lower() == ".end":
            break
        body.append(line)
    if instances != 1:
        raise KitError(f"the bench has {instances} instances of {CELL}, expected one")
    header = [f"* run at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C", *models,
              f".option {' '.join(['seed=1', *options])}", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}", f".include {netlist}"]
    return "\n".join(header + body + [".end", ""])


def measure(corner, models, options, netlist, cell, folder):
    text = deck(corner, models, options, netlist, cell, DECK.read_text())
    try:
        log = run.simulate(folder, text, "run.sp")
    except run.RunError as error:
        raise KitError(str(error)) from None
    for count, line in enumerate(log.read_text().splitlines(), 1):
        if run.FAILED.search(line):
            raise KitError(f"{log} line {count}: {line.strip()}")
    try:
        found = figures(log)
    except RatioError as error:
        raise KitError(str(error)) from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise KitError(f"{log} has no {', '.join(missing)}")
    return {name: found[name] for name in FIGURES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="the kit's diode_2 in the diode bench, and the limits it sets")
    parser.add_argument("--cell", default=KIT)
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice")
    parser.add_argument("--corners", nargs="+", help="default: every corner of signoff/twinsite.toml")
    parser.add_argument("--out", default=ROOT / "build" / "kit_diode")
    arguments = parser.parse_args(argv)
    netlist = Path(arguments.netlist or ROOT / "build" / "extracted" / f"{arguments.cell}.spice").resolve()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    try:
        settings = config.read_toml(ROOT / "signoff" / "twinsite.toml")
        corners = config.corners(settings)
        options = config.spice_options(settings)
        ports = config.ports(netlist, arguments.cell)
        if ports != PORTS:
            raise KitError(f"{netlist}: ports {' '.join(ports)}, expected {' '.join(PORTS)}")
        arguments.corners = arguments.corners or list(corners)
        unknown = [name for name in arguments.corners if name not in corners]
        if unknown:
            raise KitError(f"no corner {', '.join(unknown)} in signoff/twinsite.toml")

        # one corner after the other, one ngspice process with one thread each
        results = {}
        for name in arguments.corners:
            corner = corners[name]
            models = config.model_lines(pdk_root, corner.process)
            results[name] = measure(corner, models, options, netlist, arguments.cell, Path(arguments.out) / name)
    except (config.ConfigError, KitError) as error:
        print(f"kit_diode: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.cell} in benches/diode.sp, netlist {netlist}")
    print(f"{'corner':<8}" + "".join(f"{name:>20}" for name in FIGURES))
    for name, result in results.items():
        print(f"{name:<8}" + "".join(f"{result[figure]:>20.6g}" for figure in FIGURES))
    if arguments.cell != KIT:
        return 0
    print(f"limits for {CELL}")
    print(f"{'corner':<8}" + "".join(f"{name:>20}" for name in FIGURES))
    for name, result in results.items():
        cells = [f"{LIMITS[figure][0]} {LIMITS[figure][1] * result[figure]:.6g}" for figure in FIGURES]
        print(f"{name:<8}" + "".join(f"{text:>20}" for text in cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
