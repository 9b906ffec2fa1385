import argparse
import dataclasses
import re
from dataclasses import dataclass
from pathlib import Path

from interlockcells.characterise import hold, ngspice
from interlockcells.characterise.corners import ROOT, Corner, corner, deck_header, spice_options
from interlockcells.characterise.function import FUNCTIONS
from interlockcells.numbers import finite

BENCHES = ROOT / "benches"
EXTRACTED = ROOT / "build" / "extracted"
SCHEMATICS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "bench"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")


class BenchError(RuntimeError):
    """A bench run that failed or printed less than it must."""


@dataclass(frozen=True)
class Versus:
    """Figure names of a deck that runs one of our cells beside a kit cell."""

    ours: str  # prefix of our cell's figures, e.g. c2
    kit: str  # prefix of the kit cell's figures, e.g. maj3
    feedback: str  # kit input that takes the kit cell's output
    arcs: tuple[str, ...]  # edge and side input, e.g. a_rise_b1

    def arc(self, arc: str) -> tuple[str, str, str]:
        """Our delay, the kit's delay and their ratio for one arc."""
        return f"{self.ours}_{arc}_ns", f"{self.kit}_{arc}_ns", f"{arc}_ratio"

    @property
    def figures(self) -> tuple[str, ...]:
        delays = [name for arc in self.arcs for name in self.arc(arc)]
        return (
            *delays,
            "delay_ratio",
            f"{self.ours}_energy_fj",
            f"{self.kit}_energy_fj",
            "energy_ratio",
            f"{self.ours}_leakage_pw",
            f"{self.kit}_leakage_pw",
            "leakage_ratio",
        )


@dataclass(frozen=True)
class Table:
    """Figure names of a deck that prints the same figures for each of several cells."""

    rows: tuple[tuple[str, str], ...]  # figure prefix and cell, e.g. c2 and c2_1
    quantities: tuple[str, ...]  # e.g. delay_ns

    def row(self, prefix: str) -> tuple[str, ...]:
        return tuple(f"{prefix}_{quantity}" for quantity in self.quantities)

    @property
    def figures(self) -> tuple[str, ...]:
        return tuple(name for prefix, _ in self.rows for name in self.row(prefix))


@dataclass(frozen=True)
class Bench:
    name: str
    cells: tuple[str, ...]
    figures: tuple[str, ...]
    versus: Versus | None = None
    table: Table | None = None
    cases: tuple[str, ...] = ()  # netlists under tests/cases
    pending: tuple[str, ...] = ()  # cells that may not be drawn yet

    @property
    def deck(self) -> Path:
        return BENCHES / f"{self.name}.sp"

    def expected(self, unbuilt: tuple[str, ...] = ()) -> tuple[str, ...]:
        """The figures that a run must print when the cells in unbuilt are left out."""
        if not unbuilt:
            return self.figures
        dropped = {name for prefix, cell in self.table.rows if cell in unbuilt for name in self.table.row(prefix)}
        return tuple(name for name in self.figures if name not in dropped)


@dataclass(frozen=True)
class Result:
    bench: str
    label: str
    deck: Path  # the runnable copy in the run folder
    figures: dict[str, float]
    unbuilt: tuple[str, ...] = ()


# BENCHES
# Arcs follow the statetables of c2_1 and c2p_1. c2p_1 has no arc on the fall
# of B, and o21a_1 takes A on B1 and B on A1.
AGAINST_MAJ3 = Versus("c2", "maj3", "C", ("a_rise_b1", "a_fall_b0", "b_rise_a1", "b_fall_a0"))
AGAINST_O21A = Versus("c2p", "o21a", "A2", ("a_rise_b1", "a_fall_b0", "a_fall_b1", "b_rise_a1"))
VERSUS_MAJ3 = Bench("versus_maj3", ("c2_1", "sky130_fd_sc_hd__maj3_1"), AGAINST_MAJ3.figures, AGAINST_MAJ3)
VERSUS_O21A = Bench("versus_o21a", ("c2p_1", "sky130_fd_sc_hd__o21a_1"), AGAINST_O21A.figures, AGAINST_O21A)
KNOWN = {bench.name: bench for bench in (VERSUS_MAJ3, VERSUS_O21A)}
MUTEX_RACE = Bench("mutex_race", ("mutex2_1",), ("overlap_pct", "glitch_pct", "balance_s", "bisection_steps"))
HOLDS = {f"hold_{cell}": Bench(f"hold_{cell}", (cell,), hold.figures(FUNCTIONS[cell])) for cell in hold.CELLS}
GMIN = re.compile(r"\bgmin\s*=\s*[0-9.eE+-]+")

