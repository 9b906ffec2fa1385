import argparse
import re
from collections import deque
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from interlockcells.characterise.corners import ROOT
from interlockcells.characterise.deck import subckt_ports
from interlockcells.characterise.function import FUNCTIONS, Function, FunctionError

BENCHES = ROOT / "benches"
SCHEMATICS = ROOT / "cells"
CELLS = ("c2_1", "c2_2", "c2p_1", "c2rn_1", "c2wk_1", "mutex2_1")
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

# TIMING
# A write phase is five times the slowest settling to 1% at 0.4 V that the
# cells showed (93 us, mutex2_1 at tt; ss at 100 C is faster).
RAMP = "5n"
PHASE = "500u"
SETTLE = "20u"
SHORT = "1m"
WAIT = "50m"
COARSE_STEP = "20u"
LOAD = "5f"
PACE_POINTS = 20  # after each edge, tfine apart
MAX_STEPS = 20000  # about seven times what a run takes

PROBE_LINE = re.compile(r"^probe\s+(\w+)\s+(\w+)\s+(\S+)\s+(\S+)\s*$", re.M)


class HoldError(ValueError):
    """A cell whose hold bench cannot be written or read."""


@dataclass(frozen=True)
class Hold:
    """One stored state at one input vector that holds it, and the inputs that write it."""

    state: tuple[int, ...]
    vector: tuple[int, ...]
    path: tuple[tuple[int, ...], ...]  # from a vector that forces the opposite state, ending at vector

    @property
    def edges(self) -> int:
        return len(self.path) - 1


# VECTORS

def opposite(state: tuple[int, ...]) -> tuple[int, ...]:
    return tuple(1 - level for level in state)


def holds_state(function: Function, vector: tuple[int, ...], state: tuple[int, ...]) -> bool:
    """The vector keeps the state and does not force it."""
    try:
        following = function.next_state(vector, state)
    except FunctionError:
        return False
    return following == state and not function.forces(vector)


def walk(function: Function, state: tuple[int, ...], vector: tuple[int, ...]) -> tuple[tuple[int, ...], ...]:
    """Shortest single-input walk over stable pairs from a vector that forces the opposite state to (vector, state)."""
    start = opposite(state)
    sources = [candidate for candidate in product((0, 1), repeat=len(function.inputs)) if function.forced(candidate) == start]
    if not sources:
        raise HoldError(f"{function.cell}: no input vector forces {function.describe((), start).strip()}")
    found = {(source, start): (source,) for source in sources}
    queue = deque(found)
    while queue:
        here, held = queue.popleft()
        if (here, held) == (vector, state):
            return found[(here, held)]
        for index in range(len(function.inputs)):
            flipped = tuple(value ^ (position == index) for position, value in enumerate(here))
            try:
                following = function.next_state(flipped, held)
                stable = function.next_state(flipped, following) == following
            except FunctionError:
                continue
            pair = (flipped, following)
            if stable and pair not in found:
                found[pair] = found[(here, held)] + (flipped,)
                queue.append(pair)
    raise HoldError(f"{function.cell}: {function.describe(vector, state)} cannot be written from the opposite state")


def holds(function: Function) -> list[Hold]:
    """Every reachable stored state at every input vector that holds it."""
    reachable = set(function.paths())
    found = []
    for state in function.states():
        for vector in product((0, 1), repeat=len(function.inputs)):
            if (vector, state) in reachable and holds_state(function, vector, state):
                found.append(Hold(state, vector, walk(function, state, vector)))
    if not found:
        raise HoldError(f"{function.cell}: no input vector holds a state")
    return found


# NAMES

def _word(pin: str, level: int) -> str:
    return f"{pin.lower()}{'_' if pin[-1].isdigit() else ''}{level}"


def tag(function: Function, hold: Hold) -> str:
    """State then vector, e.g. y1_a1_b0."""
    words = [_word(pin, level) for pin, level in zip(function.outputs, hold.state)]
    return "_".join(words + [_word(pin, level) for pin, level in zip(function.inputs, hold.vector)])


def probes(function: Function, hold: Hold) -> list[tuple[str, str, str]]:
    """Name, vector and stored rail (0 or 1) of every output and storage node of one copy."""
    copy = tag(function, hold)
    levels = dict(zip(function.outputs, hold.state))
    found = [(output, f"v({output.lower()}_{copy})", str(levels[output])) for output in function.outputs]
    for node, output, inverted in function.storage:
        found.append((node, f"v(xdut_{copy}.{node})", str(1 - levels[output] if inverted else levels[output])))
    return found


