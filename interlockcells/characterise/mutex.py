import argparse
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from interlockcells.characterise import bench
from interlockcells.characterise.corners import ROOT, Corner, deck_header, spice_options

CELL = "mutex2_1"
SCHEMATIC = ROOT / "cells" / f"{CELL}.cdl"
EXTRACTED = bench.EXTRACTED / f"{CELL}.spice"
RUNS = ROOT / "build" / "mutex"

# FILTER DEVICES
FILTER_NFETS = ("XNF1", "XNF2")
FILTER_PFETS = ("XPF1", "XPF2")
WIDTHS = (0.42, 0.50, 0.55, 0.65, 0.84, 1.00)  # um, filter nfet
LOW_SUPPLY = 0.4  # V
CORNERS = ("tt", "ss")

# The latch is held at its metastable point by a source across o1 and o2.
# Stepping that source by a small share of the supply gives the differential
# conductance, and its current at a low frequency gives the capacitance.
STEP = 0.01  # of the supply
FREQUENCY = 1.0  # Hz


class MutexError(RuntimeError):
    """A schematic variant or a run from which no figure can be taken."""


# SCHEMATIC VARIANTS

def subcircuit(text: str) -> list[str]:
    """Lines of the cell's subcircuit, from .SUBCKT to .ENDS."""
    lines = text.split("\n")
    start = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{CELL}\b", line, re.I)]
    end = [index for index, line in enumerate(lines) if re.match(rf"\s*\.ends\b", line, re.I)]
    if len(start) != 1 or not end or end[-1] < start[0]:
        raise MutexError(f"{CELL}: no single .SUBCKT {CELL} ... .ENDS")
    return lines[start[0] : end[-1] + 1]


def device_line(lines: list[str], name: str) -> int:
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise MutexError(f"{CELL}: {len(found)} lines for device {name}")
    return found[0]


def variant(text: str, name: str, filter_width: float | None = None, bypass: bool = False) -> str:
    """The cell renamed, with the filter nfets at filter_width and, for bypass, the filter pfet sources on VPWR."""
    lines = subcircuit(text)
    lines[0] = re.sub(rf"(?i)(\.subckt\s+){CELL}\b", rf"\g<1>{name}", lines[0])
    if filter_width is not None:
        for device in FILTER_NFETS:
            index = device_line(lines, device)
            lines[index], count = re.subn(r"\bw=\S+", f"w={filter_width:g}", lines[index])
            if count != 1:
                raise MutexError(f"{CELL}: {device} has no single w=")
    if bypass:
        for device in FILTER_PFETS:
            index = device_line(lines, device)
            words = lines[index].split()
            words[3] = "VPWR"
            lines[index] = " ".join(words)
    return "\n".join(lines)


def widths_of(text: str) -> dict[str, float]:
    """W of every device in the cell, in um."""
    found = {}
    for line in subcircuit(text)[1:-1]:
        words = line.split()
        if words and words[0].upper().startswith("X"):
            match = re.search(r"\bw=(\S+)", line)
            if not match:
                raise MutexError(f"{CELL}: {words[0]} has no w=")
            found[words[0]] = float(match.group(1))
    return found


# SIZING DECK

def tag(vdd: float, width: float | None, bypass: bool) -> str:
    size = "drawn" if width is None else f"w{width:.2f}"
    return f"v{vdd:.2f}_{'bypass' if bypass else 'filter'}_{size}".replace(".", "p")


@dataclass(frozen=True)
class Copy:
    vdd: float
    width: float | None  # um, filter nfet; None keeps the netlist's own
    bypass: bool

    @property
    def tag(self) -> str:
        return tag(self.vdd, self.width, self.bypass)


def copies(vdd: float, widths: tuple[float, ...] = WIDTHS) -> list[Copy]:
    return [Copy(supply, width, bypass) for supply in (vdd, LOW_SUPPLY) for width in widths for bypass in (False, True)]


def sizing_deck(text: str, where: Corner, chosen: list[Copy]) -> str:
    body = ["mutex2_1 filter sizing at the metastable point", deck_header(where.process, where.temperature, spice_options())]
    for copy in chosen:
        body.append(variant(text, f"m_{copy.tag}", copy.width, copy.bypass))
    for copy in chosen:
        name = copy.tag
        body += [
            f"vdd_{name} s_{name} 0 {copy.vdd:g}",
            f"x_{name} g1_{name} g2_{name} s_{name} s_{name} 0 0 s_{name} s_{name} m_{name}",
            f"vtie_{name} x_{name}.o1 x_{name}.o2 dc 0 ac 1",
        ]
    vdd_of = {copy.tag: copy.vdd for copy in chosen}
    control = [".control", "set num_threads=1", "op"]
    for copy in chosen:
        name = copy.tag
        control += [
            f"let g1_{name} = v(g1_{name})",
            f"let g2_{name} = v(g2_{name})",
            f"let o1_{name} = v(x_{name}.o1)",
            f"let o2_{name} = v(x_{name}.o2)",
            f"print g1_{name} g2_{name} o1_{name} o2_{name}",
        ]

    # DIFFERENTIAL CONDUCTANCE
    # Only the filtered copies: a bypassed copy differs from them in its grant stages alone.
    latches = [copy.tag for copy in chosen if not copy.bypass]
    for sign, label in ((1, "up"), (-1, "down")):
        control += [f"alter vtie_{name} dc = {sign * STEP * vdd_of[name]:g}" for name in latches]
        control.append("op")
        control += [f"let i_{label}_{name} = i(vtie_{name})" for name in latches]
    for name in latches:
        control += [
            f"let conductance_{name} = 2*(op2.i_up_{name} - op3.i_down_{name})/{2 * STEP * vdd_of[name]:g}",
            f"print conductance_{name}",
        ]

    # NODE CAPACITANCE
    control += [f"alter vtie_{name} dc = 0" for name in latches]
    control.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for name in latches:
        control += [
            f"let capacitance_{name} = -2*imag(i(vtie_{name}))/{2 * math.pi * FREQUENCY:g}",
            f"let ac_conductance_{name} = 2*real(i(vtie_{name}))",
            f"print capacitance_{name} ac_conductance_{name}",
        ]
    control += [".endc", ".end", ""]
    return "\n".join(body + control)


