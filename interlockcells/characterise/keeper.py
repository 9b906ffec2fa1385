import argparse
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from interlockcells.characterise import bench
from interlockcells.characterise.corners import ROOT, Corner, deck_header, spice_options

CELL = "c2wk_1"
SCHEMATIC = ROOT / "cells" / f"{CELL}.cdl"
RUNS = ROOT / "build" / "keeper"

# DEVICES
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
LENGTH = 0.15  # um, every device
SMALLEST_WIDTH = 0.42  # um, the first model bin of both devices
KEEPER_WIDTH = SMALLEST_WIDTH  # also the output inverter, which shares the keeper's strips
PULL_DOWN_WIDTH = SMALLEST_WIDTH

# GRID
PAIRS = (1, 2, 3, 4)
FINGERS = (0.42, 0.55, 0.65, 0.84, 1.0)  # um
DEPTHS = (2, 3, 4, 5, 6)
LOW_SUPPLY = 0.4  # V
CORNERS = ("tt", "ss")
FACTOR = 2.0  # the writing stack's current over the keeper's, at least
SKEWED = ("sf", "fs")  # kit corners outside the locked limits, at 25 C
LOWEST_SUPPLIES = tuple(round(0.40 - 0.01 * step, 2) for step in range(31))  # V, 0.40 down to 0.10


class KeeperError(RuntimeError):
    """A size, deck or run from which no contest figure can be taken."""


# SIZES AND DEVICES

@dataclass(frozen=True, order=True)
class Sizes:
    """Pull-up and pull-down pairs (one A and one B finger in series each), pull-up finger W, keeper depth."""

    pairs: int
    finger: float  # um, pull-up finger
    depth: int  # devices in series on each side of the keeper

    def __post_init__(self):
        if self.pairs < 1 or self.depth < 1:
            raise KeeperError(f"pairs {self.pairs} and depth {self.depth} must be 1 or more")
        if self.finger < SMALLEST_WIDTH - 1e-9 or abs(round(self.finger / 0.005) * 0.005 - self.finger) > 1e-9:
            raise KeeperError(f"finger width {self.finger} um is under {SMALLEST_WIDTH} um or off the 5 nm grid")

    @property
    def tag(self) -> str:
        return f"p{self.pairs}_w{self.finger:.2f}_k{self.depth}".replace(".", "p")

    @property
    def columns(self) -> int:
        """Contact columns of the widest strip: the stacks in the lower half, the keeper and output inverter in the upper."""
        return max(2 * self.pairs + 1, self.depth + 2)


CHOSEN = Sizes(pairs=2, finger=0.55, depth=4)  # the smallest cell with margin at 0.4 V


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    width: float  # um

    @property
    def bulk(self) -> str:
        return "VNB" if self.model == NFET else "VPB"

    def line(self) -> str:
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"w={self.width:g} l={LENGTH:g}")


def stack(prefix: str, top: str, gate: str, bottom: str, depth: int, model: str, width: float) -> list[Device]:
    """depth devices in series from top to bottom, all gated by gate; midpoints <prefix lower>1, 2 and on."""
    nodes = [top, *(f"{prefix[1:].lower()}{index}" for index in range(1, depth)), bottom]
    return [Device(f"{prefix}{index + 1}", nodes[index], gate, nodes[index + 1], model, width) for index in range(depth)]


