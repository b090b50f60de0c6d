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

COMMITTED = OUT / "cuts.md"
LAST_LINE = re.compile(r"cut counter: (clean, \d+ cells judged, \d+ not judged"
                       r"|\d+ misses not listed in \S+(, \d+ node counts not as in \S+)?"
                       r"|\d+ node counts not as in \S+|error: .+)")
HEADER = re.compile(r"(\S+): (min|relaxed|kit) rules from \S+, (judged|not judged, .+)")
LIMITS = ["diff_width", "diff_gate", "diff_li", "poly_width", "poly_diff", "poly_psdm",
          "tap_width", "mcon_width", "mcon_met1"]
CORNERS = [f"{case}_{turn}" for case in ("diff_li_corner", "diff_gate_corner", "diff_gate_sc_corner",
                                         "mcon_met1_corner")
           for turn in ("above", "below", "beside")]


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


def counter(*cells, tmp_path, cells_table=OUT / "cells.tsv", gds_dir=OUT, pending=None, rules=RULES,
            committed=COMMITTED, extra=()):
    if pending is None:
        pending = tmp_path / "pending"
        if not pending.exists():
            pending.write_text("# no rows\n")
    out = tmp_path / "cuts.txt"
    command = [sys.executable, str(COUNTER), "--rules", str(rules), "--cells", str(cells_table),
               "--pending", str(pending), "--gds-dir", str(gds_dir), "--committed", str(committed),
               "--out", str(out), *extra, *cells]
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


@pytest.mark.parametrize("corner", CORNERS)
def test_room_round_a_corner(cases, tmp_path, corner):
    result = counter(f"{corner}_at", f"{corner}_short", tmp_path=tmp_path)
    [at] = result.nodes[f"{corner}_at"]
    [short] = result.nodes[f"{corner}_short"]
    assert at[2:] == ("1", "2+", "2+", "miss")
    assert short[2:] == ("1", "1", "2+", "kit only")
    assert result.code == 1


@pytest.mark.parametrize("relaxed", [50, 65])
def test_gate_sc_corner_at_other_values(tmp_path, relaxed):
    # licon.11sc may be given a margin or none; the cases follow the table
    rules = tmp_path / "rules.tsv"
    lines = RULES.read_text().splitlines(True)
    header = lines[0].rstrip("\n").split("\t")
    [number] = [number for number, line in enumerate(lines) if line.startswith("licon.11sc\t")]
    fields = lines[number].rstrip("\n").split("\t")
    fields[header.index("relaxed_nm")] = str(relaxed)
    lines[number] = "\t".join(fields) + "\n"
    rules.write_text("".join(lines))
    folder, _ = load_generator().generate(tmp_path / "cases", rules)
    names = [f"diff_gate_sc_corner_{turn}_{at}" for turn in ("above", "below") for at in ("at", "short")]
    result = counter(*names, tmp_path=tmp_path, cells_table=folder / "cells.tsv", gds_dir=folder, rules=rules,
                     committed=folder / "cuts.md")
    assert [result.nodes[name][0][2:] for name in names] == [
        ("1", "2+", "2+", "miss"), ("1", "1", "2+", "kit only")] * 2
    assert result.code == 1


