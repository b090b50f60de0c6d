import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from char.logic import sdf_condition
from liberty.lexer import LibertyLexer
from liberty.parser import ExceptionWithLineNum, parse_multi_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken, tokenize
from liberty.types import ArithExpression, EscapedString, WithUnit

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "K": 1e3, "M": 1e6}
UNITS = {
    "time": ("time_unit", "s"),
    "voltage": ("voltage_unit", "V"),
    "current": ("current_unit", "A"),
    "leakage_power": ("leakage_power_unit", "W"),
    "pulling_resistance": ("pulling_resistance_unit", "ohm"),
}
THRESHOLDS = tuple(f"{name}_{edge}"
                   for name in ("input_threshold_pct", "output_threshold_pct",
                                "slew_lower_threshold_pct", "slew_upper_threshold_pct")
                   for edge in ("rise", "fall"))
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
CONTINUATION = re.compile(r"\\\r?\n")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class LibertyError(ValueError):
    pass


class Group:
    def __init__(self, parsed, where):
        self.kind = parsed.group_name
        self.args = [text_of(arg) for arg in parsed.args]
        self.where = where
        self.simple = {}
        self.complex = {}
        for attribute in parsed.attributes:
            if isinstance(attribute.value, list):
                self.complex.setdefault(attribute.name, []).append([text_of(arg) for arg in attribute.value])
            elif attribute.name in self.simple:
                raise LibertyError(f"{where}: {attribute.name} given twice")
            else:
                self.simple[attribute.name] = text_of(attribute.value)

        # unnamed groups are told apart by their place among their kind
        self.groups = []
        places = {}
        for child in parsed.groups:
            places[child.group_name] = places.get(child.group_name, 0) + 1
            if child.args:
                label = f'{child.group_name} ("{text_of(child.args[0])}")'
            else:
                label = f"{child.group_name} #{places[child.group_name]}"
            self.groups.append(Group(child, f"{where}, {label}"))

    def attribute(self, name):
        if name not in self.simple:
            raise LibertyError(f"{self.where}: no attribute {name}")
        return self.simple[name]

    def number(self, name):
        return to_number(self.attribute(name), f"{self.where}: {name}")

    def complex_one(self, name):
        entries = self.complex.get(name)
        if not entries:
            raise LibertyError(f"{self.where}: no {name}")
        if len(entries) > 1:
            raise LibertyError(f"{self.where}: {name} given {len(entries)} times")
        return entries[0]

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind):
        found = self.children(kind)
        if len(found) != 1:
            raise LibertyError(f"{self.where}: {'no' if not found else len(found)} {kind} groups, expected one")
        return found[0]


@dataclass
class Table:
    template: str
    index_1: list
    index_2: list
    values: list

    def at(self, row, column):
        return self.values[row][column]

    @property
    def least(self):
        return min(min(row) for row in self.values)

    @property
    def greatest(self):
        return max(max(row) for row in self.values)


@dataclass
class Arc:
    related_pin: str
    when: str
    timing_sense: str
    timing_type: str
    tables: dict


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    function: str = None
    max_capacitance: float = None
    timing: dict = field(default_factory=dict)
    power: dict = field(default_factory=dict)


@dataclass
class Cell:
    name: str
    area: float
    leakage: float
    leakage_states: dict
    pg_pins: dict
    pins: dict

    @property
    def inputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "output"]


@dataclass
class Library:
    name: str
    source: str
    units: dict
    thresholds: dict
    slew_derate: float
    operating_conditions: str
    voltage: float
    temperature: float
    process: float
    nominal: dict
    voltage_map: dict
    cells: dict


# internal_power energy is in capacitive_load_unit times voltage_unit squared
def energy_unit(library):
    return library.units["capacitive_load"] * library.units["voltage"] ** 2


def to_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {text!r} is not a finite number")
    return value


def text_of(value):
    if isinstance(value, EscapedString):
        return CONTINUATION.sub("", value.value)
    if isinstance(value, ArithExpression):
        return value.value

    # the parser splits 100ps into 100.0 and ps, so whole numbers are put back as written
    if isinstance(value, WithUnit):
        number = value.value
        if isinstance(number, float) and number.is_integer():
            number = int(number)
        return f"{number}{value.unit}"
    return str(value)


def describe(error):
    if isinstance(error, UnexpectedToken):
        if not error.actual:
            return "expected '}', found the end of the file"
        expected = error.expected if isinstance(error.expected, str) else repr("".join(error.expected))
        return f"expected {expected}, found {''.join(error.actual)!r}"
    if isinstance(error, UnexpectedEndOfFile):
        return "unexpected end of the file"
    return f"cannot parse ({type(error).__name__}: {error})"


