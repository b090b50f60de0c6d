import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import diode_ratio, kit_diode  # noqa: E402
from char import config  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIB = Path(PDK_ROOT) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TT = config.Corner("tt", "tt", 1.8, 25.0)
OUT = ROOT / "build" / "tests" / "diode"

LIBRARY = """library ("test_lib") {
    /* a comment with a } brace */
    capacitive_load_unit(1.0000000000, "%(unit)s");
    voltage_map("VPWR", 1.8);
    cell ("twinsite__a22oi_2") {
        pin ("DIODE") {
            capacitance : 0.5;
        }
    }
    cell ("twinsite__diode_2") {
        area : 5.0;
        leakage_power () {
            value : 0.1;
            when : "DIODE";
        }
        pin ("DIODE") {
            direction : "input";
            %(capacitance)s
            internal_power () {
                fall_power ("scalar") {
                    values("0.1, 0.2", \\
                           "0.3, 0.4");
                }
            }
        }
    }
}
"""

# a linear stand-in for the diode whose figures follow from its elements
LINEAR = """* linear stand-in
.subckt twinsite__diode_2 DIODE VGND VNB VPB VPWR
rjunction DIODE VNB 1e12
cjunction DIODE VGND 2f
.ends
"""


def liberty(folder, capacitance="capacitance : 0.001;", unit="pf", name="lib.lib"):
    path = Path(folder) / name
    path.write_text(LIBRARY % {"capacitance": capacitance, "unit": unit})
    return path


def log(folder, text, name="run.log"):
    path = Path(folder) / name
    path.write_text(text)
    return path


def ratio_of(tmp_path, printed, library=None):
    library = library or liberty(tmp_path)
    return diode_ratio.ratio(log(tmp_path, f"forward_current = 1e-9\ncapacitance = {printed}\n"), library)


# the ratio at the edges of its row and just past them
@pytest.mark.parametrize("printed, expected", [
    ("0.95e-15", 0.95), ("1.05e-15", 1.05), ("0.9499e-15", 0.9499), ("1.0501e-15", 1.0501), ("1e-15", 1.0)])
def test_ratio_edges(tmp_path, printed, expected):
    assert ratio_of(tmp_path, printed) == pytest.approx(expected, rel=1e-12)


def test_ratio_unit_in_femtofarad(tmp_path):
    library = liberty(tmp_path, capacitance="capacitance : 2.0;", unit="ff")
    assert ratio_of(tmp_path, "1e-15", library) == pytest.approx(0.5)


def test_ratio_reads_the_cells_own_pin(tmp_path):
    # the a22oi cell before it has a DIODE pin of 0.5 pF, which must not be taken
    assert diode_ratio.pin_capacitance(liberty(tmp_path)) == pytest.approx(1e-15)


def test_kit_library_gives_the_kit_diode_capacitance():
    assert diode_ratio.pin_capacitance(KIT_LIB, "sky130_fd_sc_hd__diode_2") == pytest.approx(0.878e-15)


def test_script_prints_the_ratio(tmp_path):
    library = liberty(tmp_path)
    run_log = log(tmp_path, "capacitance = 1.02e-15\n")
    process = subprocess.run([sys.executable, "benches/diode_ratio.py", "--log", str(run_log), "--library",
                              str(library)], cwd=ROOT, capture_output=True, text=True)
    assert process.returncode == 0, process.stderr
    assert process.stdout == "capacitance_ratio = 1.02\n"


@pytest.mark.parametrize("text", [
    "",
    "forward_current = 1e-9\n",
    "capacitance = garbled\n",
    "capacitance = nan\n",
    "capacitance = 1e-15\ncapacitance = 1e-15\n",
    "capacitance = -1e-15\n",
    "capacitance = 0\n",
])
def test_garbled_log_fails(tmp_path, text):
    assert diode_ratio.main(["--log", str(log(tmp_path, text)), "--library", str(liberty(tmp_path))]) == 1


def test_missing_log_fails(tmp_path):
    assert diode_ratio.main(["--log", str(tmp_path / "none.log"), "--library", str(liberty(tmp_path))]) == 1


@pytest.mark.parametrize("capacitance", [
    "",
    "capacitance : none;",
    "capacitance : 0.0;",
    "capacitance : 0.001;\n            capacitance : 0.001;",
    "capacitance 0.001;",
    "capacitance : 0.001;\n        }",
])
def test_garbled_liberty_fails(tmp_path, capacitance):
    library = liberty(tmp_path, capacitance=capacitance)
    assert diode_ratio.main(["--log", str(log(tmp_path, "capacitance = 1e-15\n")), "--library", str(library)]) == 1


