import argparse
import json
import math
import re
import sys
from pathlib import Path

from char.logic import Function, LogicError, sdf_condition

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
SENSES = ("positive_unate", "negative_unate", "non_unate")
POWER_PINS = (
    ("VGND", "primary_ground", "related_bias_pin", "VNB"),
    ("VNB", "pwell", "physical_connection", "device_layer"),
    ("VPB", "nwell", "physical_connection", "device_layer"),
    ("VPWR", "primary_power", "related_bias_pin", "VPB"),
)
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
FUNCTION = re.compile(r"[A-Za-z0-9_ &|!^()]+")
INDENT = "    "
THRESHOLDS = {
    "input_threshold_pct": 50.0,
    "output_threshold_pct": 50.0,
    "slew_lower_threshold_pct": 20.0,
    "slew_upper_threshold_pct": 80.0,
}


class ResultError(ValueError):
    pass


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResultError(f"{where}: {value!r} is not a number")
    return float(value)


def field(result, key, where):
    if not isinstance(result, dict):
        raise ResultError(f"{where}: not an object")
    if key not in result:
        raise ResultError(f"{where}: no '{key}'")
    return result[key]


def index(values, where):
    if not isinstance(values, list) or len(values) < 2:
        raise ResultError(f"{where}: an index needs at least two values")
    values = [number(value, where) for value in values]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ResultError(f"{where}: index values must rise")
    return values


def table(rows, rows_expected, columns_expected, where):
    if not isinstance(rows, list) or len(rows) != rows_expected:
        raise ResultError(f"{where}: {rows_expected} rows expected")
    checked = []
    for row in rows:
        if not isinstance(row, list) or len(row) != columns_expected:
            raise ResultError(f"{where}: every row needs {columns_expected} values")
        checked.append([number(value, where) for value in row])
    return checked


def pin_only(result):
    # a cell without logic (the antenna diode), written by python -m char.pin
    return isinstance(result, dict) and result.get("kind") == "pins"


def check_pins(result, inputs, where):
    pins = field(result, "pins", where)
    if not isinstance(pins, dict) or set(pins) != set(inputs):
        raise ResultError(f"{where}: 'pins' must hold exactly the inputs")
    for pin in inputs:
        for key in ("rise_capacitance", "fall_capacitance"):
            if number(field(pins[pin], key, f"{where} pin {pin}"), f"{where} pin {pin}") <= 0:
                raise ResultError(f"{where} pin {pin}: {key} must be positive")

    leakage = field(result, "leakage", where)
    if not isinstance(leakage, list) or len(leakage) != 2 ** len(inputs):
        raise ResultError(f"{where}: 'leakage' needs one entry per input state ({2 ** len(inputs)})")
    states = set()
    for entry in leakage:
        when = field(entry, "when", f"{where} leakage")
        terms = when.split("&") if isinstance(when, str) else []
        if (not all(re.fullmatch(r"!?[A-Za-z_][A-Za-z0-9_]*", term) for term in terms)
                or sorted(term.lstrip("!") for term in terms) != sorted(inputs) or when in states):
            raise ResultError(f"{where}: bad or repeated leakage state {when!r}")
        states.add(when)
        number(field(entry, "value", f"{where} leakage {when}"), f"{where} leakage {when}")


