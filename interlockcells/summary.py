import argparse
import os
import pathlib

from interlockcells.characterise import bench
from interlockcells.views.lef import lef_size

KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
NEAREST = {"c2_1": "sky130_fd_sc_hd__maj3_1"}

# VERSUS MAJ3_1
VERSUS_POINTS = (("tt", None), ("tt", 0.4))  # corner, supply (None for the corner's own)
VERSUS_ROWS = (
    ("delay (ns)", "c2_delay_ns", "maj3_delay_ns", "delay_ratio"),
    ("energy (fJ)", "c2_energy_fj", "maj3_energy_fj", "energy_ratio"),
    ("leakage (pW)", "c2_leakage_pw", "maj3_leakage_pw", "leakage_ratio"),
)
RATIO_TOLERANCE = 1e-3


def versus_rows(cell_area: float, kit_area: float, figures: dict[str, float]) -> list[tuple[str, float, float, float]]:
    """Area, delay, energy and leakage of c2_1 and maj3_1 at one point, with their ratios."""
    rows = [("area (um2)", cell_area, kit_area, cell_area / kit_area)]
    for title, ours, kit, ratio in VERSUS_ROWS:
        missing = [name for name in (ours, kit, ratio) if name not in figures]
        if missing:
            raise ValueError(f"versus_maj3 lacks {', '.join(missing)}")
        expected = figures[ours] / figures[kit]
        if abs(figures[ratio] - expected) > RATIO_TOLERANCE * abs(expected):
            raise ValueError(f"versus_maj3 prints {ratio} = {figures[ratio]:g}, but {ours} / {kit} is {expected:g}")
        rows.append((title, figures[ours], figures[kit], figures[ratio]))
    return rows


def versus_table(cell: str, kit: str, cell_area: float, kit_area: float, columns: list[tuple[str, pathlib.Path, dict]]) -> list[str]:
    """One block of columns (cell, kit cell, ratio) for each (label, deck, figures) in columns."""
    if not columns:
        raise ValueError("no bench runs to tabulate")
    blocks = [versus_rows(cell_area, kit_area, figures) for _, _, figures in columns]
    short = kit.removeprefix("sky130_fd_sc_hd__")
    heads = [heading for label, _, _ in columns for heading in (f"{label} {cell}", f"{label} {short}", "ratio")]
    widths = [max(len(heading), 9) for heading in heads]
    lines = [
        f"{cell} against {kit} with its output fed back to C",
        "| figure       | " + " | ".join(f"{heading:>{width}}" for heading, width in zip(heads, widths)) + " |",
        f"|{'-' * 14}|" + "".join(f"{'-' * (width + 2)}|" for width in widths),
    ]
    for index, (title, *_) in enumerate(blocks[0]):
        values = [value for block in blocks for value in block[index][1:]]
        lines.append(f"| {title:12} | " + " | ".join(f"{value:>{width}.4g}" for value, width in zip(values, widths)) + " |")
    lines += [f"{label}: {deck}" for label, deck, _ in columns]
    return lines


def main() -> None:
    parser = argparse.ArgumentParser(description="Print each cell's area beside the kit's nearest cell.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--versus", action="store_true", help="also print c2_1 against maj3_1 from the bench runs")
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
    cell, kit = bench.VERSUS_MAJ3.cells
    width, height = lef_size((pathlib.Path(lef) / f"{cell}.lef").read_text(), cell)
    kit_width, kit_height = lef_size(kit_text, kit)
    columns = []
    for name, vdd in VERSUS_POINTS:
        result = bench.read_run(bench.VERSUS_MAJ3, bench.point(name, vdd))
        columns.append((result.label, result.deck.relative_to(bench.ROOT), result.figures))
    print()
    print("\n".join(versus_table(cell, kit, width * height, kit_width * kit_height, columns)))


if __name__ == "__main__":
    main()
