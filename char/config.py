import re
import tomllib
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{suffix}.lib"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
GRID_CELL = "sky130_fd_sc_hd__a22oi_2"
NEXT_CELL = re.compile(r"^\s*cell\s*\(", re.M)


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def suffix(self):
        # tt_025C_1v80, as the kit names its libraries
        volts = f"{self.vdd:.2f}".replace(".", "v")
        degrees = int(round(self.temp))
        temp = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
        return f"{self.process}_{temp}C_{volts}"


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"configuration {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"configuration {path} cannot be read: {error}") from None
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in read_toml(ROOT / name).items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = value + data[key]
            else:
                data.setdefault(key, value)
    return data


def corners(config):
    found = {}
    for entry in config.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ConfigError(f"corner {entry.get('name', '?')} lacks a name, process, vdd or temp: {error}") from None
        found[corner.name] = corner
    if not found:
        raise ConfigError("the configuration names no corner")
    return found


def spice_options(config):
    options = config.get("spice", {}).get("options", "")
    if not isinstance(options, str):
        raise ConfigError("[spice] options is not a string")
    return options.split()


def cell_functions(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"cell table {path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    header = lines[0].split("\t")
    if "cell" not in header or "function" not in header:
        raise ConfigError(f"cell table {path} has no cell or function column")
    functions = {}
    for line in lines[1:]:
        fields = line.split("\t")
        if len(fields) != len(header):
            raise ConfigError(f"cell table {path}: '{line}' has {len(fields)} fields where the header has {len(header)}")
        record = dict(zip(header, fields))
        functions[record["cell"]] = record["function"]
    return functions


def cell_kits(path):
    # the kit cell of the same function and drive, whose grid a cell is characterised on
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"cell table {path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    header = lines[0].split("\t")
    if "cell" not in header or "kit" not in header:
        raise ConfigError(f"cell table {path} has no cell or kit column")
    kits = {}
    for line in lines[1:]:
        fields = line.split("\t")
        if len(fields) != len(header):
            raise ConfigError(f"cell table {path}: '{line}' has {len(fields)} fields where the header has {len(header)}")
        record = dict(zip(header, fields))
        kits[record["cell"]] = record["kit"]
    return kits


def lef_area(path, cell):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"LEF {path} is missing")
    match = re.search(rf"MACRO\s+{re.escape(cell)}\b.*?SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.S)
    if not match:
        raise ConfigError(f"LEF {path} has no SIZE for {cell}")
    try:
        width, height = (Decimal(value) for value in match.groups())
    except InvalidOperation:
        raise ConfigError(f"LEF {path}: SIZE of {cell} is not a number") from None
    return float(width * height)


def ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"netlist {path} is missing")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise ConfigError(f"netlist {path} has no .subckt {cell}")


def kit_cell(pdk_root, corner, cell):
    # the text of one cell group of the kit's library, up to the next cell
    path = Path(pdk_root) / KIT_LIB.format(suffix=corner.suffix)
    if not path.is_file():
        raise ConfigError(f"kit library {path} is missing")
    text = path.read_text()
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise ConfigError(f"kit library {path} has no cell {cell}")
    end = NEXT_CELL.search(text, start + 1)
    return path, text[start:end.start() if end else len(text)]


def kit_grid(pdk_root, corner, cell=GRID_CELL):
    # index_1 and index_2 of the kit's own delay tables of the cell
    path, text = kit_cell(pdk_root, corner, cell)
    table = re.compile(r'cell_rise\s*\("[^"]*"\)\s*\{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);')
    match = table.search(text)
    if not match:
        raise ConfigError(f"kit library {path}: {cell} has no cell_rise table")
    try:
        return [[float(value) for value in group.split(",")] for group in match.groups()]
    except ValueError:
        raise ConfigError(f"kit library {path}: the index of {cell} is not a list of numbers") from None


def model_lines(pdk_root, process):
    # the includes and parameters of the section, so that only its files load
    path = Path(pdk_root) / MODELS
    if not path.is_file():
        raise ConfigError(f"model library {path} is missing")
    match = re.search(rf"^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl\s+{re.escape(process)}\s*$",
                      path.read_text(), re.M | re.S)
    if not match:
        raise ConfigError(f"model library {path} has no section {process}")
    lines = []
    for line in match.group(1).splitlines():
        text = line.strip()
        if text.startswith(".include"):
            name = text.split(None, 1)[1].strip().strip("\"'")
            included = path.parent / name
            if not included.is_file():
                raise ConfigError(f"model file {included} of section {process} is missing")
            lines.append(f".include {included}")
        elif text.startswith(".param"):
            lines.append(text)
        elif text and not text.startswith("*"):
            raise ConfigError(f"model library {path}, section {process}: line '{text}' is neither .include nor .param")
    return lines
