import csv
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COUNTER = ROOT / "checks" / "cuts.py"
CASES = ROOT / "tests" / "cases"
RULES = ROOT / "rules" / "sky130_rules.tsv"
OUT = ROOT / "build" / "tests" / "cuts"
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

LAST_LINE = re.compile(r"cut counter: (clean, \d+ cells judged, \d+ not judged"
                       r"|\d+ misses not listed in \S+|error: .+)")
HEADER = re.compile(r"(\S+): (min|relaxed|kit) rules from \S+, (judged|not judged, .+)")
LIMITS = ["diff_width", "diff_gate", "diff_li", "poly_width", "poly_diff", "poly_psdm",
          "tap_width", "mcon_width", "mcon_met1"]


def load_generator():
    spec = importlib.util.spec_from_file_location("cuts_cases", CASES / "cuts_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def cases():
    return load_generator().generate(OUT, RULES)


class Result:
    def __init__(self, process):
        self.code = process.returncode
        self.text = process.stdout
        self.lines = process.stdout.splitlines()
        self.nodes = {}
        self.summary = {}
        self.judged = {}
        cell = None
        for line in self.lines:
            header = HEADER.fullmatch(line)
            fields = re.split(r"\s{2,}", line.strip())
            if header:
                cell = header.group(1)
                self.nodes[cell] = []
                self.judged[cell] = header.group(3)
            elif fields[0] in ("node", "cell") or not line:
                cell = None if not line else cell
            elif cell is not None and len(fields) == 6:
                self.nodes[cell].append(tuple(fields))
            elif len(fields) == 8 and fields[0] in self.nodes:
                self.summary[fields[0]] = fields[1:]

    @property
    def last(self):
        return self.lines[-1] if self.lines else ""


def counter(*cells, tmp_path, cells_table=OUT / "cells.tsv", gds_dir=OUT, pending=None, rules=RULES, extra=()):
    if pending is None:
        pending = tmp_path / "pending"
        if not pending.exists():
            pending.write_text("# no rows\n")
    out = tmp_path / "cuts.txt"
    command = [sys.executable, str(COUNTER), "--rules", str(rules), "--cells", str(cells_table),
               "--pending", str(pending), "--gds-dir", str(gds_dir), "--out", str(out), *extra, *cells]
    if "--kit" not in extra:
        command.insert(2, "--no-kit")
    process = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert process.stderr == ""
    result = Result(process)
    assert LAST_LINE.fullmatch(result.last), result.text
    assert out.read_text() == process.stdout
    return result


@pytest.mark.parametrize("limit", LIMITS)
def test_room_at_and_one_step_short(cases, tmp_path, limit):
    result = counter(f"{limit}_at", f"{limit}_short", tmp_path=tmp_path)
    [at] = result.nodes[f"{limit}_at"]
    [short] = result.nodes[f"{limit}_short"]
    assert at[2:] == ("1", "2+", "2+", "miss")
    assert short[2:] == ("1", "1", "2+", "kit only")
    assert result.code == 1
    assert result.last == f"cut counter: 1 misses not listed in {tmp_path / 'pending'}"


def test_li1_round_one_cut_is_a_miss(cases, tmp_path):
    result = counter("terminal_one_cut", tmp_path=tmp_path)
    assert result.nodes["terminal_one_cut"] == [("diff/0.50,0.16", "diff", "1", "2+", "2+", "miss")]
    assert "miss: cuts:terminal_one_cut:diff/0.50,0.16, one cut with room for two, not listed in " \
        f"{tmp_path / 'pending'}" in result.lines
    assert result.code == 1


@pytest.mark.parametrize("cell, fewest", [
    ("least_two_first", "2 (N0/0.40,0.20)"),
    ("least_three_first", "2 (N1/0.40,1.20)"),
])
def test_fewest_in_both_orders(cases, tmp_path, cell, fewest):
    result = counter(cell, tmp_path=tmp_path)
    assert result.summary[cell] == ["relaxed", "2", "2", "0", "0", "1.00", fewest]
    assert result.code == 0
    assert result.last == "cut counter: clean, 1 cells judged, 0 not judged"


def test_listed_miss_passes(cases, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("cuts:terminal_one_cut:diff/0.50,0.16   test case\n")
    result = counter("terminal_one_cut", tmp_path=tmp_path, pending=pending)
    assert result.code == 0
    assert f"miss: cuts:terminal_one_cut:diff/0.50,0.16, one cut with room for two, listed in {pending}" \
        in result.lines


def test_min_cell_not_judged(cases, tmp_path):
    table = tmp_path / "cells.tsv"
    table.write_text("cell\trules\nterminal_one_cut\tmin\n")
    result = counter(tmp_path=tmp_path, cells_table=table)
    assert result.judged["terminal_one_cut"].startswith("not judged")
    assert result.nodes["terminal_one_cut"][0][5] == "miss"
    assert result.code == 0
    assert result.last == "cut counter: clean, 0 cells judged, 1 not judged"


@pytest.mark.parametrize("row, message", [
    ("cuts:terminal_one_cut:diff/0.55,0.16   no such miss", "which matches no miss"),
    ("cuts:terminal_one_cut:diff/0.50,0.16", "gives no reason"),
    ("cuts:terminal_one_cut:diff/0.5,0.16   short place", "is not of the form"),
    ("cuts:least_two_first:N0/0.40,0.20   not in the table", "which is not a relaxed cell"),
])
def test_bad_pending_row(cases, tmp_path, row, message):
    table = tmp_path / "cells.tsv"
    table.write_text("cell\trules\nterminal_one_cut\trelaxed\n")
    pending = tmp_path / "pending"
    pending.write_text(row + "\n")
    result = counter(tmp_path=tmp_path, cells_table=table, pending=pending)
    assert result.code == 2
    assert result.last.startswith("cut counter: error: ") and message in result.last


def test_missing_gds(cases, tmp_path):
    table = tmp_path / "cells.tsv"
    table.write_text("cell\trules\nnot_built\trelaxed\n")
    result = counter(tmp_path=tmp_path, cells_table=table)
    assert result.code == 2
    assert result.last.endswith("not_built.gds of not_built is missing")


def test_garbled_gds(cases, tmp_path):
    (tmp_path / "garbled.gds").write_bytes(bytes(range(256)) * 4)
    table = tmp_path / "cells.tsv"
    table.write_text("cell\trules\ngarbled\trelaxed\n")
    result = counter(tmp_path=tmp_path, cells_table=table, gds_dir=tmp_path)
    assert result.code == 2
    assert "garbled.gds cannot be read" in result.last


def test_cell_not_in_gds(cases, tmp_path):
    (tmp_path / "renamed.gds").write_bytes((OUT / "terminal_one_cut.gds").read_bytes())
    table = tmp_path / "cells.tsv"
    table.write_text("cell\trules\nrenamed\trelaxed\n")
    result = counter(tmp_path=tmp_path, cells_table=table, gds_dir=tmp_path)
    assert result.code == 2
    assert result.last.endswith("has no cell renamed (top cells: terminal_one_cut)")


def test_kit_cell_not_in_gds(cases, tmp_path):
    result = counter("terminal_one_cut", tmp_path=tmp_path,
                     extra=("--kit", "nokit__a22oi_2", "--kit-gds", str(OUT / "terminal_one_cut.gds")))
    assert result.code == 2
    assert "has no cell nokit__a22oi_2" in result.last


def test_rule_missing_from_table(cases, tmp_path):
    rules = tmp_path / "rules.tsv"
    rules.write_text("".join(line for line in RULES.read_text().splitlines(True) if not line.startswith("li.3\t")))
    result = counter("terminal_one_cut", tmp_path=tmp_path, rules=rules)
    assert result.code == 2
    assert result.last.endswith("has no row for li.3")


def test_cut_that_is_not_one_square(cases, tmp_path):
    generator = load_generator()
    cell = generator.Cell("long_cut")
    cell.box("diff", 0, 0, 1000, 600)
    cell.box("licon", 100, 100, 270, 440)
    cell.box("li1", 100, 100, 270, 440)
    cell.write(tmp_path)
    table = tmp_path / "cells.tsv"
    table.write_text("cell\trules\nlong_cut\trelaxed\n")
    result = counter(tmp_path=tmp_path, cells_table=table, gds_dir=tmp_path)
    assert result.code == 2
    assert "is not one 170 nm square cut" in result.last


def test_report_needs_commit(cases, tmp_path):
    result = counter("least_two_first", tmp_path=tmp_path, extra=("--report", str(tmp_path / "cuts.md")))
    assert result.code == 2
    assert result.last.endswith("--report needs --commit, the commit that the report is made at")


def test_report_table(cases, tmp_path):
    report = tmp_path / "cuts.md"
    counter("least_two_first", tmp_path=tmp_path, extra=("--report", str(report), "--commit", "abc1234"))
    lines = report.read_text().splitlines()
    assert lines[0].startswith("Generated by checks/cuts.py at commit abc1234")
    assert "| least_two_first | relaxed | 2 | 2 | 0 | 0 | 1.00 | 2 (N0/0.40,0.20) |" in lines


def test_kit_cell_against_the_node_list(cases, tmp_path):
    # the node list of tests/cases was made by reading each node of the kit's layout
    with open(CASES / "cuts_hand_a22oi_2.tsv", newline="") as file:
        listed = [(row["node"], row["kind"], row["cuts"]) for row in csv.DictReader(file, delimiter="\t")]
    cell = "sky130_fd_sc_hd__a22oi_2"
    result = counter("least_two_first", tmp_path=tmp_path, extra=("--kit", cell, "--kit-gds", str(KIT_GDS)))
    assert result.code == 0, result.text
    assert sorted(node[:3] for node in result.nodes[cell]) == sorted(listed)
    redundant = sum(1 for _, _, cuts in listed if int(cuts) >= 2)
    assert result.summary[cell][5] == f"{redundant / len(listed):.2f}"
