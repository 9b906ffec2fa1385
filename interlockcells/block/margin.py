import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from interlockcells.numbers import finite

LANES = range(4)
CHANNELS = ("a", "b")
INTERNAL = (("1", "2"), ("2", "3"))
FIGURES = ("request", "lead", "data", "setup", "margin")

# The report prints every figure to 0.1 ps, so a margin may differ from its own sum by rounding.
TOLERANCE = 0.0002

CORNER = re.compile(r"corner (\S+)")
LINK = re.compile(
    r"link lane=(\d+) from=(\d+|[ab]) to=(\d+|out)"
    r" request=(\S+) lead=(\S+) data=(\S+) setup=(\S+) margin=(\S+)"
)
END = re.compile(r"end links=(\d+)")


class MarginError(ValueError):
    """A margin report that is missing, empty, garbled or incomplete."""


# A link from a channel runs from the merge's grant into stage 1.
@dataclass(frozen=True)
class Link:
    lane: int
    source: str
    target: str
    request: float
    lead: float
    data: float
    setup: float
    margin: float

    @property
    def name(self) -> str:
        start = "channel" if self.source in CHANNELS else "stage"
        return f"lane {self.lane}, {start} {self.source} to {self.target}"

    @property
    def order(self) -> tuple[int, bool, str]:
        return self.lane, self.source not in CHANNELS, self.source


@dataclass(frozen=True)
class Report:
    corner: str
    links: tuple[Link, ...]

    def least(self) -> Link:
        return min(self.links, key=lambda link: link.margin)


def figure(text: str, name: str, where: str) -> float:
    try:
        return finite(text)
    except ValueError as error:
        raise MarginError(f"{where}: {name} {error}") from None


def read_link(match: re.Match, where: str) -> Link:
    lane, source, target = int(match.group(1)), match.group(2), match.group(3)
    if source in CHANNELS and target != "1":
        raise MarginError(f"{where}: channel {source} cannot feed stage {target}")
    if source not in CHANNELS and target != "out" and int(target) != int(source) + 1:
        raise MarginError(f"{where}: stage {source} cannot feed stage {target}")
    values = {name: figure(text, name, where) for name, text in zip(FIGURES, match.groups()[3:])}
    for name in ("request", "data"):
        if values[name] <= 0:
            raise MarginError(f"{where}: {name}={values[name]} is not a path delay")
    total = values["request"] + values["lead"] - values["data"] - values["setup"]
    if abs(total - values["margin"]) > TOLERANCE:
        raise MarginError(f"{where}: margin={values['margin']} but request + lead - data - setup = {total:.4f}")
    return Link(lane, source, target, **values)


def parse_report(text: str, source: str = "report") -> Report:
    lines = [
        (number, line.strip())
        for number, line in enumerate(text.splitlines(), start=1)
        if line.strip() and not line.lstrip().startswith("#")
    ]
    if not lines:
        raise MarginError(f"{source}: empty report")

    number, line = lines[0]
    heading = CORNER.fullmatch(line)
    if not heading:
        raise MarginError(f"{source}:{number}: expected the corner line, found {line!r}")
    corner = heading.group(1)

    # LINKS
    links: dict[tuple[int, str, str], Link] = {}
    count = None
    for number, line in lines[1:]:
        where = f"{source}:{number}"
        if count is not None:
            raise MarginError(f"{where}: {line!r} after the end line")
        ending = END.fullmatch(line)
        if ending:
            count = int(ending.group(1))
            continue
        match = LINK.fullmatch(line)
        if not match:
            raise MarginError(f"{where}: cannot read {line!r}")
        link = read_link(match, where)
        key = (link.lane, link.source, link.target)
        if key in links:
            raise MarginError(f"{where}: {link.name} is reported twice")
        links[key] = link

    # COMPLETENESS
    if count is None:
        raise MarginError(f"{source}: no end line, so the report may be cut short")
    if count != len(links):
        raise MarginError(f"{source}: the end line counts {count} links, the report holds {len(links)}")
    wanted = [(lane, channel, "1") for lane in LANES for channel in CHANNELS]
    wanted += [(lane, start, end) for lane in LANES for start, end in INTERNAL]
    missing = [
        f"lane {lane}, {'channel' if start in CHANNELS else 'stage'} {start} to {end}"
        for lane, start, end in wanted
        if (lane, start, end) not in links
    ]
    if missing:
        raise MarginError(f"{source}: no link for {'; '.join(missing)}")
    return Report(corner, tuple(links.values()))


def read_report(path: Path) -> Report:
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: no such report")
    return parse_report(path.read_text(), str(path))


def table(report: Report) -> str:
    rows = [
        f"bundled-data margin at {report.corner} (ns)",
        f"{'lane':>4}  {'link':<8}" + "".join(f"{name:>9}" for name in FIGURES),
    ]
    for link in sorted(report.links, key=lambda link: link.order):
        rows.append(
            f"{link.lane:>4}  {f'{link.source} to {link.target}':<8}"
            + "".join(f"{getattr(link, name):>9.4f}" for name in FIGURES)
        )
    least = report.least()
    verdict = "negative" if least.margin < 0 else "met"
    rows.append(f"least margin {least.margin:.4f} ns in {least.name} ({verdict})")
    return "\n".join(rows)


def main() -> None:
    parser = argparse.ArgumentParser(description="Check the bundled-data margins that block/matched_delay.tcl reports.")
    parser.add_argument("--report", type=Path, action="append", required=True,
                        help="report of one corner; give it once per corner")
    parser.add_argument("--corner", action="append",
                        help="corner that each report must name, in the order of the reports")
    arguments = parser.parse_args()
    if arguments.corner and len(arguments.corner) != len(arguments.report):
        parser.error(f"{len(arguments.report)} reports but {len(arguments.corner)} corners")

    negative = False
    for index, path in enumerate(arguments.report):
        try:
            report = read_report(path)
            if arguments.corner and report.corner != arguments.corner[index]:
                raise MarginError(f"{path}: corner {report.corner}, not {arguments.corner[index]}")
        except MarginError as error:
            print(f"block margin: error: {error}", file=sys.stderr)
            sys.exit(2)
        print(table(report))
        negative = negative or report.least().margin < 0
    sys.exit(1 if negative else 0)


if __name__ == "__main__":
    main()
