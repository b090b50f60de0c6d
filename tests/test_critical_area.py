import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
ESTIMATOR = ROOT / "checks" / "critical_area.py"
CASES = ROOT / "tests" / "cases"
RULES = ROOT / "rules" / "sky130_rules.tsv"
OUT = ROOT / "build" / "tests" / "critical_area"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

LAST_LINE = re.compile(r"critical area: (clean, \d+ cells estimated|\d+ net counts not as in the extracted netlists"
                       r"(, \d+ report lines not as in \S+)?|\d+ report lines not as in \S+|error: .+)")

sys.path.insert(0, str(ROOT / "checks"))
spec = importlib.util.spec_from_file_location("critical_area", ESTIMATOR)
estimator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(estimator)

X0 = estimator.read_spacings(RULES)


def load_generator():
    spec = importlib.util.spec_from_file_location("critical_area_cases", CASES / "critical_area_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def cases():
    return load_generator().generate(OUT, RULES)


def cell(name):
    return estimator.Cell(name, OUT / f"{name}.gds")


def run(*cells, tmp_path, gds_dir=OUT, netlists=None, committed=None, extra=()):
    table = tmp_path / "cells.tsv"
    if not table.exists():
        table.write_text("cell\trules\tkit\n" + "".join(f"{name}\trelaxed\t\n" for name in cells))
    out = tmp_path / "critical_area.txt"
    if committed is None:
        # the report is remade, so no committed one is compared
        committed = tmp_path / "remade.md"
        extra = ("--report", str(committed), "--commit", "abc1234", *extra)
    command = [sys.executable, str(ESTIMATOR), "--jobs", "1", "--rules", str(RULES), "--cells", str(table),
               "--gds-dir", str(gds_dir), "--out", str(out), "--committed", str(committed), *extra]
    if "--kit" not in extra:
        command.insert(2, "--no-kit")
    command += ["--netlists", str(netlists)] if netlists else ["--no-netlists"]
    process = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert process.stderr == ""
    lines = process.stdout.splitlines()
    assert lines and LAST_LINE.fullmatch(lines[-1]), process.stdout
    assert out.read_text() == process.stdout
    return process.returncode, lines


# two lines of length L, spacing s apart, in an outline of height H that is
# centred on the gap: A(x) = L min(x - s, H) for x above s. Over f(x) =
# 2 x0^2 / x^3 the unclipped pair has a mean of L x0^2 / s for s at least x0
# and L (2 x0 - s) below it; the outline takes L x0^2 / (s + H) off both,
# because A stops growing at s + H. The cases keep s + H within 20 x0, where
# the tail of L H / 400 is then exact. One line of width w between two
# terminals gives the same figures for opens with w for s.
def hand(spacing, x0, length, height):
    if spacing >= x0:
        return length * x0 * x0 * (1 / spacing - 1 / (spacing + height))
    return length * (2 * x0 - spacing - x0 * x0 / (spacing + height))


def pair_hand(spacing):
    generator = load_generator()
    x0 = X0["li1"] / 1000
    return hand(spacing / 1000, x0, generator.LENGTH / 1000, (spacing + 2 * generator.MARGIN) / 1000)


@pytest.mark.parametrize("spacing", [X0["li1"] - 5, 250, 400])
def test_pair_short_against_the_unclipped_figure(cases, spacing):
    # an outline 100 um tall takes L x0^2 / (s + H), under 0.5%, off L x0^2 / s
    x0 = X0["li1"] / 1000
    length = load_generator().LENGTH / 1000
    expected = hand(spacing / 1000, x0, length, math.inf)
    short, _, last, _ = estimator.figures(cell(f"pair_{spacing}_tall"), "li1", X0["li1"])
    print(f"pair at {spacing} nm, tall outline: {short:.5f} um2 against {expected:.5f} ({short / expected - 1:+.2%})")
    assert last > 500
    assert short == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("width", [X0["li1"] - 5, 250, 400])
def test_line_open_against_the_unclipped_figure(cases, width):
    x0 = X0["li1"] / 1000
    length = load_generator().LENGTH / 1000
    expected = hand(width / 1000, x0, length, math.inf)
    short, _, last, opened = estimator.figures(cell(f"line_{width}_wide"), "li1", X0["li1"])
    print(f"line of {width} nm, wide outline: {opened:.5f} um2 against {expected:.5f} ({opened / expected - 1:+.2%})")
    assert short == 0
    assert opened == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("spacing", [X0["li1"] - 5, X0["li1"] + 5, 250, 400])
def test_pair_short_against_hand(cases, spacing):
    short, tail, last, _ = estimator.figures(cell(f"pair_{spacing}"), "li1", X0["li1"])
    expected = pair_hand(spacing)
    print(f"pair at {spacing} nm: {short:.5f} um2 against {expected:.5f} ({short / expected - 1:+.2%})")
    assert last == 20
    assert short == pytest.approx(expected, rel=0.01)


def test_pair_short_at_each_diameter(cases):
    item = cell("pair_250")
    generator = load_generator()
    height = 250 + 2 * generator.MARGIN
    for size in estimator.diameters(X0["li1"]):
        expected = generator.LENGTH * min(max(size - 250, 0), height) / 1e6
        assert item.short_area("li1", size) == pytest.approx(expected, rel=1e-4, abs=1e-6)


def test_pair_just_above_and_below_x0(cases):
    # the same pair 5 nm either side of x0 takes the other branch of the hand figure
    below, _, _, _ = estimator.figures(cell(f"pair_{X0['li1'] - 5}"), "li1", X0["li1"])
    above, _, _, _ = estimator.figures(cell(f"pair_{X0['li1'] + 5}"), "li1", X0["li1"])
    assert below > above
    assert below == pytest.approx(pair_hand(X0["li1"] - 5), rel=0.01)
    assert above == pytest.approx(pair_hand(X0["li1"] + 5), rel=0.01)


def test_list_runs_on_until_the_outline_is_covered(cases):
    # s + H is 5 um, past 20 x0, so the list must run on for the tail to be exact
    item = cell("pair_1500")
    short, tail, last, _ = estimator.figures(item, "li1", X0["li1"])
    expected = pair_hand(1500)
    print(f"pair at 1500 nm to {last:.1f} x0: {short:.5f} um2 against {expected:.5f} ({short / expected - 1:+.2%})")
    assert last > 20
    assert item.short_area("li1", last * X0["li1"]) == pytest.approx(item.area, rel=1e-9)
    assert short == pytest.approx(expected, rel=0.01)


def test_list_limit(cases, monkeypatch):
    monkeypatch.setattr(estimator, "LIMIT", estimator.STEPS + 1)
    with pytest.raises(estimator.CheckError, match="li1 critical area of pair_1500 does not cover the outline"):
        estimator.figures(cell("pair_1500"), "li1", X0["li1"])


@pytest.mark.parametrize("width", [X0["li1"] - 5, X0["li1"] + 5, 250, 400])
def test_line_open_against_hand(cases, width):
    generator = load_generator()
    x0 = X0["li1"] / 1000
    expected = hand(width / 1000, x0, generator.LENGTH / 1000, (width + 2 * generator.MARGIN) / 1000)
    short, _, _, opened = estimator.figures(cell(f"line_{width}"), "li1", X0["li1"])
    print(f"line of {width} nm: {opened:.5f} um2 against {expected:.5f} ({opened / expected - 1:+.2%})")
    assert short == 0
    assert opened == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("size", [360, 390])
def test_diagonal_corners(cases, size):
    # corners gap apart in x and in y are d = gap sqrt(2) apart. For d < x < 2
    # gap a defect touches both squares only near the two corners, so A is the
    # lens of two circles of radius r = x / 2 with centres d apart:
    # 2 r^2 acos(d / 2r) - (d / 2) sqrt(4 r^2 - d^2). At gap 200 nm and x = 390
    # nm that is 0.01978 um2. Square growth gives (x - gap)^2, 0.0361 um2, and
    # the octagon lies between the two.
    gap = 0.2
    radius = size / 2000
    distance = gap * math.sqrt(2)
    lens = (2 * radius * radius * math.acos(distance / (2 * radius))
            - distance / 2 * math.sqrt(4 * radius * radius - distance * distance))
    area = cell("corners_200").short_area("li1", size)
    print(f"corners at {size} nm: {area:.5f} um2 against {lens:.5f} ({area / lens - 1:+.2%})")
    assert area == pytest.approx(lens, rel=0.01)
    assert (size / 1000 - gap) ** 2 > 1.5 * lens


def test_shapes_of_one_net(cases):
    item = cell("pair_250_one_net")
    assert len([net for net in item.nets if "li1" in net]) == 1
    assert all(item.short_area("li1", size) == 0 for size in estimator.diameters(X0["li1"]))


def test_nets_in_both_orders(cases):
    first = cell("pair_250")
    second = cell("pair_250_reversed")
    assert estimator.figures(first, "li1", X0["li1"]) == estimator.figures(second, "li1", X0["li1"])
    for size in (300, 600, 2000):
        assert first.short_area("li1", size) == second.short_area("li1", size)


def test_one_nfet(cases):
    # source and drain are two nets, and the gate parts them: a defect shorts
    # them only round the end of the poly, 1 um past the diffusion, which needs
    # r^2 >= (75 nm)^2 + (1000 nm - r)^2, a diameter of 1005.6 nm
    item = cell("nfet")
    assert len([net for net in item.nets if "sd" in net]) == 2
    assert item.short_area("diff", X0["diff"]) == 0
    assert item.short_area("diff", 1000) == 0
    assert item.short_area("diff", 1010) > 0
    item.gate_list = []
    assert item.short_area("diff", X0["diff"]) > 0.078


def test_strip_tied_at_both_ends_cannot_open(cases):
    tied = estimator.figures(cell("strip_tied"), "li1", X0["li1"])
    apart = estimator.figures(cell("strip_apart"), "li1", X0["li1"])
    assert tied[3] == 0
    assert apart[3] > 0


def test_defect_larger_than_the_cell(cases):
    item = cell("pair_250")
    assert item.area == pytest.approx(3.0 * 2.25)
    assert item.short_area("li1", 20000) == pytest.approx(item.area, rel=1e-9)
    short, tail, last, _ = estimator.figures(item, "li1", X0["li1"])
    assert tail == pytest.approx(item.area / 400)


def test_mean_of_a_constant():
    # a constant A has the mean A, all of it beyond the first diameter
    sizes = estimator.diameters(170)
    value, tail = estimator.mean(sizes, [2.5] * len(sizes), 170)
    assert value == pytest.approx(2.5, rel=1e-12)
    assert tail == pytest.approx(2.5 / 400, rel=1e-3)


def test_diameter_list():
    for x0 in X0.values():
        sizes = estimator.diameters(x0)
        assert len(sizes) == estimator.STEPS
        assert sizes[0] == x0 and sizes[-1] == 20 * x0
        assert all(second > first for first, second in zip(sizes, sizes[1:]))


def test_clean_run(cases, tmp_path):
    code, lines = run("pair_250", tmp_path=tmp_path)
    assert code == 0
    assert lines[-1] == "critical area: clean, 1 cells estimated"
    assert "nets: not compared, --no-netlists" in lines
    assert any(line.startswith("time: ") for line in lines)


@pytest.mark.parametrize("name, message", [
    ("not_built", "not_built.gds of not_built is missing"),
    ("pair_250_no_met1", "pair_250_no_met1 has no met1 shape (68/20)"),
    ("pair_250_no_outline", "pair_250_no_outline has no areaid.sc shape (81/4), which gives its outline"),
])
def test_missing_input(cases, tmp_path, name, message):
    code, lines = run(name, tmp_path=tmp_path)
    assert code == 2
    assert lines[-1].startswith("critical area: error: ") and lines[-1].endswith(message)


def test_garbled_gds(cases, tmp_path):
    (tmp_path / "garbled.gds").write_bytes(bytes(range(256)) * 4)
    code, lines = run("garbled", tmp_path=tmp_path, gds_dir=tmp_path)
    assert code == 2
    assert "garbled.gds cannot be read" in lines[-1]


@pytest.mark.parametrize("nets, code", [
    (["A", "B"], 0),
    (["A", "B", "VNB", "VPB"], 0),
    (["A", "B", "C"], 1),
    (["A"], 1),
])
def test_net_count_against_the_netlist(cases, tmp_path, nets, code):
    folder = tmp_path / "netlists"
    folder.mkdir()
    path = load_generator().netlist(folder, "pair_250", nets)
    result, lines = run("pair_250", tmp_path=tmp_path, netlists=folder)
    assert result == code
    listed = len(set(nets) - {"VNB", "VPB"})
    if code:
        assert f"net count: pair_250 has 2 nets where {path} has {listed}" in lines
        assert lines[-1] == "critical area: 1 net counts not as in the extracted netlists"
    else:
        assert f"nets: 2, as in {path}" in lines


@pytest.mark.parametrize("text, message", [
    (None, "netlist {path} of pair_250 is missing"),
    (".subckt pair_250 A B\nQ1 A B C model\n.ends\n", "line 2: cannot read 'Q1 A B C model'"),
    (".subckt other A B\n.ends\n", "netlist {path} has no .subckt pair_250"),
    (".subckt pair_250 A B\nC1 A B 1e-15\n", "netlist {path}: .subckt pair_250 has no .ends"),
])
def test_garbled_netlist(cases, tmp_path, text, message):
    folder = tmp_path / "netlists"
    folder.mkdir()
    path = folder / "pair_250.spice"
    if text is not None:
        path.write_text(text)
    code, lines = run("pair_250", tmp_path=tmp_path, netlists=folder)
    assert code == 2
    assert lines[-1].startswith("critical area: error: ") and lines[-1].endswith(message.format(path=path))


def test_netlist_reader():
    text = ("* comment\n.subckt pair_250 A B VGND VNB\nX0 A B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1\n"
            "+ w=0.65 l=0.15\nX1 VNB n1 sky130_fd_pr__diode_pw2nd_05v5 perim=2.81 area=0.49\nCw0 A n2 1e-17\n.ends\n")
    folder = OUT / "netlist_reader"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pair_250.spice").write_text(text)
    assert estimator.read_netlist(folder / "pair_250.spice", "pair_250") == {"A", "B", "VGND", "n1", "n2"}


def test_report_round_trip(cases, tmp_path):
    report = tmp_path / "critical_area.md"
    code, lines = run("pair_250", "pair_400", tmp_path=tmp_path, committed=report,
                      extra=("--report", str(report), "--commit", "abc1234"))
    assert code == 0
    assert f"report: not compared, {report} is remade" in lines
    text = report.read_text().splitlines()
    assert text[0].startswith("Generated by checks/critical_area.py at commit abc1234")
    assert any(line.startswith("| pair_250 | relaxed | 0.000 | 0.000 | 0.312 | ") for line in text)

    code, lines = run("pair_250", "pair_400", tmp_path=tmp_path, committed=report)
    assert code == 0
    assert f"report: as in {report}" in lines

    report.write_text("\n".join(["Generated at another commit."] + text[1:]) + "\n")
    code, lines = run("pair_250", "pair_400", tmp_path=tmp_path, committed=report)
    assert code == 0

    changed = [line.replace("| 0.312 |", "| 0.313 |") if line.startswith("| pair_250 |") else line for line in text]
    report.write_text("\n".join(changed) + "\n")
    code, lines = run("pair_250", "pair_400", tmp_path=tmp_path, committed=report)
    assert code == 1
    assert lines[-1] == f"critical area: 1 report lines not as in {report}"


def test_report_needs_commit(cases, tmp_path):
    report = tmp_path / "report.md"
    code, lines = run("pair_250", tmp_path=tmp_path, committed=report, extra=("--report", str(report)))
    assert code == 2
    assert lines[-1].endswith("--report needs --commit, the commit that the report is made at")


def test_committed_report_missing(cases, tmp_path):
    code, lines = run("pair_250", tmp_path=tmp_path, committed=tmp_path / "none.md")
    assert code == 2
    assert lines[-1] == f"critical area: error: committed report {tmp_path / 'none.md'} is missing"


def test_ratios_name_their_cells(cases, tmp_path):
    table = tmp_path / "cells.tsv"
    table.write_text("cell\trules\tkit\npair_250\trelaxed\tpair_400\npair_400\trelaxed\t\n")
    report = tmp_path / "critical_area.md"
    code, _ = run(tmp_path=tmp_path, committed=report,
                  extra=("--report", str(report), "--commit", "abc1234", "--reference", "pair_400"))
    assert code == 0
    rows = {line.split(" | ")[0][2:]: line.split(" | ") for line in report.read_text().splitlines()
            if line.startswith("| pair_") and len(line.split(" | ")) == 11}
    total = {name: float(row[5]) for name, row in rows.items()}
    assert total["pair_250"] > total["pair_400"]
    ratio = f"{total['pair_250'] / total['pair_400']:.2f}"
    assert rows["pair_250"][8:] == ["pair_400", ratio, ratio + " |"]
    assert rows["pair_400"][8:] == ["-", "-", "1.00 |"]


def test_kit_cell_not_estimated(cases, tmp_path):
    table = tmp_path / "cells.tsv"
    table.write_text("cell\trules\tkit\npair_250\trelaxed\tnokit__pair\n")
    code, lines = run(tmp_path=tmp_path, extra=("--kit", "pair_400", "--kit-gds", str(OUT / "pair_400.gds")))
    assert code == 2
    assert lines[-1].endswith("names nokit__pair as the kit cell of pair_250, which is not estimated")


def random_shorts(item, layer, size, count, seed):
    # round defects of one diameter with centres uniform in the outline,
    # counting those within reach of two nets or more
    radius = size * estimator.UNIT / 2
    nets = [np.array([(box.left, box.bottom, box.right, box.top) for box in boxes], dtype=float)
            for _, boxes in item.boxes[layer]]
    generator = np.random.default_rng(seed)
    outline = item.box
    hits = 0
    for start in range(0, count, 250_000):
        size_of_batch = min(250_000, count - start)
        xs = generator.uniform(outline.left, outline.right, size_of_batch)
        ys = generator.uniform(outline.bottom, outline.top, size_of_batch)
        touched = np.zeros(size_of_batch, dtype=np.int64)
        for boxes in nets:
            near = np.zeros(size_of_batch, dtype=bool)
            for left, bottom, right, top in boxes:
                dx = np.maximum(np.maximum(left - xs, xs - right), 0)
                dy = np.maximum(np.maximum(bottom - ys, ys - top), 0)
                near |= dx * dx + dy * dy <= radius * radius
            touched += near
        hits += int(np.count_nonzero(touched >= 2))
    share = hits / count
    return item.area * share, item.area * math.sqrt(share * (1 - share) / count)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    # twinsite__a22oi_2 drawn afresh from layout/ in a folder of its own, as the Makefile draws it
    folder = tmp_path_factory.mktemp("layout")
    shutil.copytree(ROOT / "layout", folder / "layout")
    shutil.copytree(ROOT / "rules", folder / "rules")
    process = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                              str(folder / "layout" / "build.tcl")],
                             env={**os.environ, "CELL": "twinsite__a22oi_2"}, capture_output=True, text=True,
                             timeout=300, stdin=subprocess.DEVNULL)
    assert "built twinsite__a22oi_2" in process.stdout.splitlines(), process.stdout[-2000:] + process.stderr[-2000:]
    return folder / "build" / "gds" / "twinsite__a22oi_2.gds"


@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_random_defects(built, layer):
    # a million defects at 2 x0 take about a second and give A within 0.3% (li1)
    # and 0.7% (met1) at one standard deviation
    item = estimator.Cell("twinsite__a22oi_2", built)
    size = 2 * X0[layer]
    estimate = item.short_area(layer, size)
    start = time.monotonic()
    counted, sigma = random_shorts(item, layer, size, 1_000_000, 20240611)
    print(f"{layer} at {size} nm: {estimate:.5f} um2 against {counted:.5f} +- {sigma:.5f} um2 from a million "
          f"defects in {time.monotonic() - start:.2f} s")
    assert abs(estimate - counted) <= 3 * sigma
    assert sigma < 0.01 * counted


def test_rule_missing_from_table(cases, tmp_path):
    rules = tmp_path / "rules.tsv"
    rules.write_text("".join(line for line in RULES.read_text().splitlines(True) if not line.startswith("m1.2\t")))
    code, lines = run("pair_250", tmp_path=tmp_path, extra=("--rules", str(rules)))
    assert code == 2
    assert lines[-1].endswith("has no row for m1.2")
