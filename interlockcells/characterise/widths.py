import argparse
import math
import os
import resource
import subprocess
import sys
import time
from collections import deque
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from interlockcells.characterise import deck, measure, ngspice
from interlockcells.characterise.bench import point as corner_point
from interlockcells.characterise.corners import ROOT, Corner, spice_options
from interlockcells.characterise.function import FUNCTIONS, Edge, Function

EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "widths"
TABLE = "widths.txt"
CELLS = ("c2_1", "c2p_1", "c2rn_1")

# DEVICES
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
SMALLEST_WIDTH = 0.42  # um, first model bin of both devices at L = 0.15 um
WIDTH_STEP = 0.005  # um, manufacturing grid
PARAMETERS = ("ad", "pd", "as", "ps", "w", "l")
OUTPUT = "Y"
STORAGE = "x"

# GRID
NFET_WIDTHS = (0.42, 0.50, 0.55, 0.60, 0.65)
PFET_WIDTHS = (0.42, 0.55, 0.70, 0.84, 0.90)
POINTS = (("tt", None, 50e-12), ("ss", None, 50e-12), ("tt", 0.4, 5e-9), ("ss", 0.4, 5e-9))  # corner, supply, ramp (s)
CAPACITANCE_POINT = ("tt", None)

# STIMULUS AND LIMITS
LOAD = 5e-15  # F
# At 0.4 V a node holds less charge than the default chgtol (10 fC), so the step
# control hardly acts and the max step sets the accuracy. 2000 steps a phase keep
# every delay of c2_1 within 0.4% of a run at 10000, at 1.8 V and at 0.4 V.
STEPS_PER_PHASE = 2000
STEP_LIMIT_PER_PHASE = 5 * STEPS_PER_PHASE  # stop after, per phase of the run
SETTLED = 0.1  # share of the supply between a node and its rail at the next edge
RAMP_TOLERANCE = 1e-3  # share of the ramp between the input's mid-point and the request
STOP_TOLERANCE = 1e-6  # share of the stop time that the last row may fall short
TIMEOUT = 1800.0  # s of wall time for one ngspice process
DONE = "widths done"


class WidthsError(RuntimeError):
    """A width, netlist or run from which no figure can be taken."""


# WIDTHS AND POINTS

def check_width(value: float, device: str) -> float:
    if not math.isfinite(value) or value < SMALLEST_WIDTH - 1e-9:
        raise WidthsError(f"{device} width {value:g} um is below {SMALLEST_WIDTH:g} um, where the kit has no model")
    if abs(round(value / WIDTH_STEP) * WIDTH_STEP - value) > 1e-9:
        raise WidthsError(f"{device} width {value:g} um is off the {WIDTH_STEP * 1000:g} nm grid")
    return round(value, 3)


@dataclass(frozen=True, order=True)
class Widths:
    nfet: float  # um
    pfet: float  # um

    def __post_init__(self):
        object.__setattr__(self, "nfet", check_width(self.nfet, "nfet"))
        object.__setattr__(self, "pfet", check_width(self.pfet, "pfet"))

    @property
    def label(self) -> str:
        return f"n{self.nfet:g}_p{self.pfet:g}"


REFERENCE = Widths(0.42, 0.42)


def grid() -> list[Widths]:
    return [Widths(nfet, pfet) for nfet in NFET_WIDTHS for pfet in PFET_WIDTHS]


def parse_widths(text: str) -> Widths:
    """A pair written as nfet/pfet in um, e.g. 0.55/0.84."""
    try:
        nfet, pfet = (float(word) for word in text.split("/"))
    except ValueError:
        raise WidthsError(f"{text!r} is not a pair nfet/pfet in um, such as 0.55/0.84") from None
    return Widths(nfet, pfet)


