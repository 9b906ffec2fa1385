import math
import os
import queue
import resource
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path
from typing import Callable

from interlockcells.characterise import deck, ngspice
from interlockcells.characterise.corners import Corner, deck_header
from interlockcells.characterise.deck import Point
from interlockcells.characterise.function import Function
from interlockcells.characterise.measure import STATE_TOLERANCE
from interlockcells.numbers import finite

# BISECTION
SHORTEST = 0.02  # ns, must leave the state as it is
LONGEST = 5.0  # ns, must set the forced state
RATIO = 1.01  # longest over shortest width of the final bracket
MARGIN = 1.1  # Liberty value over the working end of the bracket

# STIMULUS
WATCH = 10.0  # ns after the pulse at which the output is read
TAIL = 0.1  # ns of transient past the read
WIDTH_TOLERANCE = 1e-3  # share of the width between the measured pulse and the request
TIMEOUT = 120.0  # s for one exchange with ngspice, model loading included


RESULT = "pulse_result"
MARK = "pulse_done"


class PulseError(RuntimeError):
    """A pulse width run that failed, timed out or left a result unread."""


@dataclass(frozen=True)
class PulsePin:
    pin: str
    level: int  # level that forces the state
    forced: tuple[int, ...]  # the state it forces
    starts: tuple[tuple[tuple[int, ...], tuple[int, ...]], ...]  # stable pairs that the pulse leaves

    @property
    def low(self) -> bool:
        return self.level == 0


@dataclass(frozen=True)
class Bracket:
    holds: float  # ns, longest width that left the state
    resets: float  # ns, shortest width that set the forced state
    trials: int


@dataclass(frozen=True)
class Trial:
    held: float  # V, output at the start of the pulse
    width: float  # ns, between the pulse's 50% crossings
    final: float  # V, output WATCH ns after the pulse


@dataclass
class PulseJob:
    """One ngspice process: every pulse pin, start state and point of one cell at one corner."""

    function: Function
    corner: Corner
    netlist: Path
    options: str
    points: list[Point]
    name: str = "pulse"

    def cases(self) -> list[tuple[str, tuple[tuple[int, ...], tuple[int, ...]], Point]]:
        return [(pulse.pin, start, point) for pulse in pulse_pins(self.function)
                for start in pulse.starts for point in self.points]


@dataclass
class PulseResult:
    name: str
    brackets: dict[tuple[str, tuple[tuple[int, ...], tuple[int, ...]], Point], Bracket] = field(default_factory=dict)
    cpu: float = 0.0  # s of ngspice, user and system
    wall: float = 0.0  # s
    trials: int = 0  # transients


@dataclass
class PulseWidth:
    """Minimum pulse width of one pin, in ns by slew, for the Liberty."""

    pin: str
    low: bool
    values: list[float]


# PINS AND STATES

def pulse_pins(function: Function) -> list[PulsePin]:
    """Pins with a level that forces the state, and the stable pairs that a pulse to that level disturbs.

    A data input can force the state too (A low in c2p_1), so a pin only counts when the
    other inputs can set more than one state while it is inactive.
    """
    pairs = function.stable_pairs()
    vectors = list(product((0, 1), repeat=len(function.inputs)))
    found = []
    for position, pin in enumerate(function.inputs):
        for level in (0, 1):
            active = [vector for vector in vectors if vector[position] == level]
            forced = {function.forced(vector) for vector in active}
            if len(forced) != 1 or None in forced:
                continue
            forced = forced.pop()
            inactive = [vector for vector in vectors if vector[position] != level]
            if len({function.forced(vector) for vector in inactive} - {None}) < 2:
                continue
            starts = tuple(
                (vector, state) for vector, state in pairs
                if vector[position] != level and state != forced and (vector, forced) in pairs
            )
            if starts:
                found.append(PulsePin(pin, level, forced, starts))
    return found


# BISECTION

def bisect(resets: Callable[[float], bool], shortest: float = SHORTEST, longest: float = LONGEST,
           ratio: float = RATIO) -> Bracket:
    """Bracket the shortest width that resets, to within ratio."""
    if not resets(longest):
        raise PulseError(f"a {longest:g} ns pulse does not reset, so the bracket holds no threshold")
    if resets(shortest):
        raise PulseError(f"a {shortest:g} ns pulse resets already, so the bracket holds no threshold")
    holds, works, trials = shortest, longest, 2
    while works / holds > ratio:
        width = math.sqrt(holds * works)
        if resets(width):
            works = width
        else:
            holds = width
        trials += 1
    return Bracket(holds, works, trials)


