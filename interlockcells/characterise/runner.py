import math
import os
import resource
import shutil
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

from interlockcells.characterise import deck, measure, ngspice, pulse
from interlockcells.characterise.corners import Corner
from interlockcells.characterise.deck import EdgePoint, Point, Share
from interlockcells.characterise.function import Function

STOP_TOLERANCE = 1e-6  # share of the stop time that the last row may fall short
RAMP_TOLERANCE = 1e-3  # share of the ramp between the measured input edge and the request
LOAD_TOLERANCE = 0.01  # share of the load between the charged and the requested one
# A quiet edge moves the output by 0.04 to 0.7 mV, and charge over that excursion read up
# to 5.9% off the request for c2_1 and c2p_1 (0.03% on switching edges). The grid's loads
# are 2.6 times apart, so 25% still tells each load from its neighbours.
QUIET_LOAD_TOLERANCE = 0.25
DONE = "share done"


class RunError(RuntimeError):
    """An ngspice run that failed, stopped short or left a figure unread."""


@dataclass
class ShareResult:
    name: str
    figures: dict[tuple[str, Point], measure.EdgeFigures] = field(default_factory=dict)  # by (edge tag, point)
    leakage: dict[tuple[tuple[int, ...], tuple[int, ...]], float] = field(default_factory=dict)  # nW by (vector, state)
    lower_gmin: dict[tuple[tuple[int, ...], tuple[int, ...]], float] = field(default_factory=dict)
    cpu: float = 0.0  # s of ngspice, user and system
    points: int = 0  # transient points


# WORKERS

def workers() -> int:
    """CPUs that this process may use; os.cpu_count() ignores taskset."""
    return len(os.sched_getaffinity(0))


def plan(groups: list[Share], count: int) -> list[Share]:
    """Split each (netlist, corner) group into shares, so that every worker gets one.

    A group keeps one share when there are at least as many groups as workers. Points are
    dealt out in turn, so each share gets a mix of slews and loads. Every share takes the
    operating points, whose leakage is the energy baseline of its edges; the lower gmin
    pass stays with the first.
    """
    if count < 1:
        raise RunError(f"{count} workers, at least 1 is needed")
    shares = []
    for group in groups:
        parts = max(1, min(math.ceil(count / len(groups)), len(group.points)))
        for index in range(parts):
            shares.append(
                Share(
                    group.function,
                    group.corner,
                    group.netlist,
                    group.options,
                    group.points[index::parts],
                    lower_gmin=group.lower_gmin if index == 0 else None,
                    rule=group.rule,
                    name=f"{group.name}_{index + 1}_of_{parts}",
                )
            )
    return shares


# ONE SHARE

