import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace
from xml.etree import ElementTree

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import config, logic  # noqa: E402
from compare import bench, checks, diode, figures, report  # noqa: E402

CASES = ROOT / "tests" / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TT = config.Corner("tt", "tt", 1.8, 25.0)
A22OI = logic.Function(bench.A22OI)
CELL = "twinsite__a22oi_2"
FAMILY = {family.name: family for family in bench.FAMILIES}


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
        bench.circuit(TT, [CELL], tmp_path, [], [], A22OI)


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
        text = bench.circuit(TT, [CELL], folder, models, ["gmin=1e-15"], A22OI)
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


def block(family, grid, arcs_of_cell, fanout=1):
    # every load scales the fanout delays, the large load by 3
    cells = family.members
    data = {"family": family.name, "function": family.function, "kit": family.kit, "cells": cells,
            "corners": {"tt": {"vdd": 1.8, "temp": 25.0}}, "grids": {"tt": grid}, "slew": {"tt": 0},
            "fanout": {"tt": fanout}, "capacitance": {"tt": 0.005}, "loads": {"tt": list(range(len(grid[1])))},
            "runs": [], "leakage": [], "results": []}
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


def made_up(arcs_of_cell, families=("a22oi", "a22o"), grids=None):
    grids = grids or {}
    return {"corners": {"tt": {"vdd": 1.8, "temp": 25.0}},
            "families": [block(FAMILY[name], grids.get(name, GRID), arcs_of_cell) for name in families]}


def table_of(data):
    table = {}
    for family in data["families"]:
        large = len(family["grids"]["tt"][1]) - 1
        for k, cell in enumerate(family["cells"]):
            table[(family["family"], "tt", cell)] = {
                "area": 10.0, "fraction": 0.5, "leakage": figures.leakage(family, "tt", k),
                "capacitance": figures.capacitance(family, "tt", 1, k),
                "fanout": figures.timing(figures.arcs_of(family, "tt", 1, k)),
                "large": figures.timing(figures.arcs_of(family, "tt", large, k))}
    return table


def table_rows(text, heading):
    lines = text.splitlines()
    start = lines.index(heading)
    while not lines[start].startswith("|"):
        start += 1
    found = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        found.append([field.strip() for field in line.strip("|").split("|")])
    return lines[start], found


def a22o_rows(text):
    return table_rows(text, f"a22o ({bench.A22O}) beside {KIT_A22O} at tt")[1]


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
        cell, kit = table[("a22o", "tt", NAND)][name], table[("a22o", "tt", KIT_A22O)][name]
        for out in ("rise", "fall"):
            assert cell[out]["out"] == kit[out]["out"] == out
    cell, kit = table[("a22o", "tt", NAND)]["fanout"], table[("a22o", "tt", KIT_A22O)]["fanout"]
    assert cell["worst"]["out"] != kit["worst"]["out"]
    across = figures.ratio(cell["worst"]["slope"], kit["worst"]["slope"])
    slews = [row[2] for row in rows if row[0] == "its output slew (ps)"]
    assert len(slews) == 4 and across not in slews
    assert figures.ratio(cell["rise"]["slope"], kit["rise"]["slope"]) == named["rise slew"][2]
    assert figures.ratio(cell["fall"]["slope"], kit["fall"]["slope"]) == named["fall slew"][2]


def panels(text):
    # each family's group of the plot, by its id
    found = {}
    for name, body in re.findall(r'<g id="([^"]+)" transform="translate\(0 [0-9.]+\)">(.*?)</g>', text, re.S):
        lines = re.findall(r'<polyline points="([^"]+)"([^>]*)><title>([^<]+)</title></polyline>', body)
        found[name] = {title: (points, attributes) for points, attributes, title in lines}
        assert len(found[name]) == len(lines)
    return found


def test_svg_curves_per_output_edge():
    data = made_up({NAND: RISING})
    text = report.svg(data, "0000000")
    plot = panels(text)
    assert list(plot) == ["a22oi", "a22o"]
    for family in data["families"]:
        titles = plot[family["family"]]
        assert len(titles) == 2 * len(family["cells"])
        for cell in family["cells"]:
            assert "stroke-dasharray" not in titles[f"{cell}, output rise"][1]
            assert "stroke-dasharray" in titles[f"{cell}, output fall"][1]
    assert ">output rise</text>" in text and ">output fall</text>" in text

    # heights above the axis stand in the ratio of the two edges' delays at each load
    axis = 400 - 50
    titles = plot["a22o"]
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


def point_table(value):
    return SimpleNamespace(index_1=[0.1224], index_2=[0.0244], values=[[value]])


def liberty_output(rise, fall, rise_slew=0.1, fall_slew=0.05):
    # a Liberty output pin with one grid point per table, in ns
    tables = {name: point_table(value) for name, value in (("cell_rise", rise), ("cell_fall", fall),
                                                             ("rise_transition", rise_slew),
                                                             ("fall_transition", fall_slew))}
    return SimpleNamespace(timing={"A1": {WHEN: SimpleNamespace(tables=tables)}})


POINT = (0.1224, 0.0244, 1e-9, A22OI)
# the first side state of A1, whose tables the made-up arcs read
WHEN = A22OI.when(A22OI.sides("A1")[0])


def delay_timing(rise, fall, rise_slope=100e-12, fall_slope=50e-12):
    return {"rise": {"pin": "A1", "edge": "rise", "out": "rise", "side": 0, "delay": rise, "slope": rise_slope},
            "fall": {"pin": "A1", "edge": "fall", "out": "fall", "side": 0, "delay": fall, "slope": fall_slope}}


def only(results, figure):
    return [result for result in results if result[0].endswith(figure)]


@pytest.mark.parametrize("rise, fall, passed", [
    (314e-12, 286e-12, [True, True]),
    (316e-12, 300e-12, [False, True]),
    (300e-12, 284e-12, [True, False]),
    (284e-12, 316e-12, [False, False]),
])
def test_delay_check_per_edge(rise, fall, passed):
    results = list(checks.delays("cell tt", delay_timing(rise, fall), liberty_output(0.3, 0.3), *POINT))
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
    results = list(checks.delays("cell tt", delay_timing(300e-12, 300e-12, rise, fall), liberty_output(0.3, 0.3), *POINT))
    assert [ok for _, ok, _ in only(results, "slew")] == passed


def test_slew_check_reads_the_table_of_its_edge():
    # a rising slew held against fall_transition would pass here
    results = list(checks.delays("cell tt", delay_timing(300e-12, 300e-12, 50e-12, 100e-12),
                                 liberty_output(0.3, 0.3, 0.1, 0.05), *POINT))
    assert [ok for _, ok, _ in only(results, "slew")] == [False, False]


@pytest.mark.parametrize("measured, passed", [(21.9e-12, True), (22.1e-12, False), (18.1e-12, True), (17.9e-12, False)])
def test_delay_check_floor(measured, passed):
    results = only(checks.delays("cell tt", delay_timing(measured, 20e-12), liberty_output(0.02, 0.02), *POINT), "delay")
    assert results[0][1] is passed and results[1][1] is True


def test_delay_check_reads_the_table_of_its_edge():
    # a rise held against cell_fall would pass here
    results = only(checks.delays("cell tt", delay_timing(400e-12, 200e-12), liberty_output(0.2, 0.4), *POINT), "delay")
    assert [ok for _, ok, _ in results] == [False, False]


