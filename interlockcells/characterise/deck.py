import re
from dataclasses import dataclass
from pathlib import Path

from interlockcells.characterise.corners import Corner, deck_header
from interlockcells.characterise.function import Edge, Function

# GRID (kit conventions: ns, pF, 20-80% slew, straight ramp)

SLEWS = (0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5)
LOADS = (0.0005, 0.001301666, 0.003388671, 0.008821836, 0.02296618, 0.05978859, 0.1556496)
RAMP_PER_SLEW = 1 / 0.6  # full-swing ramp of a 20-80% slew

# STIMULUS TIMING

PREFIX_RAMP = 0.05  # ns, side inputs that set up the state
SETTLE = 1.0  # ns, at the smallest load
SETTLE_PER_PF = 100.0  # ns, output RC at the slow corner with margin
QUIET_LOAD = LOADS[0]
MAX_STEPS = 100000  # timepoints of one transient
MAX_STEP_FLOOR = 0.5e-12
MAX_STEP_CEILING = 2e-12  # s, at no load
MAX_STEP_PER_PF = 50e-12  # s, output edges slow with load
STEP_PER_RAMP = 20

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

    @property
    def settle(self) -> float:
        return SETTLE + SETTLE_PER_PF * self.load


@dataclass
class EdgeJob:
    """One ngspice process: one edge of one cell at one corner, over grid points."""

    function: Function
    corner: Corner
    edge: Edge
    points: list[Point]
    netlist: Path
    options: str
    name: str = ""

    def __post_init__(self):
        if not self.name:
            self.name = self.function.tag(self.edge)

    def sequence(self) -> list[tuple[int, ...]]:
        """Input vectors from power-up to just after the measured edge."""
        function, edge = self.function, self.edge
        path = function.paths().get((edge.vector, edge.state))
        if path is None:
            raise DeckError(f"{function.cell}: {function.describe(edge.vector, edge.state)} cannot be reached")
        index = function.inputs.index(edge.pin)
        return path + [tuple(value ^ (position == index) for position, value in enumerate(edge.vector))]

    def timing(self, point: Point) -> tuple[float, float]:
        """Measured edge start and transient stop, in ns."""
        start = (len(self.sequence()) - 1) * point.settle
        return start, start + point.ramp + point.settle


@dataclass
class LeakageJob:
    """One ngspice process: an operating point for every stable state of one cell."""

    function: Function
    corner: Corner
    netlist: Path
    options: str
    name: str = "leakage"


def grid() -> list[Point]:
    return [Point(slew, load) for slew in SLEWS for load in LOADS]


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
    signals = set(function.inputs) | {function.output}
    missing = (signals | set(SUPPLIES)) - set(ports)
    if missing:
        raise DeckError(f"{netlist}: .subckt {function.cell} lacks ports {' '.join(sorted(missing))}")
    nodes = [SUPPLIES.get(port, port.lower()) for port in ports]
    return f"Xdut {' '.join(nodes)} {function.cell}"


def storage_probe(name: str) -> str:
    return f"v(xdut.{name})"


# TRANSIENT DECK

def _seconds(value_ns: float) -> str:
    return f"{value_ns * 1e-9:.6e}"


def _source(pin: str, levels: list[tuple[float, int]], vdd: float, measured: bool) -> str:
    """PWL source: levels are (edge time in ns, level after it); the measured edge uses {ramp}."""
    words = ["0", f"{levels[0][1] * vdd:g}"]
    for index, (time, level) in enumerate(levels[1:], start=1):
        last = measured and index == len(levels) - 1
        start = "t0" if last else f"{time:g}*step"
        ramp = "ramp" if last else _seconds(PREFIX_RAMP)
        previous = levels[index - 1][1] * vdd
        words += [f"'{start}'", f"{previous:g}", f"'{start}+{ramp}'", f"{level * vdd:g}"]
    return f"V{pin.lower()} {pin.lower()} 0 pwl({' '.join(words)})"


