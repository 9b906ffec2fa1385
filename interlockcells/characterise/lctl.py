import argparse
from dataclasses import dataclass, replace
from pathlib import Path

from interlockcells.characterise import bench
from interlockcells.characterise.corners import ROOT, Corner, deck_header, spice_options

CELL = "lctl_1"
SCHEMATIC = ROOT / "cells" / f"{CELL}.cdl"
RUNS = ROOT / "build" / "lctl"
OUTPUTS = ("AIN", "ROUT", "LT")
LOW_SUPPLY = 0.4  # V
SETTLED = 0.1  # of the supply, from the expected rail


class ControllerError(RuntimeError):
    """A sequence, deck or run from which the controller cannot be judged."""


# SIGNAL TRANSITION GRAPH
# The controller's own transitions, each with the levels that enable it. LT is not
# a transition of its own: it is low exactly while AIN or ROUT is high, falls
# before either rises and rises after the later of the two falls.

@dataclass(frozen=True)
class State:
    rin: int = 0
    aout: int = 0
    ain: int = 0
    rout: int = 0
    reset_b: int = 1

    @property
    def lt(self) -> int:
        return int(not (self.ain or self.rout))

    def levels(self) -> dict[str, int]:
        return {"AIN": self.ain, "ROUT": self.rout, "LT": self.lt}


CONTROLLER = (
    ("AIN+", lambda state: state.reset_b and state.rin and not state.rout and not state.ain, {"ain": 1}),
    ("ROUT+", lambda state: state.reset_b and state.ain and not state.aout and not state.rout, {"rout": 1}),
    ("AIN-", lambda state: state.ain and (not state.reset_b or (not state.rin and state.rout)), {"ain": 0}),
    ("ROUT-", lambda state: state.rout and (not state.reset_b or (not state.ain and state.aout)), {"rout": 0}),
)

# ENVIRONMENT
# A four-phase sender on RIN and receiver on AOUT, and a reset that may come in any state.
ENVIRONMENT = (
    ("RIN+", lambda state: state.reset_b and not state.rin and not state.ain, {"rin": 1}),
    ("RIN-", lambda state: state.reset_b and state.rin and state.ain, {"rin": 0}),
    ("AOUT+", lambda state: state.reset_b and not state.aout and state.rout, {"aout": 1}),
    ("AOUT-", lambda state: state.reset_b and state.aout and not state.rout, {"aout": 0}),
)
RESETS = (
    ("RESET_B-", lambda state: state.reset_b, {"reset_b": 0}),
    ("RESET_B+", lambda state: not state.reset_b, {"reset_b": 1}),
)
MOVES = {name: (enabled, change) for name, enabled, change in ENVIRONMENT + RESETS}
HANDSHAKES = tuple(name for name, _, _ in ENVIRONMENT)


def settle(state: State) -> tuple[State, list[str]]:
    """The controller's transitions after an input move, in order, and the state it rests in."""
    fired = []
    for _ in range(len(CONTROLLER) + 1):
        for name, enabled, change in CONTROLLER:
            if enabled(state):
                closed = not state.lt
                state = replace(state, **change)
                if not closed and not state.lt:
                    fired.append("LT-")
                fired.append(name)
                if closed and state.lt:
                    fired.append("LT+")
                break
        else:
            return state, fired
    raise ControllerError(f"the controller does not settle from {state}")


def enabled_moves(state: State) -> list[str]:
    """Handshake moves that the protocol allows; the walk leaves resets out."""
    return [name for name in HANDSHAKES if MOVES[name][0](state)]


def apply(state: State, move: str) -> tuple[State, list[str]]:
    try:
        enabled, change = MOVES[move]
    except KeyError:
        raise ControllerError(f"no environment move {move!r}") from None
    if not enabled(state):
        raise ControllerError(f"{move} is not allowed from {state}")
    return settle(replace(state, **change))


def walk(depth: int) -> list[tuple[str, ...]]:
    """Every sequence of depth environment moves from the empty state."""
    sequences = [((), State())]
    for _ in range(depth):
        sequences = [(moves + (move,), apply(state, move)[0])
                     for moves, state in sequences for move in enabled_moves(state)]
    return [moves for moves, _ in sequences]


# The schematic check: two plain cycles, then the decoupled orders. The input side
# returns to zero and requests again while the output side still holds the last
# token, and the receiver acknowledges before the sender withdraws. Last, the full
# stage is reset with the request held high, and again with the acknowledge high.
SEQUENCE = (
    "RIN+", "RIN-", "AOUT+", "AOUT-",
    "RIN+", "AOUT+", "RIN-", "AOUT-",
    "RIN+", "RIN-", "RIN+", "AOUT+", "AOUT-", "RIN-", "AOUT+", "AOUT-",
    "RIN+", "RESET_B-", "RESET_B+", "AOUT+", "RESET_B-", "RESET_B+", "RIN-", "AOUT-", "AOUT+", "AOUT-",
)


