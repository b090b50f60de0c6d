import os
import re
import subprocess
from pathlib import Path

from char.deck import LIMIT, STOP

FAILED = re.compile(r"error|failed|out of interval|no such vector|not available", re.I)
FIELDS = {"LEAK": 2, "ARC": 7}


class RunError(Exception):
    pass


def simulate(folder, deck, name="deck.sp"):
    # one ngspice process with one thread, in its own folder
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        process = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                                 env=environment)
    except FileNotFoundError:
        raise RunError("ngspice is not installed") from None
    log = folder / "run.log"
    log.write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise RunError(f"ngspice in {folder} exited with {process.returncode}; see {log}")
    return log


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise RunError(f"{where}: '{text}' is not a finite number")
    return value


def parse(log, states, points, vdd):
    log = Path(log)
    if not log.is_file():
        raise RunError(f"ngspice output {log} is missing")
    leak = {}
    arcs = {}
    for number_of_line, line in enumerate(log.read_text().splitlines(), 1):
        where = f"{log} line {number_of_line}"
        if FAILED.search(line):
            raise RunError(f"{where}: {line.strip()}")
        fields = line.split()
        if not fields or fields[0] not in FIELDS:
            continue
        kind = fields[0]
        if len(fields) != 2 + FIELDS[kind] or not fields[1].isdigit():
            raise RunError(f"{where}: garbled result line '{line.strip()}'")
        key = int(fields[1])
        values = [number(text, where) for text in fields[2:]]
        table = leak if kind == "LEAK" else arcs
        if key in table:
            raise RunError(f"{where}: {kind} {key} is repeated")
        names = ("supply", "inputs") if kind == "LEAK" else ("delay", "slope", "charge", "gate", "vstart", "vend", "tend")
        table[key] = dict(zip(names, values))

    missing = [str(key) for key in range(len(states)) if key not in leak]
    if missing:
        raise RunError(f"{log}: no leakage for states {', '.join(missing[:5])}")
    missing = [str(point.id) for point in points if point.id not in arcs]
    if missing:
        raise RunError(f"{log}: no result for points {', '.join(missing[:5])} of {len(points)}")
    extra = sorted(set(arcs) - {point.id for point in points})
    if extra:
        raise RunError(f"{log}: results for unknown points {extra[:5]}")
    for point in points:
        result = arcs[point.id]
        if result["tend"] >= LIMIT * 0.999:
            raise RunError(f"{log}: point {point.id} ({point.pin} {point.edge}) never passed {STOP:.0%} of its swing")
        if abs(result["vend"] - result["vstart"]) < (2 * STOP - 1) * vdd:
            raise RunError(f"{log}: point {point.id} ({point.pin} {point.edge}) swung only "
                           f"{result['vstart']:.3f} to {result['vend']:.3f} V")
    return leak, arcs
