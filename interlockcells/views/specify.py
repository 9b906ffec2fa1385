import argparse
import pathlib
import re
import sys
from dataclasses import dataclass, field

from interlockcells.numbers import finite

GENERATOR = "interlockcells.views.specify"
GRID = 7
POINT = (3, 3)  # index_1 (input slew) and index_2 (load) positions, from 0
EDGES = {"rise": "cell_rise", "fall": "cell_fall"}
PULSES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}  # a high pulse opens on posedge
OUTPUTS = ("output", "inout")
SENSES = {"positive_unate": "+", "negative_unate": "-", "non_unate": None}

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\]+', re.S)
SKIP = re.compile(r"(?:\s+|/\*.*?\*/|//[^\n]*|\\[ \t]*\r?\n)+", re.S)
SPECIFY = re.compile(r"^[ \t]*specify\b.*?^[ \t]*endspecify\b[^\n]*\n?", re.S | re.M)
TIMESCALE = re.compile(r"^[ \t]*`timescale\s+1\s*ns\s*/\s*1\s*ps\b", re.M)


class SpecifyError(ValueError):
    pass


@dataclass
class ModulePath:
    """Slowest delay of each output edge from one input to one output, in ns."""

    rise: float | None = None
    fall: float | None = None
    senses: set[str | None] = field(default_factory=set)  # timing_sense of the groups that gave a table

    def edges(self) -> list[str]:
        return [edge for edge in EDGES if getattr(self, edge) is not None]


@dataclass
class Width:
    """Minimum pulse width at the grid slew, with the range of its table, in ns."""

    value: float
    low: float
    high: float


@dataclass
class Group:
    kind: str
    args: list[str]
    attributes: dict[str, list] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def attribute(self, name: str):
        values = self.attributes.get(name)
        return values[-1] if values else None

    def children(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]