def test_delay_check_refuses_a_swapped_arc():
    timing = delay_timing(300e-12, 300e-12)
    timing["rise"]["out"] = "fall"
    with pytest.raises(ValueError, match="with an output fall"):
        list(checks.delays("cell tt", timing, liberty_output(0.3, 0.3), *POINT))


@pytest.mark.parametrize("output, error", [
    (SimpleNamespace(timing={}), ValueError),
    (SimpleNamespace(timing={"A1": {}}), ValueError),
    (SimpleNamespace(timing={"A1": {"A2&!B1&B2": SimpleNamespace(tables={})}}), ValueError),
    (SimpleNamespace(timing={"A1": {WHEN: SimpleNamespace(tables={})}}), KeyError),
])
def test_delay_check_without_a_table(output, error):
    with pytest.raises(error):
        list(checks.delays("cell tt", delay_timing(300e-12, 300e-12), output, *POINT))


@pytest.mark.parametrize("side, passed", [(0, [True, True]), (1, [False, False]), (2, [False, False])])
def test_delay_check_reads_the_state_of_the_arc(side, passed):
    # every state of A1 but the first holds twice the delay, so only the first state's tables agree
    tables = {}
    for number, state in enumerate(A22OI.sides("A1")):
        scale = 1 if number == 0 else 2
        tables[A22OI.when(state)] = SimpleNamespace(tables={
            "cell_rise": point_table(0.3 * scale), "cell_fall": point_table(0.3 * scale),
            "rise_transition": point_table(0.1), "fall_transition": point_table(0.05)})
    timing = delay_timing(300e-12, 300e-12)
    for arc in timing.values():
        arc["side"] = side
    results = only(checks.delays("cell tt", timing, SimpleNamespace(timing={"A1": tables}), *POINT), "delay")
    assert [ok for _, ok, _ in results] == passed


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


def kit_cell(name, loads, capacitance="0.0042620000", slews="0.01, 0.023, 0.053, 0.1224740000, 0.28"):
    # a kit cell group as the kit's Liberty files write it
    text = [f'    cell ("{name}") {{', '        area : 12.5;']
    if capacitance is not None:
        text += ['        pin ("A1") {', f"            capacitance : {capacitance};", "        }"]
    text += ['        pin ("Y") {', "            timing () {"]
    if loads is not None:
        text += ['                cell_rise ("del_1_7_7") {', f'                    index_1("{slews}");',
                 f'                    index_2("{loads}");', "                }"]
    text += ["            }", "        }", "    }"]
    return text


def kit_library(tmp_path, *cells):
    path = tmp_path / "pdk" / config.KIT_LIB.format(suffix=TT.suffix)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ['library ("sky130_fd_sc_hd__tt_025C_1v80") {']
    for cell in cells:
        lines += cell
    path.write_text("\n".join(lines + ["}"]) + "\n")
    return tmp_path / "pdk"


def test_family_table():
    names = [family.name for family in bench.FAMILIES]
    assert len(set(names)) == len(names)
    assert FAMILY["a22oi_4"] == bench.Family("a22oi_4", bench.A22OI, (
        "twinsite__a22oi_4", "twinsite__a22oi_ad_4", "twinsite__a22oi_4 with twinsite__diode_2 on each input"),
        "sky130_fd_sc_hd__a22oi_4")
    cells = [cell for family in bench.FAMILIES for cell in family.members]
    assert len(set(cells)) == len(cells)
    for family in bench.FAMILIES:
        logic.Function(family.function)
        assert family.kit.startswith("sky130_fd_sc_hd__") and family.members[-1] == family.kit

        # each cell beside the kit cell of its own drive, a cell with diode cells by its plain cell
        drive = family.kit.rsplit("_", 1)[1]
        plain = [bench.BESIDE[cell].cell if cell in bench.BESIDE else cell for cell in family.cells]
        assert all(cell.startswith("twinsite__") and cell.rsplit("_", 1)[1] == drive for cell in plain)
    for item in bench.BESIDE.values():
        family = next(family for family in bench.FAMILIES if item.name in family.cells)
        assert item.cell in family.cells and item.inside in family.cells


def test_every_kit_cell_is_extracted_and_counted():
    makefile = re.search(r"^KIT_CELLS := (.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    counted = re.search(r"^KIT_CELLS = \(([^)]*)\)", (ROOT / "checks" / "cuts.py").read_text(), re.M).group(1)
    counted = re.findall(r'"([^"]+)"', counted)
    for family in bench.FAMILIES:
        assert family.kit in makefile and family.kit in counted

    # a diode pair reports no cut fraction, so its kit cell is extracted only
    for pair in diode.PAIRS:
        assert pair.kit in makefile


def test_default_grid_is_the_a22oi_2():
    grid = config.kit_grid(PDK_ROOT, TT)
    assert grid == config.kit_grid(PDK_ROOT, TT, "sky130_fd_sc_hd__a22oi_2")
    assert grid[1][-1] == pytest.approx(0.170298)


@pytest.mark.parametrize("corner, expected", [
    # fanout load in pF, its index and the last load of each family's own kit cell
    (TT, {"a22oi": (0.0243854, 4, 0.170298), "a22oi_4": (0.0350847, 4, 0.293894), "a22o": (0.0122723, 3, 0.301218)}),
    (config.Corner("ss", "ss", 1.6, 100.0),
     {"a22oi": (0.0135600, 3, 0.367747), "a22oi_4": (0.0581054, 4, 0.626383), "a22o": (0.0054183600, 2, 0.636301)}),
])
def test_family_grids_of_the_kit(corner, expected):
    found = {}
    for name, (fanout, index, last) in expected.items():
        point = bench.family_grid(FAMILY[name], PDK_ROOT, corner, "tt")
        grid = point["grid"]
        assert point["fanout"] == index and grid[1][index] == pytest.approx(fanout) and grid[1][-1] == pytest.approx(last)
        assert point["slew"] == bench.SLEW_INDEX
        assert point["loads"] == (list(range(7)) if corner.name == "tt" else [index, 6])
        found[name] = grid[1]
    assert found["a22oi"] != found["a22oi_4"] and found["a22oi"] != found["a22o"]


def test_families_do_not_share_loads(tmp_path):
    pdk = kit_library(tmp_path, kit_cell("sky130_fd_sc_hd__a22oi_2", "0.0005, 0.003, 0.02, 0.17"),
                      kit_cell("sky130_fd_sc_hd__a22oi_4", "0.0005, 0.004, 0.035, 0.29", "0.0083"))
    small = bench.family_grid(FAMILY["a22oi"], pdk, TT, "tt")
    large = bench.family_grid(FAMILY["a22oi_4"], pdk, TT, "tt")
    assert small["grid"][1] == [0.0005, 0.003, 0.02, 0.17]
    assert large["grid"][1] == [0.0005, 0.004, 0.035, 0.29]
    assert small["grid"][0][small["slew"]] == 0.122474
    assert (small["fanout"], large["fanout"]) == (2, 2)
    assert small["capacitance"] == 0.004262 and large["capacitance"] == 0.0083


