import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import config, libread, liberty, pin, run  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELL = "twinsite__linear_2"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TT = config.Corner("tt", "tt", 1.8, 25.0)
QUIET = {**os.environ, "PYTHONDONTWRITEBYTECODE": "1"}
HEADER = "cell\tfunction\ttopology\trules\tkit"
# the stand-in's values, from its elements
FARAD = 2e-15
OHM = 1e10


@pytest.fixture
def inputs(tmp_path):
    # netlist, LEF and cell table of the linear stand-in, as the Makefile lays them out
    for folder in ("netlists", "lef"):
        (tmp_path / folder).mkdir()
    shutil.copy(CASES / "char_pin_linear.spice", tmp_path / "netlists" / f"{CELL}.spice")
    shutil.copy(CASES / "char_pin_linear.lef", tmp_path / "lef" / f"{CELL}.lef")
    (tmp_path / "cells.tsv").write_text(f"{HEADER}\n{CELL}\t\tantenna diode\trelaxed\t\n")
    return tmp_path


def command(folder, cell=CELL, corner="tt"):
    return [sys.executable, "-m", "char.pin", cell, corner, "--cells", str(folder / "cells.tsv"),
            "--netlists", str(folder / "netlists"), "--lef", str(folder / "lef"), "--out", str(folder / "out")]


def characterise(folder, cell=CELL, corner="tt"):
    return subprocess.run(command(folder, cell, corner), cwd=ROOT, env=QUIET, capture_output=True, text=True,
                          timeout=120)


# the measurement against a circuit of known elements

def test_linear_capacitor_and_resistor(inputs):
    process = characterise(inputs)
    assert process.returncode == 0, process.stdout + process.stderr
    result = json.loads((inputs / "out" / CELL / "tt" / "result.json").read_text())
    assert result["kind"] == "pins" and result["inputs"] == ["DIODE"]
    assert result["area"] == pytest.approx(0.92 * 5.44)
    for edge in ("rise", "fall"):
        assert result["pins"]["DIODE"][f"{edge}_capacitance"] * 1e-12 == pytest.approx(FARAD, rel=0.01)
    leakage = {entry["when"]: entry["value"] * 1e-9 for entry in result["leakage"]}
    assert leakage["DIODE"] == pytest.approx(1.8 ** 2 / OHM, rel=0.01)
    assert abs(leakage["!DIODE"]) < 1e-3 * leakage["DIODE"]


def test_result_is_written_into_the_library(inputs):
    assert characterise(inputs).returncode == 0
    result = inputs / "out" / CELL / "tt" / "result.json"
    assert liberty.pin_only(json.loads(result.read_text()))
    out = inputs / "twinsite__tt_025C_1v80.lib"
    process = subprocess.run([sys.executable, "-m", "char.liberty", "--corner", "tt", "--out", str(out),
                              str(result)],
                             cwd=ROOT, env=QUIET, capture_output=True, text=True, timeout=60)
    assert process.returncode == 0, process.stderr
    cell = libread.read_library(out).cells[CELL]
    assert cell.pins["DIODE"].capacitance * 1e-12 == pytest.approx(FARAD, rel=0.01)
    assert not cell.outputs


# inputs that must stop the run

@pytest.mark.parametrize("damage, message", [
    ("no netlist", "is missing"),
    ("no subckt", "has no .subckt"),
    ("no signal port", "has no port besides its supplies"),
    ("no lef", "is missing"),
    ("a function", "has a function, so python -m char characterises it"),
    ("no row", f"cell {CELL} is not in"),
])
def test_inputs_that_do_not_fit_fail(inputs, damage, message):
    netlist = inputs / "netlists" / f"{CELL}.spice"
    if damage == "no netlist":
        netlist.unlink()
    elif damage == "no subckt":
        netlist.write_text(netlist.read_text().replace(f".subckt {CELL}", ".subckt twinsite__other_2"))
    elif damage == "no signal port":
        netlist.write_text(netlist.read_text().replace(f"{CELL} DIODE", CELL).replace("DIODE", "VPWR"))
    elif damage == "no lef":
        (inputs / "lef" / f"{CELL}.lef").unlink()
    elif damage == "a function":
        (inputs / "cells.tsv").write_text(f"{HEADER}\n{CELL}\tX = DIODE\tbuffer\trelaxed\t\n")
    else:
        (inputs / "cells.tsv").write_text(f"{HEADER}\n")
    process = characterise(inputs)
    assert process.returncode == 1
    assert process.stdout.startswith("char.pin: error:") and message in process.stdout, process.stdout
    assert not (inputs / "out" / CELL / "tt" / "result.json").exists()


def test_unknown_corner_fails(inputs):
    # a corner that signoff/twinsite.toml does not name
    process = characterise(inputs, corner="hot")
    assert process.returncode == 1 and "corner hot is not in" in process.stdout


def test_failed_simulation_fails(inputs):
    # an instance of a cell that no file defines makes ngspice stop
    netlist = inputs / "netlists" / f"{CELL}.spice"
    netlist.write_text(netlist.read_text().replace("rpin DIODE VGND 10g", "xpin DIODE VGND twinsite__none_2"))
    process = characterise(inputs)
    assert process.returncode == 1 and "char.pin: error:" in process.stdout
    assert not (inputs / "out" / CELL / "tt" / "result.json").exists()


