import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from interlockcells.characterise import corners, deck, pulse
from interlockcells.characterise.deck import Point
from interlockcells.characterise.function import FUNCTIONS, Function
from interlockcells.characterise.measure import STATE_TOLERANCE
from interlockcells.numbers import finite
from interlockcells.views import specify

LIBERTY = corners.ROOT / "lib" / "interlockcells__{label}.lib"
FIGURE = "off_reset_pct"
TABLES = {True: "fall_constraint", False: "rise_constraint"}  # by low pulse


class CheckError(RuntimeError):
    """A pulse width check that could not run or read its input."""


@dataclass(frozen=True)
class Table:
    """A pin's min_pulse_width table and its output's max_capacitance, from the Liberty."""

    slews: tuple[float, ...]  # ns
    widths: tuple[float, ...]  # ns
    max_load: float  # pF


@dataclass(frozen=True)
class Case:
    pin: str
    start: tuple[tuple[int, ...], tuple[int, ...]]
    point: Point
    width: float  # ns, from the table
    final: float  # V, output WATCH ns after the pulse
    forced: float  # V, the level that the pulse forces

    def off(self, vdd: float) -> float:
        """Distance from the forced level, % of the supply."""
        return 100 * abs(self.final - self.forced) / vdd


# LIBERTY

def _numbers(words, where: str) -> tuple[float, ...]:
    try:
        return tuple(finite(item) for item in ",".join(words).split(","))
    except ValueError as error:
        raise CheckError(f"{where}: {error}") from None


def read_table(liberty: Path, function: Function, pin: pulse.PulsePin) -> Table:
    """The pin's min_pulse_width against the slews, and max_capacitance of the one output."""
    try:
        cell = specify.find_cell(specify.read_liberty(liberty), function.cell)
    except specify.SpecifyError as error:
        raise CheckError(str(error)) from None
    pins = {group.args[0]: group for group in cell.children("pin") if group.args}
    (output,) = function.outputs
    where = f"{liberty}: {function.cell}"
    if pin.pin not in pins or output not in pins:
        raise CheckError(f"{where}: lacks pin {pin.pin if pin.pin not in pins else output}")

    timings = [timing for timing in pins[pin.pin].children("timing")
               if timing.attribute("timing_type") == "min_pulse_width"]
    tables = [table for timing in timings for table in timing.children(TABLES[pin.low])]
    if len(tables) != 1:
        raise CheckError(f"{where}: {pin.pin} has {len(tables)} {TABLES[pin.low]} pulse width tables, not 1")
    table = tables[0]
    slews = _numbers(table.attribute("index_1") or [], f"{where} {pin.pin} index_1")
    rows = table.attribute("values") or []
    if len(rows) != 1:
        raise CheckError(f"{where}: {pin.pin} pulse width values are not one row")
    widths = _numbers([rows[0]], f"{where} {pin.pin} values")
    if len(widths) != len(slews) or len(slews) < 1:
        raise CheckError(f"{where}: {pin.pin} has {len(widths)} widths for {len(slews)} slews")
    if min(widths) <= 0 or min(slews) <= 0:
        raise CheckError(f"{where}: {pin.pin} has a slew or width that is not positive")

    limit = pins[output].attribute("max_capacitance")
    if limit is None:
        raise CheckError(f"{where}: {output} has no max_capacitance")
    max_load = _numbers([limit], f"{where} {output} max_capacitance")[0]
    if max_load <= 0:
        raise CheckError(f"{where}: {output} max_capacitance is not positive")
    return Table(slews, widths, max_load)


def loads(cell: str, max_load: float) -> list[float]:
    """The grid's loads up to max_capacitance, which is always the last."""
    grid = [load for load in deck.loads(cell) if load < max_load * (1 - 1e-6)]
    return [*grid, max_load]


# TRIALS

def judge(trial: pulse.Trial, width: float, held: float, vdd: float) -> None:
    """The output held its state before the pulse, and the pulse was the width asked."""
    if abs(trial.held - held) > STATE_TOLERANCE * vdd:
        raise CheckError(f"the output is at {trial.held:.3g} V before the pulse, not {held:g} V")
    if abs(trial.width - width) > pulse.WIDTH_TOLERANCE * width:
        raise CheckError(f"a {width:g} ns request gave a {trial.width:g} ns pulse")


