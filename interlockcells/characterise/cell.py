from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

from interlockcells.characterise import deck, measure, pulse
from interlockcells.characterise.corners import Corner
from interlockcells.characterise.deck import EdgePoint, Point, Share
from interlockcells.characterise.function import Edge, Function
from interlockcells.characterise.runner import ShareResult

CAPACITANCE_SLEW = 3  # grid index of the slew at which pin capacitance is read
LEAKAGE_AGREEMENT = 1e-6  # share by which two shares' operating points may differ


@dataclass
class Table:
    """7 by 7 values by (slew, load) index."""

    values: list[list[float]]


@dataclass
class Arc:
    pin: str
    rising: bool  # input edge
    output: str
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
    leakage: dict[tuple[tuple[int, ...], tuple[int, ...]], float] = field(default_factory=dict)  # nW
    pulse_widths: list[pulse.PulseWidth] = field(default_factory=list)


# JOBS

def group(function: Function, corner: Corner, netlist: Path, options: str, lower_gmin: float | None = None) -> Share:
    """Every point and operating point that one cell needs at one corner, before it is split."""
    points = []
    for edge in function.edges():
        grid = deck.grid(function.cell) if edge.switches else deck.quiet_grid()
        points += [EdgePoint(edge, point) for point in grid]
    return Share(function, corner, netlist, options, points, lower_gmin=lower_gmin,
                 name=f"{function.cell}_{corner.name}")


def merge(function: Function, corner: Corner, results: list[ShareResult]) -> ShareResult:
    """One result from the shares of one group; every figure must come exactly once."""
    merged = ShareResult(f"{function.cell}_{corner.name}")
    for result in results:
        twice = set(merged.figures) & set(result.figures)
        if twice:
            raise measure.MeasureError(f"{function.cell} {corner.label}: {len(twice)} points came back twice")
        merged.figures.update(result.figures)
        if result.lower_gmin:
            if merged.lower_gmin:
                raise measure.MeasureError(f"{function.cell} {corner.label}: lower_gmin came back twice")
            merged.lower_gmin = dict(result.lower_gmin)
        # Every share runs the same operating points, which must agree.
        if merged.leakage and any(
            abs(merged.leakage[pair] - power) > LEAKAGE_AGREEMENT * merged.leakage[pair]
            for pair, power in result.leakage.items()
        ):
            raise measure.MeasureError(f"{function.cell} {corner.label}: the shares' leakage differs")
        merged.leakage = merged.leakage or dict(result.leakage)
        merged.cpu += result.cpu
        merged.points += result.points
    return merged


# ASSEMBLY

def _table(results: list[tuple[str, dict[Point, measure.EdgeFigures]]], loads: tuple[float, ...], output: str,
           value: Callable[[measure.EdgeFigures], float]) -> list[list[float]]:
    """A figure of the side state that is slowest to output, at each point."""
    rows = []
    for slew in deck.SLEWS:
        row = []
        for load in loads:
            point = Point(slew, load)
            _, figures = measure.slowest([(name, figures[point]) for name, figures in results], output)
            row.append(value(figures))
        rows.append(row)
    return rows


def assemble(function: Function, corner: Corner, area: float, result: ShareResult,
             pulses: pulse.PulseResult | None = None) -> CellData:
    data = CellData(function, corner, area)
    edges = function.edges()
    loads = deck.loads(function.cell)

    def figures_of(edge: Edge) -> dict[Point, measure.EdgeFigures]:
        tag = function.tag(edge)
        grid = deck.grid(function.cell) if edge.switches else deck.quiet_grid()
        missing = [point for point in grid if (tag, point) not in result.figures]
        if missing:
            raise measure.MeasureError(f"{function.cell} {corner.label}: {tag} lacks {len(missing)} points")
        return {point: result.figures[(tag, point)] for point in grid}

    # DELAY ARCS
    for pin in function.inputs:
        for rising in (True, False):
            for output in function.outputs:
                side = function.arcs(pin, rising, output)
                if not side:
                    continue
                directions = {function.switching(edge)[output] for edge in side}
                if len(directions) != 1:
                    raise measure.MeasureError(f"{function.cell}: {pin} {'rise' if rising else 'fall'} moves {output} both ways")
                named = [(function.tag(edge), figures_of(edge)) for edge in side]

                # An edge that switches two outputs (the mutex's hand-over) gives each of their
                # tables half its energy, so that a power tool that adds both counts it once.
                energy = _table(named, loads, output, lambda figures: figures.energy / len(figures.delays))
                data.arcs.append(
                    Arc(
                        pin,
                        rising,
                        output,
                        directions.pop(),
                        [name for name, _ in named],
                        Table(_table(named, loads, output, lambda figures: figures.delays[output])),
                        Table(_table(named, loads, output, lambda figures: figures.transitions[output])),
                        Table(energy),
                    )
                )

    # PIN CAPACITANCE
    for pin in function.inputs:
        caps = {True: [], False: []}
        for edge in edges:
            if edge.pin != pin:
                continue
            figures = figures_of(edge)
            point = Point(deck.SLEWS[CAPACITANCE_SLEW], loads[0] if edge.switches else deck.QUIET_LOAD)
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
    missing = set(function.stable_pairs()) - set(result.leakage)
    if missing:
        raise measure.MeasureError(f"{function.cell} {corner.label}: no leakage for {len(missing)} states")
    data.leakage = dict(result.leakage)

    # MINIMUM PULSE WIDTH
    if pulse.pulse_pins(function):
        if pulses is None:
            raise measure.MeasureError(f"{function.cell} {corner.label}: no pulse width run")
        data.pulse_widths = pulse.liberty_widths(function, pulses)
    return data
