import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import config, logic  # noqa: E402
from compare import bench, checks, figures, report  # noqa: E402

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


GRID = [[0.01, 0.05, 0.12], [0.0005, 0.0244, 0.1703]]
NAND = "twinsite__a22o_nand_2"
KIT_A22O = "sky130_fd_sc_hd__a22o_2"
# (pin, input edge, output edge, delay, output slew) at the fanout load
PLAIN = [("A1", "rise", "rise", 250e-12, 144e-12), ("A1", "fall", "fall", 358e-12, 90.3e-12),
         ("A2", "rise", "rise", 100e-12, 300e-12), ("A2", "fall", "fall", 90e-12, 200e-12)]
RISING = [("A1", "rise", "rise", 289e-12, 181e-12), ("A1", "fall", "fall", 200e-12, 80e-12),
          ("A2", "rise", "rise", 100e-12, 300e-12), ("A2", "fall", "fall", 90e-12, 200e-12)]


def made_up(arcs_of_cell):
    # every load scales the fanout delays, the large load by 3
    cells = bench.CELLS["a22oi"] + bench.CELLS["a22o"]
    data = {"cells": cells, "corners": {"tt": {"vdd": 1.8, "temp": 25.0}}, "grids": {"tt": GRID},
            "slew": {"tt": 0}, "fanout": {"tt": 1}, "loads": {"tt": [0, 1, 2]}, "runs": [], "leakage": [],
            "results": []}
    for load in data["loads"]["tt"]:
        for pin, edge, out, delay, slope in PLAIN:
            data["runs"].append({"corner": "tt", "load": load, "pin": pin, "side": 0, "edge": edge})
            number = len(data["runs"]) - 1
            for k, cell in enumerate(cells):
                arcs = {(arc[0], arc[1]): arc for arc in arcs_of_cell.get(cell, PLAIN)}
                _, _, out, delay, slope = arcs[(pin, edge)]
                start, end = (0.0, 1.8) if out == "rise" else (1.8, 0.0)
                data["results"].append([number, k, {"delay": delay * (1 + load) / 2, "slope": slope * (1 + load) / 2,
                                                    "charge": -50e-15, "gate": -4e-15, "vstart": start, "vend": end}])
    for k in range(len(cells)):
        data["leakage"].append(["tt", 0, k, 1e-12])
    return data


def table_of(data):
    table = {}
    for k, cell in enumerate(data["cells"]):
        table[("tt", cell)] = {"area": 10.0, "fraction": 0.5, "leakage": figures.leakage(data, "tt", k),
                               "capacitance": figures.capacitance(data, "tt", 1, k),
                               "fanout": figures.timing(figures.arcs_of(data, "tt", 1, k)),
                               "large": figures.timing(figures.arcs_of(data, "tt", 2, k))}
    return table


def a22o_rows(text):
    lines = text.splitlines()
    start = lines.index(f"a22o ({bench.FUNCTIONS['a22o']}) at tt")
    found = []
    for line in lines[start + 4:]:
        if not line.startswith("|"):
            break
        found.append([field.strip() for field in line.strip("|").split("|")])
    return found


