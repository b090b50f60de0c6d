import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char import config

CORNERS = ("tt", "ss")


def characterise(cell, corner, out, cpus=None):
    command = [sys.executable, "-m", "char", cell, corner, "--out", str(out)]
    # the processes of a run with fewer jobs than cores are held to that many cores
    pin = (lambda: os.sched_setaffinity(0, cpus)) if cpus else None
    process = subprocess.run(command, cwd=config.ROOT, capture_output=True, text=True, preexec_fn=pin)
    if process.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed: {process.stdout}{process.stderr}")
    return json.loads((Path(out) / cell / corner / "result.json").read_text())


def library(cells, jobs, out):
    cpus = sorted(os.sched_getaffinity(0))[:jobs]
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda job: characterise(*job, out, cpus),
                                [(cell, corner) for cell in cells for corner in CORNERS]))
    return time.monotonic() - started, sum(result["transients"] for result in results)


def main(argv=None):
    parser = argparse.ArgumentParser(description="time of the characterisation")
    parser.add_argument("--out", default=config.ROOT / "build" / "bench")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    # the tap and the diode have no function and no arcs to time
    cells = [cell for cell, function in config.cell_functions(config.ROOT / "cells" / "cells.tsv").items() if function]
    cores = len(os.sched_getaffinity(0))

    print(f"first cell {cells[0]}, one ngspice process per corner")
    print("corner  transients  seconds  ms per transient  transients per second")
    for corner in CORNERS:
        result = characterise(cells[0], corner, out / "first")
        each = result["seconds"] / result["transients"]
        print(f"{corner:<6}  {result['transients']:>10}  {result['seconds']:>7.1f}  {1000 * each:>16.1f}  {1 / each:>21.1f}")

    print(f"library, {len(cells)} cells at {' and '.join(CORNERS)}")
    print("processes and cores  transients  wall seconds")
    for jobs in sorted({2, cores}):
        seconds, transients = library(cells, jobs, out / f"jobs{jobs}")
        print(f"{jobs:>19}  {transients:>10}  {seconds:>12.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