def test_distance_in_whole_nm():
    # sqrt(115^2 + 150^2) is 189.01 nm and 114, 152 is exactly 190 nm
    sys.path.insert(0, str(ROOT / "checks"))
    spec = importlib.util.spec_from_file_location("cuts", COUNTER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    np = module.np
    xs = np.array([115, 120, 115, 114, 114, -115, 0, 0, 0], dtype=np.int64)
    ys = np.array([150, 150, 155, 152, 151, -150, 189, 190, 0], dtype=np.int64)
    box = np.array([[0, 0, 0, 0]], dtype=np.int64)
    kept = set(zip(*(values.tolist() for values in module.clear_of(xs, ys, box, 190))))
    assert kept == {(120, 150), (115, 155), (114, 152), (0, 190)}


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


def test_slanted_shape_fails(cases, tmp_path):
    result = counter("slanted_li1", tmp_path=tmp_path)
    assert result.code == 2
    assert result.last.startswith("cut counter: error: li1 shape of slanted_li1 ")
    assert result.last.endswith("is not rectilinear")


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


def shown(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def differ_line(cell, counted, report, committed):
    return (f"node count: {cell} has {counted} nodes where {shown(report)} has {committed}, "
            "so a node lost its cuts or the report is out of date (make report)")


@pytest.mark.parametrize("variant", ["lost_licon_pair", "lost_mcon_pair"])
def test_lost_pair_fails_on_node_count(cases, tmp_path, variant):
    result = counter("pairs", tmp_path=tmp_path, gds_dir=OUT / variant)
    assert result.summary["pairs"][:4] == ["relaxed", "3", "3", "0"]
    assert differ_line("pairs", 3, COMMITTED, 4) in result.lines
    assert result.code == 1
    assert result.last == f"cut counter: 1 node counts not as in {shown(COMMITTED)}"


def test_lost_pair_of_the_kit_cell(cases, tmp_path):
    # the pmos drain Y/1.10,1.83 of the node list, two licon
    cell = "sky130_fd_sc_hd__a22oi_2"
    gds, removed = load_generator().copy_less(KIT_GDS, cell, "licon", (1000, 1500, 1200, 2200), tmp_path / "kit")
    assert removed == 2
    result = counter("least_two_first", tmp_path=tmp_path, extra=("--kit", cell, "--kit-gds", str(gds)))
    assert "Y/1.10,1.83" not in [node[0] for node in result.nodes[cell]]
    assert differ_line(cell, 25, COMMITTED, 26) in result.lines
    assert result.code == 1
    assert result.last == f"cut counter: 1 node counts not as in {shown(COMMITTED)}"


@pytest.mark.parametrize("variant, label, kind", [
    ("less_licon_A0", "A/0.61,0.20", "diff"),
    ("less_licon_B1", "B/2.19,0.20", "diff"),
    ("less_mcon_A1", "A/0.19,0.70", "li1"),
    ("less_mcon_B0", "B/2.61,0.70", "li1"),
])
def test_one_cut_of_a_pair_removed(cases, tmp_path, variant, label, kind):
    result = counter("pairs", tmp_path=tmp_path, gds_dir=OUT / variant)
    misses = [node for node in result.nodes["pairs"] if node[5] != "redundant"]
    assert misses == [(label, kind, "1", "2+", "2+", "miss")]
    assert f"miss: cuts:pairs:{label}, one cut with room for two, not listed in {tmp_path / 'pending'}" \
        in result.lines
    assert f"node counts: as in {shown(COMMITTED)}" in result.lines
    assert result.code == 1
    assert result.last == f"cut counter: 1 misses not listed in {tmp_path / 'pending'}"


def test_pairs_whole(cases, tmp_path):
    result = counter("pairs", tmp_path=tmp_path)
    assert [node[:3] for node in result.nodes["pairs"]] == [
        ("A/0.40,0.20", "diff", "2"), ("B/2.40,0.20", "diff", "2"),
        ("A/0.40,0.70", "li1", "2"), ("B/2.40,0.70", "li1", "2")]
    assert result.code == 0
    assert result.last == "cut counter: clean, 1 cells judged, 0 not judged"


@pytest.mark.parametrize("committed", [3, 5])
def test_node_count_one_off(cases, tmp_path, committed):
    report = tmp_path / "cuts.md"
    load_generator().write_report(report, {"pairs": ("relaxed", committed)})
    result = counter("pairs", tmp_path=tmp_path, committed=report)
    assert differ_line("pairs", 4, report, committed) in result.lines
    assert result.code == 1
    assert result.last == f"cut counter: 1 node counts not as in {report}"


@pytest.mark.parametrize("least, pairs, wrong", [
    (2, 3, "pairs"),
    (3, 4, "least_two_first"),
])
def test_node_count_names_the_cell(cases, tmp_path, least, pairs, wrong):
    report = tmp_path / "cuts.md"
    load_generator().write_report(report, {"least_two_first": ("relaxed", least), "pairs": ("relaxed", pairs)})
    result = counter("least_two_first", "pairs", tmp_path=tmp_path, committed=report)
    counted = {"least_two_first": 2, "pairs": 4}[wrong]
    had = {"least_two_first": least, "pairs": pairs}[wrong]
    assert [line for line in result.lines if line.startswith("node count")] == \
        [differ_line(wrong, counted, report, had)]
    assert result.code == 1


def test_node_count_and_miss_together(cases, tmp_path):
    report = tmp_path / "cuts.md"
    load_generator().write_report(report, {"pairs": ("relaxed", 5)})
    result = counter("pairs", tmp_path=tmp_path, gds_dir=OUT / "less_licon_A0", committed=report)
    assert result.code == 1
    assert result.last == (f"cut counter: 1 misses not listed in {tmp_path / 'pending'}, "
                           f"1 node counts not as in {report}")


def test_cell_absent_from_committed_report(cases, tmp_path):
    report = tmp_path / "cuts.md"
    load_generator().write_report(report, {"least_two_first": ("relaxed", 2)})
    result = counter("least_two_first", "pairs", tmp_path=tmp_path, committed=report)
    assert f"node count: pairs has 4 nodes and no row in {report}, so the report must be remade (make report)" \
        in result.lines
    assert result.code == 1
    assert result.last == f"cut counter: 1 node counts not as in {report}"


def test_report_round_trip(cases, tmp_path):
    report = tmp_path / "cuts.md"
    made = counter("pairs", "least_two_first", tmp_path=tmp_path, committed=tmp_path / "absent.md",
                   extra=("--report", str(report), "--commit", "abc1234"))
    assert f"node counts: not compared, {report} is remade" in made.lines
    assert made.code == 0
    again = counter("least_two_first", "pairs", tmp_path=tmp_path, committed=report)
    assert f"node counts: as in {report}" in again.lines
    assert again.code == 0


def test_real_report_is_read(cases, tmp_path):
    # the committed report names none of the test cells, so each is reported absent
    report = ROOT / "reports" / "cuts.md"
    result = counter("pairs", tmp_path=tmp_path, committed=report)
    assert f"node count: pairs has 4 nodes and no row in {shown(report)}, so the report must be remade " \
        "(make report)" in result.lines
    assert result.code == 1


def edit_rows(edit):
    def change(lines):
        header = lines.index("| cell | rules | nodes | two or more cuts | misses | kit only | fraction redundant "
                             "| fewest cuts |")
        return edit(lines, header)
    return change


GARBLED = {
    "no header": (edit_rows(lambda lines, at: lines[:at] + lines[at + 1:]), "has 0 tables of node counts, not one"),
    "two tables": (edit_rows(lambda lines, at: lines + [""] + lines[at:]), "has 2 tables of node counts, not one"),
    "no rule": (edit_rows(lambda lines, at: lines[:at + 1] + lines[at + 2:]), "the table's header rule is missing"),
    "short row": (edit_rows(lambda lines, at: lines[:at + 2] + ["| pairs | relaxed | 4 | - | - | - | - |"]),
                  "not a row of 8 fields"),
    "row without pipes": (edit_rows(lambda lines, at: lines[:at + 2] + ["pairs relaxed 4"]), "not a row of 8 fields"),
    "word count": (edit_rows(lambda lines, at: lines[:at + 2] + ["| pairs | relaxed | four | - | - | - | - | - |"]),
                   "nodes 'four' of pairs is not a whole number above zero"),
    "zero count": (edit_rows(lambda lines, at: lines[:at + 2] + ["| pairs | relaxed | 0 | - | - | - | - | - |"]),
                   "nodes '0' of pairs is not a whole number above zero"),
    "bad rules": (edit_rows(lambda lines, at: lines[:at + 2] + ["| pairs | nokit | 4 | - | - | - | - | - |"]),
                  "rules 'nokit' of pairs is not min, relaxed or kit"),
    "repeated cell": (edit_rows(lambda lines, at: lines + [lines[at + 2]]), "is empty or repeated"),
    "no rows": (edit_rows(lambda lines, at: lines[:at + 2]), "has no rows"),
    "row after the table": (edit_rows(lambda lines, at: lines + ["", "| pairs | relaxed | 4 | - | - | - | - | - |"]),
                            "table row after the end of the table"),
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_garbled_committed_report(cases, tmp_path, name):
    edit, message = GARBLED[name]
    report = tmp_path / "cuts.md"
    load_generator().write_report(report, {"pairs": ("relaxed", 4)})
    report.write_text("\n".join(edit(report.read_text().splitlines())) + "\n")
    result = counter("pairs", tmp_path=tmp_path, committed=report)
    assert result.code == 2
    assert result.last.startswith("cut counter: error: ") and message in result.last, result.last


def test_committed_report_missing(cases, tmp_path):
    result = counter("pairs", tmp_path=tmp_path, committed=tmp_path / "absent.md")
    assert result.code == 2
    assert result.last == f"cut counter: error: committed cut report {tmp_path / 'absent.md'} is missing"


@pytest.mark.parametrize("cell, message", [
    ("no_licon_diff", "no_licon_diff has diff, tap or poly and no licon shape (66/44)"),
    ("no_licon_tap", "no_licon_tap has diff, tap or poly and no licon shape (66/44)"),
    ("no_licon_poly", "no_licon_poly has diff, tap or poly and no licon shape (66/44)"),
    ("no_mcon", "no_mcon has li1 under met1 and no mcon shape (67/44)"),
])
def test_cut_layer_missing(cases, tmp_path, cell, message):
    result = counter(cell, tmp_path=tmp_path)
    assert result.code == 2
    assert result.last == f"cut counter: error: {message}"


@pytest.mark.parametrize("cell, nodes", [
    ("one_licon_one_mcon", [("diff/0.14,0.16", "diff", "1"), ("li1/0.14,0.16", "li1", "1")]),
    ("met1_beside_li1", [("diff/0.14,0.16", "diff", "1")]),
])
def test_cut_layer_guard_just_inside(cases, tmp_path, cell, nodes):
    result = counter(cell, tmp_path=tmp_path)
    assert [node[:3] for node in result.nodes[cell]] == nodes
    assert result.code == 0
    assert result.last == "cut counter: clean, 1 cells judged, 0 not judged"
