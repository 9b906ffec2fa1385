import os
import shutil
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from interlockcells.characterise import deck, measure, ngspice
from interlockcells.characterise.deck import EdgeJob, LeakageJob, Point

STOP_TOLERANCE = 1e-6  # share of the stop time that the last row may fall short


class RunError(RuntimeError):
    """An ngspice run that failed or left a figure unread."""


@dataclass(frozen=True)
class EdgeResult:
    name: str
    figures: dict[Point, measure.EdgeFigures]


@dataclass(frozen=True)
class LeakageResult:
    name: str
    power: dict[tuple[tuple[int, ...], int], float]  # nW by (input vector, stored state)


def simulate(text: str, folder: Path) -> None:
    """Run one deck with ngspice in its own folder; fails on any error line."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck_path = folder / "deck.sp"
    deck_path.write_text(text)
    try:
        output, errors = ngspice.run(deck_path)
        measure.check_log(folder / "run.log", errors + "\n" + output)
    except (ngspice.SpiceError, measure.MeasureError) as error:
        raise RunError(f"{deck_path}: {error}") from None


def run_edge(job: EdgeJob, folder: Path) -> EdgeResult:
    simulate(deck.edge_deck(job), folder)
    function, edge, vdd = job.function, job.edge, job.corner.vdd
    figures = {}
    for number, point in enumerate(job.points):
        path = folder / deck.point_file(number)
        try:
            columns = measure.read_columns(path)
            start, stop = job.timing(point)
            last = columns["time"][-1] * 1e9
            if last < stop * (1 - STOP_TOLERANCE):
                raise measure.MeasureError(f"{path}: run stopped at {last:g} ns of {stop:g} ns")
            figures[point] = measure.edge_figures(
                columns,
                edge.pin,
                function.output,
                vdd,
                edge.rising,
                edge.output_rising if edge.switches else None,
                start,
                point.ramp,
                point.load,
                str(path),
            )
        except (measure.MeasureError, KeyError) as error:
            raise RunError(f"{folder / 'deck.sp'}: {error}") from None
    return EdgeResult(job.name, figures)


def run_leakage(job: LeakageJob, folder: Path) -> LeakageResult:
    simulate(deck.leakage_deck(job), folder)
    function, vdd = job.function, job.corner.vdd
    power = {}
    for number, (vector, state) in enumerate(function.stable_pairs()):
        path = folder / deck.leakage_file(number)
        try:
            columns = measure.read_columns(path)
            output = float(measure.column(columns, f"v({function.output.lower()})", str(path))[0])
            measure.check_state(output, state, vdd, f"{path}: {function.describe(vector, state)}")
            current = measure.column(columns, "i(vpwr)", str(path))[0] + measure.column(columns, "i(vpb)", str(path))[0]
        except measure.MeasureError as error:
            raise RunError(f"{folder / 'deck.sp'}: {error}") from None
        power[(vector, state)] = -vdd * float(current) * 1e9
        if power[(vector, state)] < 0:
            raise RunError(f"{path}: {function.describe(vector, state)} gives the supply power back")
    return LeakageResult(job.name, power)


def _run(job, folder):
    if isinstance(job, EdgeJob):
        return run_edge(job, folder)
    return run_leakage(job, folder)


def run_all(jobs: list[tuple[object, Path]], workers: int | None = None) -> list:
    """Run every (job, folder) with one ngspice process per worker; raises on the first failure."""
    workers = workers or os.cpu_count() or 1
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_run, job, folder) for job, folder in jobs]
        return [future.result() for future in futures]
