import argparse
import re
import sys
import time
from pathlib import Path

from interlockcells.characterise import cell, corners, runner
from interlockcells.characterise.deck import EdgeJob, LeakageJob
from interlockcells.characterise.function import FUNCTIONS
from interlockcells.summary import lef_size
from interlockcells.views import liberty

GMIN = re.compile(r"\bgmin\s*=\s*([0-9.eE+-]+)")


def lower_gmin(options: str, factor: float = 10) -> str:
    match = GMIN.search(options)
    if match is None:
        raise corners.CornerError(f"no gmin in options {options!r}")
    return GMIN.sub(f"gmin={float(match.group(1)) / factor:g}", options)


def main() -> int:
    parser = argparse.ArgumentParser(description="Characterise cells on their extracted netlists and write Liberty.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="corner name from the limits file (default: all)")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--runs", default="build/characterise")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args()

    options = corners.spice_options()
    chosen = [corners.corner(name) for name in arguments.corner] if arguments.corner else corners.read_corners()
    runs = Path(arguments.runs)
    planned, checks = [], []
    for name in arguments.cells:
        if name not in FUNCTIONS:
            raise SystemExit(f"characterise: no function for cell {name}")
        function = FUNCTIONS[name]
        netlist = Path(arguments.netlists) / f"{name}.spice"
        for corner in chosen:
            folder = runs / name / corner.label
            planned += cell.jobs(function, corner, netlist, options, folder)
            check = LeakageJob(function, corner, netlist, lower_gmin(options), name="leakage_lower_gmin")
            checks.append((check, folder / check.name))

    # SIMULATION
    started = time.monotonic()
    results = runner.run_all(planned + checks, arguments.workers)
    elapsed = time.monotonic() - started
    points = sum(len(job.points) for job, _ in planned if isinstance(job, EdgeJob))

    # LIBERTY
    named = dict(zip((str(folder) for _, folder in planned + checks), results))
    report = ["cell corner state leakage_nW lower_gmin_nW ratio"]
    for corner in chosen:
        cells = []
        for name in arguments.cells:
            function = FUNCTIONS[name]
            folder = runs / name / corner.label
            mine = [named[str(path)] for job, path in planned if path.parent == folder]
            width, height = lef_size((Path(arguments.lef) / f"{name}.lef").read_text(), name)
            cells.append(cell.assemble(function, corner, round(width * height, 6), mine))
            lower = named[str(folder / "leakage_lower_gmin")].power
            for pair, power in sorted(cells[-1].leakage.items()):
                report.append(
                    f"{name} {corner.label} {function.when(*pair)} {power:.5g} {lower[pair]:.5g} {lower[pair] / power:.4f}"
                )
        path = Path(arguments.lib) / corner.name / f"interlockcells__{corner.label}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.library(cells, corner))
        print(f"wrote {path}")

    (runs / "leakage_gmin.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report))
    print(
        f"characterised {len(arguments.cells)} cells at {len(chosen)} corners: {len(planned) + len(checks)} ngspice runs,"
        f" {points} transient points, {elapsed:.0f} s"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
