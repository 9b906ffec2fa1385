import argparse
import pathlib

from interlockcells.cells.c2 import c2_1, c2_2, c2p_1, c2rn_1
from interlockcells.cells.c2wk import c2wk_1
from interlockcells.cells.mutex import mutex2_1

GENERATORS = {"c2_1": c2_1, "c2_2": c2_2, "c2p_1": c2p_1, "c2rn_1": c2rn_1, "c2wk_1": c2wk_1, "mutex2_1": mutex2_1}


def main() -> None:
    parser = argparse.ArgumentParser(description="Write the GDS of each cell.")
    parser.add_argument("cells", nargs="*", default=sorted(GENERATORS))
    parser.add_argument("--out", default="build/gds")
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        if name not in GENERATORS:
            raise SystemExit(f"unknown cell {name}")
        component = GENERATORS[name]()
        component.flatten()
        component.write_gds(out / f"{name}.gds")


if __name__ == "__main__":
    main()