def simulate(text: str, folder: Path) -> float:
    """Run one deck with ngspice in its own folder; returns ngspice's CPU seconds."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck_path = folder / "deck.sp"
    deck_path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        output, errors = ngspice.run(deck_path)
        measure.check_log(folder / "run.log", errors + "\n" + output)
    except (ngspice.SpiceError, measure.MeasureError) as error:
        raise RunError(f"{deck_path}: {error}") from None
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if DONE not in output.splitlines():
        raise RunError(f"{deck_path}: ngspice stopped before the end of the deck")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def edge_result(function: Function, corner: Corner, job: EdgePoint, path: Path, leakage: float) -> measure.EdgeFigures:
    """Figures of one transient point, with its input edge and load checked against the request; leakage in W."""
    edge, point = job.edge, job.point
    columns = measure.read_columns(path)
    start, stop = deck.timing(function, job)
    last = columns["time"][-1] * 1e9
    if last < stop * (1 - STOP_TOLERANCE):
        raise measure.MeasureError(f"{path}: run stopped at {last:g} ns of {stop:g} ns")

    # An alter that did not take effect leaves the previous point's edge in place.
    time = columns["time"] * 1e9
    pin = measure.column(columns, f"v({edge.pin.lower()})", str(path))
    vdd = corner.vdd
    try:
        before = start - deck.settle(function, point) / 2
        slew = measure.transition(time, pin, vdd, edge.rising, before)
        middle = measure.crossing(time, pin, measure.DELAY_LEVEL * vdd, edge.rising, before)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{path}: measured input: {error}") from None
    expected = start + point.ramp * measure.DELAY_LEVEL
    if abs(slew - point.slew) > RAMP_TOLERANCE * point.slew or abs(middle - expected) > RAMP_TOLERANCE * point.ramp:
        raise measure.MeasureError(
            f"{path}: input {edge.pin} crosses half the supply at {middle:g} ns with a {slew:g} ns slew,"
            f" not at {expected:g} ns with {point.slew:g} ns"
        )
    switching = function.switching(edge)
    for output in function.outputs:
        charged = measure.load(columns, output, deck.load_current(output), str(path))
        tolerance = LOAD_TOLERANCE if output in switching else QUIET_LOAD_TOLERANCE
        if abs(charged - point.load) > tolerance * point.load:
            raise measure.MeasureError(f"{path}: the output charges {charged:.4g} pF, not {point.load:.4g} pF ({output})")
    return measure.edge_figures(
        columns,
        edge.pin,
        {output: switching.get(output) for output in function.outputs},
        vdd,
        edge.rising,
        start,
        point.ramp,
        point.load,
        str(path),
        leakage,
    )


def leakage_result(function: Function, vdd: float, folder: Path, prefix: str) -> dict:
    power = {}
    for number, (vector, state) in enumerate(function.stable_pairs()):
        path = folder / deck.leakage_file(prefix, number)
        columns = measure.read_columns(path)
        for output, level in zip(function.outputs, state):
            voltage = float(measure.column(columns, f"v({output.lower()})", str(path))[0])
            measure.check_state(voltage, level, vdd, f"{path}: {function.describe(vector, state)}", output)
        current = measure.column(columns, "i(vpwr)", str(path))[0] + measure.column(columns, "i(vpb)", str(path))[0]
        power[(vector, state)] = -vdd * float(current) * 1e9
        if power[(vector, state)] < 0:
            raise measure.MeasureError(f"{path}: {function.describe(vector, state)} gives the supply power back")
    return power


def read_share(share: Share, folder: Path) -> ShareResult:
    """Every figure that one share's run left in its folder."""
    function = share.function
    result = ShareResult(share.name, points=len(share.points))
    previous = None
    try:
        result.leakage = leakage_result(function, share.corner.vdd, folder, "leakage")
        if share.lower_gmin is not None:
            result.lower_gmin = leakage_result(function, share.corner.vdd, folder, "lower_gmin")
        for number, job in enumerate(share.points):
            path = folder / deck.point_file(number)
            baseline = result.leakage[(job.edge.vector, job.edge.state)] * 1e-9
            figures = edge_result(function, share.corner, job, path, baseline)
            if figures == previous:
                raise measure.MeasureError(f"{path}: the same figures as the point before, so an alter did not take effect")
            previous = figures
            result.figures[(function.tag(job.edge), job.point)] = figures
    except (measure.MeasureError, KeyError) as error:
        raise RunError(f"{folder / 'deck.sp'}: {error}") from None
    return result


def run_share(share: Share, folder: Path) -> ShareResult:
    cpu = simulate(deck.share_deck(share), folder)
    result = read_share(share, folder)
    result.cpu = cpu
    return result


def run_all(shares: list[tuple[Share, Path]], count: int | None = None) -> list[ShareResult]:
    """Run every (share, folder) on a pool of workers; raises on the first failure."""
    return run_pool(shares, [], count)[0]


def run_pool(shares: list[tuple[Share, Path]], pulses: list[tuple[pulse.PulseJob, Path]],
             count: int | None = None) -> tuple[list[ShareResult], list[pulse.PulseResult]]:
    """Run shares and pulse width jobs on one pool of workers; raises on the first failure.

    Pulse width jobs go in first, because each is one long process that cannot be split.
    """
    count = count or workers()
    try:
        with ProcessPoolExecutor(max_workers=count) as pool:
            pulse_futures = [pool.submit(pulse.run, job, folder) for job, folder in pulses]
            futures = [pool.submit(run_share, share, folder) for share, folder in shares]
            results = [future.result() for future in futures]
            pulse_results = [future.result() for future in pulse_futures]
    except BrokenProcessPool as error:
        raise RunError(f"a worker died: {error}") from None
    for (share, _), result in zip(shares, results):
        if result.points != len(share.points) or len(result.figures) != len(share.points):
            raise RunError(f"{share.name}: {len(result.figures)} of {len(share.points)} points came back")
    for (job, _), result in zip(pulses, pulse_results):
        if set(result.brackets) != set(job.cases()):
            raise RunError(f"{job.name}: {len(result.brackets)} of {len(job.cases())} pulse cases came back")
    return results, pulse_results