def test_deck_binds_ports_by_name():
    text, pins, every = pin.build(CELL, Path("cell.spice"), ["VGND", "VNB", "DIODE", "VPB", "VPWR"], TT, [], [])
    assert f"xdut 0 0 diode vpwr vpwr {CELL}" in text.splitlines()
    assert pins == ["DIODE"] and every == [{"DIODE": False}, {"DIODE": True}]


def test_states_of_two_pins():
    every = pin.states(["A", "B"])
    assert [pin.when(state) for state in every] == ["!A&!B", "!A&B", "A&!B", "A&B"]


@pytest.mark.parametrize("ports, message", [
    (["VGND", "VNB", "VPB", "VPWR"], "no port besides its supplies"),
    (["DIODE", "DIODE", "VGND", "VNB", "VPB", "VPWR"], "names a port twice"),
])
def test_ports_that_do_not_fit(ports, message):
    with pytest.raises(pin.PinError, match=message):
        pin.signal_pins(ports, CELL)


# ngspice output

PINS = ["DIODE"]
EVERY = pin.states(PINS)
GOOD = "LEAK 0 0\nLEAK 1 1.2e-14\nCAP DIODE rise -3.3e-15\nCAP DIODE fall 3.3e-15\n"


def parse(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return pin.parse(log, PINS, EVERY)


def test_parse_good(tmp_path):
    leak, charges = parse(tmp_path, GOOD)
    assert leak == {0: 0.0, 1: 1.2e-14}
    assert charges == {("DIODE", "rise"): -3.3e-15, ("DIODE", "fall"): 3.3e-15}
    assert pin.capacitance(PINS, charges, 1.8)["DIODE"]["rise_capacitance"] == pytest.approx(3.3e-15 / 1.8 * 1e12)


def test_missing_output_fails(tmp_path):
    with pytest.raises(run.RunError, match="is missing"):
        pin.parse(tmp_path / "run.log", PINS, EVERY)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("LEAK 1 1.2e-14", "LEAK 1 1.2e-14 3"), "garbled result line"),
    (GOOD.replace("CAP DIODE fall 3.3e-15", "CAP DIODE 3.3e-15"), "garbled result line"),
    (GOOD.replace("LEAK 1 1.2e-14", "LEAK 1 lots"), "'lots' is not a number"),
    (GOOD.replace("LEAK 1 1.2e-14", "LEAK 1 inf"), "not a finite number"),
    (GOOD.replace("LEAK 1", "LEAK 2"), "no state 2"),
    (GOOD.replace("LEAK 1", "LEAK x"), "no state x"),
    (GOOD.replace("CAP DIODE fall", "CAP A1 fall"), "no pin A1 with an edge fall"),
    (GOOD.replace("CAP DIODE fall", "CAP DIODE down"), "no pin DIODE with an edge down"),
    (GOOD.replace("LEAK 1 1.2e-14\n", ""), "no leakage for states 1"),
    (GOOD.replace("CAP DIODE rise -3.3e-15\n", ""), "no charge for DIODE rise"),
    (GOOD + "LEAK 0 0\n", "LEAK 0 is repeated"),
    (GOOD + "CAP DIODE fall 3.3e-15\n", "CAP DIODE fall is repeated"),
    ("meas tran charge failed!\n" + GOOD, "failed"),
    ("Error: no such vector i(vdiode)\n" + GOOD, "no such vector"),
])
def test_garbled_output_fails(tmp_path, text, message):
    with pytest.raises(run.RunError, match=re.escape(message)):
        parse(tmp_path, text)


@pytest.mark.parametrize("rise, fall", [(3.3e-15, 3.3e-15), (-3.3e-15, -3.3e-15), (0.0, 3.3e-15), (-3.3e-15, 0.0)])
def test_charge_of_the_wrong_sign_fails(rise, fall):
    with pytest.raises(run.RunError, match="has the wrong sign"):
        pin.capacitance(PINS, {("DIODE", "rise"): rise, ("DIODE", "fall"): fall}, 1.8)


def test_diode_of_the_library_is_characterised_by_the_makefile():
    # every antenna diode of the cell table, and nothing else, takes the pin run
    process = subprocess.run(["make", "-n", "-B", "build/lib/twinsite__tt_025C_1v80.lib"], cwd=ROOT,
                             capture_output=True, text=True, timeout=60)
    assert process.returncode == 0, process.stderr
    rows = [line.split("\t") for line in (ROOT / "cells" / "cells.tsv").read_text().splitlines()[1:] if line.strip()]
    diodes = [fields[0] for fields in rows if not fields[1] and fields[2] == "antenna diode"]
    assert diodes
    pin_runs = re.findall(r"-m char\.pin (\S+) tt$", process.stdout, re.M)
    logic_runs = re.findall(r"-m char (\S+) tt$", process.stdout, re.M)
    assert sorted(pin_runs) == sorted(diodes)
    assert not set(diodes) & set(logic_runs)
    liberty = re.search(r"-m char\.liberty --corner tt .*$", process.stdout, re.M).group(0)
    for cell in diodes:
        assert f"build/char/{cell}/tt/result.json" in liberty
