import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import deck, liberty, libread, logic, tables  # noqa: E402

CELL = "twinsite__a22oi_2"
NAME = "twinsite__tt_025C_1v80"
A22OI = logic.Function("Y = !((A1 & A2) | (B1 & B2))")
GRID = [[0.01, 0.5], [0.0005, 0.05]]
VDD = 1.8
COMMITTED = ROOT / "lib" / f"{NAME}.lib"
TOP = """module top (a1, a2, b1, b2, y);
  input a1, a2, b1, b2;
  output y;
  {cell} dut (.A1(a1), .A2(a2), .B1(b1), .B2(b2), .Y(y));
endmodule
"""
PIN_OF_PORT = {"a1": "A1", "a2": "A2", "b1": "B1", "b2": "B2"}


def synthetic(special):
    # runs of every point with the same figures, but for the side states that special names,
    # which get their own delay and slope in seconds at every point of A1's arcs
    states = list(A22OI.states())
    points = deck.plan(A22OI, GRID)
    arcs = {}
    for point in points:
        side = A22OI.sides(point.pin)[point.side]
        rising = deck.output_edge(A22OI, point.pin, point.edge, side) == "rise"
        delay, slope = special.get((point.pin, point.side), (100e-12, 50e-12))
        arcs[point.id] = {"delay": delay + 1e-12 * (point.slew + point.load), "slope": slope, "charge": -1e-14,
                          "gate": -8e-15, "vstart": 0.0 if rising else VDD, "vend": VDD if rising else 0.0,
                          "tend": 1e-9}
    leak = {number: {"supply": 1.8e-12, "inputs": 0.0} for number in range(len(states))}
    result = {
        "cell": CELL, "corner": "tt", "process": "tt", "vdd": VDD, "temp": 25.0, "area": 17.517,
        "output": "Y", "function": A22OI.expression, "inputs": A22OI.inputs,
        "index_1": GRID[0], "index_2": GRID[1],
        "pins": {pin: {"rise_capacitance": 0.004, "fall_capacitance": 0.004} for pin in A22OI.inputs},
        "leakage": tables.leakage(A22OI, states, leak),
        "arcs": tables.assemble(A22OI, GRID, VDD, states, leak, points, arcs),
    }
    return liberty.check_result(result, "synthetic")


def sta_path(library_file, cell, port, slew, load, out, folder):
    # the arrival and slew that OpenSTA reports at the output, with no state set on the other inputs
    program = shutil.which("sta")
    assert program, "sta is not on PATH"
    (folder / "top.v").write_text(TOP.format(cell=cell))
    pin = PIN_OF_PORT[port]
    disabled = "".join(f"set_disable_timing -from {other} -to Y [get_cells dut]\n"
                       for other in PIN_OF_PORT.values() if other != pin)
    script = folder / "path.tcl"
    script.write_text(f"""read_liberty {library_file}
read_verilog {folder / 'top.v'}
link_design top
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [get_ports {port}]
set_output_delay 0 -clock virtual [get_ports y]
set_input_transition {slew} [get_ports {port}]
set_load {load} [get_ports y]
{disabled}report_checks -from [get_ports {port}] -{out}_to [get_ports y] -fields {{slew}} -digits 6 -path_delay max
""")
    process = subprocess.run([program, "-no_splash", "-no_init", "-exit", str(script)], capture_output=True,
                             text=True, timeout=120)
    output = process.stdout + process.stderr
    assert process.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    mark = "^" if out == "rise" else "v"
    match = re.search(rf"^\s+(\S+)\s+(\S+)\s+\S+ {re.escape(mark)} dut/Y ", output, re.M)
    assert match, output
    return float(match.group(2)), float(match.group(1))