def top(text, source):
    first = tokenize(iter(text), LibertyLexer())
    first.advance()
    if first.current_token_ref() is None:
        raise LibertyError(f"{source}: no library group")

    # the parser counts lines from 0, and its error may come a token late
    try:
        parsed = parse_multi_liberty(text)
    except ExceptionWithLineNum as error:
        raise LibertyError(f"{source} near line {error.line_num + 1}: {describe(error.e)}") from None
    if len(parsed) != 1 or parsed[0].group_name != "library":
        raise LibertyError(f"{source}: expected exactly one library group and nothing else")
    if len(parsed[0].args) != 1:
        raise LibertyError(f"{source}: a library needs one name")
    return Group(parsed[0], f'{source}: library ("{text_of(parsed[0].args[0])}")')


def unit(text, symbol, where):
    match = re.fullmatch(r"(1|10|100)([A-Za-z]*)", text)
    if not match or not match.group(2).lower().endswith(symbol.lower()):
        raise LibertyError(f"{where}: cannot read the unit {text!r}")
    prefix = match.group(2)[:len(match.group(2)) - len(symbol)]
    if prefix not in PREFIXES:
        raise LibertyError(f"{where}: unknown prefix in {text!r}")
    return int(match.group(1)) * PREFIXES[prefix]


def read_units(library):
    units = {}
    for key, (attribute, symbol) in UNITS.items():
        units[key] = unit(library.attribute(attribute), symbol, library.where)
    args = library.complex_one("capacitive_load_unit")
    if len(args) != 2:
        raise LibertyError(f"{library.where}: capacitive_load_unit needs a value and a unit")
    scale = to_number(args[0], f"{library.where}: capacitive_load_unit")
    units["capacitive_load"] = scale * unit(f"1{args[1]}", "f", library.where)
    return units


def read_indexes(group):
    indexes = []
    for name in ("index_1", "index_2"):
        args = group.complex_one(name)
        if len(args) != 1:
            raise LibertyError(f"{group.where}: {name} must be one quoted list")
        indexes.append([to_number(text, f"{group.where} {name}") for text in args[0].split(",")])
    return indexes


def read_templates(library):
    templates = {}
    for group in library.children("lu_table_template") + library.children("power_lut_template"):
        if len(group.args) != 1 or group.args[0] in templates:
            raise LibertyError(f"{group.where}: a template needs one name of its own")
        templates[group.args[0]] = (group.attribute("variable_1"), group.attribute("variable_2"),
                                    *read_indexes(group))
    return templates


def read_table(group, templates):
    where = group.where
    if len(group.args) != 1 or group.args[0] not in templates:
        raise LibertyError(f"{where}: names no defined template")
    index_1, index_2 = read_indexes(group)
    flat = [to_number(text, f"{where} values") for row in group.complex_one("values") for text in row.split(",")]
    if len(flat) != len(index_1) * len(index_2):
        raise LibertyError(f"{where}: {len(flat)} values for a {len(index_1)} by {len(index_2)} table")
    values = [flat[row * len(index_2):(row + 1) * len(index_2)] for row in range(len(index_1))]
    return Table(group.args[0], index_1, index_2, values)


def read_tables(group, names, templates):
    tables = {}
    for name in names:
        tables[name] = read_table(group.child(name), templates)
    return tables


def condition(group, inputs, related):
    # the when of a group, "" where it has none; it may name only the cell's other inputs, each once
    when = group.simple.get("when", "")
    if not when:
        if "sdf_cond" in group.simple:
            raise LibertyError(f"{group.where}: sdf_cond without a when")
        return ""
    named = []
    for term in when.split("&"):
        name = term.strip()
        name = name[1:].strip() if name.startswith("!") else name
        if not NAME.fullmatch(name):
            raise LibertyError(f"{group.where}: cannot read the when {when!r}")
        if name not in inputs or name == related:
            raise LibertyError(f"{group.where}: when {when!r} names {name}, which is no other input of the cell")
        if name in named:
            raise LibertyError(f"{group.where}: when {when!r} names {name} twice")
        named.append(name)
    if "sdf_cond" in group.simple:
        if " ".join(group.simple["sdf_cond"].split()) != sdf_condition(when):
            raise LibertyError(f"{group.where}: sdf_cond {group.simple['sdf_cond']!r} is not the when {when!r}")
    return "&".join(term.strip() for term in when.split("&"))


