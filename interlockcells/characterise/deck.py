import re
from dataclasses import dataclass
from pathlib import Path

from interlockcells.characterise.corners import Corner, deck_header
from interlockcells.characterise.function import Edge, Function

# GRID (kit conventions: ns, pF, 20-80% slew, straight ramp)

SLEWS = (0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5)
LOADS = (0.0005, 0.001301666, 0.003388671, 0.008821836, 0.02296618, 0.05978859, 0.1556496)  # pF at drive 1
RAMP_PER_SLEW = 1 / 0.6  # full-swing ramp of a 20-80% slew

# A cell's loads, and the load terms of the settle time and the step, scale with its output
# drive, so that a stronger output is tabled over the same edges and read with as many steps.
DRIVES = {"c2_2": 2}

# STIMULUS TIMING

PREFIX_RAMP = 0.05  # ns, side inputs that set up the state
SETTLE = 1.0  # ns, at the smallest load
SETTLE_PER_PF = 100.0  # ns, output RC at the slow corner with margin
# The mutex's grants pull up through two 0.42 um pfets in series. On the schematic at ss
# and the largest load G1 rises in 9.5 ns and settles 26 ns after the request, where the
# common rate would allow 16.6 ns.
SETTLE_PER_PF_OF = {"mutex2_1": 400.0}
QUIET_LOAD = LOADS[0]
MAX_STEPS = 100000  # timepoints of one transient

# MAX STEP

@dataclass(frozen=True)
class StepRule:
    """Max step of a transient: a share of the input ramp, at most a ceiling that grows with the load."""

    ramp_share: float
    floor: float  # s
    ceiling: float  # s, at no load
    ceiling_per_pf: float  # s

    def step(self, point: "Point", drive: int = 1) -> float:
        ceiling = self.ceiling + self.ceiling_per_pf * point.load / drive
        return min(max(point.ramp * 1e-9 * self.ramp_share, self.floor), ceiling)


# The fine step of the first Liberty, which the reference runs keep.
REFERENCE = StepRule(ramp_share=1 / 20, floor=0.5e-12, ceiling=2e-12, ceiling_per_pf=50e-12)

# Delays and slews are read between timepoints, so the step follows the output edge, the
# fastest of the library at each load: a 20-80% time of 25 ps at no load and 4 ns a pF
# more (mutex2_1's grant fall at tt, 28.0 ps at 0.5 fF, and c2p_1's 0.27 ns at 60 fF). A
# linear read of an RC edge is off by about (step / edge)^2 / 6 of the edge, so ten steps an
# edge keep a crossing within 0.2% of it.
FASTEST_EDGE = 25e-12  # s
FASTEST_EDGE_PER_PF = 4e-9  # s
STEPS_PER_EDGE = 10
STEPS_PER_RAMP = 5
CHARACTERISATION = StepRule(
    ramp_share=1 / STEPS_PER_RAMP,
    floor=0.5e-12,
    ceiling=FASTEST_EDGE / STEPS_PER_EDGE,
    ceiling_per_pf=FASTEST_EDGE_PER_PF / STEPS_PER_EDGE,
)

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0"}


class DeckError(ValueError):
    """A netlist or request from which no deck can be written."""


@dataclass(frozen=True)
class Point:
    slew: float  # ns, 20-80%
    load: float  # pF

    @property
    def ramp(self) -> float:
        return self.slew * RAMP_PER_SLEW


def drive(cell: str) -> int:
    return DRIVES.get(cell, 1)


def loads(cell: str) -> tuple[float, ...]:
    """Load index of a cell, pF."""
    return tuple(load * drive(cell) for load in LOADS)


def settle(function: Function, point: Point) -> float:
    """Time in ns between input changes, long enough for the outputs to settle."""
    return SETTLE + SETTLE_PER_PF_OF.get(function.cell, SETTLE_PER_PF) * point.load / drive(function.cell)


@dataclass(frozen=True)
class EdgePoint:
    """One transient: one input edge of a cell at one grid point."""

    edge: Edge
    point: Point


