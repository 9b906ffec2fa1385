import argparse
import re
import sys
import time
from pathlib import Path

from interlockcells.characterise import cell, corners, pulse, runner
from interlockcells.characterise.function import FUNCTIONS
from interlockcells.views import liberty
from interlockcells.views.lef import lef_size

GMIN = re.compile(r"\bgmin\s*=\s*([0-9.eE+-]+)")


def lower_gmin(options: str, factor: float = 10) -> float:
    """The options' gmin divided by factor."""
    match = GMIN.search(options)
    if match is None:
        raise corners.CornerError(f"no gmin in options {options!r}")
    return float(match.group(1)) / factor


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
    count = arguments.workers or runner.workers()
    groups = []
    pulse_jobs = []
    for name in arguments.cells:
        if name not in FUNCTIONS:
            raise SystemExit(f"characterise: no function for cell {name}")
        netlist = Path(arguments.netlists) / f"{name}.spice"
        for corner in chosen:
            groups.append(cell.group(FUNCTIONS[name], corner, netlist, options, lower_gmin(options)))
            if pulse.pulse_pins(FUNCTIONS[name]):
                pulse_jobs.append(pulse.job(FUNCTIONS[name], corner, netlist, options))
    shares = runner.plan(groups, count)

    # SIMULATION
    started = time.monotonic()
    results, pulse_results = runner.run_pool(
        [(share, runs / share.name) for share in shares], [(job, runs / job.name) for job in pulse_jobs], count
    )
    elapsed = time.monotonic() - started

    # LIBERTY
    report = ["cell corner state leakage_nW lower_gmin_nW ratio"]
    cpu = points = 0
    for corner in chosen:
        cells = []
        for name in arguments.cells:
            function = FUNCTIONS[name]
            mine = [result for share, result in zip(shares, results)
                    if share.function is function and share.corner == corner]
            merged = cell.merge(function, corner, mine)
            cpu, points = cpu + merged.cpu, points + merged.points
            pulses = next((result for job, result in zip(pulse_jobs, pulse_results)
                           if job.function is function and job.corner == corner), None)
            width, height = lef_size((Path(arguments.lef) / f"{name}.lef").read_text(), name)
            cells.append(cell.assemble(function, corner, round(width * height, 6), merged, pulses))
            for pair, power in sorted(merged.leakage.items()):
                lower = merged.lower_gmin[pair]
                report.append(f"{name} {corner.label} {function.when(*pair)} {power:.5g} {lower:.5g} {lower / power:.4f}")
        path = Path(arguments.lib) / corner.name / f"interlockcells__{corner.label}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.library(cells, corner))
        print(f"wrote {path}")

    (runs / "leakage_gmin.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report))
    print(
        f"characterised {len(arguments.cells)} cells at {len(chosen)} corners: {len(shares)} ngspice processes"
        f" on {count} workers, {points} transient points, {cpu:.0f} s of ngspice CPU"
        f" ({cpu / points:.3f} s a point, model loading included), {elapsed:.0f} s wall"
    )

    # PULSE WIDTH REPORT
    if pulse_jobs:
        lines = [pulse.REPORT_HEADER]
        for job, result in zip(pulse_jobs, pulse_results):
            lines += pulse.report(job, result)
        (runs / "pulse_width.txt").write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        pulse_cpu = sum(result.cpu for result in pulse_results)
        trials = sum(result.trials for result in pulse_results)
        print(
            f"pulse widths: {len(pulse_jobs)} ngspice processes, {trials} transients, {pulse_cpu:.0f} s of ngspice CPU"
            f" ({pulse_cpu / trials:.3f} s a transient, model loading included),"
            f" {max(result.wall for result in pulse_results):.0f} s wall for the longest"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
