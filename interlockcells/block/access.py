import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
ROUTE_LOG = ROOT / "build" / "block" / "logs" / "sky130hd" / "pipeline" / "base" / "5_2_route.log"
REPORT = ROOT / "build" / "pin_access" / "pin_access.rpt"

MINIMUM = 2  # access points a pin needs to stay off the miss list
MISS_EXIT = 3  # 1 is taken by errors and 2 by argparse

VIOLATIONS = re.compile(r"Number of violations\b")
VIOLATION_COUNT = re.compile(r"(?:\[INFO DRT-0199\]\s+)?Number of violations = (\d+)\.")
NAME = re.compile(r"[^\s#]\S*")
COUNT = re.compile(r"[0-9]+")
LAYERS = re.compile(r"-|[A-Za-z]\w*(,[A-Za-z]\w*)*")


class AccessError(RuntimeError):
    """A route log or access report that is missing or cannot be read."""


@dataclass(frozen=True)
class PinAccess:
    instance: str
    master: str
    pin: str
    points: int
    layers: tuple[str, ...]  # layers of the access points
    via_layers: tuple[str, ...]  # layers their vias reach


@dataclass(frozen=True)
class PinSummary:
    master: str
    pin: str
    instances: int
    least: int
    greatest: int


@dataclass(frozen=True)
class AccessCheck:
    violations: int
    pins: tuple[PinAccess, ...]
    summary: tuple[PinSummary, ...]
    misses: tuple[PinAccess, ...]


# READING

def route_violations(path: Path) -> int:
    """The count on the detailed router's last "Number of violations" line."""
    if not path.is_file():
        raise AccessError(f"route log not found: {path}")
    count = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not VIOLATIONS.search(line):
            continue
        match = VIOLATION_COUNT.fullmatch(line.strip())
        if match is None:
            raise AccessError(f"{path}:{number}: cannot read the violation count in {line.strip()!r}")
        count = int(match.group(1))
    if count is None:
        raise AccessError(f"{path}: no violation count from the detailed router")
    return count


def _layers(path: Path, number: int, field: str) -> tuple[str, ...]:
    if not LAYERS.fullmatch(field):
        raise AccessError(f"{path}:{number}: {field!r} is not a layer list")
    return () if field == "-" else tuple(field.split(","))


def read_report(path: Path) -> list[PinAccess]:
    """Pins of the report written by block/pin_access.tcl, one line each."""
    if not path.is_file():
        raise AccessError(f"access report not found: {path}")
    pins = []
    seen = set()
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 6:
            raise AccessError(f"{path}:{number}: expected 6 fields, found {len(fields)} in {line!r}")
        instance, master, pin, points, layers, via_layers = fields
        if not all(NAME.fullmatch(name) for name in (instance, master, pin)):
            raise AccessError(f"{path}:{number}: bad instance, master or pin name in {line!r}")
        if not COUNT.fullmatch(points):
            raise AccessError(f"{path}:{number}: access point count {points!r} is not a whole number")
        if (instance, pin) in seen:
            raise AccessError(f"{path}:{number}: {instance}/{pin} is listed twice")
        seen.add((instance, pin))
        pins.append(PinAccess(instance, master, pin, int(points),
                              _layers(path, number, layers), _layers(path, number, via_layers)))
    if not pins:
        raise AccessError(f"{path}: no pins in the access report")
    return pins


# SUMMARY

def summarise(pins: list[PinAccess]) -> list[PinSummary]:
    groups: dict[tuple[str, str], list[int]] = {}
    for pin in pins:
        groups.setdefault((pin.master, pin.pin), []).append(pin.points)
    return [PinSummary(master, pin, len(counts), min(counts), max(counts))
            for (master, pin), counts in sorted(groups.items())]


def misses(pins: list[PinAccess], minimum: int = MINIMUM) -> list[PinAccess]:
    return [pin for pin in pins if pin.points < minimum]