@dataclass
class Share:
    """One ngspice process: points and operating points of one netlist at one corner.

    The models are loaded once. Each transient point is set by alter of the load and of
    every input's pwl vector, so nothing is parsed again between points. Operating points
    of every stable pair follow, for leakage.
    """

    function: Function
    corner: Corner
    netlist: Path
    options: str
    points: list[EdgePoint]
    lower_gmin: float | None = None  # operating points again at this gmin, after the first pass
    rule: StepRule = CHARACTERISATION
    name: str = "share"


def sequence(function: Function, edge: Edge) -> list[tuple[int, ...]]:
    """Input vectors from power-up to just after the measured edge."""
    path = function.paths().get((edge.vector, edge.state))
    if path is None:
        raise DeckError(f"{function.cell}: {function.describe(edge.vector, edge.state)} cannot be reached")
    index = function.inputs.index(edge.pin)
    return path + [tuple(value ^ (position == index) for position, value in enumerate(edge.vector))]


def timing(function: Function, job: EdgePoint) -> tuple[float, float]:
    """Measured edge start and transient stop, in ns."""
    point = job.point
    start = (len(sequence(function, job.edge)) - 1) * settle(function, point)
    return start, start + point.ramp + settle(function, point)


def grid(cell: str) -> list[Point]:
    return [Point(slew, load) for slew in SLEWS for load in loads(cell)]


def quiet_grid() -> list[Point]:
    return [Point(slew, QUIET_LOAD) for slew in SLEWS]


# NETLIST

def subckt_ports(netlist: Path, cell: str) -> list[str]:
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise DeckError(f"{netlist}: extracted netlist not found (run signoff extract)") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if match is None:
        raise DeckError(f"{netlist}: no .subckt {cell}")
    return match.group(1).split()


def instance(function: Function, netlist: Path) -> str:
    ports = subckt_ports(netlist, function.cell)
    signals = set(function.inputs) | set(function.outputs)
    missing = (signals | set(SUPPLIES)) - set(ports)
    if missing:
        raise DeckError(f"{netlist}: .subckt {function.cell} lacks ports {' '.join(sorted(missing))}")
    nodes = [SUPPLIES.get(port, port.lower()) for port in ports]
    return f"Xdut {' '.join(nodes)} {function.cell}"


def storage_probe(name: str) -> str:
    return f"v(xdut.{name})"


# Every output takes the point's load, as in the sign-off's own runs.
def load_name(output: str) -> str:
    return f"cload_{output.lower()}"


def load_current(output: str) -> str:
    """Saved, so that every point can show its loads."""
    return f"@{load_name(output)}[i]"


def state_parameter(output: str) -> str:
    return f"state_{output.lower()}"


# SHARE DECK

def _seconds(value_ns: float) -> str:
    return f"{value_ns * 1e-9:.6e}"


def pwl(function: Function, job: EdgePoint, pin: str, vdd: float) -> list[float]:
    """Time and voltage pairs of one input, in s and V; only the measured edge takes the point's ramp."""
    vectors = sequence(function, job.edge)
    position = function.inputs.index(pin)
    point = job.point
    words = [0.0, vectors[0][position] * vdd]
    for step in range(1, len(vectors)):
        before, after = vectors[step - 1][position], vectors[step][position]
        if before == after:
            continue
        measured = step == len(vectors) - 1
        start = step * settle(function, point) * 1e-9
        ramp = (point.ramp if measured else PREFIX_RAMP) * 1e-9
        words += [start, before * vdd, start + ramp, after * vdd]
    return words


def _vector(words: list[float]) -> str:
    return " ".join(f"{word:.9g}" for word in words)


def probes(function: Function) -> str:
    pins = [pin.lower() for pin in function.inputs]
    return " ".join(
        [*(f"v({pin})" for pin in pins), *(f"v({output.lower()})" for output in function.outputs), "i(vpwr)", "i(vpb)",
         *(f"i(v{pin})" for pin in pins), *(load_current(output) for output in function.outputs)]
    )


def leakage_probes(function: Function) -> str:
    outputs = [f"v({output.lower()})" for output in function.outputs]
    return " ".join(["i(vpwr)", "i(vpb)", *outputs] + [storage_probe(name) for name, _, _ in function.storage])