def by_related_pin(groups, inputs, owner, kind):
    # related pin, then when, of each group
    found = {}
    for group in groups:
        related = group.attribute("related_pin")
        if related not in inputs:
            raise LibertyError(f"{group.where}: related_pin {related} is no input of {owner}")
        when = condition(group, inputs, related)
        if when in found.get(related, {}):
            raise LibertyError(f"{group.where}: a second {kind} group from {related}"
                               + (f" when {when}" if when else ""))
        found.setdefault(related, {})[when] = group
    for pin in inputs:
        if pin not in found:
            raise LibertyError(f"{owner}: no {kind} group from {pin}")
        if "" in found[pin] and len(found[pin]) > 1:
            raise LibertyError(f"{owner}: {kind} groups from {pin} both with and without a when")
    return found


def read_cell(group, templates):
    for named in [group] + group.children("pin") + group.children("pg_pin"):
        if len(named.args) != 1:
            raise LibertyError(f"{named.where}: needs exactly one name")
    states = {}
    for leakage in group.children("leakage_power"):
        when = leakage.attribute("when")
        if when in states:
            raise LibertyError(f"{leakage.where}: leakage state {when} given twice")
        states[when] = leakage.number("value")
    if not states:
        raise LibertyError(f"{group.where}: no leakage_power groups")
    pg_pins = {pg.args[0]: pg.attribute("pg_type") for pg in group.children("pg_pin")}

    pins = {}
    for pin_group in group.children("pin"):
        name = pin_group.args[0]
        direction = pin_group.attribute("direction")
        if name in pins:
            raise LibertyError(f"{pin_group.where}: pin given twice")
        pin = Pin(name, direction)
        if direction == "input":
            pin.capacitance = pin_group.number("capacitance")
            pin.rise_capacitance = pin_group.number("rise_capacitance")
            pin.fall_capacitance = pin_group.number("fall_capacitance")
        elif direction == "output":
            pin.function = pin_group.attribute("function")
            pin.max_capacitance = pin_group.number("max_capacitance")
        else:
            raise LibertyError(f"{pin_group.where}: direction {direction} is not read here")
        pins[name] = pin

    # a cell without logic, such as an antenna diode, has input pins only
    inputs = [pin.name for pin in pins.values() if pin.direction == "input"]
    output_groups = [pin_group for pin_group in group.children("pin") if pin_group.attribute("direction") == "output"]
    if not pins:
        raise LibertyError(f"{group.where}: no pin")
    for pin_group in output_groups:
        pin = pins[pin_group.args[0]]
        owner = pin_group.where
        for related, groups in by_related_pin(pin_group.children("timing"), inputs, owner, "timing").items():
            pin.timing[related] = {when: Arc(related, when, timing.attribute("timing_sense"),
                                             timing.attribute("timing_type"),
                                             read_tables(timing, DELAY_TABLES, templates))
                                   for when, timing in groups.items()}
        power_groups = pin_group.children("internal_power")
        for related, groups in by_related_pin(power_groups, inputs, owner, "internal_power").items():
            pin.power[related] = {when: read_tables(power, POWER_TABLES, templates) for when, power in groups.items()}
            if set(pin.power[related]) != set(pin.timing[related]):
                raise LibertyError(f"{owner}: internal_power from {related} is not given for the states of its timing")

    return Cell(group.args[0], group.number("area"), group.number("cell_leakage_power"), states, pg_pins, pins)


def parse(text, source="<text>"):
    library = top(text, source)
    templates = read_templates(library)

    conditions = library.attribute("default_operating_conditions")
    matching = [group for group in library.children("operating_conditions") if group.args == [conditions]]
    if len(matching) != 1:
        raise LibertyError(f"{library.where}: no operating_conditions group named {conditions}")
    operating = matching[0]

    voltage_map = {}
    for args in library.complex.get("voltage_map", []):
        if len(args) != 2:
            raise LibertyError(f"{library.where}: voltage_map needs a name and a voltage")
        voltage_map[args[0]] = to_number(args[1], f"{library.where}: voltage_map {args[0]}")
    if not voltage_map:
        raise LibertyError(f"{library.where}: no voltage_map")

    cells = {}
    for group in library.children("cell"):
        cell = read_cell(group, templates)
        if cell.name in cells:
            raise LibertyError(f"{group.where}: cell given twice")
        cells[cell.name] = cell
    if not cells:
        raise LibertyError(f"{library.where}: no cells")

    return Library(
        name=library.args[0],
        source=source,
        units=read_units(library),
        thresholds={name: library.number(name) for name in THRESHOLDS},
        slew_derate=library.number("slew_derate_from_library"),
        operating_conditions=conditions,
        voltage=operating.number("voltage"),
        temperature=operating.number("temperature"),
        process=operating.number("process"),
        nominal={name: library.number(f"nom_{name}") for name in ("voltage", "temperature", "process")},
        voltage_map=voltage_map,
        cells=cells,
    )


def read_library(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LibertyError(f"{path}: not a text file") from None
    return parse(text, str(path))
