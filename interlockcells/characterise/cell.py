from dataclasses import dataclass, field
from pathlib import Path

from interlockcells.characterise import deck, measure
from interlockcells.characterise.corners import Corner
from interlockcells.characterise.deck import EdgeJob, LeakageJob, Point
from interlockcells.characterise.function import Edge, Function
from interlockcells.characterise.runner import EdgeResult, LeakageResult

CAPACITANCE_SLEW = 3  # grid index of the slew at which pin capacitance is read


@dataclass
class Table:
    """7 by 7 values by (slew, load) index."""

    values: list[list[float]]


@dataclass
class Arc:
    pin: str
    rising: bool  # input edge
    output_rising: bool
    side_states: list[str]
    delay: Table
    transition: Table
    energy: Table


@dataclass
class InputPower:
    pin: str
    when: str
    rise: list[float] | None  # pJ by slew
    fall: list[float] | None


@dataclass
class CellData:
    function: Function
    corner: Corner
    area: float  # um2
    arcs: list[Arc] = field(default_factory=list)
    capacitance: dict[str, tuple[float, float]] = field(default_factory=dict)  # pF, rise and fall
    input_power: list[InputPower] = field(default_factory=list)
    leakage: dict[tuple[tuple[int, ...], int], float] = field(default_factory=dict)  # nW


# JOBS

def jobs(function: Function, corner: Corner, netlist: Path, options: str, folder: Path) -> list[tuple[object, Path]]:
    """Every ngspice process that one cell needs at one corner, each with its own run folder."""
    planned = []
    for edge in function.edges():
        points = deck.grid() if edge.switches else deck.quiet_grid()
        job = EdgeJob(function, corner, edge, points, netlist, options)
        planned.append((job, folder / job.name))
    leakage = LeakageJob(function, corner, netlist, options)
    planned.append((leakage, folder / leakage.name))
    return planned


# ASSEMBLY

def _table(results: list[tuple[str, dict[Point, measure.EdgeFigures]]], attribute: str) -> list[list[float]]:
    rows = []
    for slew in deck.SLEWS:
        row = []
        for load in deck.LOADS:
            point = Point(slew, load)
            _, figures = measure.slowest([(name, figures[point]) for name, figures in results])
            row.append(getattr(figures, attribute))
        rows.append(row)
    return rows


def assemble(function: Function, corner: Corner, area: float, results: list) -> CellData:
    data = CellData(function, corner, area)
    by_name = {result.name: result for result in results}
    edges = function.edges()

    def figures_of(edge: Edge) -> dict[Point, measure.EdgeFigures]:
        result = by_name.get(function.tag(edge))
        if not isinstance(result, EdgeResult):
            raise measure.MeasureError(f"{function.cell} {corner.label}: no result for {function.tag(edge)}")
        return result.figures

    # DELAY ARCS
    for pin in function.inputs:
        for rising in (True, False):
            side = function.arcs(pin, rising)
            if not side:
                continue
            outputs = {edge.output_rising for edge in side}
            if len(outputs) != 1:
                raise measure.MeasureError(f"{function.cell}: {pin} {'rise' if rising else 'fall'} moves the output both ways")
            named = [(function.tag(edge), figures_of(edge)) for edge in side]
            data.arcs.append(
                Arc(
                    pin,
                    rising,
                    outputs.pop(),
                    [name for name, _ in named],
                    Table(_table(named, "delay")),
                    Table(_table(named, "transition")),
                    Table(_table(named, "energy")),
                )
            )

    # PIN CAPACITANCE
    for pin in function.inputs:
        caps = {True: [], False: []}
        for edge in edges:
            if edge.pin != pin:
                continue
            figures = figures_of(edge)
            point = Point(deck.SLEWS[CAPACITANCE_SLEW], deck.LOADS[0] if edge.switches else deck.QUIET_LOAD)
            caps[edge.rising].append(figures[point].capacitance)
        data.capacitance[pin] = (measure.largest(caps[True]), measure.largest(caps[False]))

    # INPUT ENERGY ON QUIET EDGES
    for pin in function.inputs:
        groups: dict[str, dict[bool, list[float]]] = {}
        for edge in function.quiet(pin):
            when = function.when(edge.vector, edge.state, skip=pin)
            figures = figures_of(edge)
            groups.setdefault(when, {})[edge.rising] = [figures[Point(slew, deck.QUIET_LOAD)].energy for slew in deck.SLEWS]
        for when, energies in sorted(groups.items()):
            data.input_power.append(InputPower(pin, when, energies.get(True), energies.get(False)))

    # LEAKAGE
    leakage = [result for result in results if isinstance(result, LeakageResult)]
    if len(leakage) != 1:
        raise measure.MeasureError(f"{function.cell} {corner.label}: {len(leakage)} leakage results, not one")
    missing = set(function.stable_pairs()) - set(leakage[0].power)
    if missing:
        raise measure.MeasureError(f"{function.cell} {corner.label}: no leakage for {len(missing)} states")
    data.leakage = dict(leakage[0].power)
    return data