def check_result(result, where):
    if not isinstance(result, dict):
        raise ResultError(f"{where}: not a result object")
    cell = field(result, "cell", where)
    if not isinstance(cell, str) or not NAME.fullmatch(cell):
        raise ResultError(f"{where}: bad cell name {cell!r}")
    where = f"{where} ({cell})"
    if "kind" in result and not pin_only(result):
        raise ResultError(f"{where}: unknown kind {result['kind']!r}")

    for key in ("corner", "process"):
        if not isinstance(field(result, key, where), str):
            raise ResultError(f"{where}: '{key}' must be a string")
    for key in ("vdd", "temp"):
        number(field(result, key, where), f"{where} {key}")
    area = number(field(result, "area", where), f"{where} area")
    if area <= 0:
        raise ResultError(f"{where}: area must be positive")

    inputs = field(result, "inputs", where)
    if (not isinstance(inputs, list) or not inputs or len(set(inputs)) != len(inputs)
            or not all(isinstance(pin, str) and NAME.fullmatch(pin) for pin in inputs)):
        raise ResultError(f"{where}: 'inputs' must list distinct pin names")
    if pin_only(result):
        extra = sorted(key for key in ("output", "function", "arcs", "index_1", "index_2") if key in result)
        if extra:
            raise ResultError(f"{where}: a cell of pins only has no {', '.join(extra)}")
        check_pins(result, inputs, where)
        return result

    output = field(result, "output", where)
    if not isinstance(output, str) or not NAME.fullmatch(output) or output in inputs:
        raise ResultError(f"{where}: bad output pin {output!r}")
    function = field(result, "function", where)
    if not isinstance(function, str) or not FUNCTION.fullmatch(function):
        raise ResultError(f"{where}: bad function {function!r}")
    unknown = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", function)) - set(inputs)
    if unknown:
        raise ResultError(f"{where}: function names pins that are no inputs: {', '.join(sorted(unknown))}")

    index_1 = index(field(result, "index_1", where), f"{where} index_1")
    index_2 = index(field(result, "index_2", where), f"{where} index_2")
    if index_2[0] <= 0:
        raise ResultError(f"{where}: output loads must be positive")

    check_pins(result, inputs, where)

    try:
        logic = Function(f"{output} = {function}")
    except LogicError as error:
        raise ResultError(f"{where}: {error}") from None
    arcs = field(result, "arcs", where)
    if not isinstance(arcs, list):
        raise ResultError(f"{where}: 'arcs' must be a list")
    found = {pin: set() for pin in inputs}
    for arc in arcs:
        pin = field(arc, "related_pin", f"{where} arc")
        if pin not in found:
            raise ResultError(f"{where}: arc from {pin!r}, which is no input")
        when = field(arc, "when", f"{where} arc {pin}")
        arc_where = f"{where} arc {pin} when {when!r}"
        side = state_of(when, [name for name in inputs if name != pin], arc_where)
        if side not in logic.sides(pin):
            raise ResultError(f"{arc_where}: the state does not sensitise {output} to {pin}")
        if when in found[pin]:
            raise ResultError(f"{arc_where}: given twice")
        found[pin].add(when)
        rises = logic.evaluate({**side, pin: True})
        sense = "positive_unate" if rises else "negative_unate"
        if field(arc, "timing_sense", arc_where) != sense:
            raise ResultError(f"{arc_where}: timing_sense {arc['timing_sense']!r} where the state gives {sense}")
        for name in TABLES:
            table(field(arc, name, arc_where), len(index_1), len(index_2), f"{arc_where} {name}")
    for pin in inputs:
        expected = {logic.when(side) for side in logic.sides(pin)}
        if found[pin] != expected:
            missing = sorted(expected - found[pin])
            raise ResultError(f"{where}: no arc from {pin} when {', '.join(missing)}")
    return result


def state_of(when, others, where):
    # the state that a when of the form A2&!B1&B2 gives every other input
    terms = when.split("&") if isinstance(when, str) else []
    state = {}
    for term in terms:
        name = term[1:] if term.startswith("!") else term
        if name not in others or name in state:
            raise ResultError(f"{where}: the when must name each of {', '.join(others)} once")
        state[name] = not term.startswith("!")
    if set(state) != set(others):
        raise ResultError(f"{where}: the when must name each of {', '.join(others)} once")
    return {name: state[name] for name in others}


