import os
import re
from dataclasses import dataclass
from pathlib import Path

from interlockcells.block.access import AccessError
from interlockcells.tech.errors import TechError
from interlockcells.tech.lefrules import cut_rules, routing_rules

NANOMETRES = 1000  # database units per micron in the sky130hd flow


def platform() -> Path:
    """$FLOW_HOME/platforms/sky130hd of the ORFS install."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise AccessError("FLOW_HOME is not set; it must point at OpenROAD-flow-scripts/flow")
    path = Path(flow) / "platforms" / "sky130hd"
    if not path.is_dir():
        raise AccessError(f"sky130hd platform not found: {path}")
    return path


@dataclass(frozen=True)
class Tracks:
    x_offset: int  # nm, first vertical track
    x_pitch: int
    y_offset: int  # nm, first horizontal track
    y_pitch: int


def _nanometres(path: Path, where: str, word: str) -> int:
    try:
        return round(float(word) * NANOMETRES)
    except ValueError:
        raise AccessError(f"{path}: {where}: {word!r} is not a number") from None


# READING

def read_tracks(path: Path) -> dict[str, Tracks]:
    """Track offsets and pitches of every make_tracks line in a platform script."""
    if not path.is_file():
        raise AccessError(f"track script not found: {path}")
    options = ("-x_offset", "-x_pitch", "-y_offset", "-y_pitch")
    tracks = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words or words[0] != "make_tracks":
            continue
        values = dict(zip(words[2::2], words[3::2]))
        if len(words) != 10 or sorted(values) != sorted(options):
            raise AccessError(f"{path}:{number}: cannot read {line.strip()!r}")
        where = f"make_tracks {words[1]}"
        tracks[words[1]] = Tracks(*(_nanometres(path, where, values[option]) for option in options))
    if not tracks:
        raise AccessError(f"{path}: no make_tracks lines")
    return tracks


def read_pin_rects(path: Path, macro: str, pin: str, layer: str) -> list[tuple[int, int, int, int]]:
    """Rectangles of one pin on one layer of a cell LEF, in nm."""
    if not path.is_file():
        raise AccessError(f"cell LEF not found: {path}")
    text = path.read_text()
    block = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", text, re.M | re.S)
    if block is None:
        raise AccessError(f"{path}: no MACRO {macro}")
    port = re.search(rf"^\s*PIN {re.escape(pin)}\s*$(.*?)^\s*END {re.escape(pin)}\s*$", block.group(1), re.M | re.S)
    if port is None:
        raise AccessError(f"{path}: MACRO {macro} has no PIN {pin}")

    rects = []
    current = None
    for statement in port.group(1).split(";"):
        words = statement.split()
        while words and words[0] in ("PORT", "END"):  # neither ends in a semicolon
            words.pop(0)
        if not words:
            continue
        if words[0] == "LAYER":
            current = words[1] if len(words) == 2 else None
        elif words[0] == "RECT" and current == layer:
            if len(words) != 5:
                raise AccessError(f"{path}: PIN {pin} has a bad RECT {statement.strip()!r}")
            x0, y0, x1, y1 = (_nanometres(path, f"PIN {pin} RECT", word) for word in words[1:])
            rects.append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    if not rects:
        raise AccessError(f"{path}: PIN {pin} of {macro} has no {layer} rectangles")
    return rects


# CROSSINGS

def _positions(offset: int, pitch: int, low: int, high: int) -> list[int]:
    first = offset + max(0, -((offset - low) // pitch)) * pitch
    return list(range(first, high + 1, pitch))


def covered(rects: list[tuple[int, int, int, int]], box: tuple[int, int, int, int]) -> bool:
    """Whether the union of rects holds the whole box."""
    x0, y0, x1, y1 = box
    cuts = sorted({x0, x1} | {x for rect in rects for x in (rect[0], rect[2]) if x0 < x < x1})
    for left, right in zip(cuts, cuts[1:]):
        spans = sorted((rect[1], rect[3]) for rect in rects if rect[0] <= left and rect[2] >= right)
        reach = y0
        for low, high in spans:
            if low > reach:
                break
            reach = max(reach, high)
        if reach < y1:
            return False
    return True


def track_crossings(rects: list[tuple[int, int, int, int]], x_tracks: tuple[int, int], y_tracks: tuple[int, int],
                    half_size: tuple[int, int]) -> list[tuple[int, int]]:
    """Crossings of vertical tracks (offset, pitch) and horizontal tracks where a pad of
    2 * half_size fits inside the rects."""
    half_x, half_y = half_size
    left = min(rect[0] for rect in rects)
    bottom = min(rect[1] for rect in rects)
    right = max(rect[2] for rect in rects)
    top = max(rect[3] for rect in rects)
    return [(x, y)
            for x in _positions(*x_tracks, left + half_x, right - half_x)
            for y in _positions(*y_tracks, bottom + half_y, top - half_y)
            if covered(rects, (x - half_x, y - half_y, x + half_x, y + half_y))]


def access_crossings(lef: Path, macro: str, pin: str, track_script: Path, tech_lef: Path,
                     cut: str = "mcon") -> list[tuple[int, int]]:
    """On-track via positions on a pin, placed at the origin unflipped.

    The detailed router crosses the tracks of each layer's own direction, so a vertical pin
    layer gives the x positions and the horizontal layer above the cut gives y. The via must
    sit with its bottom enclosure inside the pin shape.
    """
    try:
        cut_rule = cut_rules(tech_lef)[cut]
        layers = routing_rules(tech_lef)
    except (TechError, KeyError) as error:
        raise AccessError(f"{tech_lef}: {error}") from None
    bottom, top = layers[cut_rule.below], layers[cut_rule.above]
    if bottom.direction == top.direction:
        raise AccessError(f"{bottom.name} and {top.name} both run {bottom.direction}")
    vertical, horizontal = (bottom, top) if bottom.direction == "VERTICAL" else (top, bottom)

    tracks = read_tracks(track_script)
    for name in (vertical.name, horizontal.name):
        if name not in tracks:
            raise AccessError(f"{track_script}: no make_tracks for {name}")
    x_tracks = (tracks[vertical.name].x_offset, tracks[vertical.name].x_pitch)
    y_tracks = (tracks[horizontal.name].y_offset, tracks[horizontal.name].y_pitch)
    half_size = tuple(round((cut_rule.width / 2 + enclosure) * NANOMETRES) for enclosure in cut_rule.enclosure_below)

    rects = read_pin_rects(lef, macro, pin, bottom.name)
    return track_crossings(rects, x_tracks, y_tracks, half_size)