@pytest.mark.parametrize("cells, error, message", [
    ([], config.ConfigError, "has no cell nokit__a22oi_4"),
    ([kit_cell("nokit__a22oi_4", None), kit_cell("sky130_fd_sc_hd__a22oi_2", "0.0005, 0.02")],
     config.ConfigError, "nokit__a22oi_4 has no cell_rise table"),
    ([kit_cell("nokit__a22oi_4", "0.0005, 2O fF")], config.ConfigError, "is not a list of numbers"),
    ([kit_cell("nokit__a22oi_4", "0.0005, 0.02", None), kit_cell("sky130_fd_sc_hd__a22oi_2", "0.0005, 0.02")],
     bench.BenchError, "no capacitance of nokit__a22oi_4 A1"),
    ([kit_cell("nokit__a22oi_4", "0.0005, 0.02", "4.2 fF")], bench.BenchError, "is not a number"),
    ([kit_cell("nokit__a22oi_4", "0.0005, 0.02", slews="0.01, 0.023, 0.053")], bench.BenchError, "fewer than 4"),
], ids=["no cell", "no table", "garbled index", "no capacitance", "garbled capacitance", "three slews"])
def test_kit_cell_that_cannot_give_a_grid(tmp_path, cells, error, message):
    # the next cell's table or pin never stands in for a missing one
    pdk = kit_library(tmp_path, kit_cell("sky130_fd_sc_hd__a22o_2", "0.0005, 0.01"), *cells)
    family = bench.Family("nokit", bench.A22OI, (CELL,), "nokit__a22oi_4")
    with pytest.raises(error, match=re.escape(message)):
        bench.family_grid(family, pdk, TT, "tt")


def test_missing_kit_library(tmp_path):
    with pytest.raises(config.ConfigError, match="is missing"):
        config.kit_grid(tmp_path, TT, "sky130_fd_sc_hd__a22oi_4")


def test_missing_kit_cell_stops_before_any_run(tmp_path):
    settings = config.read_toml(ROOT / "signoff" / "twinsite.toml")
    family = bench.Family("a22oi_4", bench.A22OI, (CELL,), "nokit__a22oi_4")
    with pytest.raises(config.ConfigError, match="has no cell nokit__a22oi_4"):
        bench.measure(tmp_path / "out", ROOT / "cells", PDK_ROOT, settings, families=(FAMILY["a22oi"], family))
    assert not list((tmp_path / "out").rglob("run.log"))


@pytest.mark.parametrize("loads, target, picked", [
    ([1.0, 3.0], 1.6, 0), ([1.0, 3.0], 1.9, 1),
    ([3.0, 1.0], 1.6, 1), ([3.0, 1.0], 1.9, 0),
    # nearer as a ratio, farther as a difference
    ([1.0, 3.2], 2.0, 1), ([3.2, 1.0], 2.0, 0),
])
def test_fanout_point_nearest_in_both_orders(loads, target, picked):
    assert bench.nearest(loads, target) == picked


@pytest.mark.parametrize("loads, target", [([], 1.0), ([1.0, 2.0], 0.0), ([1.0, 2.0], float("nan")),
                                           ([1.0, 2.0], float("inf")), ([0.0, 2.0], 1.0)])
def test_fanout_point_of_nothing(loads, target):
    with pytest.raises(bench.BenchError):
        bench.nearest(loads, target)


LINE = SimpleNamespace(index_1=[0.05, 0.1224], index_2=[0.001, 0.01, 0.03], values=[[9, 9, 9], [1.0, 2.0, 4.0]])


@pytest.mark.parametrize("load, value", [(0.001, 1.0), (0.01, 2.0), (0.03, 4.0), (0.010000005, 2.0), (0.02999999, 4.0)])
def test_table_read_at_a_load(load, value):
    assert checks.at(LINE, 0.1224, load, "cell") == pytest.approx(value, rel=1e-4)


@pytest.mark.parametrize("slew, load, message", [
    (0.1224, 0.00099, "is not a point of index_2"), (0.1224, 0.0301, "is not a point of index_2"),
    (0.1224, 0.0055, "is not a point of index_2"),
    (0.1225, 0.01, "is not a point of index_1"), (0.08, 0.01, "is not a point of index_1"),
])
def test_table_read_only_at_its_points(slew, load, message):
    with pytest.raises(ValueError, match=message):
        checks.at(LINE, slew, load, "cell")


GRID_B = [[0.01, 0.05, 0.12], [0.0005, 0.0351, 0.2939]]


def liberty_cell(load):
    # every table holds the made-up arcs at the given load and twice them at every other
    index_2 = sorted(set(GRID[1] + GRID_B[1]))

    def table(value):
        return SimpleNamespace(index_1=[0.01], index_2=index_2,
                               values=[[value if point == load else 2 * value for point in index_2]])

    tables = {"cell_rise": table(0.250), "cell_fall": table(0.358), "rise_transition": table(0.144),
              "fall_transition": table(0.0903)}
    power = {"rise_power": table(0.01), "fall_power": table(0.01)}
    states = {pin: [A22OI.when(side) for side in A22OI.sides(pin)] for pin in ("A1", "A2")}
    output = SimpleNamespace(timing={pin: {when: SimpleNamespace(tables=tables) for when in states[pin]}
                                     for pin in ("A1", "A2")},
                             power={pin: {when: power for when in states[pin]} for pin in ("A1", "A2")})
    pins = {pin: SimpleNamespace(capacitance=0.004) for pin in ("A1", "A2")}
    return SimpleNamespace(area=10.0, leakage=0.001, outputs=[output], pins=pins)


def library_of(cells):
    return SimpleNamespace(units={"capacitive_load": 1e-12, "voltage": 1.0, "time": 1e-9, "leakage_power": 1e-9},
                           cells=cells, source="lib/twinsite__tt_025C_1v80.lib")


@pytest.mark.parametrize("swap, passed", [(False, True), (True, False)], ids=["own grid", "other grid"])
def test_checks_read_each_family_at_its_own_load(swap, passed):
    data = made_up({}, ("a22oi", "a22oi_4"), {"a22oi_4": GRID_B})
    loads = {"a22oi": GRID[1][1], "a22oi_4": GRID_B[1][1]}
    if swap:
        loads = {"a22oi": loads["a22oi_4"], "a22oi_4": loads["a22oi"]}
    cells = {cell: liberty_cell(loads[family.name]) for family in (FAMILY["a22oi"], FAMILY["a22oi_4"])
             for cell in family.cells}
    results = list(checks.one_point(table_of(data), data, {"tt": library_of(cells)}))
    timing = [result for result in results if re.search(r" (rise|fall) (delay|slew)$", result[0])]
    assert len(timing) == 4 * 5
    assert {result[0].split()[0] for result in timing} == {"twinsite__a22oi_min_2", "twinsite__a22oi_2",
                                                          "twinsite__a22oi_ad_2", "twinsite__a22oi_4",
                                                          "twinsite__a22oi_ad_4"}
    assert all(result[1] is passed for result in timing), timing


