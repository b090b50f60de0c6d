import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import config, logic  # noqa: E402
from compare import bench, figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TT = config.Corner("tt", "tt", 1.8, 25.0)
A22OI = logic.Function(bench.FUNCTIONS["a22oi"])
CELL = "twinsite__a22oi_2"


def runs(count):
    return [bench.Run("tt", 0, "A1", 0, "rise") for _ in range(count)]


GOOD = "LEAK tt 0 0 1e-12\nRUN 0 0 1e-10 5e-11 -1e-14 -8e-15 0 1.8\n"


def parse(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return bench.parse(log, runs(1), [CELL], [TT])


def test_parse_good(tmp_path):
    leak, results = parse(tmp_path, GOOD)
    assert leak == {("tt", 0, 0): 1e-12}
    assert results[(0, 0)]["delay"] == 1e-10


def test_missing_output(tmp_path):
    with pytest.raises(bench.BenchError, match="is missing"):
        bench.parse(tmp_path / "run.log", runs(1), [CELL], [TT])


@pytest.mark.parametrize("text, message", [
    ("LEAK tt 0 0 1e-12\nRUN 0 0 1e-10 5e-11 -1e-14 -8e-15 0\n", "garbled result line"),
    ("LEAK tt 0 0 1e-12\nRUN 0 0 1e-10 wide -1e-14 -8e-15 0 1.8\n", "not a number"),
    ("LEAK tt 0 0 1e-12\n", "no result for run 0"),
    ("RUN 0 0 1e-10 5e-11 -1e-14 -8e-15 0 1.8\n", "no leakage"),
    (GOOD + "RUN 0 0 1e-10 5e-11 -1e-14 -8e-15 0 1.8\n", "is repeated"),
    ("Error: measure  delay  (TRIG) : out of interval\n" + GOOD, "out of interval"),
    ("meas tran delay failed!\n" + GOOD, "failed"),
])
def test_bad_output_fails(tmp_path, text, message):
    with pytest.raises(bench.BenchError, match=re.escape(message)):
        parse(tmp_path, text)


def test_missing_netlist(tmp_path):
    with pytest.raises(bench.BenchError, match="is missing"):
        bench.circuit(TT, [CELL], tmp_path, [], [], {CELL: A22OI})


@pytest.mark.parametrize("delays, picked", [((3e-10, 4e-10), 1), ((4e-10, 3e-10), 0)])
def test_worst_arc_in_both_orders(delays, picked):
    arcs = [{"pin": f"A{number + 1}", "delay": value} for number, value in enumerate(delays)]
    assert figures.worst(arcs) is arcs[picked]


def test_worst_of_nothing():
    with pytest.raises(bench.BenchError):
        figures.worst([])


def test_ports_bound_by_name(tmp_path):
    # the same cell with its ports in another order gives the same output in every input state
    plain = tmp_path / "plain"
    swapped = tmp_path / "swapped"
    plain.mkdir()
    swapped.mkdir()
    shutil.copy(ROOT / "cells" / f"{CELL}.spice", plain / f"{CELL}.spice")
    shutil.copy(CASES / "compare_swapped_ports.spice", swapped / f"{CELL}.spice")
    assert bench.ports_of(plain, CELL) != bench.ports_of(swapped, CELL)
    models = config.model_lines(PDK_ROOT, "tt")
    outputs = []
    for folder in (plain, swapped):
        text = bench.circuit(TT, [CELL], folder, models, ["gmin=1e-15"], {CELL: A22OI})
        control = [".control", "set num_threads=1"]
        for number, state in enumerate(A22OI.states()):
            for pin, value in state.items():
                control.append(bench.pwl(f"v{pin.lower()}_0", [(0, 1.8 if value else 0.0), (1e-9, 1.8 if value else 0.0)]))
            control += ["op", f'echo "STATE {number} $&v(y_0)"', "destroy all"]
        (folder / "deck.sp").write_text(text.replace(".end\n", "\n".join(control + [".endc", ".end"]) + "\n"))
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                 env=dict(os.environ, OMP_NUM_THREADS="1"))
        values = [float(value) for value in re.findall(r"^STATE \d+ (\S+)$", process.stdout, re.M)]
        assert len(values) == 16, process.stdout + process.stderr
        outputs.append(values)
    expected = [1.8 if A22OI.evaluate(state) else 0.0 for state in A22OI.states()]
    for values in outputs:
        assert values == pytest.approx(expected, abs=0.05)
