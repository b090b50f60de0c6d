import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import config  # noqa: E402

CELL = "twinsite__diode_2"
PIN = "DIODE"
SETTINGS = ROOT / "signoff" / "twinsite.toml"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FARAD = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6}

# liberty statements, with quoted strings and line continuations inside them
ARGUMENTS = r'(?:[^()"{};]|"[^"]*")*'
GROUP = re.compile(rf"\s*(\w+)\s*\(({ARGUMENTS})\)\s*\{{")
SIMPLE = re.compile(r'\s*(\w+)\s*:\s*((?:[^;"{}]|"[^"]*")*);')
COMPLEX = re.compile(rf"\s*(\w+)\s*\(({ARGUMENTS})\)\s*;")
COMMENT = re.compile(r"/\*.*?\*/", re.S)
BRACE = re.compile(r'[{}"]')
BLANK = re.compile(r"\s*\Z")


class RatioError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RatioError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RatioError(f"{where}: '{text}' is not a finite number")
    return value


def figures(log):
    # every "name = number" line of a run
    log = Path(log)
    if not log.is_file():
        raise RatioError(f"run output {log} is missing")
    found = {}
    for count, line in enumerate(log.read_text().splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise RatioError(f"{log} line {count}: {name} is printed twice")
        found[name] = number(text, f"{log} line {count}")
    return found


def closing(text, opening, where):
    depth = 0
    quoted = False
    for match in BRACE.finditer(text, opening):
        character = match.group(0)
        if character == '"':
            quoted = not quoted
        elif quoted:
            continue
        elif character == "{":
            depth += 1
        else:
            depth -= 1
            if depth == 0:
                return match.start()
    raise RatioError(f"{where} is not closed")


def statements(body, where):
    # the groups and attributes directly inside a group's body
    groups = []
    attributes = []
    index = 0
    while not BLANK.match(body, index):
        group = GROUP.match(body, index)
        if group:
            end = closing(body, group.end() - 1, where)
            groups.append((group.group(1), group.group(2).strip().strip('"'), body[group.end():end]))
            index = end + 1
            continue
        statement = SIMPLE.match(body, index) or COMPLEX.match(body, index)
        if not statement:
            line = body[index:index + 200].strip().splitlines()[0]
            raise RatioError(f"{where}: cannot read '{line[:60]}'")
        attributes.append((statement.group(1), statement.group(2).strip()))
        index = statement.end()
    return groups, attributes


def one(items, kind, name, where):
    found = [item for item in items if item[0] == kind and (name is None or item[1] == name)]
    label = f'{kind} ("{name}")' if name is not None else kind
    if len(found) != 1:
        raise RatioError(f"{where} has {'no' if not found else len(found)} {label}")
    return found[0]


def load_unit(attributes, where):
    _, arguments = one(attributes, "capacitive_load_unit", None, where)
    parts = [part.strip().strip('"') for part in arguments.strip("()").split(",")]
    if len(parts) != 2 or parts[1].lower() not in FARAD:
        raise RatioError(f"{where}: cannot read capacitive_load_unit ({arguments})")
    return number(parts[0], f"{where}: capacitive_load_unit") * FARAD[parts[1].lower()]


def pin_capacitance(path, cell=CELL, pin=PIN):
    # the pin's capacitance in farad
    path = Path(path)
    if not path.is_file():
        raise RatioError(f"Liberty file {path} is missing")
    text = COMMENT.sub(" ", path.read_text())
    groups, attributes = statements(text, str(path))
    if attributes or len(groups) != 1 or groups[0][0] != "library":
        raise RatioError(f"{path}: expected one library group and nothing else")
    where = f"{path}, library"
    groups, attributes = statements(groups[0][2], where)
    unit = load_unit(attributes, where)

    _, _, body = one(groups, "cell", cell, where)
    where = f'{where}, cell ("{cell}")'
    groups, _ = statements(body, where)
    _, _, body = one(groups, "pin", pin, where)
    where = f'{where}, pin ("{pin}")'
    _, attributes = statements(body, where)
    _, text = one(attributes, "capacitance", None, where)
    value = number(text, f"{where}: capacitance")
    if value <= 0:
        raise RatioError(f"{where}: capacitance {value} is not positive")
    return value * unit


def corner_library(corner, cell=CELL, settings=SETTINGS, root=ROOT):
    # the one Liberty file of the corner that holds the cell
    try:
        data = config.read_toml(settings)
    except config.ConfigError as error:
        raise RatioError(str(error)) from None
    entries = [entry for entry in data.get("corner", []) if entry.get("name") == corner]
    if len(entries) != 1:
        raise RatioError(f"{settings} has {'no' if not entries else len(entries)} corner {corner}")
    names = entries[0].get("lib", [])
    names = [names] if isinstance(names, str) else names
    if not names:
        raise RatioError(f"corner {corner} names no Liberty file")
    holding = []
    for name in names:
        path = Path(root) / name
        if not path.is_file():
            raise RatioError(f"Liberty file {path} of corner {corner} is missing")
        if re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)', COMMENT.sub(" ", path.read_text())):
            holding.append(path)
    if len(holding) != 1:
        raise RatioError(f"{len(holding) or 'no'} Liberty files of corner {corner} hold {cell}")
    return holding[0]


def ratio(log, library):
    found = figures(log)
    if "capacitance" not in found:
        raise RatioError(f"{log} has no line 'capacitance = number'")
    simulated = found["capacitance"]
    if simulated <= 0:
        raise RatioError(f"{log}: capacitance {simulated} is not positive")
    return simulated / pin_capacitance(library)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the diode bench's capacitance over the Liberty file's")
    parser.add_argument("--log", help="default: run.log in SIGNOFF_DIR")
    parser.add_argument("--library", help="default: the Liberty file of SIGNOFF_CORNER")
    arguments = parser.parse_args(argv)
    try:
        log = arguments.log
        if not log:
            if not os.environ.get("SIGNOFF_DIR"):
                raise RatioError("SIGNOFF_DIR is not set")
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        library = arguments.library
        if not library:
            if not os.environ.get("SIGNOFF_CORNER"):
                raise RatioError("SIGNOFF_CORNER is not set")
            library = corner_library(os.environ["SIGNOFF_CORNER"])
        value = ratio(log, library)
    except RatioError as error:
        print(f"diode_ratio: {error}", file=sys.stderr)
        return 1
    print(f"capacitance_ratio = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