def run(function: Function, vdd: float, liberty: Path, header: Path, netlist: Path, folder: Path,
        slews: list[int] | None = None, load_count: int | None = None) -> list[Case]:
    """Every pulse pin at its table's widths, from every start state, at every load up to max_capacitance.

    slews picks table entries by position and load_count keeps the largest loads, for short tests.
    """
    pins = pulse.pulse_pins(function)
    if not pins:
        raise CheckError(f"{function.cell} has no pin whose pulse forces a state")
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "deck.sp"
    try:
        deck_path.write_text(pulse.cell_deck(function, "pulse width at every load", f'.include "{Path(header).resolve()}"',
                                             netlist, vdd))
    except deck.DeckError as error:
        raise CheckError(str(error)) from None

    cases = []
    rows = ["pin start slew_ns load_pF width_ns held_V measured_ns final_V"]
    try:
        with pulse.Session(deck_path) as session:
            session.command(["set num_threads=1", "set noaskquit", f"stop after {deck.MAX_STEPS}"])
            for pin in pins:
                table = read_table(liberty, function, pin)
                chosen = range(len(table.slews)) if slews is None else slews
                for position in chosen:
                    slew, width = table.slews[position], table.widths[position]
                    for load in loads(function.cell, table.max_load)[-(load_count or 0):]:
                        for start in pin.starts:
                            point = Point(slew, load)
                            number = len(cases) + 1
                            commands = pulse.trial_commands(function, pin, start, point, width, vdd, number)
                            trial = pulse.read_trial(session.command(commands), number, str(session.source))
                            rows.append(f"{pin.pin} {function.when(*start)} {slew:g} {load:g} {width:.6g}"
                                        f" {trial.held:.4g} {trial.width:.6g} {trial.final:.4g}")
                            where = f"{pin.pin} pulse from {function.describe(*start)} at {slew:g} ns and {load:g} pF"
                            try:
                                judge(trial, width, start[1][0] * vdd, vdd)
                            except CheckError as error:
                                raise CheckError(f"{deck_path}: {where}: {error}") from None
                            cases.append(Case(pin.pin, start, point, width, trial.final, pin.forced[0] * vdd))
            session.close()
    except pulse.PulseError as error:
        raise CheckError(str(error)) from None
    finally:
        (folder / "trials.txt").write_text("\n".join(rows) + "\n")
    return cases


def worst(cases: list[Case], vdd: float) -> Case:
    if not cases:
        raise CheckError("no case was run")
    return max(cases, key=lambda case: case.off(vdd))


# SIGN-OFF COMMAND

def _environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise CheckError(f"{name} is not set; signoff runs this as a bench command")
    return value


def main() -> None:
    parser = argparse.ArgumentParser(description="A pulse pin's Liberty width at every load up to max_capacitance.")
    parser.add_argument("cell")
    parser.add_argument("--liberty", type=Path, help="default: the committed Liberty of the corner")
    arguments = parser.parse_args()
    try:
        function = FUNCTIONS.get(arguments.cell)
        if function is None:
            raise CheckError(f"no function for {arguments.cell}")
        corner = corners.corner(_environment("SIGNOFF_CORNER"))
        vdd = finite(_environment("SIGNOFF_VDD"))
        if abs(vdd - corner.vdd) > 1e-9:
            raise CheckError(f"corner {corner.name} is at {corner.vdd:g} V, and signoff asks {vdd:g} V")
        liberty = arguments.liberty or Path(str(LIBERTY).format(label=corner.label))
        folder = Path(_environment("SIGNOFF_DIR")) / "pulse_check"
        cases = run(function, vdd, liberty, Path(_environment("SIGNOFF_HEADER")),
                    Path(_environment("SIGNOFF_NETLIST")), folder)
    except (CheckError, corners.CornerError, ValueError) as error:
        sys.exit(f"pulse check: {error}")

    for case in cases:
        print(f"{case.pin} {function.when(*case.start)} slew {case.point.slew:g} ns load {case.point.load:g} pF"
              f" width {case.width:.4g} ns output {case.final:.4g} V off {case.off(vdd):.2f} %")
    found = worst(cases, vdd)
    print(f"worst: {found.pin} {function.when(*found.start)} at {found.point.slew:g} ns and {found.point.load:g} pF")
    print(f"{FIGURE} = {found.off(vdd):.4g}")


if __name__ == "__main__":
    main()