@pytest.mark.parametrize("arcs, expected", [
    # the cell's worst arc rises and the kit's falls; across edges the slew would read 181 / 90.3 = 2.00
    ({NAND: RISING}, {
        "worst delay, both output edges, at 24.4 fF (ps)": ("289", "0.81"),
        "worst delay, output rise, at 24.4 fF (ps)": ("289", "1.16"),
        "rise arc": ("A1 rise", ""),
        "rise slew": ("181", "1.26"),
        "worst delay, output fall, at 24.4 fF (ps)": ("200", "0.56"),
        "fall arc": ("A1 fall", ""),
        "fall slew": ("80.0", "0.89"),
    }),
    # the cell's worst arc falls and the kit's rises; across edges the slew would read 90.3 / 181 = 0.50
    ({NAND: PLAIN, KIT_A22O: RISING}, {
        "worst delay, both output edges, at 24.4 fF (ps)": ("358", "1.24"),
        "worst delay, output rise, at 24.4 fF (ps)": ("250", "0.87"),
        "rise arc": ("A1 rise", ""),
        "rise slew": ("144", "0.80"),
        "worst delay, output fall, at 24.4 fF (ps)": ("358", "1.79"),
        "fall arc": ("A1 fall", ""),
        "fall slew": ("90.3", "1.13"),
    }),
], ids=["cell rises, kit falls", "cell falls, kit rises"])
def test_ratios_per_output_edge(arcs, expected):
    data = made_up(arcs)
    table = table_of(data)
    rows = a22o_rows(report.markdown(table, data, "0000000", "test"))
    labels = [row[0] for row in rows]
    start = labels.index("worst delay, both output edges, at 24.4 fF (ps)")
    named = dict(zip(["worst delay, both output edges, at 24.4 fF (ps)", "worst delay, output rise, at 24.4 fF (ps)",
                      "rise arc", "rise slew", "worst delay, output fall, at 24.4 fF (ps)", "fall arc", "fall slew"],
                     rows[start:start + 7]))
    assert [named["rise arc"][0], named["rise slew"][0], named["fall arc"][0], named["fall slew"][0]] == \
        ["its arc", "its output slew (ps)", "its arc", "its output slew (ps)"]
    for label, (figure, ratio) in expected.items():
        assert named[label][1:3] == [figure, ratio], label

    # the ratios come from arcs of one output edge, never across edges
    for name in ("fanout", "large"):
        cell, kit = table[("tt", NAND)][name], table[("tt", KIT_A22O)][name]
        for out in ("rise", "fall"):
            assert cell[out]["out"] == kit[out]["out"] == out
    cell, kit = table[("tt", NAND)]["fanout"], table[("tt", KIT_A22O)]["fanout"]
    assert cell["worst"]["out"] != kit["worst"]["out"]
    across = figures.ratio(cell["worst"]["slope"], kit["worst"]["slope"])
    slews = [row[2] for row in rows if row[0] == "its output slew (ps)"]
    assert len(slews) == 4 and across not in slews
    assert figures.ratio(cell["rise"]["slope"], kit["rise"]["slope"]) == named["rise slew"][2]
    assert figures.ratio(cell["fall"]["slope"], kit["fall"]["slope"]) == named["fall slew"][2]


def test_svg_curves_per_output_edge():
    data = made_up({NAND: RISING})
    text = report.svg(data, "0000000")
    lines = re.findall(r'<polyline points="([^"]+)"([^>]*)><title>([^<]+)</title></polyline>', text)
    assert len(lines) == 2 * len(data["cells"])
    titles = {title: (points, attributes) for points, attributes, title in lines}
    assert len(titles) == len(lines)
    for cell in data["cells"]:
        assert "stroke-dasharray" not in titles[f"{cell}, output rise"][1]
        assert "stroke-dasharray" in titles[f"{cell}, output fall"][1]
    assert ">output rise</text>" in text and ">output fall</text>" in text

    # heights above the axis stand in the ratio of the two edges' delays at each load
    axis = 400 - 50
    rise = [axis - float(point.split(",")[1]) for point in titles[f"{NAND}, output rise"][0].split()]
    fall = [axis - float(point.split(",")[1]) for point in titles[f"{NAND}, output fall"][0].split()]
    assert len(rise) == len(fall) == 3
    for high, low in zip(rise, fall):
        assert high / low == pytest.approx(289 / 200, rel=0.01)


@pytest.mark.parametrize("delays, picked", [((3e-10, 4e-10), 1), ((4e-10, 3e-10), 0)])
def test_slowest_of_one_edge_in_both_orders(delays, picked):
    arcs = [{"pin": f"A{number + 1}", "out": "rise", "delay": value} for number, value in enumerate(delays)]
    arcs.append({"pin": "B1", "out": "fall", "delay": 9e-10})
    assert figures.slowest(arcs, "rise") is arcs[picked]
    assert figures.slowest(arcs, "fall") is arcs[2]


def test_no_arc_of_an_edge():
    arcs = [{"pin": "A1", "out": "rise", "delay": 3e-10, "energy": 1e-13}]
    with pytest.raises(bench.BenchError, match="no arc with an output fall"):
        figures.slowest(arcs, "fall")
    with pytest.raises(bench.BenchError, match="no arc with an output fall"):
        figures.timing(arcs)


def liberty_output(rise, fall, rise_slew=0.1, fall_slew=0.05):
    # a Liberty output pin with one grid point per table, in ns
    tables = {"cell_rise": SimpleNamespace(values=[[rise]]), "cell_fall": SimpleNamespace(values=[[fall]]),
              "rise_transition": SimpleNamespace(values=[[rise_slew]]),
              "fall_transition": SimpleNamespace(values=[[fall_slew]])}
    return SimpleNamespace(timing={"A1": SimpleNamespace(tables=tables)})