# The dynamic C-element has no layout and lives with the tests. c2wk_1 stays
# pending, so that a deck written before its extraction leaves its include out
# and its row reads as not built; a run of such a deck stops in ngspice.
TABLE_I = Table(
    (("c2", "c2_1"), ("c2wk", "c2wk_1"), ("maj3", "sky130_fd_sc_hd__maj3_1"), ("dynamic", "dynamic_c2")),
    ("rise_ns", "fall_ns", "delay_ns", "energy_fj", "current_pa", "edp_pj_ns"),
)
TABLE1 = Bench(
    "table1",
    ("c2_1", "sky130_fd_sc_hd__maj3_1"),
    (*TABLE_I.figures, "cycle_start_us", "cycle_end_us"),
    table=TABLE_I,
    cases=("dynamic_c2/dynamic_c2.spice",),
    pending=("c2wk_1",),
)
RUNNABLE = {**KNOWN, MUTEX_RACE.name: MUTEX_RACE, **HOLDS, TABLE1.name: TABLE1}


def point(name: str, vdd: float | None = None) -> Corner:
    """A corner of the limits file, at its own supply or at another one."""
    base = corner(name)
    return base if vdd is None else dataclasses.replace(base, vdd=vdd)


def run_folder(bench: Bench, where: Corner, runs: Path = RUNS, schematic: bool = False) -> Path:
    return Path(runs) / bench.name / (f"{where.label}_schematic" if schematic else where.label)


def netlist(cell: str, extracted: Path = EXTRACTED, schematic: bool = False) -> Path:
    return SCHEMATICS / f"{cell}.cdl" if schematic else Path(extracted) / f"{cell}.spice"


def unbuilt(bench: Bench, extracted: Path = EXTRACTED, schematic: bool = False) -> tuple[str, ...]:
    """Pending cells of the bench that have no netlist yet."""
    return tuple(cell for cell in bench.pending if not netlist(cell, extracted, schematic).is_file())


def write_deck(
    bench: Bench,
    where: Corner,
    folder: Path,
    extracted: Path = EXTRACTED,
    deck: Path | None = None,
    settings: dict[str, str] | None = None,
    schematic: bool = False,
    options: str | None = None,
) -> Path:
    """A runnable copy of the deck in folder; settings replace the deck's own .param values.

    With schematic, the cells come from their hand-written CDL instead of the
    extracted netlists, for a cell whose layout does not exist yet. options
    replace the [spice] options of the configuration.
    """
    source = Path(deck or bench.deck)
    try:
        lines = source.read_text().split("\n")
    except FileNotFoundError:
        raise BenchError(f"{source.name}: deck not found at {source}") from None
    if any(re.match(r"\s*\.lib\b", line, re.I) for line in lines):
        raise BenchError(f"{source.name}: the deck loads models of its own; the header gives them")

    includes = []
    missing = unbuilt(bench, extracted, schematic)
    for cell in (*bench.cells, *(cell for cell in bench.pending if cell not in missing)):
        path = netlist(cell, extracted, schematic)
        if not path.is_file():
            if schematic:
                raise BenchError(f"{source.name}: no schematic {path}")
            raise BenchError(f"{source.name}: no extracted netlist {path}; run signoff extract first")
        includes.append(f'.include "{path}"')
    for case in bench.cases:
        path = CASES / case
        if not path.is_file():
            raise BenchError(f"{source.name}: no netlist {path}")
        includes.append(f'.include "{path}"')

    # The last .param wins in ngspice, so the supply goes after the body.
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    text = "\n".join(
        [
            lines[0],
            deck_header(where.process, where.temperature, options or spice_options()),
            *includes,
            *body,
            *(f".param {name}={value}" for name, value in (settings or {}).items()),
            f".param vdd={where.vdd:g}",
            ".end",
            "",
        ]
    )
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / source.name
    copy.write_text(text)
    return copy