@dataclass(frozen=True)
class Level:
    where: str
    copy: Copy
    grant_pct: float  # the higher grant, of the supply
    metastable: float  # V
    tau: float | None  # s, from the differential conductance and capacitance


def run_sizing(corner_name: str, widths: tuple[float, ...] = WIDTHS, runs: Path = RUNS, schematic: Path = SCHEMATIC) -> list[Level]:
    where = bench.point(corner_name)
    return run_copies(where, copies(where.vdd, widths), Path(runs) / "filter" / where.label, schematic)


def run_drawn(corner_name: str, runs: Path = RUNS, netlist: Path = EXTRACTED) -> list[Level]:
    """The extracted cell as drawn, at the corner's supply and at 0.4 V: its grant level and tau."""
    where = bench.point(corner_name)
    if not Path(netlist).is_file():
        raise MutexError(f"no extracted netlist {netlist}; run signoff extract first")
    chosen = [Copy(supply, None, False) for supply in (where.vdd, LOW_SUPPLY)]
    return run_copies(where, chosen, Path(runs) / "drawn" / where.label, netlist)


def run_copies(where: Corner, chosen: list[Copy], folder: Path, netlist: Path) -> list[Level]:
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "mutex_filter.sp"
    deck.write_text(sizing_deck(Path(netlist).read_text(), where, chosen))
    output, errors = bench.simulate(deck)
    names = []
    for copy in chosen:
        names += [f"g1_{copy.tag}", f"g2_{copy.tag}", f"o1_{copy.tag}", f"o2_{copy.tag}"]
        if not copy.bypass:
            names += [f"conductance_{copy.tag}", f"capacitance_{copy.tag}", f"ac_conductance_{copy.tag}"]
    figures = bench.read_figures(output, deck.name, tuple(names), errors)

    levels = []
    for copy in chosen:
        name = copy.tag
        grant = max(figures[f"g1_{name}"], figures[f"g2_{name}"])
        tau = None
        if not copy.bypass:
            conductance = figures[f"conductance_{name}"]
            if conductance <= 0:
                raise MutexError(f"{deck.name}: {name} has no gain at the metastable point ({conductance:g} S)")
            tau = figures[f"capacitance_{name}"] / conductance
        levels.append(Level(where.name, copy, 100 * grant / copy.vdd, figures[f"o1_{name}"], tau))
    return levels


def sizing_table(levels: list[Level]) -> str:
    rows = ["point            filter W   grant %   bypass %   metastable V   tau (s)"]
    for level in levels:
        if level.copy.bypass:
            continue
        bypass = [other for other in levels if other.copy == Copy(level.copy.vdd, level.copy.width, True) and other.where == level.where]
        rows.append(
            f"{level.where} {level.copy.vdd:.2f} V"
            f"{level.copy.width:>14.2f}{level.grant_pct:>10.3f}{bypass[0].grant_pct:>11.3f}"
            f"{level.metastable:>15.4f}{level.tau:>10.3g}"
        )
    return "\n".join(rows)


def drawn_table(levels: list[Level]) -> str:
    rows = ["point            grant %   metastable V   tau (s)"]
    for level in levels:
        rows.append(f"{level.where} {level.copy.vdd:.2f} V{level.grant_pct:>13.3f}{level.metastable:>15.4f}{level.tau:>10.3g}")
    return "\n".join(rows)


# RESOLUTION TIME FROM THE RACE

RACE_LINE = re.compile(r"^race\s+(\d+)\s+distance\s+(\S+)\s+winner\s+(\d)\s+resolved\s+(\S+)", re.M)


def races(output: str) -> list[tuple[int, float, int, float]]:
    """Step, offset from the balance point (s), winning grant and resolution time (s) of every race of a mutex_race log."""
    found = [(int(step), float(distance), int(winner), float(resolved)) for step, distance, winner, resolved in RACE_LINE.findall(output)]
    if not found:
        raise MutexError("no race lines in the log")
    return found


def race_tau(output: str, window: tuple[float, float]) -> float:
    """Resolution time constant in s: minus the slope of resolution time against ln|distance|, over distances in window (s)."""
    points = [(math.log(abs(distance)), resolved) for _, distance, _, resolved in races(output) if window[0] <= abs(distance) <= window[1]]
    if len(points) < 4:
        raise MutexError(f"{len(points)} races within {window[0]:g} to {window[1]:g} s of the balance point, too few to fit")
    logs, times = np.array(points).T
    slope = np.polyfit(logs, times, 1)[0]
    return -slope


def main() -> None:
    parser = argparse.ArgumentParser(description="Grant level of mutex2_1 at its metastable point against the filter nfet width.")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--drawn", action="store_true", help="the extracted cell as drawn, not the widths on the schematic")
    arguments = parser.parse_args()

    for name in arguments.corner or CORNERS:
        print(drawn_table(run_drawn(name)) if arguments.drawn else sizing_table(run_sizing(name)))


if __name__ == "__main__":
    main()