def devices(sizes: Sizes) -> dict[str, list[Device]]:
    """The cell's devices by group: pull-down, pull-up, keeper and output inverter."""
    pull_down, pull_up = [], []
    for pair in range(1, sizes.pairs + 1):
        pull_down += [Device(f"XNA{pair}", "x", "A", f"n{pair}", NFET, PULL_DOWN_WIDTH),
                      Device(f"XNB{pair}", f"n{pair}", "B", "VGND", NFET, PULL_DOWN_WIDTH)]
        pull_up += [Device(f"XPA{pair}", "x", "A", f"p{pair}", PFET, sizes.finger),
                    Device(f"XPB{pair}", f"p{pair}", "B", "VPWR", PFET, sizes.finger)]
    keeper = (stack("XKN", "x", "Y", "VGND", sizes.depth, NFET, KEEPER_WIDTH)
              + stack("XKP", "x", "Y", "VPWR", sizes.depth, PFET, KEEPER_WIDTH))
    inverter = [Device("XNI", "Y", "x", "VGND", NFET, KEEPER_WIDTH), Device("XPI", "Y", "x", "VPWR", PFET, KEEPER_WIDTH)]
    return {"pull_down": pull_down, "pull_up": pull_up, "keeper": keeper, "inverter": inverter}


# CONTEST SUBCIRCUIT
# The storage node is split three ways: the writing stacks' end on XS, the keeper's on XK
# and the output inverter's gate on X, so that the bench can hold each at its own voltage
# and read each current.

PORTS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", "XS", "XK", "X")


def contest_subcircuit(sizes: Sizes, name: str) -> str:
    groups = devices(sizes)
    ends = {"pull_down": "XS", "pull_up": "XS", "keeper": "XK", "inverter": "X"}
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for group, found in groups.items():
        for device in found:
            terminals = [ends[group] if node == "x" else node for node in (device.drain, device.gate, device.source)]
            lines.append(Device(device.name, *terminals, device.model, device.width).line())
    lines.append(f".ends {name}")
    return "\n".join(lines)


def schematic_devices(text: str) -> dict[str, Device]:
    """Devices of the cell's subcircuit in a CDL text."""
    match = re.search(rf"(?ims)^\.subckt\s+{CELL}\b[^\n]*\n(.*?)^\.ends\b", text)
    if not match:
        raise KeeperError(f"no .SUBCKT {CELL} ... .ENDS")
    found = {}
    for line in match.group(1).split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if len(words) < 6 or "w" not in parameters or parameters.get("l") != f"{LENGTH:g}":
            raise KeeperError(f"{words[0]}: not a device line with w= and l={LENGTH:g}")
        device = Device(words[0], words[1], words[2], words[3], words[5], float(parameters["w"]))
        if words[4] != device.bulk:
            raise KeeperError(f"{words[0]}: bulk {words[4]}, not {device.bulk}")
        found[words[0]] = device
    return found


# WRITES
# Writing Y = 0 raises x through the pull-up against the keeper's nfets, which Y = 1 holds on.
# Writing Y = 1 lowers x through the pull-down against the keeper's pfets.

@dataclass(frozen=True)
class Write:
    name: str
    level: int  # of A, B and the new Y

    @property
    def rising(self) -> bool:
        """x rises."""
        return self.level == 0


WRITES = (Write("y0", 0), Write("y1", 1))


def supply_tag(supply: float) -> str:
    return f"v{supply:.2f}".replace(".", "p")


def copy_tag(supply: float, sizes: Sizes, write: Write) -> str:
    return f"{supply_tag(supply)}_{sizes.tag}_{write.name}"