def test_cell_missing_from_the_liberty_fails():
    data = made_up({}, ("a22oi", "a22oi_4"), {"a22oi_4": GRID_B})
    cells = {cell: liberty_cell(GRID[1][1]) for cell in FAMILY["a22oi"].cells}
    results = list(checks.one_point(table_of(data), data, {"tt": library_of(cells)}))
    missing = [result for result in results if result[0].startswith("twinsite__a22oi_4")]
    assert missing == [("twinsite__a22oi_4 tt liberty", False, "lib/twinsite__tt_025C_1v80.lib has no cell twinsite__a22oi_4")]


def test_report_tables_per_family():
    data = made_up({}, ("a22oi", "a22oi_4", "a22o"), {"a22oi_4": GRID_B})
    text = report.markdown(table_of(data), data, "0000000", "test")
    headings = [line for line in text.splitlines() if " beside " in line and line.endswith(" at tt")]
    assert headings == [f"a22oi ({bench.A22OI}) beside sky130_fd_sc_hd__a22oi_2 at tt",
                        f"a22oi_4 ({bench.A22OI}) beside sky130_fd_sc_hd__a22oi_4 at tt",
                        f"a22o ({bench.A22O}) beside {KIT_A22O} at tt"]
    header, rows = table_rows(text, headings[1])
    assert header == ("| figure | twinsite__a22oi_4 | to kit | twinsite__a22oi_ad_4 | to kit | "
                      "twinsite__a22oi_4 with twinsite__diode_2 on each input | to kit | sky130_fd_sc_hd__a22oi_4 |")
    labels = [row[0] for row in rows]
    assert "worst delay, output rise, at 35.1 fF (ps)" in labels and "energy per output fall at 293.9 fF (fJ)" in labels
    assert not any("24.4" in label or "170.3" in label for label in labels)
    assert all(len(row) == 8 for row in rows)
    header, rows = table_rows(text, headings[0])
    assert header.count("twinsite__") == 5 and "a22oi_4" not in header
    assert "worst delay, output rise, at 24.4 fF (ps)" in [row[0] for row in rows]
    assert "Fanout load 35.1 fF, the point of its grid nearest four times its A1 capacitance" in text


def test_svg_panel_per_family_on_its_own_grid():
    data = made_up({}, ("a22oi", "a22oi_4"), {"a22oi_4": GRID_B})
    text = report.svg(data, "0000000")
    ElementTree.fromstring(text)
    plot = panels(text)
    assert list(plot) == ["a22oi", "a22oi_4"]
    assert f"a22oi_4 ({bench.A22OI.replace('&', '&amp;')}) beside sky130_fd_sc_hd__a22oi_4 at tt</text>" in text
    assert set(plot["a22oi_4"]) == {f"{cell}, output {out}" for cell in FAMILY["a22oi_4"].members
                                    for out in ("rise", "fall")}
    bodies = dict(re.findall(r'<g id="([^"]+)"[^>]*>(.*?)</g>', text, re.S))
    assert "load (fF), grid of sky130_fd_sc_hd__a22oi_4" in bodies["a22oi_4"]
    assert ">35.1</text>" in bodies["a22oi_4"] and ">24.4</text>" not in bodies["a22oi_4"]
    assert ">24.4</text>" in bodies["a22oi"] and ">35.1</text>" not in bodies["a22oi"]


def test_families_agree_with_the_cell_table():
    # each cell is compared with the kit cell whose grid it is characterised on
    kits = config.cell_kits(ROOT / "cells" / "cells.tsv")
    for family in bench.FAMILIES:
        for cell in family.cells:
            if cell not in bench.BESIDE:
                assert kits[cell] == family.kit, cell
    logic_cells = {cell for cell, kit in kits.items() if kit}
    assert logic_cells == {cell for family in bench.FAMILIES for cell in family.cells if cell not in bench.BESIDE}


# the antenna diodes

TWIN = "twinsite__diode_2"
KIT_DIODE = "sky130_fd_sc_hd__diode_2"
SS = config.Corner("ss", "ss", 1.6, 100.0)
# made-up figures of one pair: (area, junction, capacitance, forward, reverse)
DIODE_FIGURES = {TWIN: (5.0048, 0.9815, 1.86e-15, 11.1e-9, 6.8e-15),
                 KIT_DIODE: (2.5024, 0.4347, 0.966e-15, 5.08e-9, 3.27e-15)}


def diode_data(figures_of=None, bench_of=None, corners=("tt", "ss")):
    figures_of = figures_of or DIODE_FIGURES
    results = {corner: {cell: {"capacitance": values[2], "forward_current": values[3], "reverse_current": values[4]}
                        for cell, values in figures_of.items()} for corner in corners}
    bench_of = bench_of or {cell: {"forward_current": values[3], "reverse_current": values[4]}
                            for cell, values in figures_of.items()}
    return [{"name": "diode", "cells": [TWIN, KIT_DIODE], "kit": KIT_DIODE,
             "corners": {corner: {"vdd": 1.8 if corner == "tt" else 1.6, "temp": 25.0} for corner in corners},
             "results": results, "kit_capacitance": {corner: 0.000966 for corner in corners}, "gmin": 1e-15,
             "bench": {"corner": "tt", "results": bench_of}}]


def diode_table(data, figures_of=None, extracted=None):
    figures_of = figures_of or DIODE_FIGURES
    table = {}
    for pair in data:
        for corner in pair["corners"]:
            for cell in pair["cells"]:
                area, junction = figures_of[cell][:2]
                table[(pair["name"], corner, cell)] = {
                    "area": area, "junction": junction, "junctions": 2 if cell == TWIN else 1,
                    "extracted_junction": (extracted or {}).get(cell, junction), **pair["results"][corner][cell]}
    return table


def diode_cell(area=5.0048, capacitance=0.00186, pins=("DIODE",)):
    return SimpleNamespace(area=area, pins={pin: SimpleNamespace(capacitance=capacitance) for pin in pins},
                           outputs=[])


def diode_checks(table=None, data=None, cells=None):
    data = data or diode_data()
    table = table or diode_table(data)
    cells = {TWIN: diode_cell()} if cells is None else cells
    return list(checks.diode_points(table, data, {"tt": library_of(cells)}))


def test_diode_table_rows():
    data = diode_data()
    text = "\n".join(report.diode_tables(diode_table(data), data))
    header, rows = table_rows(text, f"diode (antenna diode on DIODE) beside {KIT_DIODE} at tt")
    assert header == f"| figure | {TWIN} | to kit | {KIT_DIODE} |"
    assert rows == [
        ["area (um2)", "5.00", "2.00", "2.50"],
        ["junction area, from the schematic (um2)", "0.982", "2.26", "0.435"],
        ["capacitance at DIODE (fF)", "1.86", "1.93", "0.966"],
        ["forward current at DIODE = -0.5 V (nA)", "11.1", "2.19", "5.08"],
        ["reverse current at DIODE = VDD (fA)", "6.80", "2.08", "3.27"],
    ]
    assert f"diode (antenna diode on DIODE) beside {KIT_DIODE} at ss" in text
    assert f"gmin (1e-15 S) carries 3.60 fA in {TWIN} and 1.80 fA in {KIT_DIODE}." in text
    assert "gmin (1e-15 S) carries 3.20 fA" in text