# DECK
# Deck nodes take a prefix because ngspice reads a bare lt as an operator.
PORTS = ("AIN", "AOUT", "LT", "RESET_B", "RIN", "ROUT")


def node(port: str) -> str:
    return f"p_{port.lower()}"


@dataclass(frozen=True)
class Timing:
    phase: float  # s, from one input move to the next
    edge: float  # s
    reset: float  # s, RESET_B low from time zero
    points: int = 400  # steps a phase

    @property
    def step(self) -> float:
        return self.phase / self.points


def timing(supply: float) -> Timing:
    """The 0.4 V controller settles in tens of microseconds at tt, so its phase is 1 ms."""
    if supply > 1.0:
        return Timing(phase=5e-9, edge=50e-12, reset=5e-9)
    return Timing(phase=1e-3, edge=5e-9, reset=1e-3)


def waveforms(sequence: tuple[str, ...], timing: Timing) -> tuple[dict[str, list[tuple[float, int]]], list[State]]:
    """Level changes of RIN, AOUT and RESET_B in time, and the settled state after each move."""
    changes = {"RESET_B": [(0.0, 0), (timing.reset, 1)], "RIN": [(0.0, 0)], "AOUT": [(0.0, 0)]}
    state, states = State(), []
    for index, move in enumerate(sequence):
        state, _ = apply(state, move)
        states.append(state)
        at = timing.reset + (index + 1) * timing.phase
        changes[move.rstrip("+-")].append((at, int(move.endswith("+"))))
    return changes, states


def pwl(changes: list[tuple[float, int]], supply: float, edge: float) -> str:
    points = [f"0 {changes[0][1] * supply:g}"]
    for at, level in changes[1:]:
        before = 1 - level
        points += [f"{at:.12g} {before * supply:g}", f"{at + edge:.12g} {level * supply:g}"]
    return f"pwl({' '.join(points)})"


def deck(where: Corner, sequence: tuple[str, ...] = SEQUENCE, schematic: Path = SCHEMATIC,
         options: str | None = None, load: float = 5e-15) -> str:
    clock = timing(where.vdd)
    changes, _ = waveforms(sequence, clock)
    end = clock.reset + (len(sequence) + 1) * clock.phase
    steps = int(end / clock.step) * 4
    sources = [f"v{name.lower()} {node(name)} 0 {pwl(levels, where.vdd, clock.edge)}"
               for name, levels in changes.items()]
    return "\n".join([
        f"{CELL} schematic through handshakes from reset, generated by interlockcells/characterise/lctl.py",
        deck_header(where.process, where.temperature, options or spice_options()),
        f'.include "{schematic}"',
        f"vpwr vpwr 0 {where.vdd:g}",
        *sources,
        f"xdut {' '.join(node(port) for port in PORTS)} 0 0 vpwr vpwr {CELL}",
        *(f"c{name.lower()} {node(name)} 0 {load:g}" for name in OUTPUTS),
        f".tran {clock.step:.6g} {end:.12g} 0 {clock.step:.6g}",
        ".control",
        "set num_threads=1",
        f"stop after {steps}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata trace.txt {' '.join(f'v({node(port)})' for port in PORTS)} v(xdut.xa) v(xdut.xb)",
        ".endc",
        ".end",
        "",
    ])


# JUDGEMENT

@dataclass(frozen=True)
class Step:
    index: int
    move: str
    expected: dict[str, int]
    levels: dict[str, float]  # V, at the end of the phase
    crossings: dict[str, int]  # mid-supply crossings within the phase
    wanted: dict[str, int]  # crossings that the graph gives
    delays: dict[str, tuple[float, ...]]  # s, from the move to each of an output's crossings

    def fails(self, supply: float) -> list[str]:
        found = []
        for name in OUTPUTS:
            if abs(self.levels[name] - self.expected[name] * supply) > SETTLED * supply:
                found.append(f"{name} at {self.levels[name]:.3f} V, not {self.expected[name]}")
            if self.crossings[name] != self.wanted[name]:
                found.append(f"{name} crossed {self.crossings[name]} times, not {self.wanted[name]}")
        return found