def contest_deck(where: Corner, candidates: list[Sizes], supplies: tuple[float, ...], options: str | None = None) -> str:
    """DC contest of every candidate and write at every supply, at the corner's process and temperature."""
    body = [
        f"{CELL} keeper contest, generated by interlockcells/characterise/keeper.py",
        deck_header(where.process, where.temperature, options or spice_options()),
    ]
    body += [contest_subcircuit(sizes, f"k_{sizes.tag}") for sizes in candidates]
    body += [
        "",
        "* Each output inverter is tied input to output, which holds it at its trip point,",
        "* and the copies that are held there follow it through a buffer.",
    ]
    for supply in supplies:
        rail = f"s_{supply_tag(supply)}"
        body += ["", f"vdd_{supply_tag(supply)} {rail} 0 {supply:g}"]
        for sizes in candidates:
            trip = f"t_{supply_tag(supply)}_{sizes.tag}"
            # Only X and Y matter in this copy: its stacks and keeper end on ground.
            body.append(f"xinverter_{supply_tag(supply)}_{sizes.tag} 0 0 0 0 {rail} {rail} {trip} 0 0 {trip} k_{sizes.tag}")
            for write in WRITES:
                copy = copy_tag(supply, sizes, write)
                inputs = f"{rail} {rail}" if write.level else "0 0"
                old = "0" if write.level else rail
                supplies_of = f"0 0 {rail} {rail}"
                body += [
                    f"xmeet_{copy} {inputs} {supplies_of} {old} m_{copy} m_{copy} m_{copy} k_{sizes.tag}",
                    f"xtrip_{copy} {inputs} {supplies_of} {old} s_{copy} k_{copy} f_{copy} k_{sizes.tag}",
                    f"ef_{copy} f_{copy} 0 {trip} 0 1",
                    f"vs_{copy} s_{copy} f_{copy} 0",
                    f"vk_{copy} k_{copy} f_{copy} 0",
                ]

    control = ["", ".control", "set num_threads=1", "op"]
    for supply in supplies:
        for sizes in candidates:
            name = f"{supply_tag(supply)}_{sizes.tag}"
            control += [f"let trip_{name} = v(t_{name})", f"print trip_{name}"]
            for write in WRITES:
                copy = copy_tag(supply, sizes, write)
                control += [
                    f"let meet_{copy} = v(m_{copy})",
                    f"let stack_{copy} = i(vs_{copy})",
                    f"let keeper_{copy} = i(vk_{copy})",
                    f"print meet_{copy} stack_{copy} keeper_{copy}",
                ]
    control += [".endc", ".end", ""]
    return "\n".join(body + control)


# FIGURES

@dataclass(frozen=True)
class Contest:
    corner: str
    supply: float  # V
    sizes: Sizes
    write: str
    trip: float  # V, the output inverter's
    meet: float  # V, where the stack and the keeper meet with Y held at its old level
    stack: float  # A, toward the new level, at the trip point
    keeper: float  # A, toward the old level, at the trip point

    @property
    def ratio(self) -> float:
        return self.stack / self.keeper

    @property
    def written(self) -> bool:
        """The meeting point lies past the trip point, toward the new level."""
        return self.meet > self.trip if self.write == "y0" else self.meet < self.trip


def figure_names(candidates: list[Sizes], supplies: tuple[float, ...]) -> tuple[str, ...]:
    names = []
    for supply in supplies:
        for sizes in candidates:
            names.append(f"trip_{supply_tag(supply)}_{sizes.tag}")
            for write in WRITES:
                copy = copy_tag(supply, sizes, write)
                names += [f"meet_{copy}", f"stack_{copy}", f"keeper_{copy}"]
    return tuple(names)


def read_contests(output: str, deck_name: str, corner: str, candidates: list[Sizes], supplies: tuple[float, ...],
                  errors: str = "") -> list[Contest]:
    """Contest figures of one run. A current that pushes the wrong way is an error, not a figure."""
    try:
        figures = bench.read_figures(output, deck_name, figure_names(candidates, supplies), errors)
    except bench.BenchError as error:
        raise KeeperError(str(error)) from None
    found = []
    for supply in supplies:
        for sizes in candidates:
            trip = figures[f"trip_{supply_tag(supply)}_{sizes.tag}"]
            if not 0 < trip < supply:
                raise KeeperError(f"{deck_name}: {sizes.tag} trips at {trip:g} V, outside the {supply:g} V supply")
            for write in WRITES:
                copy = copy_tag(supply, sizes, write)
                # vs carries the stack's current into the held node, vk the keeper's out of it
                sign = 1 if write.rising else -1
                stack, keeper = sign * figures[f"stack_{copy}"], -sign * figures[f"keeper_{copy}"]
                if stack <= 0 or keeper <= 0:
                    raise KeeperError(f"{deck_name}: {copy} has stack {stack:g} A and keeper {keeper:g} A, "
                                      "not both pushing their own way")
                found.append(Contest(corner, supply, sizes, write.name, trip, figures[f"meet_{copy}"],
                                     stack, keeper))
    return found