@dataclass(frozen=True)
class Point:
    corner: Corner
    ramp: float  # s, 0-100%
    inputs: bool  # input capacitance is taken here

    @property
    def label(self) -> str:
        return self.corner.label

    @property
    def phase(self) -> float:
        """Time between input edges in s, after the sub-threshold slope: 5 ns from 1.6 V up, 418 us at 0.4 V."""
        return 5e-9 * (1 + math.exp((1.08 - self.corner.vdd) / 0.06))


def points() -> list[Point]:
    return [Point(corner_point(name, vdd), ramp, (name, vdd) == CAPACITANCE_POINT) for name, vdd, ramp in POINTS]


# NETLIST VARIANTS

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    parameters: tuple[tuple[str, str], ...]

    def value(self, key: str) -> float:
        return float(dict(self.parameters)[key])

    def line(self) -> str:
        words = [self.name, self.drain, self.gate, self.source, self.body, self.model]
        return " ".join(words + [f"{key}={value}" for key, value in self.parameters])


def parse_device(line: str, where: str) -> Device:
    words = line.split()
    if len(words) < 6 + len(PARAMETERS):
        raise WidthsError(f"{where}: device line has {len(words)} words: {line.strip()!r}")
    parameters = []
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise WidthsError(f"{where}: {word!r} is not a key=value parameter")
        parameters.append((key.lower(), value))
    keys = [key for key, _ in parameters]
    if sorted(keys) != sorted(PARAMETERS):
        raise WidthsError(f"{where}: parameters {' '.join(keys)}, not exactly {' '.join(PARAMETERS)}")
    device = Device(*words[:6], tuple(parameters))
    if device.model not in (NFET, PFET):
        raise WidthsError(f"{where}: model {device.model}, not {NFET} or {PFET}")
    for key in PARAMETERS:
        try:
            value = device.value(key)
        except ValueError:
            raise WidthsError(f"{where}: {key}={dict(parameters)[key]} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise WidthsError(f"{where}: {key}={value:g} is not a positive size")
    return device


def devices(text: str, cell: str, source: str = "netlist") -> list[tuple[int, Device]]:
    """Line number and device of every transistor in the cell's subcircuit."""
    found, inside, seen = [], False, False
    for number, line in enumerate(text.split("\n")):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = seen = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            found.append((number, parse_device(line, f"{source}:{number + 1}")))
    if not seen:
        raise WidthsError(f"{source}: no .subckt {cell}")
    return found


def is_inverter(device: Device) -> bool:
    return device.gate == STORAGE and OUTPUT in (device.drain, device.source)


def core(text: str, cell: str, source: str = "netlist") -> list[tuple[int, Device]]:
    """Every device but the output inverter, which must be exactly one nfet and one pfet."""
    found = devices(text, cell, source)
    inverter = sorted(device.model for _, device in found if is_inverter(device))
    if inverter != sorted([NFET, PFET]):
        raise WidthsError(f"{source}: the output inverter (gate {STORAGE}, drain or source {OUTPUT}) is {inverter}, not one nfet and one pfet")
    return [(number, device) for number, device in found if not is_inverter(device)]


def resized(device: Device, width: float) -> Device:
    old = device.value("w")
    ratio, growth = width / old, 2 * (width - old)
    values = {
        "w": f"{width:g}",
        "ad": f"{device.value('ad') * ratio:.6g}",
        "as": f"{device.value('as') * ratio:.6g}",
        "pd": f"{device.value('pd') + growth:.6g}",
        "ps": f"{device.value('ps') + growth:.6g}",
    }
    return Device(*(getattr(device, name) for name in ("name", "drain", "gate", "source", "body", "model")),
                  tuple((key, values.get(key, value)) for key, value in device.parameters))


def variant(text: str, cell: str, widths: Widths, source: str = "netlist") -> str:
    """The netlist with core nfets at widths.nfet and core pfets at widths.pfet; wiring capacitors kept."""
    lines = text.split("\n")
    for number, device in core(text, cell, source):
        width = widths.nfet if device.model == NFET else widths.pfet
        if abs(device.value("w") - width) > 1e-9:
            lines[number] = resized(device, width).line()
    return "\n".join(lines)


def core_widths(text: str, cell: str, source: str = "netlist") -> dict[str, list[float]]:
    found = {NFET: set(), PFET: set()}
    for _, device in core(text, cell, source):
        found[device.model].add(device.value("w"))
    return {model: sorted(values) for model, values in found.items()}


# INPUT SEQUENCE

def after(function: Function, edge: Edge) -> tuple[tuple[int, ...], tuple[int, ...]]:
    index = function.inputs.index(edge.pin)
    flipped = tuple(value ^ (position == index) for position, value in enumerate(edge.vector))
    return flipped, edge.next_state


def arcs(function: Function) -> list[Edge]:
    """Every switching edge: each delay arc at each side state that it allows."""
    return [edge for pin in function.inputs for rising in (True, False) for edge in function.arcs(pin, rising)]


def _shortest(function: Function, outgoing: dict, source: tuple, goal) -> list[Edge]:
    previous = {source: None}
    queue = deque([source])
    while queue:
        pair = queue.popleft()
        if goal(pair):
            path = []
            while previous[pair] is not None:
                path.append(previous[pair])
                pair = (previous[pair].vector, previous[pair].state)
            return path[::-1]
        for edge in outgoing[pair]:
            following = after(function, edge)
            if following not in previous:
                previous[following] = edge
                queue.append(following)
    raise WidthsError(f"no input sequence from {source} reaches the state sought")


@lru_cache(maxsize=None)
def walk(function: Function) -> tuple[tuple[tuple[int, ...], tuple[int, ...]], tuple[Edge, ...]]:
    """Start pair and a closed sequence of edges that takes every edge out of every stable pair at least once.

    It starts at the first vector that forces the state from power-up and goes, each time,
    to the nearest pair that still has an edge not taken.
    """
    outgoing: dict = {}
    for edge in function.edges():
        outgoing.setdefault((edge.vector, edge.state), []).append(edge)
    start = min(pair for pair, path in function.paths().items() if len(path) == 1)
    remaining = set(function.edges())
    route, here = [], start
    while remaining:
        path = _shortest(function, outgoing, here, lambda pair: any(edge in remaining for edge in outgoing[pair]))
        last = after(function, path[-1]) if path else here
        path.append(next(edge for edge in outgoing[last] if edge in remaining))
        route += path
        remaining.difference_update(path)
        here = after(function, path[-1])
    route += _shortest(function, outgoing, here, lambda pair: pair == start)
    return start, tuple(route)


def state_tag(function: Function, pair: tuple[tuple[int, ...], tuple[int, ...]]) -> str:
    vector, state = pair
    return "_".join([f"{pin}{value}" for pin, value in zip(function.inputs, vector)]
                    + [f"{output}{level}" for output, level in zip(function.outputs, state)])


# DECK

@dataclass(frozen=True)
class Job:
    cell: str
    widths: Widths
    point: Point
    netlist: Path  # the width variant
    folder: Path

    @property
    def function(self) -> Function:
        return FUNCTIONS[self.cell]

    @property
    def name(self) -> str:
        return f"{self.cell} {self.widths.label} {self.point.label}"


def edge_times(job: Job) -> list[float]:
    """Start of each edge of the walk, in s."""
    _, route = walk(job.function)
    return [(number + 1) * job.point.phase for number in range(len(route))]


def stop_time(job: Job) -> float:
    return (len(walk(job.function)[1]) + 1) * job.point.phase


def pwl(job: Job, pin: str) -> list[float]:
    function, point = job.function, job.point
    start, route = walk(function)
    vdd = point.corner.vdd
    index = function.inputs.index(pin)
    words = [0.0, start[0][index] * vdd]
    for edge, begin in zip(route, edge_times(job)):
        if edge.pin == pin:
            before = edge.vector[index]
            words += [begin, before * vdd, begin + point.ramp, (1 - before) * vdd]
    return words


def transient_probes(function: Function) -> list[str]:
    pins = [pin.lower() for pin in function.inputs]
    return [
        *(f"v({pin})" for pin in pins),
        f"v({OUTPUT.lower()})",
        deck.storage_probe(STORAGE),
        "i(vpwr)",
        "i(vpb)",
        *(f"i(v{pin})" for pin in pins),
    ]


def leakage_probes(function: Function) -> list[str]:
    return ["i(vpwr)", "i(vpb)", f"v({OUTPUT.lower()})", deck.storage_probe(STORAGE)]


def leakage_file(number: int) -> str:
    return f"leakage_{number:02d}.txt"


def write_deck(job: Job, options: str) -> str:
    function, point = job.function, job.point
    corner = point.corner
    start, route = walk(function)
    phase = point.phase
    lines = deck.fixture(function, corner, job.netlist, options,
                         f"* {function.cell} {job.widths.label} {corner.label}: core widths", start[1], LOAD)
    lines.append(deck.nodeset(function))

    # TRANSIENT
    # wrdata keeps 9 digits unless told, which is 100 ps at 20 ms, more than the
    # tolerance on the input's mid-point at 0.4 V.
    stop = stop_time(job)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"stop after {STEP_LIMIT_PER_PHASE * (len(route) + 1)}",
        *(f"alter @v{pin.lower()}[pwl] = [ {' '.join(f'{word:.12g}' for word in pwl(job, pin))} ]" for pin in function.inputs),
        f"tran {phase / STEPS_PER_PHASE:.6e} {stop:.9e} 0 {phase / STEPS_PER_PHASE:.6e}",
        f"wrdata transient.txt {' '.join(transient_probes(function))}",
        "destroy all",
    ]

    # LEAKAGE
    # reset takes back the alters, so the operating points come after the transient.
    for number, (vector, state) in enumerate(function.stable_pairs()):
        lines.append(f"* leakage {function.describe(vector, state)}")
        lines += [f"alterparam level_{pin.lower()}={value}" for pin, value in zip(function.inputs, vector)]
        lines += [f"alterparam {deck.state_parameter(output)}={level}" for output, level in zip(function.outputs, state)]
        lines += ["reset", "op"]
        lines += [f"wrdata {leakage_file(number)} {' '.join(leakage_probes(function))}", "destroy all"]
    lines += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