def read_trace(path: Path) -> dict[str, list[float]]:
    try:
        lines = Path(path).read_text().split("\n")
    except FileNotFoundError:
        raise ControllerError(f"no trace at {path}") from None
    names = lines[0].split()
    if not names or names[0] != "time":
        raise ControllerError(f"{path}: no header line of vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise ControllerError(f"{path}: line {number} has {len(words)} values, not {len(names)}")
        try:
            for name, word in zip(names, words):
                columns[name].append(float(word))
        except ValueError:
            raise ControllerError(f"{path}: line {number} is not numbers") from None
    return columns


def column(trace: dict[str, list[float]], name: str) -> list[float]:
    for key, values in trace.items():
        if key.lower() == f"v({node(name)})":
            return values
    raise ControllerError(f"the trace has no v({node(name)})")


def judge(trace: dict[str, list[float]], sequence: tuple[str, ...], supply: float) -> list[Step]:
    clock = timing(supply)
    _, states = waveforms(sequence, clock)
    time = trace.get("time")
    if not time:
        raise ControllerError("the trace has no time")
    end = clock.reset + (len(sequence) + 1) * clock.phase
    if time[-1] < end * 0.9999:
        raise ControllerError(f"the run stopped at {time[-1]:g} s, before {end:g} s")
    waves = {name: column(trace, name) for name in OUTPUTS}
    middle = supply / 2

    steps = []
    previous = State()
    for index, (move, state) in enumerate(zip(sequence, states)):
        start = clock.reset + (index + 1) * clock.phase
        stop = start + clock.phase
        window = [position for position, at in enumerate(time) if start <= at <= stop]
        if len(window) < 2:
            raise ControllerError(f"step {index + 1} ({move}) has no points")
        _, fired = apply(previous, move)
        levels, crossings, delays = {}, {}, {}
        for name in OUTPUTS:
            wave = waves[name]
            levels[name] = wave[window[-1]]
            crossed = [time[position] for position in window[1:]
                       if (wave[position - 1] - middle) * (wave[position] - middle) < 0]
            crossings[name] = len(crossed)
            if crossed:
                delays[name] = tuple(at - start - clock.edge / 2 for at in crossed)
        wanted = {name: sum(1 for transition in fired if transition.rstrip("+-") == name) for name in OUTPUTS}
        steps.append(Step(index + 1, move, state.levels(), levels, crossings, wanted, delays))
        previous = state
    return steps


def reset_levels(trace: dict[str, list[float]], supply: float) -> dict[str, float]:
    """Outputs at the end of the reset, which must be the empty state."""
    clock = timing(supply)
    time = trace["time"]
    last = max(position for position, at in enumerate(time) if at <= clock.reset)
    return {name: column(trace, name)[last] for name in OUTPUTS}


def reset_fails(levels: dict[str, float], supply: float) -> list[str]:
    empty = State().levels()
    return [f"{name} at {levels[name]:.3f} V after reset, not {empty[name]}" for name in OUTPUTS
            if abs(levels[name] - empty[name] * supply) > SETTLED * supply]


# RUNS

@dataclass(frozen=True)
class Check:
    label: str
    supply: float
    reset: dict[str, float]
    steps: list[Step]

    @property
    def fails(self) -> list[str]:
        found = reset_fails(self.reset, self.supply)
        found += [f"step {step.index} {step.move}: {fail}" for step in self.steps for fail in step.fails(self.supply)]
        return found


def run(corner_name: str = "tt", supply: float | None = None, runs: Path = RUNS,
        sequence: tuple[str, ...] = SEQUENCE, schematic: Path = SCHEMATIC) -> Check:
    where = bench.point(corner_name, supply)
    folder = Path(runs) / where.label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "trace.txt").unlink(missing_ok=True)
    path = folder / f"{CELL}_handshakes.sp"
    path.write_text(deck(where, sequence, schematic))
    try:
        output, errors = bench.simulate(path)
    except bench.BenchError as error:
        raise ControllerError(str(error)) from None
    failed = bench.ngspice.error_line(errors + "\n" + output)
    if failed:
        raise ControllerError(f"{path.name}: ngspice: {failed[1]}")
    trace = read_trace(folder / "trace.txt")
    return Check(where.label, where.vdd, reset_levels(trace, where.vdd), judge(trace, sequence, where.vdd))


def table(check: Check) -> str:
    unit, scale = ("ns", 1e9) if check.supply > 1.0 else ("us", 1e6)
    rows = [f"{check.label}: reset AIN {check.reset['AIN']:.3f} V, ROUT {check.reset['ROUT']:.3f} V, "
            f"LT {check.reset['LT']:.3f} V",
            f"step  move       AIN ROUT LT   AIN V  ROUT V  LT V   crossings ({unit}){' ' * 14}verdict"]
    for step in check.steps:
        delays = " ".join(f"{name}={'/'.join(f'{value * scale:.3g}' for value in values)}"
                          for name, values in step.delays.items()) or "-"
        verdict = "; ".join(step.fails(check.supply)) or "pass"
        rows.append(f"{step.index:>4}  {step.move:<9}{step.expected['AIN']:>4}{step.expected['ROUT']:>5}"
                    f"{step.expected['LT']:>3}{step.levels['AIN']:>8.3f}{step.levels['ROUT']:>8.3f}"
                    f"{step.levels['LT']:>6.3f}   {delays:<32}{verdict}")
    return "\n".join(rows)


def main() -> None:
    parser = argparse.ArgumentParser(description="Drive the lctl_1 schematic through handshakes in ngspice.")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    failed = False
    for supply in (None, LOW_SUPPLY):
        check = run(arguments.corner, supply)
        print(table(check))
        failed |= bool(check.fails)
    raise SystemExit(1 if failed else 0)


if __name__ == "__main__":
    main()
