import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from interlockcells.characterise import ngspice

DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SETTLED = 0.01  # share of the supply from the final rail
QUIET_WINDOW = 1.0  # ns after the ramp for edges that leave the output as it is
QUIET_SWING = 0.2  # share of the supply that the output may move on a quiet edge
STATE_TOLERANCE = 0.1  # share of the supply between an operating point's output and its rail


class MeasureError(ValueError):
    """A waveform or log from which a figure cannot be read."""


# FILES

def read_columns(path: Path) -> dict[str, np.ndarray]:
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: not written") from None
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed value in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def check_log(path: Path, text: str) -> None:
    failed = ngspice.error_line(text)
    if failed:
        raise MeasureError(f"{path}:{failed[0]}: {failed[1]}")


def column(columns: dict[str, np.ndarray], name: str, source: str) -> np.ndarray:
    if name not in columns:
        raise MeasureError(f"{source}: no column {name}")
    return columns[name]


# CROSSINGS

def crossing(time: np.ndarray, values: np.ndarray, level: float, rising: bool, after: float = -math.inf) -> float:
    """First time at or after `after` where values cross level in the given sense, interpolated."""
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("crossing: waveform is empty or uneven")
    sign = 1.0 if rising else -1.0
    shifted = sign * (values - level)
    for index in range(1, len(time)):
        if time[index] < after:
            continue
        before, now = shifted[index - 1], shifted[index]
        if before < 0 <= now:
            fraction = -before / (now - before)
            found = time[index - 1] + fraction * (time[index] - time[index - 1])
            if found >= after:
                return float(found)
    sense = "rise" if rising else "fall"
    raise MeasureError(f"no {sense} through {level:g} after {after:g}")


def delay(time, source, output, vdd, source_rising, output_rising, after):
    start = crossing(time, source, DELAY_LEVEL * vdd, source_rising, after)
    end = crossing(time, output, DELAY_LEVEL * vdd, output_rising, after)
    if end < start:
        raise MeasureError(f"output crosses {DELAY_LEVEL:g} of the supply before the input does")
    return end - start


def transition(time, output, vdd, rising, after):
    first, second = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
    start = crossing(time, output, first * vdd, rising, after)
    end = crossing(time, output, second * vdd, rising, start)
    return end - start


def settled(time, output, vdd, rising, after):
    """Time after which the output stays within SETTLED of its final rail."""
    target = vdd if rising else 0.0
    far = np.abs(output - target) > SETTLED * vdd
    later = np.nonzero((time >= after) & far)[0]
    if len(later) == 0:
        return after
    last = later[-1]
    if last == len(time) - 1:
        raise MeasureError(f"output not within {SETTLED:.0%} of its rail by the end of the run")
    return float(time[last + 1])


# INTEGRALS

def integral(time: np.ndarray, values: np.ndarray, start: float, end: float) -> float:
    """Trapezoidal integral from start to end, with the ends interpolated."""
    if end <= start:
        raise MeasureError(f"integral: window {start:g} to {end:g} is empty")
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"integral: window {start:g} to {end:g} lies outside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


# ONE EDGE

@dataclass(frozen=True)
class EdgeFigures:
    delays: dict[str, float]  # ns by output that switches
    transitions: dict[str, float]  # ns by output that switches
    energy: float  # pJ, less leakage and the charge that the loads of rising outputs take from the supply
    capacitance: float  # pF, input charge over swing