# READING A RUN

@dataclass
class Figures:
    delay: dict[str, float]  # ns by arc tag
    leakage: dict[str, float]  # pW by state tag
    energy: float  # fJ per output transition
    energy_leakage: float  # fJ per output transition, taken out of the supply energy
    capacitance: dict[str, float] = field(default_factory=dict)  # fF by input, at the capacitance point only
    cpu: float = 0.0  # s of ngspice, user and system


def check_log(output: str, errors: str, source: str) -> None:
    failed = ngspice.error_line(errors + "\n" + output)
    if failed:
        raise WidthsError(f"{source}: ngspice: {failed[1]}")
    if DONE not in (line.strip() for line in output.splitlines()):
        raise WidthsError(f"{source}: ngspice stopped before the end of the deck")


def read_columns(path: Path) -> dict[str, np.ndarray]:
    try:
        return measure.read_columns(path)
    except measure.MeasureError as error:
        raise WidthsError(str(error)) from None


def column(columns: dict[str, np.ndarray], name: str, source: str) -> np.ndarray:
    try:
        return measure.column(columns, name, source)
    except measure.MeasureError as error:
        raise WidthsError(str(error)) from None


def held(value: float, level: int, vdd: float) -> bool:
    return abs(value - level * vdd) <= SETTLED * vdd