def edge_deck(job: EdgeJob) -> str:
    function, corner, edge = job.function, job.corner, job.edge
    sequence = job.sequence()
    vdd = corner.vdd
    edges_before = len(sequence) - 1

    lines = [
        f"* {function.cell} {corner.label} {job.name}",
        deck_header(corner.process, corner.temperature, job.options),
        f'.include "{Path(job.netlist).resolve()}"',
        f".param vdd={vdd:g} slew={_seconds(job.points[0].slew)} load={job.points[0].load * 1e-12:.6e}"
        f" step={_seconds(job.points[0].settle)}",
        ".param ramp='slew*" + f"{RAMP_PER_SLEW:.10g}" + "'" + f" t0='{edges_before}*step'",
        "VPWR vpwr 0 {vdd}",
        "VPB vpb 0 {vdd}",
    ]

    # INPUT SOURCES
    for position, pin in enumerate(function.inputs):
        levels = [(0.0, sequence[0][position])]
        for step, vector in enumerate(sequence[1:], start=1):
            if vector[position] != sequence[step - 1][position]:
                levels.append((float(step), vector[position]))
        lines.append(_source(pin, levels, vdd, measured=pin == edge.pin))
    lines += [instance(function, job.netlist), f"Cload {function.output.lower()} 0 {{load}}"]

    # SWEEP
    probes = " ".join(
        [f"v({edge.pin.lower()})", f"v({function.output.lower()})", "i(vpwr)", "i(vpb)", f"i(v{edge.pin.lower()})"]
    )
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for number, point in enumerate(job.points):
        _, tstop = job.timing(point)
        ceiling = MAX_STEP_CEILING + MAX_STEP_PER_PF * point.load
        max_step = min(max(point.ramp * 1e-9 / STEP_PER_RAMP, MAX_STEP_FLOOR), ceiling)
        lines += [
            f"alterparam slew={_seconds(point.slew)}",
            f"alterparam load={point.load * 1e-12:.6e}",
            f"alterparam step={_seconds(point.settle)}",
            "reset",
            f"stop after {MAX_STEPS}",
            f"tran {_seconds(tstop / 1000)} {_seconds(tstop)} 0 {max_step:.3e}",
            f"wrdata {point_file(number)} {probes}",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def point_file(number: int) -> str:
    return f"point_{number:03d}.txt"


# LEAKAGE DECK

def leakage_deck(job: LeakageJob) -> str:
    function, corner = job.function, job.corner
    vdd = corner.vdd
    pairs = function.stable_pairs()
    output = function.output.lower()
    lines = [
        f"* {function.cell} {corner.label} {job.name}",
        deck_header(corner.process, corner.temperature, job.options),
        f'.include "{Path(job.netlist).resolve()}"',
        ".param vdd=" + f"{vdd:g} state=0 "
        + " ".join(f"level_{pin.lower()}=0" for pin in function.inputs),
        "VPWR vpwr 0 {vdd}",
        "VPB vpb 0 {vdd}",
    ]
    for pin in function.inputs:
        lines.append(f"V{pin.lower()} {pin.lower()} 0 {{level_{pin.lower()}*vdd}}")
    lines.append(instance(function, job.netlist))
    nodeset = [f"v({output})={{state*vdd}}"]
    for name, inverted in function.storage:
        nodeset.append(f"{storage_probe(name)}={{(1-state)*vdd}}" if inverted else f"{storage_probe(name)}={{state*vdd}}")
    lines.append(".nodeset " + " ".join(nodeset))

    probes = " ".join(["i(vpwr)", "i(vpb)", f"v({output})"] + [storage_probe(name) for name, _ in function.storage])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for number, (vector, state) in enumerate(pairs):
        for pin, value in zip(function.inputs, vector):
            lines.append(f"alterparam level_{pin.lower()}={value}")
        lines += [f"alterparam state={state}", "reset", "op", f"wrdata {leakage_file(number)} {probes}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_file(number: int) -> str:
    return f"leakage_{number:02d}.txt"