@pytest.mark.parametrize("twin, kit, expected", [
    (2.0e-15, 1.0e-15, "2.00"),
    (1.0e-15, 2.0e-15, "0.50"),
])
def test_diode_ratios_in_both_orders(twin, kit, expected):
    values = {TWIN: DIODE_FIGURES[TWIN][:2] + (twin,) + DIODE_FIGURES[TWIN][3:],
              KIT_DIODE: DIODE_FIGURES[KIT_DIODE][:2] + (kit,) + DIODE_FIGURES[KIT_DIODE][3:]}
    data = diode_data(values)
    text = "\n".join(report.diode_tables(diode_table(data, values), data))
    _, rows = table_rows(text, f"diode (antenna diode on DIODE) beside {KIT_DIODE} at tt")
    assert rows[2] == ["capacitance at DIODE (fF)", f"{twin * 1e15:.2f}", expected, f"{kit * 1e15:.2f}"]


def test_report_carries_the_diode_tables():
    data = made_up({}, ("a22oi",))
    data["diodes"] = diode_data()
    text = report.markdown(table_of(data), data, "0000000", "test", diode_table(data["diodes"]))
    assert text.index("a22oi (") < text.index("The antenna diodes are compared in pairs")
    assert f"diode (antenna diode on DIODE) beside {KIT_DIODE} at tt" in text


def linear_netlists(tmp_path, ports=" ".join(diode.BENCH_PORTS)):
    # stand-ins whose figures follow from their elements: 1 GOhm and 2 fF at DIODE, one cell and the kit's
    folder = tmp_path / "netlists"
    folder.mkdir(exist_ok=True)
    for cell, farad in ((TWIN, "2f"), (KIT_DIODE, "1f")):
        (folder / f"{cell}.spice").write_text(
            f".subckt {cell} {ports}\nrjunction DIODE VNB 1g\ncjunction DIODE VNB {farad}\n.ends\n")
    return folder


def test_diode_measure_on_linear_stand_ins(tmp_path):
    settings = config.read_toml(ROOT / "signoff" / "twinsite.toml")
    data = diode.measure(tmp_path / "out", linear_netlists(tmp_path), PDK_ROOT, settings)
    (pair,) = data
    for corner in ("tt", "ss"):
        vdd = pair["corners"][corner]["vdd"]
        for cell, farad in ((TWIN, 2e-15), (KIT_DIODE, 1e-15)):
            values = pair["results"][corner][cell]
            assert values["forward_current"] == pytest.approx(0.5 / 1e9, rel=0.01)
            assert values["reverse_current"] == pytest.approx(vdd / 1e9, rel=0.01)
            assert values["capacitance"] == pytest.approx(farad, rel=0.01)
    for cell in (TWIN, KIT_DIODE):
        assert pair["bench"]["results"][cell]["forward_current"] == pytest.approx(0.5 / 1e9, rel=0.01)
    assert pair["kit_capacitance"] == {"tt": 0.000878, "ss": 0.000981, "ff": 0.000788}


def test_diode_missing_kit_netlist_fails_before_any_run(tmp_path):
    settings = config.read_toml(ROOT / "signoff" / "twinsite.toml")
    netlists = linear_netlists(tmp_path)
    (netlists / f"{KIT_DIODE}.spice").unlink()
    with pytest.raises(bench.BenchError, match=f"{KIT_DIODE}.spice is missing"):
        diode.measure(tmp_path / "out", netlists, PDK_ROOT, settings)
    assert not list((tmp_path / "out").rglob("run.log"))


def test_diode_ports_out_of_the_bench_order_fail(tmp_path):
    settings = config.read_toml(ROOT / "signoff" / "twinsite.toml")
    netlists = linear_netlists(tmp_path, "VGND VNB VPB VPWR DIODE")
    with pytest.raises(bench.BenchError, match="but the diode bench binds DIODE VGND VNB VPB VPWR"):
        diode.measure(tmp_path / "out", netlists, PDK_ROOT, settings)


@pytest.mark.parametrize("ports, message", [
    ("DIODE VGND VNB VPB VPWR EXTRA", "port EXTRA of twinsite__diode_2 is neither a supply nor DIODE"),
    ("VGND VNB VPB VPWR", "has no port DIODE"),
])
def test_diode_circuit_refuses_other_ports(tmp_path, ports, message):
    netlists = linear_netlists(tmp_path, ports)
    with pytest.raises(bench.BenchError, match=message):
        diode.circuit(TT, [TWIN], netlists, [], [])


def test_diode_circuit_binds_ports_by_name(tmp_path):
    text = diode.circuit(TT, [TWIN, KIT_DIODE], linear_netlists(tmp_path, "VPWR VGND DIODE VNB VPB"), [], [])
    assert f"xdut0 vpwr0 0 diode_0 0 vpwr0 {TWIN}" in text.splitlines()
    assert f"xdut1 vpwr1 0 diode_1 0 vpwr1 {KIT_DIODE}" in text.splitlines()


DIODE_LOG = "".join(f"{tag} {corner} {k} {value}\n" for corner in ("tt", "ss") for k in (0, 1)
                    for tag, value in (("FORWARD", "5e-9"), ("REVERSE", "-3e-15"), ("CHARGE", "-1.7e-15")))