def read_leakage(job: Job) -> dict[tuple[tuple[int, ...], tuple[int, ...]], float]:
    """Supply power of each stable pair in pW, from operating points that must have kept the stored state."""
    function, vdd = job.function, job.point.corner.vdd
    power = {}
    for number, (vector, state) in enumerate(function.stable_pairs()):
        path = job.folder / leakage_file(number)
        columns = read_columns(path)
        what = f"{path}: {function.describe(vector, state)}"
        output = float(column(columns, f"v({OUTPUT.lower()})", str(path))[0])
        storage = float(column(columns, deck.storage_probe(STORAGE), str(path))[0])
        (level,) = state
        if not held(output, level, vdd) or not held(storage, 1 - level, vdd):
            raise WidthsError(f"{what} did not hold its state: {OUTPUT} at {output:.3g} V, {STORAGE} at {storage:.3g} V")
        current = column(columns, "i(vpwr)", str(path))[0] + column(columns, "i(vpb)", str(path))[0]
        power[(vector, state)] = -vdd * float(current) * 1e12
        if not power[(vector, state)] > 0:
            raise WidthsError(f"{what} draws {power[(vector, state)]:.4g} pW from the supply")
    return power


def read_transient(job: Job, leakage: dict) -> Figures:
    function, point = job.function, job.point
    vdd, phase = point.corner.vdd, point.phase
    path = job.folder / "transient.txt"
    source = str(path)
    columns = read_columns(path)
    time = column(columns, "time", source)
    stop = stop_time(job)
    if time[-1] < stop * (1 - STOP_TOLERANCE):
        raise WidthsError(f"{path}: run stopped at {time[-1]:.6g} s of {stop:.6g} s")
    output = column(columns, f"v({OUTPUT.lower()})", source)
    storage = column(columns, deck.storage_probe(STORAGE), source)
    start, route = walk(function)
    begins = edge_times(job)
    ends = begins[1:] + [stop]

    # SETTLING
    pairs = [start] + [after(function, edge) for edge in route]
    for pair, moment in zip(pairs, [begins[0]] + ends):
        (state,) = pair[1]
        level, kept = np.interp(moment, time, output), np.interp(moment, time, storage)
        if not held(level, state, vdd) or not held(kept, 1 - state, vdd):
            raise WidthsError(
                f"{path}: {OUTPUT} at {level:.3g} V and {STORAGE} at {kept:.3g} V at {moment:.6g} s,"
                f" not within {SETTLED:.0%} of their rails for {state_tag(function, pair)}"
            )

    # DELAYS
    delay: dict[str, float] = {}
    middle = measure.DELAY_LEVEL * vdd
    try:
        for edge, begin, end in zip(route, begins, ends):
            pin = column(columns, f"v({edge.pin.lower()})", source)
            crossed = measure.crossing(time, pin, middle, edge.rising, begin - phase / 2)
            if abs(crossed - (begin + point.ramp / 2)) > RAMP_TOLERANCE * point.ramp:
                raise WidthsError(f"{path}: input {edge.pin} crosses half the supply at {crossed:.9g} s, not at {begin + point.ramp / 2:.9g} s")
            window = (time >= begin) & (time <= end)
            swung = np.any(output[window] > middle) and np.any(output[window] < middle)
            if not edge.switches:
                if swung:
                    raise WidthsError(f"{path}: {OUTPUT} crosses half the supply on the quiet edge {function.tag(edge)}")
                continue
            reached = measure.crossing(time, output, middle, edge.output_rising, begin)
            if not crossed <= reached <= end:
                raise WidthsError(f"{path}: {OUTPUT} crosses half the supply at {reached:.6g} s on {function.tag(edge)}, outside {crossed:.6g} to {end:.6g} s")
            delay.setdefault(function.tag(edge), (reached - crossed) * 1e9)
    except measure.MeasureError as error:
        raise WidthsError(f"{path}: {error}") from None
    missing = [function.tag(edge) for edge in arcs(function) if function.tag(edge) not in delay]
    if missing:
        raise WidthsError(f"{path}: no delay for {' '.join(missing)}")

    # ENERGY
    # The leakage of each state, times its phase, comes out of the supply energy of the walk.
    power = -vdd * (column(columns, "i(vpwr)", source) + column(columns, "i(vpb)", source))
    try:
        supply = measure.integral(time, power, begins[0], min(stop, time[-1])) * 1e15
    except measure.MeasureError as error:
        raise WidthsError(f"{path}: {error}") from None
    leakage_energy = sum(leakage[pair] * 1e-12 * phase for pair in pairs[1:]) * 1e15
    switches = sum(edge.switches for edge in route)
    energy = (supply - leakage_energy) / switches
    if not energy > 0:
        raise WidthsError(f"{path}: supply energy {supply:.4g} fJ less leakage {leakage_energy:.4g} fJ is not positive")
    figures = Figures(delay, {}, energy, leakage_energy / switches)

    # INPUT CAPACITANCE
    if point.inputs:
        for pin in function.inputs:
            current = column(columns, f"i(v{pin.lower()})", source)
            values = []
            for edge, begin, end in zip(route, begins, ends):
                if edge.pin != pin or edge.switches:
                    continue
                try:
                    charge = -measure.integral(time, current, begin, min(end, time[-1]))
                except measure.MeasureError as error:
                    raise WidthsError(f"{path}: {error}") from None
                values.append((charge if edge.rising else -charge) / vdd * 1e15)
            if not values:
                raise WidthsError(f"{path}: the walk has no quiet edge of {pin}")
            if min(values) <= 0:
                raise WidthsError(f"{path}: input {pin} takes {min(values):.4g} fF on a quiet edge")
            figures.capacitance[pin] = max(values)
    return figures