def fixture(function: Function, corner: Corner, netlist: Path, options: str, title: str, state: tuple[int, ...],
            load: float) -> list[str]:
    """Title, models, supplies, a source for each input at its level parameter, the cell and a load (F) on each output."""
    states = " ".join(f"{state_parameter(output)}={level}" for output, level in zip(function.outputs, state))
    lines = [
        title,
        deck_header(corner.process, corner.temperature, options),
        f'.include "{Path(netlist).resolve()}"',
        f".param vdd={corner.vdd:g} {states} " + " ".join(f"level_{pin.lower()}=0" for pin in function.inputs),
        "VPWR vpwr 0 {vdd}",
        "VPB vpb 0 {vdd}",
    ]
    for pin in function.inputs:
        level = f"{{level_{pin.lower()}*vdd}}"
        lines.append(f"V{pin.lower()} {pin.lower()} 0 pwl(0 {level} 1 {level})")
    lines.append(instance(function, netlist))
    return lines + [f"{load_name(output).capitalize()} {output.lower()} 0 {load:.6e}" for output in function.outputs]


def nodeset(function: Function) -> str:
    """Each output and storage node at the level of its state parameter."""
    levels = [f"v({output.lower()})={{{state_parameter(output)}*vdd}}" for output in function.outputs]
    for name, output, inverted in function.storage:
        level = f"(1-{state_parameter(output)})" if inverted else state_parameter(output)
        levels.append(f"{storage_probe(name)}={{{level}*vdd}}")
    return ".nodeset " + " ".join(levels)


def share_deck(share: Share) -> str:
    function, corner = share.function, share.corner
    vdd = corner.vdd
    lines = fixture(function, corner, share.netlist, share.options, f"* {function.cell} {corner.label} {share.name}",
                    (0,) * len(function.outputs), QUIET_LOAD * 1e-12)

    # The nodeset picks the stored state of a leakage operating point. Every transient
    # starts from a vector that forces the state, where it is only a first guess.
    lines.append(nodeset(function))
    lines.append(".save all " + " ".join(load_current(output) for output in function.outputs))

    # TRANSIENT POINTS
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"stop after {MAX_STEPS}"]
    for number, job in enumerate(share.points):
        _, stop = timing(function, job)
        lines += [
            f"* {function.tag(job.edge)} slew {job.point.slew:g} load {job.point.load:g}",
            *(f"alter {load_name(output)} c={job.point.load * 1e-12:.6e}" for output in function.outputs),
            *(f"alter @v{pin.lower()}[pwl] = [ {_vector(pwl(function, job, pin, vdd))} ]" for pin in function.inputs),
            f"tran {_seconds(stop / 1000)} {_seconds(stop)} 0 {share.rule.step(job.point, drive(function.cell)):.4e}",
            f"wrdata {point_file(number)} {probes(function)}",
            "destroy all",
        ]

    # OPERATING POINTS
    # reset takes back every alter, so these come after the transients.
    passes = [("leakage", None)]
    if share.lower_gmin is not None:
        passes.append(("lower_gmin", share.lower_gmin))
    for prefix, gmin in passes:
        for number, (vector, state) in enumerate(function.stable_pairs()):
            lines.append(f"* {prefix} {function.describe(vector, state)}")
            for pin, value in zip(function.inputs, vector):
                lines.append(f"alterparam level_{pin.lower()}={value}")
            lines += [f"alterparam {state_parameter(output)}={level}" for output, level in zip(function.outputs, state)]
            lines.append("reset")
            if gmin is not None:
                lines.append(f"option gmin={gmin:g}")
            lines += ["op", f"wrdata {leakage_file(prefix, number)} {leakage_probes(function)}", "destroy all"]
    lines += ["echo share done", ".endc", ".end", ""]
    return "\n".join(lines)


def point_file(number: int) -> str:
    return f"point_{number:03d}.txt"


def leakage_file(prefix: str, number: int) -> str:
    return f"{prefix}_{number:02d}.txt"