# LIBERTY READER
def _tokens(text: str, source: str) -> list[tuple[str, int]]:
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        skipped = SKIP.match(text, position)
        if skipped:
            line += skipped.group().count("\n")
            position = skipped.end()
            continue
        match = TOKEN.match(text, position)
        if not match:
            raise SpecifyError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        tokens.append((match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


def _word(token: str) -> str:
    if token.startswith('"'):
        return re.sub(r"\\\s*\n\s*", "", token[1:-1])
    return token


def read_liberty(path: pathlib.Path) -> Group:
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpecifyError(f"{path}: no such Liberty file")
    tokens = _tokens(path.read_text(), str(path))
    position = 0

    def peek(offset: int = 0) -> tuple[str, int]:
        if position + offset < len(tokens):
            return tokens[position + offset]
        return ("", tokens[-1][1] if tokens else 0)

    def expect(symbol: str) -> int:
        nonlocal position
        token, line = peek()
        if token != symbol:
            raise SpecifyError(f"{path}:{line}: expected {symbol!r}, found {token or 'end of file'!r}")
        position += 1
        return line

    def body(group: Group, closing: str | None) -> None:
        nonlocal position
        while True:
            token, line = peek()
            if token == closing or (closing is None and not token):
                position += 1
                return
            if not token or token in "(){}:;,":
                raise SpecifyError(f"{path}:{line}: unexpected {token or 'end of file'!r}")
            name = token
            position += 1

            # Simple attribute, whose semicolon may be left out at the end of a line
            if peek()[0] == ":":
                position += 1
                value, value_line = peek()
                if not value or value in "(){}:;,":
                    raise SpecifyError(f"{path}:{value_line}: {name} has no value")
                position += 1
                if peek()[0] == ";":
                    position += 1
                elif peek()[1] == value_line and peek()[0] != "}":
                    raise SpecifyError(f"{path}:{value_line}: expected ';' after {name}")
                group.attributes.setdefault(name, []).append(_word(value))
                continue

            # Group or complex attribute
            expect("(")
            args = []
            while peek()[0] != ")":
                token, line = peek()
                if not token or token in "{};:":
                    raise SpecifyError(f"{path}:{line}: unclosed argument list of {name}")
                if token != ",":
                    args.append(_word(token))
                position += 1
            position += 1
            if peek()[0] == "{":
                position += 1
                child = Group(name, args)
                body(child, "}")
                group.groups.append(child)
            else:
                if peek()[0] == ";":
                    position += 1
                group.attributes.setdefault(name, []).append(args)

    top = Group("file", [])
    body(top, None)
    libraries = top.children("library")
    if len(libraries) != 1:
        raise SpecifyError(f"{path}: expected one library group, found {len(libraries)}")
    return libraries[0]


# TABLE POINT
def _numbers(text: str, where: str) -> list[float]:
    numbers = []
    for item in text.split(","):
        try:
            numbers.append(finite(item))
        except ValueError as error:
            raise SpecifyError(f"{where}: {error}") from None
    return numbers


def table_point(table: Group, where: str) -> float:
    for index in ("index_1", "index_2"):
        given = table.attribute(index)
        if given is not None and len(_numbers(",".join(given), f"{where} {index}")) != GRID:
            raise SpecifyError(f"{where}: {index} does not have {GRID} entries")
    rows = table.attribute("values")
    if not rows:
        raise SpecifyError(f"{where}: no values")
    matrix = [_numbers(row, f"{where} values") for row in rows]
    if len(matrix) != GRID or any(len(row) != GRID for row in matrix):
        raise SpecifyError(f"{where}: values are not {GRID} by {GRID}")
    value = matrix[POINT[0]][POINT[1]]
    if value < 0:
        raise SpecifyError(f"{where}: negative delay {value} at the grid point")
    return value


def table_entry(table: Group, where: str) -> Width:
    """Entry of a one-row table at the grid slew."""
    given = table.attribute("index_1")
    if given is not None and len(_numbers(",".join(given), f"{where} index_1")) != GRID:
        raise SpecifyError(f"{where}: index_1 does not have {GRID} entries")
    rows = table.attribute("values")
    if not rows or len(rows) != 1:
        raise SpecifyError(f"{where}: values are not one row")
    values = _numbers(rows[0], f"{where} values")
    if len(values) != GRID:
        raise SpecifyError(f"{where}: values are not {GRID} entries")
    if min(values) <= 0:
        raise SpecifyError(f"{where}: a width is not positive")
    return Width(values[POINT[0]], min(values), max(values))


def find_cell(library: Group, cell: str) -> Group:
    unit = library.attribute("time_unit")
    if unit is not None and unit.replace(" ", "") != "1ns":
        raise SpecifyError(f"library time_unit is {unit}, not 1ns")
    found = [group for group in library.children("cell") if group.args == [cell]]
    if not found:
        raise SpecifyError(f"no cell {cell} in the Liberty")
    if len(found) > 1:
        raise SpecifyError(f"cell {cell} appears {len(found)} times in the Liberty")
    return found[0]


def pulse_widths(library: Group, cell: str) -> dict[tuple[str, str], Width]:
    """Minimum pulse width by (pin, opening edge) from the min_pulse_width groups of input pins."""
    widths = {}
    for pin in find_cell(library, cell).children("pin"):
        if pin.attribute("direction") in OUTPUTS:
            continue
        name = pin.args[0]
        for timing in pin.children("timing"):
            if timing.attribute("timing_type") != "min_pulse_width":
                continue
            related = timing.attribute("related_pin")
            if related not in (None, name):
                raise SpecifyError(f"{cell}: the pulse width of {name} is related to {related}")
            for kind, edge in PULSES.items():
                for table in timing.children(kind):
                    if (name, edge) in widths:
                        raise SpecifyError(f"{cell}: {name} has two {kind} tables")
                    widths[(name, edge)] = table_entry(table, f"{cell} {name} {kind}")
    return widths


def path_delays(library: Group, cell: str) -> dict[tuple[str, str], ModulePath]:
    # Slowest value at the grid point over every timing group of a path
    delays: dict[tuple[str, str], ModulePath] = {}
    for pin in find_cell(library, cell).children("pin"):
        if pin.attribute("direction") not in OUTPUTS:
            continue
        output = pin.args[0]
        for timing in pin.children("timing"):
            related = timing.attribute("related_pin")
            if not related:
                raise SpecifyError(f"{cell}: a timing group of {output} has no related_pin")
            sense = timing.attribute("timing_sense")
            if sense is not None and sense not in SENSES:
                raise SpecifyError(f"{cell}: {related} => {output} has timing_sense {sense!r}, not one of {', '.join(SENSES)}")
            for source in related.split():
                path = delays.setdefault((source, output), ModulePath())
                for edge, kind in EDGES.items():
                    for table in timing.children(kind):
                        value = table_point(table, f"{cell} {source} => {output} {kind}")
                        slowest = getattr(path, edge)
                        setattr(path, edge, value if slowest is None else max(slowest, value))
                        path.senses.add(sense)
    if not delays:
        raise SpecifyError(f"{cell}: no delay arc on any output pin")

    for (source, output), path in delays.items():
        try:
            path_line(source, output, path)
        except SpecifyError as error:
            raise SpecifyError(f"{cell}: {error}") from None
    return delays


# MODEL
def path_line(source: str, output: str, path: ModulePath) -> str:
    where = f"{source} => {output}"
    edges = path.edges()
    if len(edges) == 2:
        return f"({where}) = ({path.rise:.3f}, {path.fall:.3f});"
    if not edges:
        raise SpecifyError(f"{where} has no cell_rise or cell_fall table")

    # One output edge only, so the path is edge-sensitive and its input edge follows from the sense
    kind = EDGES[edges[0]]
    if None in path.senses or not path.senses:
        raise SpecifyError(f"{where} has only {kind}, from a timing group without timing_sense")
    if len(path.senses) > 1:
        raise SpecifyError(f"{where} has only {kind}, from timing groups of senses {', '.join(sorted(path.senses))}")
    polarity = SENSES[next(iter(path.senses))]
    if polarity is None:
        raise SpecifyError(f"{where} has only {kind} and is non_unate")
    rising_input = (edges[0] == "rise") == (polarity == "+")
    edge = "posedge" if rising_input else "negedge"
    return f"({edge} {source} => ({output} {polarity}: {source})) = {getattr(path, edges[0]):.3f};"


def width_line(pin: str, edge: str, width: Width) -> str:
    """$width check, rounded no further than its table's range allows."""
    for digits in (3, 6):
        text = f"{width.value:.{digits}f}"
        if width.low <= float(text) <= width.high:
            return f"$width({edge} {pin}, {text});"
    raise SpecifyError(f"{pin}: pulse width {width.value} cannot be written inside its table's range")


def specify_block(delays: dict[tuple[str, str], ModulePath], widths: dict[tuple[str, str], Width] | None = None) -> str:
    lines = ["    specify"]
    for source, output in sorted(delays, key=lambda path: (path[1], path[0])):
        lines.append("        " + path_line(source, output, delays[(source, output)]))
    for pin, edge in sorted(widths or {}):
        lines.append("        " + width_line(pin, edge, widths[(pin, edge)]))
    lines.append("    endspecify")
    return "\n".join(lines) + "\n"


def model_text(model: str, cell: str, delays: dict[tuple[str, str], ModulePath], source: str = "model",
               widths: dict[tuple[str, str], Width] | None = None) -> str:
    first = model.split("\n", 1)[0]
    if not first.startswith("//") or GENERATOR not in first:
        raise SpecifyError(f"{source}: the first line must name {GENERATOR}")
    if not TIMESCALE.search(model):
        raise SpecifyError(f"{source}: specify values are in ns, so the model needs `timescale 1ns / 1ps")
    modules = re.findall(r"^\s*module\s+(\w+)", model, re.M)
    if modules != [cell]:
        raise SpecifyError(f"{source}: expected the single module {cell}, found {modules or 'none'}")
    block = specify_block(delays, widths)

    # Replace an existing block, else place one before endmodule
    blocks = SPECIFY.findall(model)
    openings = re.findall(r"^[ \t]*specify\b", model, re.M)
    if len(blocks) > 1 or len(openings) != len(blocks):
        raise SpecifyError(f"{source}: expected at most one specify ... endspecify block")
    if blocks:
        return SPECIFY.sub(lambda match: block, model)
    endings = list(re.finditer(r"^[ \t]*endmodule\b", model, re.M))
    if len(endings) != 1:
        raise SpecifyError(f"{source}: expected one endmodule")
    at = endings[0].start()
    return model[:at] + "\n" + block + model[at:]


def write_model(liberty: pathlib.Path, model: pathlib.Path, out: pathlib.Path, cell: str | None = None) -> None:
    model = pathlib.Path(model)
    cell = cell or model.stem
    if not model.is_file():
        raise SpecifyError(f"{model}: no such model")
    library = read_liberty(liberty)
    delays = path_delays(library, cell)
    text = model_text(model.read_text(), cell, delays, str(model), pulse_widths(library, cell))
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


def main() -> None:
    parser = argparse.ArgumentParser(description="Write a Verilog model's specify block from a Liberty file.")
    parser.add_argument("liberty", type=pathlib.Path)
    parser.add_argument("model", type=pathlib.Path, help="hand-written model, cells/CELL.v")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--cell", help="default: the model's file name")
    arguments = parser.parse_args()
    try:
        write_model(arguments.liberty, arguments.model, arguments.out, arguments.cell)
    except SpecifyError as error:
        sys.exit(f"specify: {error}")


if __name__ == "__main__":
    main()
