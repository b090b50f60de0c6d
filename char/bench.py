import argparse
import json
import math
import re
import sys
from pathlib import Path

from char import config

# the stage budgets on 2 cores
CORES = 2
BUDGET_MINUTES = 20
ESTIMATE_MINUTES = 3
ESTIMATE_TIME = re.compile(r"^time: (\d+(?:\.\d+)?) s for (\d+) cells with (\d+) workers$", re.M)


class BenchError(Exception):
    pass


def measured(folder, cells, corners):
    # seconds and transients of each cell and corner, from the result of its last characterisation
    rows = []
    for cell in cells:
        for corner in corners:
            path = Path(folder) / cell / corner / "result.json"
            if not path.is_file():
                raise BenchError(f"{path} is missing; characterise first (make views)")
            try:
                result = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise BenchError(f"{path}: not JSON ({error})") from None
            seconds = result.get("seconds")
            transients = result.get("transients")
            if (isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds)
                    or seconds <= 0):
                raise BenchError(f"{path}: seconds {seconds!r} is not a positive number")
            if isinstance(transients, bool) or not isinstance(transients, int) or transients <= 0:
                raise BenchError(f"{path}: transients {transients!r} is not a positive whole number")
            if result.get("cell") != cell or result.get("corner") != corner:
                raise BenchError(f"{path} holds {result.get('cell')} at {result.get('corner')}")
            rows.append((cell, corner, transients, float(seconds)))
    return rows


def report(rows, cores=CORES, budget=BUDGET_MINUTES):
    lines = ["cell                       corner  transients  seconds  ms per transient"]
    for cell, corner, transients, seconds in rows:
        lines.append(f"{cell:<26} {corner:<6}  {transients:>10}  {seconds:>7.1f}  {1000 * seconds / transients:>16.1f}")
    total = sum(row[3] for row in rows)
    transients = sum(row[2] for row in rows)
    minutes = total / cores / 60
    verdict = "within" if minutes <= budget else "over"
    lines += [f"sum: {len(rows)} cells and corners, {transients} transients, {total:.1f} s, "
              f"{1000 * total / transients:.1f} ms per transient",
              f"sum over {cores} cores: {minutes:.1f} minutes, {verdict} the budget of {budget} minutes"]
    return lines, minutes <= budget


def estimate(path, budget=ESTIMATE_MINUTES):
    # the critical-area estimate's own time, from the output of its last run in make checks
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing; run make checks")
    found = ESTIMATE_TIME.findall(path.read_text())
    if len(found) != 1:
        raise BenchError(f"{path} has {len(found)} lines of its time, not one")
    seconds, cells, workers = float(found[0][0]), int(found[0][1]), int(found[0][2])
    verdict = "within" if seconds <= budget * 60 else "over"
    return (f"critical-area estimate: {seconds:.1f} s for {cells} cells with {workers} workers, "
            f"{verdict} its budget of {budget} minutes"), seconds <= budget * 60


def main(argv=None):
    parser = argparse.ArgumentParser(description="seconds of the characterisation of every cell and corner")
    parser.add_argument("--results", default=config.ROOT / "build" / "char")
    parser.add_argument("--config", default=config.ROOT / "signoff" / "twinsite.toml")
    parser.add_argument("--cells", default=config.ROOT / "cells" / "cells.tsv")
    parser.add_argument("--estimate", default=config.ROOT / "build" / "checks" / "critical_area.txt")
    arguments = parser.parse_args(argv)
    try:
        corners = list(config.corners(config.read_toml(arguments.config)))
        # the tap and the diodes have no function and no arcs to time
        cells = [cell for cell, function in config.cell_functions(arguments.cells).items() if function]
        if not cells:
            raise BenchError(f"{arguments.cells} has no cell with a function")
        lines, _ = report(measured(arguments.results, cells, corners))
        lines.append(estimate(arguments.estimate)[0])
    except (BenchError, config.ConfigError) as error:
        print(f"char.bench: error: {error}")
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