def edge_figures(
    columns: dict[str, np.ndarray],
    pin: str,
    outputs: dict[str, bool | None],
    vdd: float,
    rising: bool,
    start: float,
    ramp: float,
    load: float,
    source: str,
    leakage: float,
) -> EdgeFigures:
    """Figures of one input edge; times in ns, load in pF on every output, leakage in W.

    outputs gives every output of the cell, True where it rises, False where it falls and
    None where it must hold. Leakage comes from the operating point of the state before
    the edge. The supply current just before the edge is no measure of it: it still
    carries the tail of the last edge and, at a coarse step, the trapezoidal rule's ringing.
    """
    time = column(columns, "time", source) * 1e9
    pin_voltage = column(columns, f"v({pin.lower()})", source)
    voltages = {output: column(columns, f"v({output.lower()})", source) for output in outputs}
    supply_power = -vdd * (column(columns, "i(vpwr)", source) + column(columns, "i(vpb)", source))
    pin_current = -column(columns, f"i(v{pin.lower()})", source)
    if time[-1] < start + ramp:
        raise MeasureError(f"{source}: run ends at {time[-1]:g} ns, before the edge ends")

    try:
        # HELD OUTPUTS
        kind = "a quiet edge" if all(value is None for value in outputs.values()) else "an edge that holds it"
        for output, output_rising in outputs.items():
            if output_rising is None:
                after = voltages[output][time >= start]
                low, high = after.min(), after.max()
                if high - low > QUIET_SWING * vdd:
                    raise MeasureError(f"{output} moves by {(high - low) / vdd:.0%} of the supply on {kind}")

        # SWITCHING OUTPUTS
        # The window ends when the last of them has settled.
        delays, transitions, ends = {}, {}, []
        for output, output_rising in outputs.items():
            if output_rising is None:
                continue
            voltage = voltages[output]
            delays[output] = delay(time, pin_voltage, voltage, vdd, rising, output_rising, start)
            transitions[output] = transition(time, voltage, vdd, output_rising, start)
            ends.append(max(start + ramp, settled(time, voltage, vdd, output_rising, start)) + transitions[output])
        end = min(max(ends), time[-1]) if ends else start + ramp + QUIET_WINDOW

        energy = integral(time, supply_power, start, end) - leakage * (end - start)  # W ns
        energy = energy * 1e3  # pJ
        for output, output_rising in outputs.items():
            if output_rising:
                # The load's own charge, as far as the output has risen by the window's end.
                swing = np.interp(end, time, voltages[output]) - np.interp(start, time, voltages[output])
                energy -= load * vdd * swing
        charge = integral(time, pin_current, start, end) * 1e3  # pC
    except MeasureError as error:
        raise MeasureError(f"{source}: {error}") from None

    capacitance = charge / vdd if rising else -charge / vdd
    if capacitance <= 0:
        raise MeasureError(f"{source}: input charge {charge:g} pC has the wrong sign for a {'rising' if rising else 'falling'} edge")
    return EdgeFigures(delays, transitions, energy, capacitance)


def load(columns: dict[str, np.ndarray], output: str, current: str, source: str) -> float:
    """Load capacitance in pF from its own current: the least-squares ratio of charge to the output's excursion."""
    time = column(columns, "time", source)
    voltage = column(columns, f"v({output.lower()})", source)
    flow = column(columns, current, source)
    charge = np.concatenate(([0.0], np.cumsum((flow[1:] + flow[:-1]) * np.diff(time) / 2)))
    excursion = voltage - voltage[0]
    if np.max(np.abs(excursion)) == 0:
        raise MeasureError(f"{source}: the output never moves, so the load cannot be measured")
    return float(np.sum(charge * excursion) / np.sum(excursion**2) * 1e12)


def check_state(voltage: float, level: int, vdd: float, what: str, output: str = "the output") -> None:
    """An operating point must hold the state that its nodeset asked for."""
    if abs(voltage - level * vdd) > STATE_TOLERANCE * vdd:
        raise MeasureError(f"{what} settles with {output} at {voltage:.3g} V")


# WORST OF SIDE STATES

def slowest(candidates: list[tuple[str, EdgeFigures]], output: str) -> tuple[str, EdgeFigures]:
    """The side state with the largest delay to output; the first of equals."""
    if not candidates:
        raise MeasureError("no side state to choose from")
    if any(output not in figures.delays for _, figures in candidates):
        raise MeasureError(f"slowest: a candidate has no delay to {output}")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[1].delays[output] > best[1].delays[output]:
            best = candidate
    return best


def largest(values: list[float]) -> float:
    if not values:
        raise MeasureError("no value to choose from")
    return max(values)
