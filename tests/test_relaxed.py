import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "checks" / "relaxed.py"
CASES = ROOT / "tests" / "cases"
TEST_RULES = CASES / "relaxed_rules.tsv"
REAL_RULES = ROOT / "rules" / "sky130_rules.tsv"
OUT = ROOT / "build" / "tests" / "relaxed"

HEADING = "judged alone, at its sides and abutted R0|R0, R0|MY, MY|R0, MX above, MX below"
SIDE_RULES = {"li1": "li.3", "met1": "m1.2", "poly": "poly.2"}
SIDES = ("left", "right", "bottom", "top")

LAST_LINE = re.compile(r"relaxed deck: (clean, \d+ cells judged, \d+ not judged"
                       r"|\d+ findings not listed in \S+|error: .+)")


def load_generator():
    spec = importlib.util.spec_from_file_location("relaxed_cases", CASES / "relaxed_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def gaps():
    return load_generator().generate(OUT, TEST_RULES, REAL_RULES)


class Result:
    def __init__(self, process, report):
        self.code = process.returncode
        self.text = process.stdout
        self.lines = process.stdout.splitlines()
        self.report = report
        self.findings = []
        self.tables = {}
        table = None
        for line in self.lines:
            fields = re.split(r"\s{2,}", line.strip())
            if line.endswith(HEADING):
                table = self.tables.setdefault(line.split(":")[0], {})
            elif fields[0] == "cell":
                table = None
            elif table is not None and len(fields) == 6 and fields[0] != "rule":
                table[fields[0]] = (int(fields[4]), fields[5])
            if table is None and len(fields) == 6 and fields[0] != "cell":
                cell, rule, place, value, source, status = fields
                self.findings.append((cell, rule, place, value, source, status))

    @property
    def last(self):
        return self.lines[-1] if self.lines else ""

    def of(self, cell, rule=None):
        return [finding for finding in self.findings
                if finding[0] == cell and (rule is None or finding[1] == rule)]


def deck(*cells, rules=TEST_RULES, cells_table=OUT / "cells.tsv", pending=None, tmp_path=None, extra=()):
    if pending is None:
        pending = tmp_path / "pending"
        if not pending.exists():
            pending.write_text("# no rows\n")
    report = tmp_path / "relaxed.txt"
    command = [sys.executable, str(DECK), "--rules", str(rules), "--cells", str(cells_table),
               "--pending", str(pending), "--gds-dir", str(OUT / "gds"), "--lef-dir", str(OUT / "lef"),
               "--out", str(report), *extra, *cells]
    process = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert process.stderr == ""
    result = Result(process, report)
    assert LAST_LINE.fullmatch(result.last), result.text
    assert report.read_text() == process.stdout
    return result


# one clean and one flagged case for each kind
@pytest.mark.parametrize("clean, flagged, rule, value", [
    ("width_180", "width_175", "li.1", "175"),
    ("space_180", "space_175", "li.3", "175"),
    ("separation_85", "separation_80", "poly.4", "80"),
    ("enclosure_50", "enclosure_45", "licon.5a", "45"),
    ("adjacent_90", "adjacent_85", "li.5", "85"),
    ("transistor", "cap_135", "poly.8", "135"),
    ("transistor", "extension_255", "poly.7", "255"),
])
def test_each_kind_at_and_under_relaxed(gaps, tmp_path, clean, flagged, rule, value):
    result = deck(clean, flagged, tmp_path=tmp_path)
    assert result.code == 1
    assert result.last.startswith("relaxed deck: ")
    assert result.of(clean) == []
    found = result.of(flagged)
    assert found and {finding[1] for finding in found} == {rule}
    assert {finding[3] for finding in found} == {value}
    assert {finding[4] for finding in found} == {"alone"}
    assert result.tables[clean][rule] == (0, "-")
    assert result.tables[flagged][rule] == (len(found), value)


def test_clean_cells_pass(gaps, tmp_path):
    result = deck("width_180", "space_180", "separation_85", "enclosure_50", "adjacent_90", "transistor",
                  tmp_path=tmp_path)
    assert result.code == 0
    assert result.last == "relaxed deck: clean, 6 cells judged, 0 not judged"
    assert "findings: none" in result.lines


def test_gate_is_no_spacing_finding(gaps, tmp_path):
    # the poly of the transistor overlaps the diffusion, and its only finding is the bar beside it
    result = deck("separation_80", tmp_path=tmp_path)
    assert [(finding[2], finding[3]) for finding in result.of("separation_80")] == [("1.05,1.33", "80")]


def test_extension_at_both_ends(gaps, tmp_path):
    result = deck("cap_135", "extension_255", tmp_path=tmp_path)
    assert sorted(finding[2] for finding in result.of("cap_135")) == ["0.68,0.93", "0.68,1.72"]
    assert sorted(finding[2] for finding in result.of("extension_255")) == ["0.47,1.33", "0.88,1.33"]


def test_adjacent_sides(gaps, tmp_path):
    result = deck("adjacent_x_sides", "adjacent_y_sides", "adjacent_corner", tmp_path=tmp_path)
    assert result.of("adjacent_x_sides") == []
    assert result.of("adjacent_y_sides") == []
    assert [(finding[1], finding[3]) for finding in result.of("adjacent_corner")] == [("li.5", "85")]
    assert result.code == 1


@pytest.mark.parametrize("cell, smaller, larger", [
    ("unequal_left", "0.49,1.50", "0.86,1.50"),
    ("unequal_right", "0.86,1.50", "0.49,1.50"),
])
def test_unequal_spacings_in_both_orders(gaps, tmp_path, cell, smaller, larger):
    result = deck(cell, tmp_path=tmp_path)
    assert result.tables[cell]["li.3"] == (2, "170")
    assert sorted((finding[2], finding[3]) for finding in result.of(cell)) == \
        sorted([(smaller, "170"), (larger, "175")])


def relaxed_spacing(layer):
    return load_generator().relaxed_value(REAL_RULES, "spacing", layer)


def test_side_at_half_spacing(gaps, tmp_path):
    result = deck("side_li_half", "side_poly_half", "top_poly_half", rules=REAL_RULES, tmp_path=tmp_path)
    assert result.code == 0, result.text
    assert result.last == "relaxed deck: clean, 3 cells judged, 0 not judged"


def test_side_closer_than_half(gaps, tmp_path):
    result = deck("side_li_close", "side_poly_close", "top_poly_close", rules=REAL_RULES, tmp_path=tmp_path)
    assert result.code == 1
    li = str(2 * gaps["li_close"])
    poly = str(2 * gaps["poly_close"])
    assert [(finding[2], finding[4]) for finding in result.of("side_li_close")] == \
        [("1.38,1.50", "right side"), ("1.38,1.50", "R0|MY")]
    assert {finding[1:4] for finding in result.of("side_li_close")} == {("li.3", "1.38,1.50", li)}
    assert [(finding[2], finding[4]) for finding in result.of("side_poly_close")] == \
        [("0.00,2.70", "left side"), ("1.38,2.70", "right side"),
         ("1.38,2.70", "R0|R0"), ("1.38,2.70", "R0|MY"), ("0.00,2.70", "MY|R0")]
    assert {finding[3] for finding in result.of("side_poly_close")} == {poly}
    assert result.of("top_poly_close") == [
        ("top_poly_close", "poly.2", "0.70,5.44", poly, "top side", "not listed"),
        ("top_poly_close", "poly.2", "0.70,5.44", poly, "MX above", "not listed")]
    assert result.last == f"relaxed deck: 9 findings not listed in {tmp_path / 'pending'}"


def test_side_touched(gaps, tmp_path):
    # the shape merges with its copy in R0|MY, so only the side finds it
    result = deck("side_li_touch", rules=REAL_RULES, tmp_path=tmp_path)
    assert result.code == 1, result.text
    assert result.of("side_li_touch") == [("side_li_touch", "li.3", "1.38,1.50", "0", "right side", "not listed")]


@pytest.mark.parametrize("layer", SIDE_RULES)
@pytest.mark.parametrize("side", SIDES)
def test_half_spacing_from_each_side(gaps, tmp_path, layer, side):
    assert 2 * gaps[f"{layer}_half"] == relaxed_spacing(layer)
    result = deck(f"{layer}_{side}_half", rules=REAL_RULES, tmp_path=tmp_path)
    assert result.code == 0, result.text
    assert result.last == "relaxed deck: clean, 1 cells judged, 0 not judged"


@pytest.mark.parametrize("layer", SIDE_RULES)
@pytest.mark.parametrize("side", SIDES)
def test_under_half_spacing_from_each_side(gaps, tmp_path, layer, side):
    cell = f"{layer}_{side}_close"
    rule = SIDE_RULES[layer]
    value = str(2 * gaps[f"{layer}_close"])
    place = {"left": "0.00,1.50", "right": "1.38,1.50", "bottom": "0.70,0.00", "top": "0.70,5.44"}[side]
    result = deck(cell, rules=REAL_RULES, tmp_path=tmp_path)
    assert result.code == 1, result.text
    assert {finding[1] for finding in result.of(cell)} == {rule}
    assert [finding for finding in result.of(cell) if finding[4].endswith("side")] == \
        [(cell, rule, place, value, f"{side} side", "not listed")]
    assert result.tables[cell][rule][1] == value


def test_rails_and_their_stubs_pass(gaps, tmp_path):
    result = deck("rail_stubs", rules=REAL_RULES, tmp_path=tmp_path)
    assert result.code == 0, result.text
    assert "sides: li1 at half of li.3, met1 at half of m1.2, poly at half of poly.2" in result.lines


@pytest.mark.parametrize("cell, place", [
    ("rail_stub_side", "0.00,0.44"),
    ("middle_li_short", "0.00,2.72"),
])
def test_shapes_beside_rails_are_judged(gaps, tmp_path, cell, place):
    result = deck(cell, rules=REAL_RULES, tmp_path=tmp_path)
    assert result.code == 1, result.text
    assert [finding for finding in result.of(cell) if finding[4].endswith("side")] == \
        [(cell, "li.3", place, "0", "left side", "not listed")]


@pytest.mark.parametrize("cell", ["steps_near_low", "steps_near_high"])
def test_nearest_step_in_both_orders(gaps, tmp_path, cell):
    result = deck(cell, rules=REAL_RULES, tmp_path=tmp_path)
    assert result.code == 1, result.text
    assert [finding for finding in result.of(cell) if finding[4].endswith("side")] == \
        [(cell, "li.3", "1.38,1.50", "120", "right side", "not listed")]


def test_sides_judged_on_three_layers(gaps, tmp_path):
    result = deck("width_180", tmp_path=tmp_path)
    assert "sides: li1 at half of li.3, met1 at half of m1.2, poly at half of poly.2" in result.lines


@pytest.mark.parametrize("rule, layer", [("li.3", "li1"), ("m1.2", "met1"), ("poly.2", "poly")])
def test_sides_without_a_spacing_row_fail(gaps, tmp_path, rule, layer):
    rows = [line for line in TEST_RULES.read_text().splitlines() if not line.startswith(rule + "\t")]
    table = tmp_path / "rules.tsv"
    table.write_text("\n".join(rows) + "\n")
    result = deck("width_180", rules=table, tmp_path=tmp_path)
    assert result.code == 2, result.text
    assert f"has no {layer} spacing row with a margin" in result.last


@pytest.mark.parametrize("cell, options, message", [
    ("no_gds", {}, "GDS .*no_gds.gds of no_gds is missing"),
    ("empty_gds", {}, "holds no cells"),
    ("zero_gds", {}, "zero_gds.gds is empty"),
    ("garbled_gds", {}, "cannot be read"),
    ("other_cell", {}, "has no cell other_cell"),
    ("no_lef", {}, "LEF .*no_lef.lef of no_lef is missing"),
    ("bad_size", {}, "SIZE value '1.38O' is not a number"),
    ("nowhere", {}, "cell nowhere is not in"),
    ("width_180", {"rules": OUT / "rules_not_integer.tsv"}, "relaxed_nm '18O' is not a whole number"),
    ("width_180", {"rules": OUT / "rules_fraction.tsv"}, "relaxed_nm '180.5' is not a whole number"),
    ("width_180", {"rules": OUT / "rules_unknown_layer.tsv"}, "unknown layer 'li2'"),
    ("width_180", {"rules": OUT / "rules_unknown_kind.tsv"}, "unknown kind 'space'"),
    ("width_180", {"rules": OUT / "rules_below_kit.tsv"}, "relaxed value 165 is below the kit value 170"),
    ("width_180", {"rules": OUT / "rules_small_margin.tsv"}, "margin 5 nm is under 10 nm"),
    ("width_180", {"rules": OUT / "rules_missing_column.tsv"}, "has no column kit_nm"),
    ("width_180", {"rules": OUT / "rules_short_row.tsv"}, "6 fields where the header has 8"),
    ("width_180", {"rules": OUT / "rules_two_li_spacings.tsv"}, "rules li.3 and li.3b are both spacings of li1"),
    ("width_180", {"rules": OUT / "missing_rules.tsv"}, "rule table .* is missing"),
    ("width_180", {"cells_table": OUT / "cells_bad_rules.tsv"}, "rules 'maximum' of .* is neither min nor relaxed"),
    ("width_180", {"pending": OUT / "missing_pending"}, "pending list .* is missing"),
])
def test_errors_fail(gaps, tmp_path, cell, options, message):
    result = deck(cell, tmp_path=tmp_path, **options)
    assert result.code == 2, result.text
    assert result.last.startswith("relaxed deck: error: ")
    assert re.search(message, result.last), result.last


def test_min_cell_not_judged(gaps, tmp_path):
    result = deck("control_min", tmp_path=tmp_path)
    assert result.code == 0
    assert "control_min: not judged, drawn at the kit's minimum rules as the study's control; " \
        "the kit's DRC in signoff judges it" in result.lines
    assert result.last == "relaxed deck: clean, 0 cells judged, 1 not judged"


def test_listed_miss_passes(gaps, tmp_path):
    pending = tmp_path / "listed"
    pending.write_text("# own rows\n\nrelaxed:space_175:li.3/0.59,1.50  the bars cannot move\n"
                       "twinsite:routed  another check's row\n")
    result = deck("space_175", "width_180", pending=pending, tmp_path=tmp_path)
    assert result.code == 0, result.text
    assert result.of("space_175") == [("space_175", "li.3", "0.59,1.50", "175", "alone", "listed")]
    assert result.last == "relaxed deck: clean, 2 cells judged, 0 not judged"


def test_listed_miss_beside_a_miss_fails(gaps, tmp_path):
    pending = tmp_path / "listed"
    pending.write_text("relaxed:space_175:li.3/0.59,1.50  the bars cannot move\n")
    result = deck("space_175", "width_175", pending=pending, tmp_path=tmp_path)
    assert result.code == 1
    assert result.last == f"relaxed deck: 1 findings not listed in {pending}"


@pytest.mark.parametrize("row, message", [
    ("relaxed:space_180:li.3/0.59,1.50  nothing fails here", "matches no finding"),
    ("relaxed:space_175:li.3/0.60,1.50  one place off", "matches no finding"),
    ("relaxed:control_min:li.3/0.59,1.50  a min cell", "not a relaxed cell"),
    ("relaxed:space_175:li.3/0.59  no y", "is not of the form"),
    ("relaxed:space_175:li.3/0.59,1.50", "gives no reason"),
])
def test_stale_or_garbled_pending_row_fails(gaps, tmp_path, row, message):
    pending = tmp_path / "stale"
    pending.write_text(row + "\n")
    result = deck("space_180", "space_175", pending=pending, tmp_path=tmp_path)
    assert result.code == 2, result.text
    assert message in result.last