def diode_parse(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return diode.parse(log, [TWIN, KIT_DIODE], [TT, SS])


def test_diode_parse_good(tmp_path):
    found = diode_parse(tmp_path, "charge = -1.7e-15 from= 0 to= 2.1e-09\n" + DIODE_LOG)
    values = diode.figures(found, [TWIN, KIT_DIODE], [TT, SS])
    assert values["tt"][TWIN] == pytest.approx({"forward_current": 5e-9, "reverse_current": 3e-15,
                                                "capacitance": 1.7e-15 / 1.8})


@pytest.mark.parametrize("text, message", [
    (DIODE_LOG.replace("FORWARD tt 0 5e-9", "FORWARD tt 0"), "garbled result line"),
    (DIODE_LOG.replace("FORWARD tt 0 5e-9", "FORWARD ff 0 5e-9"), "garbled result line"),
    (DIODE_LOG.replace("FORWARD tt 0 5e-9", "FORWARD tt 2 5e-9"), "garbled result line"),
    (DIODE_LOG.replace("FORWARD tt 0 5e-9", "FORWARD tt 0 five"), "'five' is not a number"),
    (DIODE_LOG.replace("REVERSE ss 1 -3e-15\n", ""), f"no reverse of {KIT_DIODE} at ss"),
    (DIODE_LOG + "CHARGE tt 1 -1.7e-15\n", "CHARGE tt 1 is repeated"),
    ("Error: no such vector i(vdiode_0)\n" + DIODE_LOG, "no such vector"),
    ("meas tran charge failed!\n" + DIODE_LOG, "failed"),
])
def test_diode_parse_garbled(tmp_path, text, message):
    with pytest.raises(bench.BenchError, match=re.escape(message)):
        diode_parse(tmp_path, text)


def test_diode_parse_missing(tmp_path):
    with pytest.raises(bench.BenchError, match="is missing"):
        diode.parse(tmp_path / "run.log", [TWIN], [TT])


@pytest.mark.parametrize("tag, value, figure", [
    ("FORWARD", "-5e-9", "forward_current"), ("REVERSE", "3e-15", "reverse_current"),
    ("CHARGE", "1.7e-15", "capacitance"), ("CHARGE", "0", "capacitance"),
])
def test_diode_figures_of_the_wrong_sign(tmp_path, tag, value, figure):
    text = DIODE_LOG.replace(f"{tag} tt 0 {DIODE_LOG.split(f'{tag} tt 0 ')[1].split()[0]}", f"{tag} tt 0 {value}")
    found = diode_parse(tmp_path, text)
    with pytest.raises(bench.BenchError, match=f"{TWIN} at tt: {figure} .* has the wrong sign"):
        diode.figures(found, [TWIN, KIT_DIODE], [TT, SS])


def test_bench_deck_points_its_instance_at_the_cell():
    text = "* title\nxdiode diode 0 0 vpwr vpwr twinsite__diode_2\nvpwr vpwr 0 {vdd}\n.control\nop\n.endc\n.end\n"
    deck = diode.bench_deck(TT, ["* models"], ["gmin=1e-15"], Path("/n/kit.spice"), KIT_DIODE, text)
    lines = deck.splitlines()
    assert lines[1:6] == ["* models", ".option seed=1 gmin=1e-15", ".temp 25", ".param vdd=1.8", ".include /n/kit.spice"]
    assert f"xdiode diode 0 0 vpwr vpwr {KIT_DIODE}" in lines and lines[-1] == ".end"


@pytest.mark.parametrize("body", ["vpwr vpwr 0 1.8\n", f"x1 a 0 0 b b {TWIN}\nx2 a 0 0 b b {TWIN}\n"])
def test_bench_deck_needs_one_instance(body):
    with pytest.raises(bench.BenchError, match="expected one"):
        diode.bench_deck(TT, [], [], Path("n.spice"), TWIN, "* title\n" + body + ".end\n")


@pytest.mark.parametrize("text, message", [
    ("forward_current = 1e-9\n", "has no reverse_current"),
    ("forward_current = 1e-9\nreverse_current = lots\n", "'lots' is not a number"),
    ("Error: singular matrix\nforward_current = 1e-9\nreverse_current = 1e-15\n", "singular matrix"),
])
def test_bench_figures_garbled(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(bench.BenchError, match=re.escape(message)):
        diode.bench_figures(log)


@pytest.mark.parametrize("options, value", [([], 1e-12), (["gmin=1e-15", "method=gear"], 1e-15),
                                            (["method=gear", "GMIN=2e-14"], 2e-14)])
def test_gmin_of_the_options(options, value):
    assert diode.gmin(options) == value


@pytest.mark.parametrize("options, message", [(["gmin=1e-15", "gmin=1e-14"], "set gmin 2 times"),
                                              (["gmin=small"], "is not a number")])
def test_gmin_garbled(options, message):
    with pytest.raises(bench.BenchError, match=message):
        diode.gmin(options)


def test_junction_of_the_schematics():
    assert diode.junction(ROOT / "cells" / f"{TWIN}.spice", TWIN, diode.SCHEMATIC_AREA) == \
        (pytest.approx(0.9815), 2)
    assert diode.junction(diode.schematic(KIT_DIODE, PDK_ROOT), KIT_DIODE, diode.SCHEMATIC_AREA) == \
        (pytest.approx(0.4347), 1)


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    (".subckt other DIODE\nxd VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=1\n.ends\n", "has no .subckt"),
    (f".subckt {TWIN} DIODE\nr1 DIODE VNB 1k\n.ends\n", "has no diode"),
    (f".subckt {TWIN} DIODE\nxd VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=1\n.ends\n", "has no area parameter"),
    (f".subckt {TWIN} DIODE\nxd VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=big\n.ends\n", "is not a number"),
])
def test_junction_garbled(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        diode.junction(path, TWIN, 1.0)


def test_diode_checks_pass_on_consistent_figures():
    results = diode_checks()
    assert [name for name, _, _ in results] == [
        f"{TWIN} junction area", f"{TWIN} tt forward current", f"{TWIN} tt reverse current",
        f"{KIT_DIODE} junction area", f"{KIT_DIODE} tt forward current", f"{KIT_DIODE} tt reverse current",
        f"{TWIN} tt area", f"{TWIN} tt capacitance DIODE", f"{KIT_DIODE} tt capacitance DIODE"]
    assert all(passed for _, passed, _ in results), results


# each bound as the schematic's, or the run's, figure over the one it is held against
@pytest.mark.parametrize("ratio, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False),
                                           (1e-12, False)])
def test_diode_junction_check_bound(ratio, passed):
    data = diode_data()
    results = diode_checks(diode_table(data, extracted={TWIN: 0.9815 / ratio}), data)
    assert dict((name, ok) for name, ok, _ in results)[f"{TWIN} junction area"] is passed


