import argparse
import os
import pathlib

from interlockcells.characterise import bench
from interlockcells.views.lef import lef_size

KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
NEAREST = {"c2_1": "sky130_fd_sc_hd__maj3_1", "c2p_1": "sky130_fd_sc_hd__o21a_1"}

# AGAINST THE KIT
VERSUS_BENCHES = (bench.VERSUS_MAJ3, bench.VERSUS_O21A)
VERSUS_POINTS = (("tt", None), ("tt", 0.4))  # corner, supply (None for the corner's own)
RATIO_TOLERANCE = 1e-3

Row = tuple[str, float | None, float | None, float]


def arc_title(arc: str) -> str:
    """Row title of an arc figure, e.g. a_fall_b0 as 'A fall, B = 0 (ns)'."""
    pin, edge, side = arc.split("_")
    return f"{pin.upper()} {edge}, {side[0].upper()} = {side[1:]} (ns)"


def checked_ratio(name: str, figures: dict[str, float], ours: str, kit: str, ratio: str) -> tuple[float, float, float]:
    """Our figure, the kit's and the printed ratio, which must be the one over the other."""
    missing = [figure for figure in (ours, kit, ratio) if figure not in figures]
    if missing:
        raise ValueError(f"{name} lacks {', '.join(missing)}")
    expected = figures[ours] / figures[kit]
    if abs(figures[ratio] - expected) > RATIO_TOLERANCE * abs(expected):
        raise ValueError(f"{name} prints {ratio} = {figures[ratio]:g}, but {ours} / {kit} is {expected:g}")
    return figures[ours], figures[kit], figures[ratio]


def versus_rows(run: bench.Bench, cell_area: float, kit_area: float, figures: dict[str, float]) -> list[Row]:
    """Area, each arc's delay, the slowest ratio, energy and leakage of our cell and the kit's at one point."""
    versus = run.versus
    rows: list[Row] = [("area (um2)", cell_area, kit_area, cell_area / kit_area)]
    for arc in versus.arcs:
        rows.append((arc_title(arc), *checked_ratio(run.name, figures, *versus.arc(arc))))

    if "delay_ratio" not in figures:
        raise ValueError(f"{run.name} lacks delay_ratio")
    slowest = max(row[3] for row in rows[1:])
    if abs(figures["delay_ratio"] - slowest) > RATIO_TOLERANCE * slowest:
        raise ValueError(f"{run.name} prints delay_ratio = {figures['delay_ratio']:g}, but the slowest arc ratio is {slowest:g}")
    rows.append(("slowest arc", None, None, figures["delay_ratio"]))

    energy = (f"{versus.ours}_energy_fj", f"{versus.kit}_energy_fj", "energy_ratio")
    leakage = (f"{versus.ours}_leakage_pw", f"{versus.kit}_leakage_pw", "leakage_ratio")
    rows.append(("energy (fJ)", *checked_ratio(run.name, figures, *energy)))
    rows.append(("leakage (pW)", *checked_ratio(run.name, figures, *leakage)))
    return rows


def versus_table(run: bench.Bench, cell_area: float, kit_area: float, columns: list[tuple[str, pathlib.Path, dict]]) -> list[str]:
    """One block of columns (cell, kit cell, ratio) for each (label, deck, figures) in columns."""
    if not columns:
        raise ValueError("no bench runs to tabulate")
    cell, kit = run.cells
    blocks = [versus_rows(run, cell_area, kit_area, figures) for _, _, figures in columns]
    short = kit.removeprefix("sky130_fd_sc_hd__")
    heads = [heading for label, _, _ in columns for heading in (f"{label} {cell}", f"{label} {short}", "ratio")]
    widths = [max(len(heading), 9) for heading in heads]
    title_width = max(len(row[0]) for row in blocks[0])
    lines = [
        f"{cell} against {kit} with X fed back to {run.versus.feedback}",
        f"| {'figure':{title_width}} | " + " | ".join(f"{heading:>{width}}" for heading, width in zip(heads, widths)) + " |",
        f"|{'-' * (title_width + 2)}|" + "".join(f"{'-' * (width + 2)}|" for width in widths),
    ]
    for index, (title, *_) in enumerate(blocks[0]):
        values = [value for block in blocks for value in block[index][1:]]
        cells = [" " * width if value is None else f"{value:>{width}.4g}" for value, width in zip(values, widths)]
        lines.append(f"| {title:{title_width}} | " + " | ".join(cells) + " |")
    lines += [f"{label}: {deck}" for label, deck, _ in columns]
    return lines


def main() -> None:
    parser = argparse.ArgumentParser(description="Print each cell's area beside the kit's nearest cell.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--versus", action="store_true", help="also print c2_1 and c2p_1 against the kit from the bench runs")
    arguments = parser.parse_args()
    kit = (pathlib.Path(os.environ["PDK_ROOT"]) / KIT_LEF).read_text()

    print("Area from build/lef against the kit's LEF.")
    print(f"| {'cell':10} | {'um2':>6} | {'kit cell':26} | {'um2':>6} | {'ratio':>5} |")
    print(f"|{'-' * 12}|{'-' * 8}|{'-' * 28}|{'-' * 8}|{'-' * 7}|")
    for cell in arguments.cells:
        width, height = lef_size((pathlib.Path(arguments.lef) / f"{cell}.lef").read_text(), cell)
        area = width * height
        nearest = NEAREST.get(cell)
        if nearest is None:
            print(f"| {cell:10} | {area:6.2f} | {'(none named)':26} | {'':>6} | {'':>5} |")
            continue
        kit_width, kit_height = lef_size(kit, nearest)
        kit_area = kit_width * kit_height
        print(f"| {cell:10} | {area:6.2f} | {nearest:26} | {kit_area:6.2f} | {area / kit_area:5.2f} |")

    if arguments.versus:
        print_versus(arguments.lef, kit)


def print_versus(lef: str, kit_text: str) -> None:
    for run in VERSUS_BENCHES:
        cell, kit = run.cells
        width, height = lef_size((pathlib.Path(lef) / f"{cell}.lef").read_text(), cell)
        kit_width, kit_height = lef_size(kit_text, kit)
        columns = []
        for name, vdd in VERSUS_POINTS:
            result = bench.read_run(run, bench.point(name, vdd))
            columns.append((result.label, result.deck.relative_to(bench.ROOT), result.figures))
        print()
        print("\n".join(versus_table(run, width * height, kit_width * kit_height, columns)))


if __name__ == "__main__":
    main()