@pytest.mark.parametrize("slow, wide", [(0, 2), (2, 0), (1, 2), (2, 1)])
def test_sta_takes_the_delay_and_the_slew_each_from_its_own_state(tmp_path, slow, wide):
    # A1's arcs: one state is the slowest, another has the widest output slew
    special = {("A1", slow): (150e-12, 60e-12), ("A1", wide): (120e-12, 90e-12)}
    result = synthetic(special)
    path = tmp_path / f"{NAME}.lib"
    path.write_text(liberty.write_library([result], NAME, "tt", "tt", VDD, 25.0))

    library = libread.read_library(path)
    timing = library.cells[CELL].pins["Y"].timing["A1"]
    assert set(timing) == {A22OI.when(side) for side in A22OI.sides("A1")}
    slow_when = A22OI.when(A22OI.sides("A1")[slow])
    wide_when = A22OI.when(A22OI.sides("A1")[wide])
    for out in ("rise", "fall"):
        delay, slew = sta_path(path, CELL, "a1", GRID[0][1], GRID[1][1], out, tmp_path)
        assert delay == pytest.approx(timing[slow_when].tables[f"cell_{out}"].at(1, 1), abs=2e-6)
        assert slew == pytest.approx(timing[wide_when].tables[f"{out}_transition"].at(1, 1), abs=2e-6)
        others = [when for when in timing if when not in (slow_when, wide_when)]
        for when in others:
            assert timing[when].tables[f"cell_{out}"].at(1, 1) < delay
            assert timing[when].tables[f"{out}_transition"].at(1, 1) < slew


def test_each_state_keeps_its_own_tables():
    special = {("B2", 0): (130e-12, 70e-12), ("B2", 2): (110e-12, 80e-12)}
    result = synthetic(special)
    arcs = {(arc["related_pin"], arc["when"]): arc for arc in result["arcs"]}
    assert len(arcs) == sum(len(A22OI.sides(pin)) for pin in A22OI.inputs) == 12
    sides = A22OI.sides("B2")
    for number, (delay, slope) in ((0, (130e-12, 70e-12)), (1, (100e-12, 50e-12)), (2, (110e-12, 80e-12))):
        arc = arcs[("B2", A22OI.when(sides[number]))]
        assert arc["timing_sense"] == "negative_unate"
        assert arc["cell_fall"][0][0] == pytest.approx(delay * 1e9)
        assert arc["rise_transition"][1][1] == pytest.approx(slope * 1e9)


def test_a_missing_run_of_one_state_is_refused():
    states = list(A22OI.states())
    points = deck.plan(A22OI, GRID)
    arcs = {point.id: {"delay": 1e-10, "slope": 5e-11, "charge": -1e-14, "gate": -8e-15, "vstart": 0.0,
                       "vend": VDD, "tend": 1e-9} for point in points}
    dropped = [point for point in points if not (point.pin == "B1" and point.side == 1 and point.slew == 1)]
    with pytest.raises(tables.TableError, match="B1 under"):
        leak = {number: {"supply": 0.0, "inputs": 0.0} for number in range(16)}
        tables.assemble(A22OI, GRID, VDD, states, leak, dropped, arcs)


def committed_point(cell, pin):
    library = libread.read_library(COMMITTED)
    timing = library.cells[cell].pins["Y"].timing[pin]
    table = next(iter(timing.values())).tables["cell_rise"]
    return timing, table


@pytest.mark.parametrize("cell, pin, row, column", [
    ("twinsite__o22ai_2", "A2", 5, 1),
    ("twinsite__o22ai_2", "A1", 0, 3),
    ("twinsite__a22oi_4", "A1", 6, 2),
])
def test_sta_reads_the_committed_library_at_the_worst_of_every_state(tmp_path, cell, pin, row, column):
    timing, table = committed_point(cell, pin)
    assert len(timing) >= 2, "the committed library has no conditional arcs"
    slew, load = table.index_1[row], table.index_2[column]
    for out in ("rise", "fall"):
        delay, transition = sta_path(COMMITTED, cell, pin.lower(), slew, load, out, tmp_path)
        delays = [arc.tables[f"cell_{out}"].at(row, column) for arc in timing.values()]
        slews = [arc.tables[f"{out}_transition"].at(row, column) for arc in timing.values()]
        assert delay == pytest.approx(max(delays), abs=2e-6)
        assert transition == pytest.approx(max(slews), abs=2e-6)
