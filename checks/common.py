import re
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GRID = 5
CELL_COLUMNS = ("cell", "rules")

# GDS layer and datatype of each drawn layer of the checks
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nwell": (64, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "npc": (95, 20),
    "areaid_sc": (81, 4),
}


class CheckError(Exception):
    pass


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def hundredths(twice):
    # twice the coordinate in nm, rounded half up to 10 nm and printed in um
    steps = (twice + 10) // 20
    sign = "-" if steps < 0 else ""
    steps = abs(steps)
    return f"{sign}{steps // 100}.{steps % 100:02d}"


def read_table(path, columns, what):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{what} {shown(path)} is missing")
    lines = path.read_text().splitlines()
    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise CheckError(f"{what} {shown(path)} is empty")
    header = rows[0][1].split("\t")
    for name in columns:
        if name not in header:
            raise CheckError(f"{what} {shown(path)} has no column {name}")
    if len(set(header)) != len(header):
        raise CheckError(f"{what} {shown(path)} repeats a column name")
    records = []
    for number, line in rows[1:]:
        fields = line.split("\t")
        if len(fields) != len(header):
            raise CheckError(f"{shown(path)} line {number}: {len(fields)} fields where the header has {len(header)}")
        records.append((number, dict(zip(header, fields))))
    if not records:
        raise CheckError(f"{what} {shown(path)} has no rows")
    return records


def whole_nm(text, where, column, empty=False):
    if text == "" and empty:
        return None
    if not re.fullmatch(r"\d+", text):
        raise CheckError(f"{where}: {column} '{text}' is not a whole number of nm")
    value = int(text)
    if value % GRID:
        raise CheckError(f"{where}: {column} {value} is not on the {GRID} nm grid")
    return value


def read_cells(path):
    cells = {}
    for number, record in read_table(path, CELL_COLUMNS, "cell table"):
        where = f"{shown(path)} line {number}"
        cell = record["cell"].strip()
        rules = record["rules"].strip()
        if not cell or cell in cells:
            raise CheckError(f"{where}: cell name '{cell}' is empty or repeated")
        if rules not in ("min", "relaxed"):
            raise CheckError(f"{where}: rules '{rules}' of {cell} is neither min nor relaxed")
        cells[cell] = rules
    return cells


def read_kits(path):
    # the kit cell of the same function and drive, empty for a cell without one
    return {record["cell"].strip(): record.get("kit", "").strip()
            for _, record in read_table(path, CELL_COLUMNS, "cell table")}


def read_pending(path, prefix, pattern, form):
    # rows of signoff/pending whose key starts with prefix, with their line numbers
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"pending list {shown(path)} is missing")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key = text.split()[0]
        if not key.startswith(prefix):
            continue
        where = f"{shown(path)} line {number}"
        if not pattern.fullmatch(key):
            raise CheckError(f"{where}: key '{key}' is not of the form {form}")
        if not text[len(key):].strip():
            raise CheckError(f"{where}: {key} gives no reason")
        if key in rows:
            raise CheckError(f"{where}: {key} is repeated")
        rows[key] = number
    return rows


def open_cell(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"GDS {shown(path)} of {cell} is missing")
    if path.stat().st_size == 0:
        raise CheckError(f"GDS {shown(path)} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"GDS {shown(path)} cannot be read: {error}") from None
    if layout.cells() == 0:
        raise CheckError(f"GDS {shown(path)} holds no cells")
    if not layout.has_cell(cell):
        names = ", ".join(sorted(top.name for top in layout.top_cells()))
        raise CheckError(f"GDS {shown(path)} has no cell {cell} (top cells: {names})")
    return layout, layout.cell(cell)


def read_layers(path, cell, layers, top_only=True):
    # the cell's shapes flattened into nm, whatever the file's database unit
    layout, top = open_cell(path, cell)
    if top_only and not top.is_top():
        raise CheckError(f"GDS {shown(path)}: {cell} is not a top cell")
    scale = db.ICplxTrans(layout.dbu / 0.001)
    drawn = {}
    for name, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index)).transformed(scale)
        drawn[name] = region
    if all(region.is_empty() for region in drawn.values()):
        raise CheckError(f"GDS {shown(path)}: {cell} has no shapes on the checked layers")
    return layout, top, scale, drawn


def table(rows):
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip() for row in rows]


def report(name, run, arguments):
    # runs a check, printing and keeping each line; the last one is the verdict
    lines = []

    def say(line):
        print(line, flush=True)
        lines.append(line)

    try:
        status = run(arguments, say)
    except CheckError as error:
        say(f"{name}: error: {error}")
        status = 2
    except Exception as error:
        say(f"{name}: error: {type(error).__name__}: {error}")
        status = 2

    out = Path(arguments.out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("\n".join(lines) + "\n")
    except OSError as error:
        print(f"{name}: error: cannot write {out}: {error}")
        return 2
    return status