def read_result(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ResultError(f"{path}: {error.strerror}") from None
    try:
        result = json.loads(text)
    except json.JSONDecodeError as error:
        raise ResultError(f"{path}: not JSON ({error})") from None
    return check_result(result, str(path))


def corner_suffix(process, temp, vdd):
    degrees = round(temp)
    if not math.isclose(degrees, temp, abs_tol=1e-9):
        raise ResultError(f"temperature {temp} is not a whole number of degrees")
    millivolts = round(vdd * 100)
    temp_text = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
    return f"{process}_{temp_text}C_{millivolts // 100}v{millivolts % 100:02d}"


def check_corner(results, corner, process, vdd, temp):
    if not results:
        raise ResultError("no results given")
    gridded = [result for result in results if not pin_only(result)]
    first = gridded[0] if gridded else None
    cells = set()
    for result in results:
        cell = result["cell"]
        if cell in cells:
            raise ResultError(f"{cell}: given twice")
        cells.add(cell)
        if result["corner"] != corner or result["process"] != process:
            raise ResultError(f"{cell}: corner {result['corner']}, process {result['process']}, "
                              f"expected {corner}, {process}")
        if not math.isclose(result["vdd"], vdd, rel_tol=1e-9):
            raise ResultError(f"{cell}: vdd {result['vdd']} V, expected {vdd} V")
        if not math.isclose(result["temp"], temp, rel_tol=1e-9, abs_tol=1e-9):
            raise ResultError(f"{cell}: temperature {result['temp']} C, expected {temp} C")
        # each cell keeps the grid of its kit cell, and every table states its own
        # index, but all must have the template's size
        if pin_only(result):
            continue
        for key in ("index_1", "index_2"):
            if len(result[key]) != len(first[key]):
                raise ResultError(f"{cell}: {key} has {len(result[key])} points where {first['cell']} has {len(first[key])}")


def decimal(value):
    text = f"{value:.10f}"
    return "0.0000000000" if text == "-0.0000000000" else text


def joined(values):
    return ", ".join(decimal(value) for value in values)


def lines_of_table(name, template, index_1, index_2, rows, depth):
    pad = INDENT * depth
    rows_text = [f'"{joined(row)}"' for row in rows]
    lines = [f'{pad}{name} ("{template}") {{',
             f'{pad}{INDENT}index_1("{joined(index_1)}");',
             f'{pad}{INDENT}index_2("{joined(index_2)}");']
    for position, row_text in enumerate(rows_text):
        start = f"{pad}{INDENT}values(" if position == 0 else f"{pad}{INDENT * 2}"
        end = ");" if position == len(rows_text) - 1 else ", \\"
        lines.append(start + row_text + end)
    lines.append(f"{pad}}}")
    return lines


def lines_of_cell(result, delay_template):
    leakage = result["leakage"]
    lines = [f'{INDENT}cell ("{result["cell"]}") {{',
             f'{INDENT * 2}area : {decimal(result["area"])};',
             f'{INDENT * 2}cell_leakage_power : {decimal(sum(entry["value"] for entry in leakage) / len(leakage))};']

    for entry in leakage:
        lines += [f"{INDENT * 2}leakage_power () {{",
                  f'{INDENT * 3}value : {decimal(entry["value"])};',
                  f'{INDENT * 3}when : "{entry["when"]}";',
                  f"{INDENT * 2}}}"]

    for pin, pg_type, key, value in POWER_PINS:
        lines += [f'{INDENT * 2}pg_pin ("{pin}") {{',
                  f'{INDENT * 3}pg_type : "{pg_type}";',
                  f'{INDENT * 3}{key} : "{value}";',
                  f'{INDENT * 3}voltage_name : "{pin}";',
                  f"{INDENT * 2}}}"]

    for pin in result["inputs"]:
        rise = result["pins"][pin]["rise_capacitance"]
        fall = result["pins"][pin]["fall_capacitance"]
        lines += [f'{INDENT * 2}pin ("{pin}") {{',
                  f'{INDENT * 3}direction : "input";',
                  f"{INDENT * 3}capacitance : {decimal((rise + fall) / 2)};",
                  f"{INDENT * 3}rise_capacitance : {decimal(rise)};",
                  f"{INDENT * 3}fall_capacitance : {decimal(fall)};",
                  f'{INDENT * 3}related_power_pin : "VPWR";',
                  f'{INDENT * 3}related_ground_pin : "VGND";',
                  f"{INDENT * 2}}}"]
    if pin_only(result):
        return lines + [f"{INDENT}}}"]

    index_1, index_2 = result["index_1"], result["index_2"]
    lines += [f'{INDENT * 2}pin ("{result["output"]}") {{',
              f'{INDENT * 3}direction : "output";',
              f'{INDENT * 3}function : "{result["function"]}";',
              f'{INDENT * 3}power_down_function : "(!VPWR + VGND)";',
              f'{INDENT * 3}related_power_pin : "VPWR";',
              f'{INDENT * 3}related_ground_pin : "VGND";',
              f"{INDENT * 3}max_capacitance : {decimal(max(index_2))};"]
    # one group per input and side state, in the order of the inputs
    arcs = sorted(result["arcs"], key=lambda arc: result["inputs"].index(arc["related_pin"]))
    for arc in arcs:
        lines += [f"{INDENT * 3}internal_power () {{",
                  f'{INDENT * 4}related_pin : "{arc["related_pin"]}";',
                  f'{INDENT * 4}when : "{arc["when"]}";']
        for name in ("rise_power", "fall_power"):
            lines += lines_of_table(name, "power_outputs_1", index_1, index_2, arc[name], 4)
        lines.append(f"{INDENT * 3}}}")

    for arc in arcs:
        lines += [f"{INDENT * 3}timing () {{",
                  f'{INDENT * 4}related_pin : "{arc["related_pin"]}";',
                  f'{INDENT * 4}when : "{arc["when"]}";',
                  f'{INDENT * 4}sdf_cond : "{sdf_condition(arc["when"])}";',
                  f'{INDENT * 4}timing_sense : "{arc["timing_sense"]}";',
                  f'{INDENT * 4}timing_type : "combinational";']
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += lines_of_table(name, delay_template, index_1, index_2, arc[name], 4)
        lines.append(f"{INDENT * 3}}}")

    lines += [f"{INDENT * 2}}}", f"{INDENT}}}"]
    return lines


def write_library(results, name, corner, process, vdd, temp):
    check_corner(results, corner, process, vdd, temp)
    conditions = corner_suffix(process, temp, vdd)
    if not name.endswith(conditions) or not NAME.fullmatch(name):
        raise ResultError(f"library name {name} must end in {conditions}, the corner's conditions")
    gridded = [result for result in results if not pin_only(result)]
    if gridded:
        index_1, index_2 = gridded[0]["index_1"], gridded[0]["index_2"]
        delay_template = f"del_1_{len(index_1)}_{len(index_2)}"
    else:
        delay_template = None

    lines = ["/* Generated by char/ (python -m char.liberty) from the extracted netlists.",
             "   Do not edit: characterise again instead. */",
             f'library ("{name}") {{',
             f'{INDENT}technology("cmos");',
             f'{INDENT}delay_model : "table_lookup";',
             f'{INDENT}time_unit : "1ns";',
             f'{INDENT}voltage_unit : "1V";',
             f'{INDENT}leakage_power_unit : "1nW";',
             f'{INDENT}current_unit : "1mA";',
             f'{INDENT}pulling_resistance_unit : "1kohm";',
             f'{INDENT}capacitive_load_unit(1.0000000000, "pf");',
             f"{INDENT}nom_process : 1.0000000000;",
             f"{INDENT}nom_temperature : {decimal(temp)};",
             f"{INDENT}nom_voltage : {decimal(vdd)};",
             f'{INDENT}default_operating_conditions : "{conditions}";',
             f'{INDENT}operating_conditions ("{conditions}") {{',
             f"{INDENT * 2}voltage : {decimal(vdd)};",
             f"{INDENT * 2}process : 1.0000000000;",
             f"{INDENT * 2}temperature : {decimal(temp)};",
             f"{INDENT}}}"]

    for pin, level in (("VGND", 0.0), ("VNB", 0.0), ("VPB", vdd), ("VPWR", vdd)):
        lines.append(f'{INDENT}voltage_map("{pin}", {decimal(level)});')

    for threshold, percent in THRESHOLDS.items():
        for edge in ("rise", "fall"):
            lines.append(f"{INDENT}{threshold}_{edge} : {decimal(percent)};")
    lines.append(f"{INDENT}slew_derate_from_library : 1.0000000000;")

    # a library of cells without logic has no tables, so no templates
    templates = (("lu_table_template", delay_template, "input_net_transition"),
                 ("power_lut_template", "power_outputs_1", "input_transition_time"))
    for kind, template, variable_1 in templates if gridded else []:
        lines += [f'{INDENT}{kind} ("{template}") {{',
                  f'{INDENT * 2}variable_1 : "{variable_1}";',
                  f'{INDENT * 2}variable_2 : "total_output_net_capacitance";',
                  f'{INDENT * 2}index_1("{joined(index_1)}");',
                  f'{INDENT * 2}index_2("{joined(index_2)}");',
                  f"{INDENT}}}"]

    for result in sorted(results, key=lambda result: result["cell"]):
        lines.append("")
        lines += lines_of_cell(result, delay_template)
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.liberty",
                                     description="Write the Liberty file of one corner from the cells' results.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--process", help="default: that of the results")
    parser.add_argument("--vdd", type=float, help="default: that of the results")
    parser.add_argument("--temp", type=float, help="default: that of the results")
    parser.add_argument("--name", help="default: the name of the output file without .lib")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("results", nargs="+", type=Path)
    args = parser.parse_args(argv)

    try:
        results = [read_result(path) for path in args.results]
        first = results[0]
        process = first["process"] if args.process is None else args.process
        vdd = first["vdd"] if args.vdd is None else args.vdd
        temp = first["temp"] if args.temp is None else args.temp
        name = args.out.stem if args.name is None else args.name
        text = write_library(results, name, args.corner, process, vdd, temp)
    except ResultError as error:
        print(f"char.liberty: error: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"char.liberty: wrote {args.out} with {len(results)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