def figures(function: Function) -> tuple[str, ...]:
    copies = [tag(function, hold) for hold in holds(function)]
    return ("drift_pct", "drift_1ms_pct", *(f"drift_pct_{copy}" for copy in copies),
            *(f"drift_1ms_pct_{copy}" for copy in copies))


# DECK

def _time(edges_before_hold: int, ramp: bool = False) -> str:
    phases = {0: "", 1: " - tphase"}.get(edges_before_hold, f" - {edges_before_hold}*tphase")
    return f"{{thold{phases}{' + tramp' if ramp else ''}}}"


def _level(level: int) -> str:
    return "{vdd}" if level else "0"


def source(function: Function, hold: Hold, pin: str) -> str:
    copy = tag(function, hold)
    position = function.inputs.index(pin)
    levels = [vector[position] for vector in hold.path]
    name = f"v{pin.lower()}_{copy} {pin.lower()}_{copy} 0"
    if len(set(levels)) == 1:
        return f"{name} {_level(levels[0])}"
    words = ["0", _level(levels[0])]
    for step in range(1, len(levels)):
        if levels[step] != levels[step - 1]:
            before = hold.edges - step
            words += [_time(before), _level(levels[step - 1]), _time(before, ramp=True), _level(levels[step])]
    return f"{name} pwl({' '.join(words)})"


def pace(longest: int) -> list[str]:
    """A flat source with a breakpoint every tfine for tsettle after each edge of the write grid."""
    points = ["0 0"]
    for before in range(longest - 1, -1, -1):
        edge = _time(before)[1:-1]
        points += [f"{{{edge} + {step}*tfine}} 0" for step in range(1, PACE_POINTS + 1)]
    lines = [f"vpace pace 0 pwl({' '.join(points[:4])}"]
    for start in range(4, len(points), 4):
        lines.append(f"+ {' '.join(points[start:start + 4])}")
    lines[-1] += ")"
    return lines