@pytest.mark.parametrize("scale, passed", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
@pytest.mark.parametrize("figure", ["forward_current", "reverse_current"])
def test_diode_bench_check_bound(figure, scale, passed):
    second = {cell: {"forward_current": values[3], "reverse_current": values[4]}
              for cell, values in DIODE_FIGURES.items()}
    second[TWIN][figure] = second[TWIN][figure] / scale
    results = dict((name, ok) for name, ok, _ in diode_checks(data=diode_data(bench_of=second)))
    assert results[f"{TWIN} tt {figure.replace('_', ' ')}"] is passed
    assert results[f"{KIT_DIODE} tt {figure.replace('_', ' ')}"] is True


@pytest.mark.parametrize("ratio, passed", [(1.19, True), (1.21, False), (0.81, True), (0.79, False), (1000, False)])
def test_diode_capacitance_check_bound(ratio, passed):
    cells = {TWIN: diode_cell(capacitance=0.00186 / ratio)}
    results = dict((name, ok) for name, ok, _ in diode_checks(cells=cells))
    assert results[f"{TWIN} tt capacitance DIODE"] is passed


@pytest.mark.parametrize("kit, passed", [(0.00186 / 1.19, True), (0.00186 / 1.21, False),
                                         (0.00186 / 0.81, True), (0.00186 / 0.79, False)])
def test_diode_kit_capacitance_check_bound(kit, passed):
    values = {TWIN: DIODE_FIGURES[TWIN], KIT_DIODE: DIODE_FIGURES[KIT_DIODE][:2] + (1.86e-15,)
              + DIODE_FIGURES[KIT_DIODE][3:]}
    data = diode_data(values)
    data[0]["kit_capacitance"]["tt"] = kit
    results = dict((name, ok) for name, ok, _ in diode_checks(diode_table(data, values), data))
    assert results[f"{KIT_DIODE} tt capacitance DIODE"] is passed


@pytest.mark.parametrize("area, passed", [(5.0048 * 1.0009, True), (5.0048 * 1.0011, False),
                                          (5.0048 / 1.0009, True), (5.0048 / 1.0011, False)])
def test_diode_area_check_bound(area, passed):
    results = dict((name, ok) for name, ok, _ in diode_checks(cells={TWIN: diode_cell(area=area)}))
    assert results[f"{TWIN} tt area"] is passed


def test_diode_missing_from_the_liberty_fails():
    results = diode_checks(cells={})
    assert (f"{TWIN} tt liberty", False, f"lib/twinsite__tt_025C_1v80.lib has no cell {TWIN}") in results


def test_diode_without_its_pin_in_the_liberty_fails():
    results = dict((name, ok) for name, ok, _ in diode_checks(cells={TWIN: diode_cell(pins=("A",))}))
    assert results[f"{TWIN} tt capacitance DIODE"] is False


def test_logic_cell_without_an_output_in_the_liberty_fails():
    data = made_up({}, ("a22oi",))
    cells = {cell: liberty_cell(GRID[1][1]) for cell in FAMILY["a22oi"].cells}
    cells[CELL] = diode_cell()
    results = list(checks.one_point(table_of(data), data, {"tt": library_of(cells)}))
    assert (f"{CELL} tt liberty", False, f"lib/twinsite__tt_025C_1v80.lib gives {CELL} no output pin") in results


# a plain cell with a diode cell on each input

BESIDE_2 = bench.BESIDE_2.name


def stand_in_netlists(tmp_path, diode_ports="DIODE VGND VNB VPB VPWR"):
    folder = tmp_path / "netlists"
    folder.mkdir(exist_ok=True)
    (folder / "twinsite__a22oi_2.spice").write_text(
        ".subckt twinsite__a22oi_2 A1 A2 B1 B2 VGND VNB VPB VPWR Y\nr0 Y VGND 1k\n.ends\n")
    (folder / "twinsite__diode_2.spice").write_text(
        f".subckt twinsite__diode_2 {diode_ports}\nc0 DIODE VNB 2f\n.ends\n")
    return folder


def test_cell_with_diode_cells_ties_each_diode_to_its_input(tmp_path):
    text = bench.circuit(TT, ["twinsite__a22oi_2", BESIDE_2], stand_in_netlists(tmp_path), [], [], A22OI)
    lines = text.splitlines()
    includes = [line for line in lines if line.startswith(".include")]
    assert [Path(line.split()[1]).name for line in includes] == ["twinsite__a22oi_2.spice", "twinsite__diode_2.spice"]
    start = lines.index(".subckt beside_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y")
    body = lines[start + 1:lines.index(".ends", start)]
    assert body[0] == "xcell A1 A2 B1 B2 VGND VNB VPB VPWR Y twinsite__a22oi_2"
    assert body[1:] == [f"xdiode_{pin.lower()} {pin} VGND VNB VPB VPWR twinsite__diode_2" for pin in A22OI.inputs]
    duts = [line for line in lines if line.startswith("xdut")]
    assert duts[0].endswith(" twinsite__a22oi_2") and duts[1].endswith(" beside_1")
    assert duts[1].split()[1:6] == ["a1_1", "a2_1", "b1_1", "b2_1", "0"]


@pytest.mark.parametrize("ports, message", [
    ("DIODE OTHER VGND VNB VPB VPWR", "2 signal pins"),
    ("VGND VNB VPB VPWR", "0 signal pins"),
])
def test_cell_with_diode_cells_refuses_a_diode_of_other_pins(tmp_path, ports, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.circuit(TT, [BESIDE_2], stand_in_netlists(tmp_path, ports), [], [], A22OI)


def test_leakage_counts_the_input_sources(tmp_path):
    # 10 GOhm from VPWR to VGND in the cell and 1 GOhm from DIODE to VNB in each diode cell:
    # VDD squared over each resistor that a high source drives
    folder = tmp_path / "netlists"
    folder.mkdir()
    (folder / "twinsite__a22oi_2.spice").write_text(
        ".subckt twinsite__a22oi_2 A1 A2 B1 B2 VGND VNB VPB VPWR Y\nr0 VPWR VGND 10g\nr1 Y VGND 1k\n.ends\n")
    (folder / "twinsite__diode_2.spice").write_text(
        ".subckt twinsite__diode_2 DIODE VGND VNB VPB VPWR\nr0 DIODE VNB 1g\n.ends\n")
    cells = ["twinsite__a22oi_2", BESIDE_2]
    (tmp_path / "tt.cir").write_text(bench.circuit(TT, cells, folder, [], [], A22OI))
    deck = [f"source {tmp_path / 'tt.cir'}", *bench.leakage(TT, len(cells), A22OI)]
    log = bench.simulate(tmp_path / "run", "* leakage\n.control\n" + "\n".join(deck) + "\nquit\n.endc\n.end\n")
    found = {(int(state), int(k)): float(value)
             for state, k, value in re.findall(r"^LEAK tt (\d+) (\d+) (\S+)$", log.read_text(), re.M)}
    assert len(found) == 2 * 16
    supply, diode = 1.8 ** 2 / 10e9, 1.8 ** 2 / 1e9
    for number, state in enumerate(A22OI.states()):
        assert found[(number, 0)] == pytest.approx(supply, rel=0.001, abs=0)
        assert found[(number, 1)] == pytest.approx(supply + diode * sum(state.values()), rel=0.001, abs=0)


def test_cell_with_diode_cells_needs_its_netlists(tmp_path):
    folder = stand_in_netlists(tmp_path)
    (folder / "twinsite__diode_2.spice").unlink()
    with pytest.raises(bench.BenchError, match="twinsite__diode_2.spice is missing"):
        bench.circuit(TT, [BESIDE_2], folder, [], [], A22OI)


def test_area_of_a_cell_with_diode_cells(tmp_path):
    for cell, size in (("twinsite__a22oi_2", "3.220 BY 5.440"), ("twinsite__diode_2", "0.920 BY 5.440")):
        (tmp_path / f"{cell}.lef").write_text(f"MACRO {cell}\n  SIZE {size} ;\nEND {cell}\n")
    assert figures.whole_area(BESIDE_2, tmp_path, PDK_ROOT, 4) == pytest.approx(3.22 * 5.44 + 4 * 0.92 * 5.44)
    assert figures.whole_area("twinsite__a22oi_2", tmp_path, PDK_ROOT, 4) == pytest.approx(3.22 * 5.44)


@pytest.mark.parametrize("plain, diode, fraction", [
    ((28, 28), (4, 4), 1.0),
    ((28, 27), (5, 4), 0.9),
    ((28, 28), (5, 4), 0.92),
])
def test_fraction_of_a_cell_with_diode_cells(plain, diode, fraction):
    counts = {"twinsite__a22oi_2": (*plain, round(plain[1] / plain[0], 2)),
              "twinsite__diode_2": (*diode, round(diode[1] / diode[0], 2))}
    assert figures.whole_fraction(BESIDE_2, counts, 4) == fraction
    with pytest.raises(bench.BenchError, match="no row for twinsite__diode_2"):
        figures.whole_fraction(BESIDE_2, {"twinsite__a22oi_2": counts["twinsite__a22oi_2"]}, 4)


@pytest.mark.parametrize("inside, outside, shown", [(12.0, 15.0, "0.80"), (15.0, 12.0, "1.25")])
def test_report_sets_the_cell_with_diodes_inside_against_beside(inside, outside, shown):
    data = made_up({}, ("a22oi",))
    table = table_of(data)
    table[("a22oi", "tt", "twinsite__a22oi_ad_2")]["area"] = inside
    table[("a22oi", "tt", BESIDE_2)]["area"] = outside
    text = report.markdown(table, data, "0000000", "test")
    heading = f"twinsite__a22oi_ad_2 against {BESIDE_2} at tt"
    header, rows = table_rows(text, heading)
    assert header == f"| figure | twinsite__a22oi_ad_2 | {BESIDE_2} | ratio |"
    assert rows[0] == ["area (um2)", f"{inside:.1f}", f"{outside:.1f}", shown]
    labels = [row[0] for row in rows]
    assert "worst delay, output fall, at the fanout load (ps)" in labels
    assert "energy per output rise at the large load (fJ)" in labels


def test_library_of_each_corner_comes_from_the_configuration(tmp_path):
    from compare.__main__ import library_files
    settings = {"corner": [{"name": "tt", "lib": ["lib/twinsite__tt_025C_1v80.lib"]},
                           {"name": "ff", "lib": ["lib/twinsite__ff_n40C_1v95.lib"]}]}
    assert library_files(settings, tmp_path) == {"tt": tmp_path / "twinsite__tt_025C_1v80.lib",
                                                 "ff": tmp_path / "twinsite__ff_n40C_1v95.lib"}
    settings["corner"][1]["lib"].append("lib/other.lib")
    with pytest.raises(config.ConfigError, match="corner ff names 2 Liberty files"):
        library_files(settings, tmp_path)


@pytest.mark.parametrize("suffix, expected", [("tt_025C_1v80", None), ("ff_n40C_1v95", 0.004278)])
def test_kit_pin_capacitance_with_attributes_before_it(suffix, expected):
    # the ff library writes input_voltage before capacitance, the tt library capacitance first
    corner = {"tt_025C_1v80": TT, "ff_n40C_1v95": config.Corner("ff", "ff", 1.95, -40.0)}[suffix]
    value = bench.pin_capacitance(PDK_ROOT, corner, "sky130_fd_sc_hd__a22oi_2", "A1")
    path, text = config.kit_cell(PDK_ROOT, corner, "sky130_fd_sc_hd__a22oi_2")
    block = text[text.index('pin ("A1")'):]
    block = block[:block.index("{", block.index("{") + 1)]
    assert f"capacitance : {value:.10f};" in block
    if expected is not None:
        assert value == pytest.approx(expected)


def test_kit_pin_capacitance_is_not_taken_from_rise_or_fall(tmp_path):
    folder = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(
        'library (x) {\n cell ("sky130_fd_sc_hd__a22oi_2") {\n  pin ("A1") {\n   fall_capacitance : 0.002;\n'
        '   internal_power () {\n    capacitance : 0.009;\n   }\n  }\n }\n}\n')
    with pytest.raises(bench.BenchError, match="has no capacitance of sky130_fd_sc_hd__a22oi_2 A1"):
        bench.pin_capacitance(tmp_path, TT, "sky130_fd_sc_hd__a22oi_2", "A1")


# the critical-area report's totals

CRITICAL = """Generated by checks/critical_area.py at commit 0000000; do not edit.

| cell | rules | diff | poly | li1 | met1 | all |
|---|---|---|---|---|---|---|
| twinsite__a22oi_2 | relaxed | 1.0 | 1.0 | 1.0 | 1.0 | 4.0 |

| cell | rules | area | shorts | opens | total | single-cut nodes |
|---|---|---|---|---|---|---|
| twinsite__a22oi_2 | relaxed | 17.52 | 5.749 | 4.702 | 10.452 | 0 |
| twinsite__diode_2 | relaxed | 5.00 | 0.229 | 0.600 | 0.829 | 0 |
| sky130_fd_sc_hd__a22oi_2 | kit | 12.51 | 6.197 | 3.740 | 9.937 | 14 |
"""


def test_critical_areas_are_read_from_the_total_column(tmp_path):
    path = tmp_path / "critical_area.md"
    path.write_text(CRITICAL)
    areas = figures.critical_areas(path)
    assert areas == {"twinsite__a22oi_2": 10.452, "twinsite__diode_2": 0.829, "sky130_fd_sc_hd__a22oi_2": 9.937}
    assert figures.whole_critical(BESIDE_2, areas, 4) == pytest.approx(10.452 + 4 * 0.829)
    assert figures.whole_critical("twinsite__a22oi_2", areas, 4) == 10.452
    with pytest.raises(bench.BenchError, match="no row for twinsite__diode_2"):
        figures.whole_critical(BESIDE_2, {"twinsite__a22oi_2": 10.452}, 4)


@pytest.mark.parametrize("damage, message", [
    ("missing", "is missing"),
    ("two tables", "2 tables with a total column"),
    ("no table", "0 tables with a total column"),
    ("word", "total 'ten' is not a number"),
    ("short row", "6 fields where the header has 7"),
    ("no rows", "has no rows"),
])
def test_garbled_critical_area_report_fails(tmp_path, damage, message):
    path = tmp_path / "critical_area.md"
    text = CRITICAL
    if damage == "two tables":
        text += "\n| cell | total |\n|---|---|\n| x | 1.0 |\n"
    elif damage == "no table":
        text = text.replace("| total |", "| sum |")
    elif damage == "word":
        text = text.replace("| 10.452 |", "| ten |")
    elif damage == "short row":
        text = text.replace("| 0.829 | 0 |", "| 0.829 |")
    elif damage == "no rows":
        text = text[:text.index("| twinsite__a22oi_2 | relaxed | 17.52")]
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(bench.BenchError, match=re.escape(message)):
        figures.critical_areas(path)


@pytest.mark.parametrize("cell, kit, shown", [(12.0, 10.0, "1.20"), (10.0, 12.0, "0.83")])
def test_report_gives_the_critical_area_beside_the_area(cell, kit, shown):
    data = made_up({}, ("a22oi",))
    table = table_of(data)
    for key, row in table.items():
        row["critical"] = kit if key[2] == "sky130_fd_sc_hd__a22oi_2" else cell
    text = report.markdown(table, data, "0000000", "test")
    header, rows = table_rows(text, f"a22oi ({bench.A22OI}) beside sky130_fd_sc_hd__a22oi_2 at tt")
    labels = [row[0] for row in rows]
    assert labels[:2] == ["area (um2)", "mean critical area, shorts and opens (um2)"]
    assert rows[1][1:3] == [f"{cell:.1f}", shown]


@pytest.mark.parametrize("two, three, trend", [(2.0, 3.0, "grows"), (3.0, 2.0, "shrinks")])
def test_topology_table_of_the_nand_nand_cells(two, three, trend):
    data = made_up({}, ("a22o", "a32o"))
    table = table_of(data)
    for family, cell, kit, ratio_of in (("a22o", "twinsite__a22o_nand_2", "sky130_fd_sc_hd__a22o_2", two),
                                        ("a32o", "twinsite__a32o_nand_2", "sky130_fd_sc_hd__a32o_2", three)):
        table[(family, "tt", kit)]["area"] = 10.0
        table[(family, "tt", cell)]["area"] = 10.0 * ratio_of
    text = report.markdown(table, data, "0000000", "test")
    header, rows = table_rows(text, "The NAND-NAND cell from two inputs to three at tt")
    assert rows[0] == ["area", f"{two:.2f}", f"{three:.2f}", trend]
    assert [row[0] for row in rows[1:]] == ["energy per output rise at the fanout load",
                                           "energy per output fall at the fanout load"]


def test_no_topology_table_without_both_families():
    data = made_up({}, ("a22o",))
    assert "The NAND-NAND cell from two inputs" not in report.markdown(table_of(data), data, "0000000", "test")
