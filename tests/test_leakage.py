import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import config, libread  # noqa: E402

OUT = ROOT / "build" / "tests" / "leakage"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SOURCES = {"VPWR": True, "VPB": True, "VGND": False, "VNB": False}
INPUTS = ("A1", "A2", "B1", "B2")


def delivered(cell, corner, netlist, levels):
    # every supply and input on a source of its own; the power each delivers at an operating point
    ports = config.ports(netlist, cell)
    options = config.spice_options(config.read_toml(ROOT / "signoff" / "twinsite.toml"))
    lines = [f"* leakage of {cell} from every source", *config.model_lines(PDK_ROOT, corner.process),
             f".include {netlist}", f".temp {corner.temp:g}"]
    voltages = {}
    for port in ports:
        high = SOURCES.get(port, levels.get(port))
        if high is None:
            continue
        voltages[port] = corner.vdd if high else 0.0
        lines.append(f"vsource_{port.lower()} {port.lower()} 0 {voltages[port]:g}")
    lines += [f"xdut {' '.join(port.lower() for port in ports)} {cell}", f".option klu {' '.join(options)}".rstrip(),
              ".control", "op"]
    for port, voltage in voltages.items():
        lines += [f"let power = -i(vsource_{port.lower()}) * {voltage:g}", f'echo "POWER {port} $&power"']
    lines += [".endc", ".end"]
    folder = OUT / f"{cell}_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.sp").write_text("\n".join(lines) + "\n")
    process = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = dict(re.findall(r"^POWER (\S+) (\S+)$", process.stdout, re.M))
    assert set(found) == set(voltages), process.stdout + process.stderr
    return {port: float(value) for port, value in found.items()}


@pytest.mark.parametrize("cell", ["twinsite__a22oi_ad_2", "twinsite__a22oi_ad_4"])
def test_diode_cell_leakage_counts_the_input_sources(cell):
    # at ss the input diodes' reverse current is several times the leakage from VPWR
    corner = config.corners(config.read_toml(ROOT / "signoff" / "twinsite.toml"))["ss"]
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing: make extract"
    power = delivered(cell, corner, netlist, {pin: True for pin in INPUTS})
    assert sum(power[pin] for pin in INPUTS) > power["VPWR"] + power["VPB"]

    library = libread.read_library(ROOT / "lib" / f"twinsite__{corner.suffix}.lib")
    written = library.cells[cell].leakage_states["A1&A2&B1&B2"] * library.units["leakage_power"]
    assert written == pytest.approx(sum(power.values()), rel=0.05, abs=0)
