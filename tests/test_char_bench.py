import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import bench  # noqa: E402

CELLS = ["twinsite__a22oi_2", "twinsite__o22ai_2"]
CORNERS = ["tt", "ss"]


def results(folder, seconds):
    # one result.json per cell and corner with the given seconds, 1176 transients each
    for (cell, corner), value in zip([(cell, corner) for cell in CELLS for corner in CORNERS], seconds):
        path = Path(folder) / cell / corner / "result.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"cell": cell, "corner": corner, "transients": 1176, "seconds": value}))
    return folder


def test_sum_over_two_cores(tmp_path):
    rows = bench.measured(results(tmp_path, [30.0, 90.0, 60.0, 120.0]), CELLS, CORNERS)
    assert [row[:2] for row in rows] == [(cell, corner) for cell in CELLS for corner in CORNERS]
    lines, within = bench.report(rows)
    assert within
    assert lines[-2] == "sum: 4 cells and corners, 4704 transients, 300.0 s, 63.8 ms per transient"
    assert lines[-1] == "sum over 2 cores: 2.5 minutes, within the budget of 20 minutes"


@pytest.mark.parametrize("total, within", [(2400.0, True), (2400.6, False)])
def test_budget_at_its_limit_and_just_past_it(tmp_path, total, within):
    # 20 minutes on 2 cores is 2400 s of the sum
    rows = bench.measured(results(tmp_path, [total - 3.0, 1.0, 1.0, 1.0]), CELLS, CORNERS)
    lines, verdict = bench.report(rows)
    assert verdict is within
    assert lines[-1].endswith(("within" if within else "over") + " the budget of 20 minutes")


@pytest.mark.parametrize("damage, message", [
    ("missing", "is missing"),
    ("not json", "not JSON"),
    ("zero seconds", "is not a positive number"),
    ("text seconds", "is not a positive number"),
    ("no transients", "is not a positive whole number"),
    ("other cell", "holds twinsite__a22o_aoi_2 at ss"),
])
def test_broken_results_fail(tmp_path, damage, message):
    results(tmp_path, [30.0, 90.0, 60.0, 120.0])
    path = tmp_path / CELLS[1] / "ss" / "result.json"
    data = json.loads(path.read_text())
    if damage == "missing":
        path.unlink()
    elif damage == "not json":
        path.write_text("{")
    else:
        data.update({"zero seconds": {"seconds": 0.0}, "text seconds": {"seconds": "60"},
                     "no transients": {"transients": 0}, "other cell": {"cell": "twinsite__a22o_aoi_2"}}[damage])
        path.write_text(json.dumps(data))
    with pytest.raises(bench.BenchError, match=message):
        bench.measured(tmp_path, CELLS, CORNERS)


def test_command_line_fails_without_results(tmp_path):
    process = subprocess.run([sys.executable, "-m", "char.bench", "--results", str(tmp_path)], cwd=ROOT,
                             capture_output=True, text=True, timeout=60)
    assert process.returncode == 1 and process.stdout.startswith("char.bench: error:") and "is missing" in process.stdout


@pytest.mark.parametrize("seconds, within", [(180.0, True), (180.1, False)])
def test_estimate_time_at_its_budget_and_past_it(tmp_path, seconds, within):
    path = tmp_path / "critical_area.txt"
    path.write_text(f"report: as in reports/critical_area.md\ntime: {seconds} s for 19 cells with 2 workers\n")
    line, verdict = bench.estimate(path)
    assert verdict is within
    assert line == (f"critical-area estimate: {seconds:.1f} s for 19 cells with 2 workers, "
                    f"{'within' if within else 'over'} its budget of 3 minutes")


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("no time here\n", "0 lines of its time"),
    ("time: 20.0 s for 19 cells with 2 workers\ntime: 21.0 s for 19 cells with 2 workers\n", "2 lines of its time"),
    ("time: twenty s for 19 cells with 2 workers\n", "0 lines of its time"),
])
def test_estimate_time_missing_or_garbled(tmp_path, text, message):
    path = tmp_path / "critical_area.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.estimate(path)