def worst(contests: list[Contest]) -> Contest:
    if not contests:
        raise KeeperError("no contests to judge")
    return min(contests, key=lambda contest: contest.ratio)


def passes(contests: list[Contest], factor: float = FACTOR) -> bool:
    """Every state at every corner gives the stack at least factor times the keeper's current."""
    return worst(contests).ratio >= factor


def lowest_supply(contests: list[Contest], factor: float = 1.0) -> float | None:
    """Lowest supply down to which every contest at or above it reaches factor, None if 0.4 V does not."""
    lowest = None
    for supply in sorted({contest.supply for contest in contests}, reverse=True):
        if not passes([contest for contest in contests if contest.supply == supply], factor):
            break
        lowest = supply
    return lowest


# RUNS
# One op of the whole grid takes minutes in gmin stepping, so the grid is cut into parts
# that run side by side, one ngspice process a CPU.

PART = 10  # candidates a deck


def parts(candidates: list[Sizes]) -> list[list[Sizes]]:
    return [candidates[start:start + PART] for start in range(0, len(candidates), PART)]


def run_part(where: Corner, chosen: list[Sizes], supplies: tuple[float, ...], directory: Path) -> list[Contest]:
    directory.mkdir(parents=True, exist_ok=True)
    deck = directory / "keeper_contest.sp"
    deck.write_text(contest_deck(where, chosen, supplies))
    try:
        output, errors = bench.simulate(deck)
    except bench.BenchError as error:
        raise KeeperError(str(error)) from None
    return read_contests(output, f"{directory.name}/{deck.name}", where.name, chosen, supplies, errors)


def run(corner_name: str, candidates: list[Sizes], supplies: tuple[float, ...] = (LOW_SUPPLY,),
        runs: Path = RUNS, folder: str = "grid") -> list[Contest]:
    where = bench.point(corner_name)
    root = Path(runs) / folder / where.label
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        futures = [pool.submit(run_part, where, chosen, supplies, root / f"part{index}")
                   for index, chosen in enumerate(parts(candidates))]
        return [contest for future in futures for contest in future.result()]


def read_run(corner_name: str, candidates: list[Sizes], supplies: tuple[float, ...] = (LOW_SUPPLY,),
             runs: Path = RUNS, folder: str = "grid") -> list[Contest]:
    """The contests of a run that has already been made."""
    root = Path(runs) / folder / bench.point(corner_name).label
    found = []
    for index, chosen in enumerate(parts(candidates)):
        directory = root / f"part{index}"
        try:
            output = (directory / "run.log").read_text(errors="replace")
            errors = (directory / "run.err").read_text(errors="replace")
        except FileNotFoundError:
            raise KeeperError(f"no contest run at {directory}") from None
        found += read_contests(output, f"{directory.name}/keeper_contest.sp", corner_name, chosen, supplies, errors)
    return found


# TRANSIENT WRITE
# The cell from its schematic starts at Y = 1 (A = B = 1), is written to 0 and back to 1,
# one phase each, at every supply. A phase is 200 times the slowest write at 0.1 V on a
# probe (about 0.5 ms at tt), and the steps are bounded.

WRITE_PHASE = 0.1  # s
WRITE_RAMP = 5e-9  # s
WRITE_STEPS_PER_PHASE = 500
WRITE_MAX_STEPS = 20 * 3 * WRITE_STEPS_PER_PHASE
WRITTEN = 0.1  # of the supply, from the rail at the end of a phase
LOAD = 5e-15  # F, on Y