def delay_timing(rise, fall, rise_slope=100e-12, fall_slope=50e-12):
    return {"rise": {"pin": "A1", "edge": "rise", "out": "rise", "delay": rise, "slope": rise_slope},
            "fall": {"pin": "A1", "edge": "fall", "out": "fall", "delay": fall, "slope": fall_slope}}


def only(results, figure):
    return [result for result in results if result[0].endswith(figure)]


@pytest.mark.parametrize("rise, fall, passed", [
    (314e-12, 286e-12, [True, True]),
    (316e-12, 300e-12, [False, True]),
    (300e-12, 284e-12, [True, False]),
    (284e-12, 316e-12, [False, False]),
])
def test_delay_check_per_edge(rise, fall, passed):
    results = list(checks.delays("cell tt", delay_timing(rise, fall), liberty_output(0.3, 0.3), 0, 0))
    assert [name for name, _, _ in results] == ["cell tt rise delay", "cell tt rise slew", "cell tt fall delay",
                                                 "cell tt fall slew"]
    assert [ok for _, ok, _ in only(results, "delay")] == passed
    assert [ok for _, ok, _ in only(results, "slew")] == [True, True]


@pytest.mark.parametrize("rise, fall, passed", [
    (104.9e-12, 52.4e-12, [True, True]),
    (105.1e-12, 50e-12, [False, True]),
    (100e-12, 47.4e-12, [True, False]),
    (94.9e-12, 52.6e-12, [False, False]),
])
def test_slew_check_per_edge(rise, fall, passed):
    results = list(checks.delays("cell tt", delay_timing(300e-12, 300e-12, rise, fall), liberty_output(0.3, 0.3), 0, 0))
    assert [ok for _, ok, _ in only(results, "slew")] == passed


def test_slew_check_reads_the_table_of_its_edge():
    # a rising slew held against fall_transition would pass here
    results = list(checks.delays("cell tt", delay_timing(300e-12, 300e-12, 50e-12, 100e-12),
                                 liberty_output(0.3, 0.3, 0.1, 0.05), 0, 0))
    assert [ok for _, ok, _ in only(results, "slew")] == [False, False]


@pytest.mark.parametrize("measured, passed", [(21.9e-12, True), (22.1e-12, False), (18.1e-12, True), (17.9e-12, False)])
def test_delay_check_floor(measured, passed):
    results = only(checks.delays("cell tt", delay_timing(measured, 20e-12), liberty_output(0.02, 0.02), 0, 0), "delay")
    assert results[0][1] is passed and results[1][1] is True


def test_delay_check_reads_the_table_of_its_edge():
    # a rise held against cell_fall would pass here
    results = only(checks.delays("cell tt", delay_timing(400e-12, 200e-12), liberty_output(0.2, 0.4), 0, 0), "delay")
    assert [ok for _, ok, _ in results] == [False, False]


def test_delay_check_refuses_a_swapped_arc():
    timing = delay_timing(300e-12, 300e-12)
    timing["rise"]["out"] = "fall"
    with pytest.raises(ValueError, match="with an output fall"):
        list(checks.delays("cell tt", timing, liberty_output(0.3, 0.3), 0, 0))


@pytest.mark.parametrize("output", [SimpleNamespace(timing={}),
                                    SimpleNamespace(timing={"A1": SimpleNamespace(tables={})})])
def test_delay_check_without_a_table(output):
    with pytest.raises(KeyError):
        list(checks.delays("cell tt", delay_timing(300e-12, 300e-12), output, 0, 0))


@pytest.mark.parametrize("measured, passed", [(5.49e-12, True), (5.51e-12, False), (4.51e-12, True), (4.49e-12, False)])
def test_leakage_check_bound(measured, passed):
    # 0.005 nW in the Liberty file is 5 pW
    cell = SimpleNamespace(leakage=0.005)
    library = SimpleNamespace(units={"leakage_power": 1e-9})
    name, ok, text = checks.leakage("cell tt", measured, cell, library)
    assert name == "cell tt leakage" and ok is passed, text


def test_leakage_check_reads_the_unit():
    # the same number in pW is a thousand times smaller and must not pass
    cell = SimpleNamespace(leakage=0.005)
    assert checks.leakage("cell tt", 5e-12, cell, SimpleNamespace(units={"leakage_power": 1e-12}))[1] is False