def worst(brackets: list[Bracket]) -> Bracket:
    """The bracket with the largest working end."""
    if not brackets:
        raise PulseError("no start state to choose from")
    return max(brackets, key=lambda bracket: bracket.resets)


# The reset is only complete once the output has fallen far enough for its own feedback
# to hold the internal node, so the width grows with the load. Liberty's min_pulse_width
# has no load axis, so it is taken at the largest load, which covers every smaller one.
def liberty_points(cell: str) -> list[Point]:
    return [Point(slew, deck.loads(cell)[-1]) for slew in deck.SLEWS]


def load_point(cell: str) -> Point:
    """The smallest load at the fastest slew, for the design note, not the Liberty."""
    return Point(deck.SLEWS[0], deck.loads(cell)[0])


def liberty_widths(function: Function, result: PulseResult) -> list[PulseWidth]:
    widths = []
    for pulse in pulse_pins(function):
        values = []
        for point in liberty_points(function.cell):
            found = [result.brackets.get((pulse.pin, start, point)) for start in pulse.starts]
            if None in found:
                raise PulseError(f"{result.name}: {pulse.pin} lacks a width at slew {point.slew:g} ns")
            values.append(MARGIN * worst(found).resets)
        widths.append(PulseWidth(pulse.pin, pulse.low, values))
    return widths


# STIMULUS

def pulse_shape(start: float, width: float, ramp: float, inactive: float, active: float) -> list[float]:
    """Time and voltage pairs in ns and V; a pulse shorter than its ramp turns back at its middle."""
    if width > ramp:
        times = [start, start + ramp, start + width, start + width + ramp]
        levels = [inactive, active, active, inactive]
    else:
        turn = (ramp + width) / 2
        times = [start, start + turn, start + 2 * turn]
        levels = [inactive, inactive + (active - inactive) * turn / ramp, inactive]
    return [word for pair in zip(times, levels) for word in pair]


def stimulus(function: Function, pulse: PulsePin, start: tuple[tuple[int, ...], tuple[int, ...]], point: Point,
             width: float, vdd: float) -> tuple[dict[str, list[float]], float]:
    """pwl words of each input in ns and V, and the start of the pulse in ns."""
    path = function.paths().get(start)
    if path is None:
        raise PulseError(f"{function.cell}: {function.describe(*start)} cannot be reached")
    begin = len(path) * deck.settle(function, point)
    words = {}
    for position, pin in enumerate(function.inputs):
        pin_words = [0.0, path[0][position] * vdd]
        for step in range(1, len(path)):
            before, after = path[step - 1][position], path[step][position]
            if before != after:
                moment = step * deck.settle(function, point)
                pin_words += [moment, before * vdd, moment + deck.PREFIX_RAMP, after * vdd]
        if pin == pulse.pin:
            pin_words += pulse_shape(begin, width, point.ramp, (1 - pulse.level) * vdd, pulse.level * vdd)
        words[pin] = pin_words
    return words, begin


def _vector(words: list[float]) -> str:
    """pwl words in s and V from ns and V."""
    return " ".join(f"{word if index % 2 else word * 1e-9:.9g}" for index, word in enumerate(words))


def trial_commands(function: Function, pulse: PulsePin, start: tuple[tuple[int, ...], tuple[int, ...]], point: Point,
                   width: float, vdd: float, number: int) -> list[str]:
    words, begin = stimulus(function, pulse, start, point, width, vdd)
    read = begin + point.ramp + width + WATCH
    stop = read + TAIL
    (output,) = function.outputs
    pin = pulse.pin.lower()
    leading, trailing = ("fall", "rise") if pulse.low else ("rise", "fall")
    middle = vdd / 2
    return [
        f"alter {deck.load_name(output)} c={point.load * 1e-12:.6e}",
        *(f"alter @v{name.lower()}[pwl] = [ {_vector(values)} ]" for name, values in words.items()),
        f"tran {stop / 1000 * 1e-9:.6e} {stop * 1e-9:.6e} 0 {deck.CHARACTERISATION.step(point, deck.drive(function.cell)):.4e}",
        f"meas tran pulse_held find v({output.lower()}) at={begin * 1e-9:.9g}",
        f"meas tran pulse_width trig v({pin}) val={middle:g} td={begin * 1e-9:.9g} {leading}=1"
        f" targ v({pin}) val={middle:g} td={begin * 1e-9:.9g} {trailing}=1",
        f"meas tran pulse_final find v({output.lower()}) at={read * 1e-9:.9g}",
        f"echo {RESULT} {number} $&pulse_held $&pulse_width $&pulse_final",
        "destroy all",
    ]


