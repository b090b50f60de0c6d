import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import config, deck, logic, run, tables  # noqa: E402

OUT = ROOT / "build" / "tests" / "char"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SCHEMATIC = ROOT / "cells" / "twinsite__a22oi_2.spice"
CELL = "twinsite__a22oi_2"
A22OI = logic.Function("Y = !((A1 & A2) | (B1 & B2))")
TT = config.Corner("tt", "tt", 1.8, 25.0)


def small_run(name, grid, step=None, only=None):
    # characterises the hand-written schematic on a small grid, one ngspice process
    options = config.spice_options(config.read_toml(ROOT / "signoff" / "twinsite.toml"))
    models = config.model_lines(PDK_ROOT, TT.process)
    text, states, points = deck.build(CELL, SCHEMATIC, config.ports(SCHEMATIC, CELL), A22OI, TT, grid,
                                      models, options, step=step, only=only)
    log = run.simulate(OUT / name, text)
    leak, arcs = run.parse(log, states, points, TT.vdd)
    return states, points, leak, arcs


def points_of(count):
    return [deck.Point(number, "A1", 0, "rise", 0, 0) for number in range(count)]


def write(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return log


GOOD = "LEAK 0 1e-12 3e-13\nARC 0 1e-10 5e-11 -1e-14 -8e-15 0 1.78 3e-10\n"


def test_parse_good(tmp_path):
    leak, arcs = run.parse(write(tmp_path, GOOD), [{}], points_of(1), 1.8)
    assert leak == {0: {"supply": 1e-12, "inputs": 3e-13}}
    assert arcs[0]["delay"] == 1e-10 and arcs[0]["vend"] == 1.78


def test_missing_output(tmp_path):
    with pytest.raises(run.RunError, match="is missing"):
        run.parse(tmp_path / "run.log", [{}], points_of(1), 1.8)


@pytest.mark.parametrize("text, message", [
    ("LEAK 0 1e-12 0\nARC 0 1e-10 5e-11 -1e-14 -8e-15 0 1.78\n", "garbled result line"),
    ("LEAK 0 1e-12 0\nARC 0 1e-10 5e-11 -1e-14 -8e-15 0 1.78 3e-10 4\n", "garbled result line"),
    ("LEAK 0 1e-12 0\nARC 0 1e-10 five -1e-14 -8e-15 0 1.78 3e-10\n", "'five' is not a number"),
    ("LEAK 0 1e-12 nan\nARC 0 1e-10 5e-11 -1e-14 -8e-15 0 1.78 3e-10\n", "not a finite number"),
    ("LEAK 0 1e-12 0\n", "no result for points 0"),
    ("ARC 0 1e-10 5e-11 -1e-14 -8e-15 0 1.78 3e-10\n", "no leakage for states 0"),
    (GOOD + "ARC 0 1e-10 5e-11 -1e-14 -8e-15 0 1.78 3e-10\n", "ARC 0 is repeated"),
    (GOOD + "ARC 7 1e-10 5e-11 -1e-14 -8e-15 0 1.78 3e-10\n", "unknown points"),
    ("meas tran delay failed!\n" + GOOD, "failed"),
    ("Error: measure  delay  (TRIG) : out of interval\n" + GOOD, "out of interval"),
    ("Error: &delay: no such variable.\n" + GOOD, "no such variable"),
    ("LEAK 0 1e-12 0\nARC 0 1e-10 5e-11 -1e-14 -8e-15 0 1.78 2e-7\n", "never passed 98%"),
    ("LEAK 0 1e-12 0\nARC 0 1e-10 5e-11 -1e-14 -8e-15 0 1.2 3e-10\n", "swung only"),
])
def test_bad_output_fails(tmp_path, text, message):
    with pytest.raises(run.RunError, match=re.escape(message)):
        run.parse(write(tmp_path, text), [{}], points_of(1), 1.8)


@pytest.mark.parametrize("text, sides", [
    ("Y = !((A1 & A2) | (B1 & B2))", {"A1": 3, "B2": 3}),
    ("X = (A1 & A2) | (B1 & B2)", {"A1": 3, "B1": 3}),
])
def test_function_sides(text, sides):
    function = logic.Function(text)
    for pin, count in sides.items():
        assert len(function.sides(pin)) == count
        for side in function.sides(pin):
            assert function.evaluate({**side, pin: False}) != function.evaluate({**side, pin: True})
    sense = "negative_unate" if text.startswith("Y") else "positive_unate"
    assert {function.sense(pin) for pin in function.inputs} == {sense}


@pytest.mark.parametrize("text", ["Y = A1 +& A2", "Y = (A1 & A2", "Y A1 & A2", "Y = A1 & A2)", "2Y = A1"])
def test_garbled_function(text):
    with pytest.raises(logic.LogicError):
        logic.Function(text)


def test_step_rule_against_two_picoseconds():
    # large input slew into a small load, where a step tied to the slew misses the fast output
    grid = [[1.5], [0.0005]]
    _, points, _, adaptive = small_run("step_adaptive", grid, only=["A1"])
    _, _, _, fixed = small_run("step_fixed", grid, step=2e-12, only=["A1"])
    for point in points:
        for measure in ("delay", "slope"):
            assert adaptive[point.id][measure] == pytest.approx(fixed[point.id][measure], rel=0.01, abs=0), \
                (point, measure)


def internal_energies(grid, states, points, leak, arcs):
    energies = {}
    for point in points:
        side = A22OI.sides(point.pin)[point.side]
        start = states.index({point.pin: point.edge == "fall", **side})
        energies[point.id] = tables.internal(arcs[point.id], deck.output_edge(A22OI, point.pin, point.edge, side),
                                             grid[1][point.load] * 1e-12, TT.vdd, leak[start]["supply"])
    return energies


def test_free_step_against_a_fixed_step():
    # the largest slew, into the smallest load, where the input ramp ends after the stop, and into the
    # largest, where the step is left free for most of the window
    grid = [[1.5], [0.0005, 0.17]]
    states, points, leak, free = small_run("free_step", grid, only=["A1"])
    _, _, _, fixed = small_run("fixed_step", grid, step=0.5e-12, only=["A1"])
    free_energy = internal_energies(grid, states, points, leak, free)
    fixed_energy = internal_energies(grid, states, points, leak, fixed)
    for point in points:
        assert free_energy[point.id] == pytest.approx(fixed_energy[point.id], rel=0.01, abs=0), point
        assert free[point.id]["gate"] == pytest.approx(fixed[point.id]["gate"], rel=0.001, abs=0), point


STAND_IN = """* a follower whose switches turn over at 1.2 V rising and 0.8 V falling
.subckt standin A VGND VNB VPB VPWR Y
cin A VGND 2f
rleak VPWR VGND 10meg
sup VPWR Y A VGND closes
sdown Y VGND A VGND opens
.model closes sw vt=1 vh=0.2 ron=100 roff=1e12
.model opens sw vt=1 vh=0.2 ron=1e12 roff=100
.ends
"""


FOLLOWER = logic.Function("Y = A")


def stand_in_run(tmp_path, cell, text, grid):
    # characterises a follower stand-in whose subcircuit is text
    netlist = tmp_path / f"{cell}.spice"
    netlist.write_text(text)
    options = config.spice_options(config.read_toml(ROOT / "signoff" / "twinsite.toml"))
    deck_text, states, points = deck.build(cell, netlist, config.ports(netlist, cell), FOLLOWER, TT, grid,
                                           config.model_lines(PDK_ROOT, TT.process), options)
    leak, arcs = run.parse(run.simulate(OUT / cell, deck_text), states, points, TT.vdd)
    return states, points, leak, arcs


def test_charge_counters_on_a_linear_stand_in(tmp_path):
    # no internal energy beyond 0.18 uA of leakage and the load's charge, and 2 fF of input, with the
    # input ramp ending both before and after the output's stop
    grid = [[0.01, 1.0], [0.01, 0.05]]
    states, points, leak, arcs = stand_in_run(tmp_path, "standin", STAND_IN, grid)
    assert leak[0]["supply"] == pytest.approx(TT.vdd ** 2 / 10e6, rel=0.01, abs=0)

    orders = set()
    for point in points:
        result = arcs[point.id]
        orders.add(deck.DELAY + grid[0][point.slew] * 1e-9 / deck.RAMP < result["tend"] / deck.SETTLE)
        start = states.index({"A": point.edge == "fall"})
        energy = tables.internal(result, point.edge, grid[1][point.load] * 1e-12, TT.vdd, leak[start]["supply"])
        assert abs(energy) < 0.05e-15, point
        assert abs(result["gate"]) == pytest.approx(2e-15 * TT.vdd, rel=0.001, abs=0), point
    assert orders == {True, False}


DRAWN = """* a follower as above whose input is also loaded by a resistor to VNB
.subckt drawn A VGND VNB VPB VPWR Y
rin A VNB 1g
rleak VPWR VGND 10g
sup VPWR Y A VGND closes
sdown Y VGND A VGND opens
.model closes sw vt=1 vh=0.2 ron=100 roff=1e12
.model opens sw vt=1 vh=0.2 ron=1e12 roff=100
.ends
"""


def test_leakage_counts_the_input_sources(tmp_path):
    # VDD squared over 10 GOhm from VPWR in both states, and over 1 GOhm from A when it is high;
    # the internal energy takes the supply's share alone, as its charge is the supply's
    grid = [[0.01], [0.01]]
    states, points, leak, arcs = stand_in_run(tmp_path, "drawn", DRAWN, grid)
    written = {entry["when"]: entry["value"] for entry in tables.leakage(FOLLOWER, states, leak)}
    supply = TT.vdd ** 2 / 10e9 * 1e9
    assert written["!A"] == pytest.approx(supply, rel=0.01, abs=0)
    assert written["A"] == pytest.approx(supply + TT.vdd ** 2 / 1e9 * 1e9, rel=0.01, abs=0)
    for point in points:
        start = states.index({"A": point.edge == "fall"})
        energy = tables.internal(arcs[point.id], point.edge, grid[1][0] * 1e-12, TT.vdd, leak[start]["supply"])
        assert abs(energy) < 0.05e-15, point


def test_leakage_against_an_operating_point():
    grid = [[0.01], [0.0005]]
    states, _, leak, _ = small_run("leakage", grid, only=["A1"])
    number = next(index for index, state in enumerate(states) if list(state.values()) == [True, True, False, False])
    models = "\n".join(config.model_lines(PDK_ROOT, "tt"))
    folder = OUT / "leakage_op"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.sp").write_text(f"""* leakage of one state
{models}
.include {SCHEMATIC}
.temp 25
.option gmin=1e-15
vdd vpwr 0 1.8
xdut vpwr vpwr 0 0 0 0 vpwr vpwr y {CELL}
.control
op
print -i(vdd)
.endc
.end
""")
    process = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
    match = re.search(r"-i\(vdd\)\s*=\s*(\S+)", process.stdout)
    assert match, process.stdout + process.stderr
    assert leak[number]["supply"] == pytest.approx(float(match.group(1)) * 1.8, rel=0.01, abs=0)


def plain_energy(side, load, slew):
    # a separate deck: A1 falls under one side state, Y rises into the load; energy from VPWR
    # beyond leakage and the load's charge, at a fixed 1 ps step over 3 ns
    models = "\n".join(config.model_lines(PDK_ROOT, "tt"))
    # each side input on a source of its own, so that its gate current does not flow through vdd
    sides = "\n".join(f"v{pin.lower()} {pin.lower()} 0 {1.8 if side[pin] else 0}" for pin in ("A2", "B1", "B2"))
    folder = OUT / "plain_energy"
    folder.mkdir(parents=True, exist_ok=True)
    ramp = slew / 0.6
    (folder / "plain.sp").write_text(f"""* plain energy of one point
{models}
.include {SCHEMATIC}
.temp 25
.option gmin=1e-15 method=gear
vdd vpwr 0 1.8
va1 a1 0 pwl(0 1.8 10p 1.8 {10 + ramp * 1000:.3f}p 0)
{sides}
xdut a1 a2 b1 b2 0 0 vpwr vpwr y {CELL}
cload y 0 {load}p
.control
tran 1p 3n 0 1p
meas tran delay trig v(a1) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran charge integ i(vdd) from=0 to=3n
let swing = v(y)[length(time) - 1] - v(y)[0]
echo "PLAIN $&delay $&charge $&swing"
.endc
.end
""")
    process = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
    match = re.search(r"^PLAIN (\S+) (\S+) (\S+)$", process.stdout, re.M)
    assert match, process.stdout + process.stderr
    delay, charge, swing = (float(value) for value in match.groups())
    return delay, -charge * 1.8 - load * 1e-12 * 1.8 * swing


def test_liberty_energy_against_a_plain_simulation(tmp_path):
    from char import liberty, libread
    grid = [[0.1], [0.005]]
    states, points, leak, arcs = small_run("energy", grid)
    result = {
        "cell": CELL, "corner": "tt", "process": "tt", "vdd": 1.8, "temp": 25.0, "area": 17.517,
        "output": "Y", "function": A22OI.expression, "inputs": A22OI.inputs, "index_1": grid[0], "index_2": grid[1],
        "pins": tables.capacitance(A22OI, points, arcs, 1.8),
        "leakage": tables.leakage(A22OI, states, leak),
        "arcs": tables.assemble(A22OI, grid, 1.8, states, leak, points, arcs),
    }
    path = tmp_path / "twinsite__tt_025C_1v80.lib"
    path.write_text(liberty.write_library([result], "twinsite__tt_025C_1v80", "tt", "tt", 1.8, 25.0))
    library = libread.read_library(path)

    # each side state's own table against a plain run in that state
    power = library.cells[CELL].pins["Y"].power["A1"]
    assert set(power) == {A22OI.when(side) for side in A22OI.sides("A1")}
    for side in A22OI.sides("A1"):
        energy = power[A22OI.when(side)]["rise_power"].values[0][0] * libread.energy_unit(library)
        assert energy == pytest.approx(plain_energy(side, grid[1][0], grid[0][0])[1], rel=0.05, abs=0), side


def test_each_cell_on_its_kit_cells_grid():
    kits = config.cell_kits(ROOT / "cells" / "cells.tsv")
    assert kits["twinsite__a22oi_2"] == "sky130_fd_sc_hd__a22oi_2"
    assert kits["twinsite__a22oi_4"] == "sky130_fd_sc_hd__a22oi_4"
    two = config.kit_grid(PDK_ROOT, TT, kits["twinsite__a22oi_2"])
    four = config.kit_grid(PDK_ROOT, TT, kits["twinsite__a22oi_4"])
    # the drive-4 cell's loads reach further than the drive-2 cell's
    assert len(two[1]) == len(four[1]) and four[1][-1] > 1.5 * two[1][-1]


@pytest.mark.parametrize("table, message", [
    ("cell\tfunction\nx\tY = !A\n", "no cell or kit column"),
    ("cell\tfunction\tkit\nx\tY = !A\n", "has 2 fields where the header has 3"),
])
def test_cell_kits_garbled(tmp_path, table, message):
    path = tmp_path / "cells.tsv"
    path.write_text(table)
    with pytest.raises(config.ConfigError, match=message):
        config.cell_kits(path)


def test_cell_without_a_kit_cell_is_refused(tmp_path):
    table = tmp_path / "cells.tsv"
    table.write_text("cell\tfunction\tkit\ntwinsite__a22oi_2\tY = !((A1 & A2) | (B1 & B2))\t\n")
    process = subprocess.run([sys.executable, "-m", "char", "twinsite__a22oi_2", "tt", "--cells", str(table),
                              "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert process.returncode == 1 and "names no kit cell" in process.stdout


def test_energy_window_of_the_a22oi_4_arc():
    # A1 rising under A2&!B1&!B2 into 35.08 fF at 0.1225 ns: the window of the run against a plain run
    # to 16 ns, where the inner pull-up node is still drifting down
    cell = "twinsite__a22oi_4"
    schematic = ROOT / "cells" / f"{cell}.spice"
    grid = [[0.1225], [0.03508]]
    options = config.spice_options(config.read_toml(ROOT / "signoff" / "twinsite.toml"))
    models = config.model_lines(PDK_ROOT, TT.process)
    text, states, points = deck.build(cell, schematic, config.ports(schematic, cell), A22OI, TT, grid, models,
                                      options, only=["A1"])
    log = run.simulate(OUT / "energy_window", text)
    leak, arcs = run.parse(log, states, points, TT.vdd)
    side = {"A2": True, "B1": False, "B2": False}
    [point] = [point for point in points
               if point.edge == "rise" and A22OI.sides("A1")[point.side] == side]
    result = arcs[point.id]
    start = states.index({"A1": False, **side})
    window = tables.internal(result, "fall", grid[1][0] * 1e-12, TT.vdd, leak[start]["supply"])

    folder = OUT / "energy_window_plain"
    folder.mkdir(parents=True, exist_ok=True)
    # each input on a source of its own, so that no gate current flows through vdd
    ports = {"A1": "a1", "A2": "a2", "B1": "b1", "B2": "b2", "VGND": "0", "VNB": "0", "VPB": "vpwr",
             "VPWR": "vpwr", "Y": "y"}
    ramp = grid[0][0] * 1e-9 / deck.RAMP
    (folder / "plain.sp").write_text(f"""* energy window of one arc
{chr(10).join(models)}
.include {schematic}
.temp 25
.option klu {' '.join(options)}
vdd vpwr 0 1.8
va1 a1 0 pwl(0 0 {deck.DELAY:g} 0 {deck.DELAY + ramp:.6g} 1.8)
va2 a2 0 1.8
vb1 b1 0 0
vb2 b2 0 0
xdut {' '.join(ports[port] for port in config.ports(schematic, cell))} {cell}
cload y 0 {grid[1][0]}p
.control
tran 1p 16n 0 2p
meas tran early integ i(vdd) from=0 to={result['tend']:.6g}
meas tran late integ i(vdd) from=0 to=16n
echo "PLAIN $&early $&late"
.endc
.end
""")
    process = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
    match = re.search(r"^PLAIN (\S+) (\S+)$", process.stdout, re.M)
    assert match, process.stdout + process.stderr
    leakage = leak[start]["supply"]
    early = -float(match.group(1)) * TT.vdd - leakage * result["tend"]
    late = -float(match.group(2)) * TT.vdd - leakage * 16e-9

    # the window ends near 1.2 ns; the tail to 16 ns adds about an eighth on this schematic
    assert 1.0e-9 < result["tend"] < 1.4e-9
    assert window == pytest.approx(early, rel=0.02, abs=0)
    assert window == pytest.approx(5.67e-15, rel=0.05, abs=0)
    assert 1.08 < late / window < 1.18