def deck(function: Function, cell: str | None = None, ports: list[str] | None = None) -> str:
    """Hold bench of function's cell, or of another cell with the same ports and statetable."""
    cell = cell or function.cell
    if ports is None:
        ports = subckt_ports(SCHEMATICS / f"{function.cell}.cdl", function.cell)
    missing = (set(function.inputs) | set(function.outputs) | set(SUPPLIES)) - set(ports)
    if missing:
        raise HoldError(f"{cell}: ports lack {' '.join(sorted(missing))}")
    copies = holds(function)
    longest = max(hold.edges for hold in copies)

    lines = [
        f"{cell} hold of every stored state at every holding vector, generated by interlockcells/characterise/hold.py",
        "",
        f".param tramp = {RAMP}",
        f".param tphase = {PHASE}",
        f".param thold = {{{longest}*tphase}}",
        f".param tsettle = {SETTLE}",
        f".param tshort = {SHORT}",
        f".param twait = {WAIT}",
        f".param tfine = {{tsettle/{PACE_POINTS}}}",
        f".param tcoarse = {COARSE_STEP}",
        f".param cload = {LOAD}",
        ".csparam supply = {vdd}",
        ".csparam thold = {thold}",
        ".csparam tsettle = {tsettle}",
        ".csparam tfine = {tfine}",
        ".csparam tshort = {tshort}",
        ".csparam twait = {twait}",
        "",
        "* Each copy starts at a vector that forces the opposite state, writes its",
        "* state one input change a phase, and reaches its holding vector at thold,",
        "* the same time for every copy. The window starts tsettle later, after the",
        "* kick of the last edge into the storage node has recovered.",
        "",
        "* SUPPLY",
        "vpwr vpwr 0 {vdd}",
        "",
        "* PACE",
        "* Its breakpoints hold the step to tfine for tsettle after every input edge,",
        "* so that each write and its kick are resolved and the window starts on a",
        "* time point. The hold itself runs at up to tcoarse.",
        *pace(longest),
    ]
    for hold in copies:
        copy = tag(function, hold)
        description = " ".join(
            [f"{pin}={level}" for pin, level in zip(function.outputs, hold.state)]
            + ["AT"] + [f"{pin}={level}" for pin, level in zip(function.inputs, hold.vector)]
        )
        nodes = [SUPPLIES.get(port) or f"{port.lower()}_{copy}" for port in ports]
        lines += [
            "",
            f"* {description.upper()}",
            *(source(function, hold, pin) for pin in function.inputs),
            f"xdut_{copy} {' '.join(nodes)} {cell}",
            *(f"cload_{output.lower()}_{copy} {output.lower()}_{copy} 0 {{cload}}" for output in function.outputs),
        ]
    lines += [
        "",
        ".tran {tfine} {thold + twait} 0 {tcoarse}",
        "",
        ".control",
        "set num_threads=1",
        f"stop after {MAX_STEPS}",
        "run",
        "",
        "* RUN AND WINDOWS",
        "let stopped = time[length(time) - 1]",
        "let good = 1",
        "if stopped < thold + 0.9999*twait",
        '  echo "Error: the hold stopped at $&stopped s"',
        "  let good = 0",
        "end",
        "* The window starts just before thold + tsettle so that the pace's time",
        "* point there is in it.",
        "let start = thold + tsettle - tfine/100",
        "let early = (time ge start)*(time le thold + tshort)",
        "let late = time ge start",
        "let samples = mean(early)*length(early)",
        "if samples < 10",
        '  echo "Error: $&samples points in the 1 ms window"',
        "  let good = 0",
        "end",
        "",
        "* COPIES",
        "* A probe or copy that is missing stays at 100% and voids the run with an",
        "* error line.",
        f"let copies_1ms = unitvec({len(copies)})*100",
        f"let copies_50ms = unitvec({len(copies)})*100",
    ]
    for number, hold in enumerate(copies):
        copy = tag(function, hold)
        found = probes(function, hold)
        lines += [
            "",
            f"* {copy.upper()}",
            f"let probes_1ms = unitvec({len(found)})*100",
            f"let probes_50ms = unitvec({len(found)})*100",
        ]
        for index, (probe, vector, rail) in enumerate(found):
            difference = f"abs({vector} - supply)" if rail == "1" else f"abs({vector})"
            short, long = f"{probe.lower()}_1ms_{copy}", f"{probe.lower()}_50ms_{copy}"
            lines += [
                f"let {short} = 100*vecmax(early*{difference})/supply",
                f"let {long} = 100*vecmax(late*{difference})/supply",
                f"let probes_1ms[{index}] = {short}",
                f"let probes_50ms[{index}] = {long}",
                f'echo "probe {copy} {probe} $&{short} $&{long}"',
            ]
        lines += [
            f"let drift_1ms_pct_{copy} = vecmax(probes_1ms)",
            f"let drift_pct_{copy} = vecmax(probes_50ms)",
            f"let copies_1ms[{number}] = drift_1ms_pct_{copy}",
            f"let copies_50ms[{number}] = drift_pct_{copy}",
        ]
    lines += [
        "",
        "* FIGURES",
        "let drift_1ms_pct = vecmax(copies_1ms)",
        "let drift_pct = vecmax(copies_50ms)",
        "if good",
        "  print drift_pct drift_1ms_pct",
        *(f"  print drift_pct_{tag(function, hold)} drift_1ms_pct_{tag(function, hold)}" for hold in copies),
        "end",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


# RUN LOG

def read_probes(output: str) -> dict[tuple[str, str], tuple[float, float]]:
    """Drift of each probe of each copy at 1 ms and 50 ms, in percent of the supply."""
    found = {}
    for copy, probe, short, long in PROBE_LINE.findall(output):
        try:
            found[(copy, probe)] = (float(short), float(long))
        except ValueError:
            raise HoldError(f"probe {copy} {probe}: {short} {long} are not numbers") from None
    if not found:
        raise HoldError("no probe lines in the run log")
    return found


def bench_path(cell: str, benches: Path = BENCHES) -> Path:
    return Path(benches) / f"hold_{cell}.sp"


def main() -> None:
    parser = argparse.ArgumentParser(description="Write the hold benches from the cells' statetables.")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--out", default=str(BENCHES))
    arguments = parser.parse_args()
    for cell in arguments.cells:
        path = bench_path(cell, arguments.out)
        path.write_text(deck(FUNCTIONS[cell]))
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