def read_run(job: Job) -> Figures:
    source = job.folder / "deck.sp"
    try:
        output = (job.folder / "run.log").read_text(errors="replace")
        errors = (job.folder / "run.err").read_text(errors="replace")
    except FileNotFoundError:
        raise WidthsError(f"{source}: no run log") from None
    check_log(output, errors, str(source))
    leakage = read_leakage(job)
    figures = read_transient(job, leakage)
    figures.leakage = {state_tag(job.function, pair): power for pair, power in leakage.items()}
    return figures


# RUNNING

def simulate(job: Job, options: str, timeout: float) -> float:
    """Run one deck in a fresh folder; returns ngspice's CPU seconds."""
    folder = job.folder
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        old.unlink()
    deck_path = folder / "deck.sp"
    deck_path.write_text(write_deck(job, options))
    (folder / ".spiceinit").write_text("\n".join(ngspice.SPICE_INIT) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with (folder / "run.log").open("w") as output, (folder / "run.err").open("w") as errors:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                  stdout=output, stderr=errors, stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise WidthsError(f"{deck_path}: ngspice took more than {timeout:g} s") from None
    except FileNotFoundError:
        raise WidthsError("ngspice is not on PATH") from None
    after_run = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise WidthsError(f"{deck_path}: ngspice exited with {done.returncode}")
    return (after_run.ru_utime - before.ru_utime) + (after_run.ru_stime - before.ru_stime)


def run(job: Job, options: str, timeout: float) -> Figures:
    cpu = simulate(job, options, timeout)
    figures = read_run(job)
    figures.cpu = cpu
    return figures


def reread(job: Job, options: str) -> Figures:
    """Figures of a run already made, whose deck must be the one this script writes now."""
    deck_path = job.folder / "deck.sp"
    if not deck_path.is_file() or deck_path.read_text() != write_deck(job, options):
        raise WidthsError(f"{deck_path}: missing or written from other settings; run again without --read")
    return read_run(job)


def workers(asked: int | None) -> int:
    allowed = len(os.sched_getaffinity(0))
    count = min(asked, allowed) if asked else allowed
    if count < 1:
        raise WidthsError(f"{asked} workers, at least 1 is needed")
    return count


def run_pool(jobs: list[Job], options: str, count: int, timeout: float, again: bool) -> tuple[dict, list[str]]:
    results, failures = {}, []
    try:
        with ProcessPoolExecutor(max_workers=count) as pool:
            if again:
                futures = {pool.submit(reread, job, options): job for job in jobs}
            else:
                futures = {pool.submit(run, job, options, timeout): job for job in jobs}
            for future, job in futures.items():
                try:
                    results[job] = future.result()
                except (WidthsError, deck.DeckError, measure.MeasureError, OSError) as error:
                    failures.append(f"{job.name}: {error}")
    except BrokenProcessPool as error:
        failures.append(f"a worker died: {error}")
    return results, failures


# TABLE AND SUMMARY

HEADER = "cell nfet_um pfet_um point figure case value"
NOTES = (
    "# Core widths of the c2 family, written by python -m interlockcells.characterise.widths; one row per figure.",
    "# delay_ns: input at 50% to Y at 50% for each arc at each side state (case: edge, side inputs, Y before).",
    "# leakage_pw: VPWR and VPB power of each stable state from an operating point that held Y and x.",
    "# energy_fj: supply energy of one pass of the walk, less each state's leakage times its phase,"
    " over the output transitions of the walk; energy_leakage_fj is the part taken out, on the same basis.",
    "# capacitance_ff: input charge over the swing on a quiet edge, largest over the quiet edges; tt 1.8 V only.",
)


def table(results: dict[Job, Figures], bases: dict[str, str]) -> str:
    lines = list(NOTES)
    lines += [f"# base {cell}: {text}" for cell, text in bases.items()]
    lines.append(HEADER)
    for job in sorted(results, key=order):
        figures = results[job]
        prefix = f"{job.cell} {job.widths.nfet:g} {job.widths.pfet:g} {job.point.label}"
        rows = [("delay_ns", tag, value) for tag, value in figures.delay.items()]
        rows += [("leakage_pw", tag, value) for tag, value in figures.leakage.items()]
        rows += [("energy_fj", "-", figures.energy), ("energy_leakage_fj", "-", figures.energy_leakage)]
        rows += [("capacitance_ff", pin, value) for pin, value in figures.capacitance.items()]
        lines += [f"{prefix} {figure} {case} {value:.6g}" for figure, case, value in rows]
    return "\n".join(lines) + "\n"


def order(job: Job) -> tuple:
    labels = [point.label for point in points()]
    return CELLS.index(job.cell) if job.cell in CELLS else len(CELLS), job.cell, job.widths, labels.index(job.point.label)


def _ratio(value: float, reference: float) -> str:
    return f"({value / reference:.2f})"


def summary(results: dict[Job, Figures], cell: str) -> list[str]:
    mine = {(job.widths, job.point.label): figures for job, figures in results.items() if job.cell == cell}
    lines = [f"{cell}: slowest arc delay, mean and largest leakage, energy and largest input capacitance, with ratios to n0.42 p0.42"]
    for point in points():
        reference = mine.get((REFERENCE, point.label))
        if reference is None:
            continue
        lines.append(f"  {point.label}")
        lines.append("    pair          delay ns               arc                      mean pW          largest pW       energy fJ        input fF")
        base_delay = max(reference.delay.values())
        base_leakage = list(reference.leakage.values())
        for widths in sorted(pair for pair, label in mine if label == point.label):
            figures = mine[(widths, point.label)]
            arc = max(figures.delay, key=figures.delay.get)
            slowest = figures.delay[arc]
            leakage = list(figures.leakage.values())
            words = [
                f"    {widths.label:<13}",
                f"{slowest:<10.4g} {_ratio(slowest, base_delay):<11}",
                f"{arc:<24}",
                f"{np.mean(leakage):<8.4g} {_ratio(np.mean(leakage), np.mean(base_leakage)):<7}",
                f"{max(leakage):<8.4g} {_ratio(max(leakage), max(base_leakage)):<7}",
                f"{figures.energy:<8.4g} {_ratio(figures.energy, reference.energy):<7}",
            ]
            if figures.capacitance:
                largest, base = max(figures.capacitance.values()), max(reference.capacitance.values())
                words.append(f"{largest:<6.4g} {_ratio(largest, base)}")
            else:
                words.append("-")
            lines.append(" ".join(words))
    return lines


# MAIN

def jobs_for(cells: list[str], pairs: list[Widths], chosen: list[Point], netlists: Path, runs: Path) -> tuple[list[Job], dict[str, str]]:
    """Write each width variant once and return a job for each (cell, pair, point)."""
    jobs, bases = [], {}
    for cell in cells:
        if cell not in FUNCTIONS:
            raise WidthsError(f"no statetable for cell {cell}")
        base = Path(netlists) / f"{cell}.spice"
        try:
            text = base.read_text()
        except FileNotFoundError:
            raise WidthsError(f"{base}: extracted netlist not found") from None
        widths = core_widths(text, cell, str(base))
        bases[cell] = f"{base} (core nfet {' '.join(f'{value:g}' for value in widths[NFET])} um," \
                      f" core pfet {' '.join(f'{value:g}' for value in widths[PFET])} um)"
        for pair in pairs:
            folder = Path(runs) / cell / pair.label
            folder.mkdir(parents=True, exist_ok=True)
            netlist = folder / f"{cell}.spice"
            if netlist.resolve() == base.resolve():
                raise WidthsError(f"{netlist}: a variant would overwrite its own base; choose another --runs")
            netlist.write_text(variant(text, cell, pair, str(base)))
            jobs += [Job(cell, pair, point, netlist, folder / point.label) for point in chosen]
    return jobs, bases


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Delay, leakage, energy and input capacitance of the c2 family over core widths.")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--widths", nargs="+", metavar="NFET/PFET",
                        help="pairs in um, e.g. 0.55/0.84 (default: the whole grid); 0.42/0.42 is always run, as every ratio is to it")
    parser.add_argument("--netlists", default=str(EXTRACTED), help="folder of the extracted netlists that the variants start from")
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="s of wall time for one ngspice process")
    parser.add_argument("--read", action="store_true", help="read the runs already in --runs instead of simulating")
    options = parser.parse_args(arguments)

    try:
        pairs = [parse_widths(text) for text in options.widths] if options.widths else grid()
        pairs = sorted({REFERENCE, *pairs})
        runs = Path(options.runs)
        jobs, bases = jobs_for(options.cells, pairs, points(), Path(options.netlists), runs)
        count = workers(options.workers)
    except WidthsError as error:
        print(f"widths: {error}", file=sys.stderr)
        return 1
    (runs / TABLE).unlink(missing_ok=True)

    # SIMULATION
    started = time.monotonic()
    results, failures = run_pool(jobs, spice_options(), count, options.timeout, options.read)
    wall = time.monotonic() - started
    if failures or len(results) != len(jobs):
        for failure in failures:
            print(f"widths: {failure}", file=sys.stderr)
        print(f"widths: {len(jobs) - len(results)} of {len(jobs)} runs failed; no table written", file=sys.stderr)
        return 1

    # REPORT
    (runs / TABLE).write_text(table(results, bases))
    for cell in options.cells:
        print("\n".join(summary(results, cell)))
    if options.read:
        print(f"wrote {runs / TABLE} from {len(jobs)} runs already made, {wall:.0f} s wall")
    else:
        cpu = sum(figures.cpu for figures in results.values())
        print(f"wrote {runs / TABLE}: {len(jobs)} ngspice processes on {count} workers, {cpu:.0f} s of ngspice CPU, {wall:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