def read_trial(lines: list[str], number: int, source: str) -> Trial:
    """The one result line of a trial among ngspice's output."""
    found = [line.split() for line in lines if line.split()[:1] == [RESULT]]
    if len(found) != 1:
        raise PulseError(f"{source}: trial {number} gave {len(found)} result lines, not 1")
    words = found[0]
    if len(words) != 5 or words[1] != str(number):
        raise PulseError(f"{source}: unparsed result of trial {number}: {' '.join(words)!r}")
    try:
        held, width, final = (finite(word) for word in words[2:])
    except ValueError:
        raise PulseError(f"{source}: unparsed result of trial {number}: {' '.join(words)!r}") from None
    return Trial(held, width * 1e9, final)


# NGSPICE SESSION

class Session:
    """ngspice in pipe mode on one deck, with the models loaded once for every trial.

    The bisection stays in Python and sends one trial at a time, so every result is
    checked before the next width is chosen, and the driver is tested without ngspice.
    """

    def __init__(self, deck_path: Path, timeout: float | None = None):
        if shutil.which("ngspice") is None:
            raise PulseError("ngspice is not on PATH")
        folder = deck_path.parent
        (folder / ".spiceinit").write_text("\n".join(ngspice.SPICE_INIT) + "\n")
        self.source = folder / "session.log"
        self.log = self.source.open("w")
        self.timeout = TIMEOUT if timeout is None else timeout
        self.count = 0
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck_path.name],
            cwd=folder,
            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)),
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        self.lines: queue.Queue = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self) -> None:
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def command(self, lines: list[str]) -> list[str]:
        """Send lines and return ngspice's output up to a mark; any error line fails."""
        self.count += 1
        mark = f"{MARK} {self.count}"
        try:
            for line in [*lines, f"echo {mark}"]:
                self.log.write(f"> {line}\n")
                self.process.stdin.write(line + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise PulseError(f"{self.source}: ngspice stopped before command {self.count}") from None

        output = []
        deadline = time.monotonic() + self.timeout
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.monotonic(), 0))
            except queue.Empty:
                self.kill()
                raise PulseError(f"{self.source}: no answer from ngspice within {self.timeout:g} s") from None
            if line is None:
                raise PulseError(f"{self.source}: ngspice stopped before the end of command {self.count}")
            self.log.write(line + "\n")
            if line.strip() == mark:
                break
            output.append(line)
        failed = ngspice.error_line("\n".join(output))
        if failed:
            raise PulseError(f"{self.source}: {failed[1]}")
        return output

    def kill(self) -> None:
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()

    def close(self) -> float:
        """Quit ngspice; returns its CPU seconds."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            code = self.process.wait(timeout=self.timeout)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.kill()
            raise PulseError(f"{self.source}: ngspice did not quit") from None
        finally:
            self.log.close()
        if code != 0:
            raise PulseError(f"{self.source}: ngspice exited with {code}")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (after.ru_utime - self.before.ru_utime) + (after.ru_stime - self.before.ru_stime)

    def __enter__(self) -> "Session":
        return self

    def __exit__(self, *exception) -> None:
        if exception[0] is not None:
            self.kill()
            self.log.close()


# ONE JOB

def job(function: Function, corner: Corner, netlist: Path, options: str,
        points: list[Point] | None = None) -> PulseJob:
    if len(function.outputs) != 1:
        raise PulseError(f"{function.cell}: pulse widths are read on one output, and it has {len(function.outputs)}")
    return PulseJob(function, corner, netlist, options, points or [*liberty_points(function.cell), load_point(function.cell)],
                    name=f"{function.cell}_{corner.name}_pulse")


def session_deck(job: PulseJob) -> str:
    corner = job.corner
    return cell_deck(job.function, f"{corner.label} {job.name}",
                     deck_header(corner.process, corner.temperature, job.options), job.netlist, corner.vdd)


def cell_deck(function: Function, title: str, header: str, netlist: Path, vdd: float) -> str:
    """The cell with its supplies, a pwl source on each input and a load on each output, for alter."""
    lines = [
        f"* {function.cell} {title}",
        header,
        f'.include "{Path(netlist).resolve()}"',
        f"VPWR vpwr 0 {vdd:g}",
        f"VPB vpb 0 {vdd:g}",
        *(f"V{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in function.inputs),
        deck.instance(function, netlist),
        *(f"{deck.load_name(output).capitalize()} {output.lower()} 0 {deck.QUIET_LOAD * 1e-12:.6e}"
          for output in function.outputs),
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(job: PulseJob, folder: Path) -> PulseResult:
    """Bisect every case of the job in one ngspice process in its own folder."""
    started = time.monotonic()
    function, vdd = job.function, job.corner.vdd
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck_path = folder / "deck.sp"
    try:
        deck_path.write_text(session_deck(job))
    except deck.DeckError as error:
        raise PulseError(f"{deck_path}: {error}") from None
    result = PulseResult(job.name)
    rows = ["pin start slew_ns load_pF width_ns held_V measured_ns final_V resets"]

    with Session(deck_path) as session:
        session.command(["set num_threads=1", "set noaskquit", f"stop after {deck.MAX_STEPS}"])
        for pulse in pulse_pins(function):
            for start in pulse.starts:
                for point in job.points:
                    where = f"{deck_path}: {pulse.pin} pulse from {function.describe(*start)} at slew {point.slew:g} ns"

                    def resets(width: float) -> bool:
                        result.trials += 1
                        commands = trial_commands(function, pulse, start, point, width, vdd, result.trials)
                        trial = read_trial(session.command(commands), result.trials, str(session.source))
                        if abs(trial.held - start[1][0] * vdd) > STATE_TOLERANCE * vdd:
                            raise PulseError(f"the output is at {trial.held:.3g} V before the pulse")
                        if abs(trial.width - width) > WIDTH_TOLERANCE * width:
                            raise PulseError(f"a {width:g} ns request gave a {trial.width:g} ns pulse")
                        if min(trial.final, vdd - trial.final) > STATE_TOLERANCE * vdd:
                            raise PulseError(f"the output is at {trial.final:.3g} V {WATCH:g} ns after the pulse")
                        reset = abs(trial.final - pulse.forced[0] * vdd) < vdd / 2
                        rows.append(
                            f"{pulse.pin} {function.when(*start)} {point.slew:g} {point.load:g} {width:.6g}"
                            f" {trial.held:.4g} {trial.width:.6g} {trial.final:.4g} {int(reset)}"
                        )
                        return reset

                    try:
                        result.brackets[(pulse.pin, start, point)] = bisect(resets)
                    except PulseError as error:
                        (folder / "trials.txt").write_text("\n".join(rows) + "\n")
                        raise PulseError(f"{where}: {error}") from None
        result.cpu = session.close()

    (folder / "trials.txt").write_text("\n".join(rows) + "\n")
    missing = set(job.cases()) - set(result.brackets)
    if missing:
        raise PulseError(f"{deck_path}: {len(missing)} cases came back without a bracket")
    result.wall = time.monotonic() - started
    return result


# REPORT

REPORT_HEADER = "cell corner pin slew_ns load_pF worst_start holds_ns resets_ns width_ns"


def report(job: PulseJob, result: PulseResult) -> list[str]:
    """One line a pin and point, at the worst start state; width is MARGIN times the working end."""
    function = job.function
    lines = []
    for pulse in pulse_pins(function):
        for point in job.points:
            named = [(start, result.brackets[(pulse.pin, start, point)]) for start in pulse.starts]
            bracket = worst([bracket for _, bracket in named])
            start = next(start for start, candidate in named if candidate is bracket)
            lines.append(
                f"{function.cell} {job.corner.label} {pulse.pin} {point.slew:g} {point.load:g} {function.when(*start)}"
                f" {bracket.holds:.4f} {bracket.resets:.4f} {MARGIN * bracket.resets:.4f}"
            )
    return lines
