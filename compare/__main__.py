import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from char import config, libread, logic
from compare import bench, checks, diode, figures, report

def library_files(settings, folder):
    # the Liberty file of each corner, by its name in the corner's lib entry
    files = {}
    for entry in settings.get("corner", []):
        names = entry.get("lib", [])
        if len(names) != 1:
            raise config.ConfigError(f"corner {entry.get('name', '?')} names {len(names)} Liberty files, not one")
        files[entry["name"]] = Path(folder) / Path(names[0]).name
    return files


def commit():
    process = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=config.ROOT, capture_output=True, text=True)
    if process.returncode != 0:
        raise bench.BenchError(f"git cannot name the commit: {process.stderr.strip()}")
    return process.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="the comparison of each family of cells with the kit cell of its function and drive")
    parser.add_argument("--out", default=config.ROOT / "build" / "compare")
    parser.add_argument("--netlists", default=config.ROOT / "build" / "extracted")
    parser.add_argument("--lef", default=config.ROOT / "lef")
    parser.add_argument("--cuts", default=config.ROOT / "build" / "checks" / "cuts.txt")
    parser.add_argument("--critical", default=config.ROOT / "reports" / "critical_area.md")
    parser.add_argument("--libs", default=config.ROOT / "lib", help="folder of the Liberty files to check against")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--reuse", action="store_true", help="read the last runs' results instead of simulating")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        started = time.monotonic()
        settings = config.read_toml(config.ROOT / "signoff" / "twinsite.toml")
        if arguments.reuse:
            data = json.loads((out / "results.json").read_text())
        else:
            data = bench.measure(out, arguments.netlists, arguments.pdk_root, settings)
            data["diodes"] = diode.measure(out, arguments.netlists, arguments.pdk_root, settings)
            (out / "results.json").write_text(json.dumps(data) + "\n")
        seconds = time.monotonic() - started
        table = figures.summarise(data, arguments.lef, arguments.pdk_root, arguments.cuts, arguments.critical)
        diodes = diode.rows(data["diodes"], arguments.netlists, arguments.lef, arguments.pdk_root)
        name = commit()
        (out / "comparison.md").write_text(report.markdown(table, data, name, "make compare", diodes))
        (out / "comparison.svg").write_text(report.svg(data, name))
        libraries = {corner: libread.read_library(path)
                     for corner, path in library_files(settings, arguments.libs).items()}
        results = list(checks.one_point(table, data, libraries))
        results += checks.diode_points(diodes, data["diodes"], libraries)
    except (bench.BenchError, config.ConfigError, libread.LibertyError, logic.LogicError,
            OSError, ValueError, KeyError) as error:
        print(f"compare: error: {error}")
        return 2
    failed = 0
    for check, passed, text in results:
        print(f"{'pass' if passed else 'FAIL'}  {check}: {text}")
        failed += not passed
    runs = sum(len(family["runs"]) for family in data["families"])
    cells = sum(len(family["cells"]) for family in data["families"])
    pairs = sum(len(pair["cells"]) for pair in data["diodes"])
    print(f"compare: {len(results) - failed} of {len(results)} one-point checks passed; "
          f"{runs} runs of {cells} cells in {len(data['families'])} families and {pairs} diodes in {seconds:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