def check(route_log: Path, report: Path, minimum: int = MINIMUM) -> AccessCheck:
    """Parsed route log and access report. Misses are returned, and everything else that fails raises."""
    violations = route_violations(route_log)
    if violations:
        raise AccessError(f"{route_log}: detailed routing ends with {violations} violations")
    pins = read_report(report)
    return AccessCheck(violations, tuple(pins), tuple(summarise(pins)), tuple(misses(pins, minimum)))


# PENDING ROWS

PENDING_KEY = "library:pin_access:"


def pending_pins(path: Path) -> set[tuple[str, str]]:
    """Master and pin of every pin access row of the pending list."""
    if not path.is_file():
        raise AccessError(f"pending list not found: {path}")
    rows = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split(None, 1)
        if not fields or not fields[0].startswith(PENDING_KEY):
            continue
        master, _, pin = fields[0][len(PENDING_KEY):].partition("/")
        if not NAME.fullmatch(master) or not NAME.fullmatch(pin) or len(fields) < 2:
            raise AccessError(f"{path}:{number}: a pin access row is {PENDING_KEY}MASTER/PIN and a reason")
        rows.add((master, pin))
    return rows


def unlisted(result: AccessCheck, rows: set[tuple[str, str]]) -> tuple[list[str], list[str]]:
    """Missed pins with no pending row, and pending rows with no miss."""
    missed = {(pin.master, pin.pin) for pin in result.misses}
    return ([f"{PENDING_KEY}{master}/{pin}" for master, pin in sorted(missed - rows)],
            [f"{PENDING_KEY}{master}/{pin}" for master, pin in sorted(rows - missed)])


def table(result: AccessCheck, minimum: int = MINIMUM) -> list[str]:
    heads = ("master", "pin", "instances", "least", "greatest")
    rows = [(row.master, row.pin, str(row.instances), str(row.least), str(row.greatest)) for row in result.summary]
    widths = [max(len(text) for text in column) for column in zip(heads, *rows)]
    lines = [f"detailed route: {result.violations} violations", ""]
    for row in (heads, *rows):
        lines.append("  ".join(text.ljust(width) if index < 2 else text.rjust(width)
                               for index, (text, width) in enumerate(zip(row, widths))).rstrip())

    lines.append("")
    if not result.misses:
        lines.append(f"misses (fewer than {minimum} access points): none")
    else:
        lines.append(f"misses (fewer than {minimum} access points): {len(result.misses)}")
        lines += [f"  {pin.instance}/{pin.pin} {pin.master} {pin.points}" for pin in result.misses]
    return lines


def main() -> None:
    parser = argparse.ArgumentParser(description="Check pin access of our cells in the routed block.")
    parser.add_argument("--route-log", type=Path, default=ROUTE_LOG, help="default: the block's 5_2_route.log")
    parser.add_argument("--report", type=Path, default=REPORT, help="written by block/pin_access.tcl")
    parser.add_argument("--pending", type=Path, help="pending list whose pin access rows must match the misses")
    arguments = parser.parse_args()

    try:
        result = check(arguments.route_log, arguments.report)
        rows = pending_pins(arguments.pending) if arguments.pending else None
    except AccessError as error:
        print(f"pin access: error: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(table(result)))
    if rows is None:
        sys.exit(MISS_EXIT if result.misses else 0)

    # A miss is open only while its row stands, and a row with no miss must go.
    missing, stale = unlisted(result, rows)
    for key in missing:
        print(f"pin access: {key} misses and has no pending row", file=sys.stderr)
    for key in stale:
        print(f"pin access: {key} is pending but the pin no longer misses: remove the row", file=sys.stderr)
    if missing or stale:
        sys.exit(MISS_EXIT)
    if result.misses:
        print(f"pin access: {len(result.misses)} misses, every one on the pending list")
    sys.exit(0)


if __name__ == "__main__":
    main()