def test_missing_liberty_cell_or_pin_fails(tmp_path):
    run_log = str(log(tmp_path, "capacitance = 1e-15\n"))
    assert diode_ratio.main(["--log", run_log, "--library", str(tmp_path / "none.lib")]) == 1
    no_cell = tmp_path / "no_cell.lib"
    no_cell.write_text(liberty(tmp_path).read_text().replace("twinsite__diode_2", "twinsite__other_2"))
    assert diode_ratio.main(["--log", run_log, "--library", str(no_cell)]) == 1
    no_pin = tmp_path / "no_pin.lib"
    no_pin.write_text(liberty(tmp_path).read_text().replace('pin ("DIODE") {\n            direction', 'pin ("A") {\n            direction'))
    assert diode_ratio.main(["--log", run_log, "--library", str(no_pin)]) == 1
    no_unit = tmp_path / "no_unit.lib"
    no_unit.write_text(liberty(tmp_path).read_text().replace('capacitive_load_unit(1.0000000000, "pf");', ""))
    assert diode_ratio.main(["--log", run_log, "--library", str(no_unit)]) == 1


def test_corner_library(tmp_path):
    (tmp_path / "lib").mkdir()
    liberty(tmp_path / "lib", name="tt.lib")
    liberty(tmp_path / "lib", name="copy.lib")
    other = tmp_path / "lib" / "other.lib"
    other.write_text('library ("other") {\n}\n')
    settings = tmp_path / "settings.toml"
    settings.write_text('[[corner]]\nname = "tt"\nlib = ["lib/other.lib", "lib/tt.lib"]\n'
                        '[[corner]]\nname = "ts"\nlib = ["lib/tt.lib", "lib/other.lib"]\n'
                        '[[corner]]\nname = "ss"\nlib = ["lib/other.lib"]\n'
                        '[[corner]]\nname = "sf"\nlib = ["lib/tt.lib", "lib/copy.lib"]\n'
                        '[[corner]]\nname = "ff"\nlib = ["lib/tt.lib", "lib/missing.lib"]\n')
    for corner in ("tt", "ts"):
        assert diode_ratio.corner_library(corner, settings=settings, root=tmp_path) == tmp_path / "lib" / "tt.lib"
    for corner in ("ss", "sf", "ff", "nocorner"):
        with pytest.raises(diode_ratio.RatioError):
            diode_ratio.corner_library(corner, settings=settings, root=tmp_path)


def test_script_without_signoff_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    process = subprocess.run([sys.executable, "benches/diode_ratio.py"], cwd=ROOT, capture_output=True, text=True,
                             env=environment)
    assert process.returncode == 1
    assert process.stdout == ""


def test_deck_points_the_instance_at_the_kit_cell():
    text = kit_diode.deck(TT, [], [], "kit.spice", "sky130_fd_sc_hd__diode_2", kit_diode.DECK.read_text())
    instances = [line for line in text.splitlines() if line.lower().startswith("x")]
    assert instances == ["xdiode diode 0 0 vpwr vpwr sky130_fd_sc_hd__diode_2"]
    assert ".param vdd=1.8" in text and ".temp 25" in text and text.count(".end\n") == 1


@pytest.mark.parametrize("body", ["* no instance\n.end\n", "xa d 0 0 p p twinsite__diode_2\nxb d 0 0 p p twinsite__diode_2\n"])
def test_deck_needs_exactly_one_instance(body):
    with pytest.raises(kit_diode.KitError):
        kit_diode.deck(TT, [], [], "kit.spice", "sky130_fd_sc_hd__diode_2", "* title\n" + body)


def test_linear_stand_in_by_hand():
    # 2 fF and 1 TOhm: forward 0.5 V / 1 TOhm, reverse 1.8 V / 1 TOhm, capacitance 2 fF
    netlist = OUT / "linear.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(LINEAR)
    options = config.spice_options(config.read_toml(ROOT / "signoff" / "twinsite.toml"))
    result = kit_diode.measure(TT, config.model_lines(PDK_ROOT, "tt"), options, netlist, "twinsite__diode_2",
                               OUT / "linear")
    assert result["forward_current"] == pytest.approx(0.5e-12, rel=0.01)
    assert result["reverse_current"] == pytest.approx(1.8e-12, rel=0.01)
    assert result["capacitance"] == pytest.approx(2e-15, rel=0.01)


def test_failed_simulation_fails():
    netlist = OUT / "broken.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(".subckt twinsite__diode_2 DIODE VGND VNB VPB VPWR\nxmissing DIODE VNB nosuchcell\n.ends\n")
    with pytest.raises(kit_diode.KitError):
        kit_diode.measure(TT, [], [], netlist, "twinsite__diode_2", OUT / "broken")


def test_command_refuses_wrong_ports_and_corners(tmp_path):
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(LINEAR.replace("DIODE VGND VNB", "VGND DIODE VNB", 1))
    assert kit_diode.main(["--cell", "twinsite__diode_2", "--netlist", str(netlist), "--out", str(tmp_path)]) == 1
    linear = tmp_path / "linear.spice"
    linear.write_text(LINEAR)
    assert kit_diode.main(["--cell", "twinsite__diode_2", "--netlist", str(linear), "--corners", "nocorner",
                           "--out", str(tmp_path)]) == 1
    assert kit_diode.main(["--cell", "twinsite__diode_2", "--netlist", str(tmp_path / "none.spice"),
                           "--out", str(tmp_path)]) == 1