def write_deck(where: Corner, supplies: tuple[float, ...], schematic: Path = SCHEMATIC, options: str | None = None) -> str:
    first, second = WRITE_PHASE, 2 * WRITE_PHASE
    lines = [
        f"{CELL} written to 0 and back to 1 at each supply, generated by interlockcells/characterise/keeper.py",
        deck_header(where.process, where.temperature, options or spice_options()),
        f'.include "{schematic}"',
    ]
    for supply in supplies:
        name = supply_tag(supply)
        lines += [
            "",
            f"vdd_{name} s_{name} 0 {supply:g}",
            f"vin_{name} in_{name} 0 pwl(0 {supply:g} {first:.12g} {supply:g} {first + WRITE_RAMP:.12g} 0 "
            f"{second:.12g} 0 {second + WRITE_RAMP:.12g} {supply:g})",
            f"xdut_{name} in_{name} in_{name} 0 0 s_{name} s_{name} y_{name} {CELL}",
            f"cload_{name} y_{name} 0 {LOAD:g}",
        ]
    lines += [
        "",
        f".tran {WRITE_PHASE / WRITE_STEPS_PER_PHASE:g} {3 * WRITE_PHASE:g} 0 {WRITE_PHASE / WRITE_STEPS_PER_PHASE:g}",
        "",
        ".control",
        "set num_threads=1",
        f"stop after {WRITE_MAX_STEPS}",
        "run",
        "let stopped = time[length(time) - 1]",
        f"if stopped < {0.9999 * 3 * WRITE_PHASE:g}",
        '  echo "Error: the write stopped at $&stopped s"',
        "end",
    ]
    for supply in supplies:
        name = supply_tag(supply)
        for write, at in (("y0", second), ("y1", 3 * WRITE_PHASE)):
            lines += [
                f"meas tran y_{name}_{write} find v(y_{name}) at={at * 0.9999:g}",
                f"meas tran x_{name}_{write} find v(xdut_{name}.x) at={at * 0.9999:g}",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Written:
    corner: str
    supply: float  # V
    write: str
    y: float  # V, at the end of the write's phase
    x: float  # V

    @property
    def done(self) -> bool:
        new = 0.0 if self.write == "y0" else self.supply
        return abs(self.y - new) <= WRITTEN * self.supply and abs(self.x - (self.supply - new)) <= WRITTEN * self.supply


def read_writes(output: str, deck_name: str, corner: str, supplies: tuple[float, ...], errors: str = "") -> list[Written]:
    names = tuple(f"{node}_{supply_tag(supply)}_{write.name}" for supply in supplies for write in WRITES for node in "yx")
    try:
        figures = bench.read_figures(output, deck_name, names, errors)
    except bench.BenchError as error:
        raise KeeperError(str(error)) from None
    return [Written(corner, supply, write.name, figures[f"y_{supply_tag(supply)}_{write.name}"],
                    figures[f"x_{supply_tag(supply)}_{write.name}"]) for supply in supplies for write in WRITES]


def lowest_written(writes: list[Written]) -> float | None:
    """Lowest supply down to which every write at or above it completes, None if the highest does not."""
    lowest = None
    for supply in sorted({found.supply for found in writes}, reverse=True):
        if not all(found.done for found in writes if found.supply == supply):
            break
        lowest = supply
    return lowest


def run_writes(corner_name: str, supplies: tuple[float, ...] = LOWEST_SUPPLIES, runs: Path = RUNS,
               folder: str = "write") -> list[Written]:
    where = bench.point(corner_name)
    directory = Path(runs) / folder / where.label
    directory.mkdir(parents=True, exist_ok=True)
    deck = directory / "keeper_write.sp"
    deck.write_text(write_deck(where, supplies))
    try:
        output, errors = bench.simulate(deck)
    except bench.BenchError as error:
        raise KeeperError(str(error)) from None
    return read_writes(output, deck.name, corner_name, supplies, errors)


def grid() -> list[Sizes]:
    return [Sizes(pairs, finger, depth) for pairs in PAIRS for finger in FINGERS for depth in DEPTHS]


# TABLES

def contest_table(contests: list[Contest]) -> str:
    rows = ["corner  supply  pairs  finger  depth  write  trip V  meet V  stack pA  keeper pA     ratio"]
    for contest in contests:
        sizes = contest.sizes
        rows.append(
            f"{contest.corner:<6}{contest.supply:>7.2f}{sizes.pairs:>7}{sizes.finger:>8.2f}{sizes.depth:>7}"
            f"{contest.write:>7}{contest.trip:>8.3f}{contest.meet:>8.3f}{contest.stack * 1e12:>10.2f}"
            f"{contest.keeper * 1e12:>11.2f}{contest.ratio:>10.2f}"
        )
    return "\n".join(rows)


def grid_table(contests: list[Contest]) -> str:
    """The worst ratio of each candidate over writes and corners, smallest cells first."""
    rows = ["pairs  finger  depth  columns  worst ratio  at          verdict"]
    candidates = sorted({contest.sizes for contest in contests}, key=lambda sizes: (sizes.columns, sizes))
    for sizes in candidates:
        judged = worst([contest for contest in contests if contest.sizes == sizes])
        verdict = "passes" if judged.ratio >= FACTOR else "fails"
        rows.append(f"{sizes.pairs:>5}{sizes.finger:>8.2f}{sizes.depth:>7}{sizes.columns:>9}{judged.ratio:>13.2f}"
                    f"  {judged.corner} {judged.write:<6}  {verdict}")
    return "\n".join(rows)


def write_table(writes: list[Written]) -> str:
    rows = ["corner  supply  write  Y V     x V     written"]
    for found in writes:
        rows.append(f"{found.corner:<6}{found.supply:>7.2f}{found.write:>7}{found.y:>8.4f}{found.x:>8.4f}  {'yes' if found.done else 'no'}")
    return "\n".join(rows)


def main() -> None:
    parser = argparse.ArgumentParser(description="DC contest of c2wk_1's writing stacks against its keeper at 0.4 V.")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--lowest", action="store_true", help="the chosen sizes from 0.4 V down, for the lowest write supply")
    parser.add_argument("--skewed", action="store_true", help="the chosen sizes at the sf and fs corners, 25 C")
    parser.add_argument("--corner-supply", action="store_true", help="the grid at each corner's own supply, not 0.4 V")
    arguments = parser.parse_args()
    names = arguments.corner or list(CORNERS)

    if arguments.skewed:
        for process in SKEWED:
            where = Corner(process, process, LOW_SUPPLY, 25.0)
            print(contest_table(run_part(where, [CHOSEN], (LOW_SUPPLY,), RUNS / "skewed" / where.label)))
        return

    if arguments.lowest:
        for name in names:
            contests = run(name, [CHOSEN], LOWEST_SUPPLIES, folder="lowest")
            writes = run_writes(name)
            print(contest_table(contests))
            print(write_table(writes))
            for factor in (1.0, FACTOR):
                lowest = lowest_supply(contests, factor)
                print(f"{name}: contest ratio {factor:g} or more down to {'none' if lowest is None else f'{lowest:.2f} V'}")
            lowest = lowest_written(writes)
            print(f"{name}: written within {WRITTEN:.0%} of the rails down to {'none' if lowest is None else f'{lowest:.2f} V'}")
        return

    if arguments.corner_supply:
        contests = [contest for name in names for contest in run(name, grid(), (bench.point(name).vdd,), folder="corner_supply")]
        print(write_table([found for name in names
                           for found in run_writes(name, (bench.point(name).vdd,), folder="corner_supply_write")]))
    else:
        contests = [contest for name in names for contest in run(name, grid())]
    print(grid_table(contests))
    print()
    print(contest_table([contest for contest in contests if contest.sizes == CHOSEN]))


if __name__ == "__main__":
    main()