def simulate(deck: Path) -> tuple[str, str]:
    """Run ngspice in batch mode in the deck's folder; return its output and error text."""
    try:
        return ngspice.run(deck)
    except ngspice.SpiceError as error:
        raise BenchError(f"{deck.name}: {error}") from None


def read_figures(output: str, deck_name: str, figures: tuple[str, ...], errors: str = "") -> dict[str, float]:
    """Every 'name = number' line of a run, of which each figure in figures must appear exactly once."""
    failed = ngspice.error_line(errors + "\n" + output)
    if failed:
        raise BenchError(f"{deck_name}: ngspice: {failed[1]}")

    found: dict[str, list[float]] = {}
    for line in output.split("\n"):
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = finite(word)
        except ValueError as error:
            raise BenchError(f"{deck_name}: {name} {error}") from None
        found.setdefault(name.lower(), []).append(value)

    result = {}
    for name in figures:
        values = found.get(name.lower())
        if not values:
            raise BenchError(f"{deck_name}: no figure {name}")
        if len(values) > 1:
            raise BenchError(f"{deck_name}: {name} printed {len(values)} times")
        result[name] = values[0]
    return result


def run(
    bench: Bench,
    where: Corner,
    runs: Path = RUNS,
    extracted: Path = EXTRACTED,
    settings: dict[str, str] | None = None,
    schematic: bool = False,
    options: str | None = None,
    folder: Path | None = None,
) -> Result:
    folder = folder or run_folder(bench, where, runs, schematic)
    deck = write_deck(bench, where, folder, extracted, settings=settings, schematic=schematic, options=options)
    missing = unbuilt(bench, extracted, schematic)
    output, errors = simulate(deck)
    return Result(bench.name, where.label, deck, read_figures(output, deck.name, bench.expected(missing), errors), missing)


def read_run(bench: Bench, where: Corner, runs: Path = RUNS, extracted: Path = EXTRACTED) -> Result:
    """The figures of a run that has already been made."""
    folder = run_folder(bench, where, runs)
    missing = unbuilt(bench, extracted)
    deck = folder / bench.deck.name
    try:
        output = (folder / "run.log").read_text(errors="replace")
        errors = (folder / "run.err").read_text(errors="replace")
    except FileNotFoundError:
        raise BenchError(f"{bench.deck.name}: no run at {folder}; make bench runs it") from None
    return Result(bench.name, where.label, deck, read_figures(output, deck.name, bench.expected(missing), errors), missing)


def with_gmin(options: str, gmin: float) -> str:
    """The options with gmin replaced."""
    if not GMIN.search(options):
        raise BenchError(f"no gmin in options {options!r}")
    return GMIN.sub(f"gmin={gmin:g}", options)


def main() -> None:
    parser = argparse.ArgumentParser(description="Run a bench deck outside signoff and print its figures.")
    parser.add_argument("bench", choices=sorted(RUNNABLE))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, help="supply in V, instead of the corner's")
    parser.add_argument("--schematic", action="store_true", help="run on cells/<cell>.cdl, not the extracted netlist")
    parser.add_argument("--gmin", type=float, help="gmin in S, instead of the [spice] options' own")
    arguments = parser.parse_args()

    where = point(arguments.corner, arguments.vdd)
    bench = RUNNABLE[arguments.bench]
    options, folder = None, None
    if arguments.gmin is not None:
        options = with_gmin(spice_options(), arguments.gmin)
        folder = run_folder(bench, where).with_name(f"{where.label}_gmin_{arguments.gmin:g}")
    result = run(bench, where, settings=None, schematic=arguments.schematic, options=options, folder=folder)
    print(f"{result.bench} at {result.label}: {result.deck.relative_to(ROOT)}")
    for name, value in result.figures.items():
        print(f"  {name} = {value:.6g}")
    for cell in result.unbuilt:
        print(f"  {cell}: not built")


if __name__ == "__main__":
    main()
