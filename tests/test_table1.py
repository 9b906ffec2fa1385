import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from interlockcells.characterise import bench
from test_versus_maj3 import deck_load, node_capacitance

VDD = 0.4  # V

# HAND ENERGY
# Below threshold no channel forms, so a gate sees its oxide in series with the
# depletion layer, Cox (n - 1)/n, a third of Cox for the kit's n of about 1.5.
# An operating point gives 0.155 fF over the channel of a 0.42 by 0.15 um nfet
# between 0 and 0.4 V, against 0.175 fF by this rule.
CHANNEL = 1 / 3

# Nodes that swing the full supply once a cycle, and stack midpoints that share
# charge with the storage node through a device below threshold, which moves
# them by about half the supply within a phase.
SWITCHING = {
    "c2_1": (("Y", "x"), ("n1", "p1")),
    "sky130_fd_sc_hd__maj3_1": (("X", "C", "a_27_47"), ("a_109_47", "a_109_341", "a_421_341")),
    "dynamic_c2": (("Y", "x"), ("n1",)),
}
PREFIX = {cell: prefix for prefix, cell in bench.TABLE_I.rows}

# Short-circuit current while a gate moves for tens of microseconds, and the
# cycle's leakage, come on top of C V^2. The lower bound allows for the hand's
# zero-bias junctions.
ENERGY_BAND = (0.95, 1.3)
QUIET_SHARE = 0.1
CHARGE_TOLERANCE = 0.02


def cell_netlist(cell: str) -> Path:
    cases = [bench.CASES / case for case in bench.TABLE1.cases if Path(case).stem == cell]
    return cases[0] if cases else bench.netlist(cell)


def hand_energy(cell: str, load: float) -> float:
    """C V^2 of one bench cycle, in J."""
    nets = node_capacitance(cell_netlist(cell).read_text(), CHANNEL)
    full, midpoints = SWITCHING[cell]
    return VDD * VDD * (load + sum(nets[net] for net in full)) + VDD * VDD / 2 * sum(nets[net] for net in midpoints)


# RAW DATA

def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of an ngspice ASCII raw file, by name."""
    header, _, values = path.read_text().partition("\nValues:\n")
    count = re.search(r"(?m)^No\. Points:\s*(\d+)", header)
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", header)
    assert count and names and values, f"{path.name} is not an ASCII raw file"
    numbers = np.array(values.split(), dtype=float).reshape(int(count.group(1)), len(names) + 1)
    return {name: numbers[:, index + 1] for index, name in enumerate(names)}


def supply_charge(raw: dict[str, np.ndarray], prefix: str, start: float, end: float) -> float:
    """Charge drawn from a cell's supply between two times, in C."""
    time, current = raw["time"], -raw[f"i(v{prefix})"]
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    edges = np.interp([start, end], time, current)
    return float(np.trapezoid(np.concatenate(([edges[0]], current[inside], [edges[1]])), times))


# RUN AT TT 0.4 V

@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return bench.run(bench.TABLE1, bench.point("tt", VDD), runs=tmp_path_factory.mktemp("table1"))


@pytest.fixture(scope="module")
def raw(run):
    return read_raw(run.deck.parent / "table1.raw")


def cycle(run) -> tuple[float, float]:
    return run.figures["cycle_start_us"] * 1e-6, run.figures["cycle_end_us"] * 1e-6


@pytest.mark.parametrize("cell", SWITCHING)
def test_energy_against_cv2(run, cell):
    figure = run.figures[f"{PREFIX[cell]}_energy_fj"]
    estimate = hand_energy(cell, deck_load(bench.TABLE1)) * 1e15
    low, high = ENERGY_BAND
    assert low <= figure / estimate <= high, f"{cell}: bench {figure:.3f} fJ, C V^2 {estimate:.3f} fJ"


def test_hand_check_catches_a_lost_load(run):
    load = deck_load(bench.TABLE1)
    without_load = (hand_energy("c2_1", load) - load * VDD * VDD) * 1e15
    low, high = ENERGY_BAND
    assert not low <= run.figures["c2_energy_fj"] / without_load <= high


@pytest.mark.parametrize("cell", SWITCHING)
def test_quiet_phases_draw_little(run, raw, cell):
    """Twice the charge of the second half of every phase bounds the cycle's leakage."""
    start, end = cycle(run)
    phase = (end - start) / 4
    quiet = sum(supply_charge(raw, PREFIX[cell], start + k * phase, start + (k + 0.5) * phase) for k in range(4))
    share = 2 * VDD * quiet * 1e15 / run.figures[f"{PREFIX[cell]}_energy_fj"]
    assert 0 < share < QUIET_SHARE, f"{cell}: leakage bound {share:.1%} of the cycle's energy"


@pytest.mark.parametrize("cell", SWITCHING)
def test_mean_current_against_charge_over_time(run, raw, cell):
    start, end = cycle(run)
    integrated = supply_charge(raw, PREFIX[cell], start, end) / (end - start) * 1e12
    figure = run.figures[f"{PREFIX[cell]}_current_pa"]
    assert figure == pytest.approx(integrated, rel=CHARGE_TOLERANCE), f"{cell}: {figure:.4f} pA, Q/T {integrated:.4f} pA"


@pytest.mark.parametrize("cell", SWITCHING)
def test_energy_against_charge(run, raw, cell):
    start, end = cycle(run)
    integrated = VDD * supply_charge(raw, PREFIX[cell], start, end) * 1e15
    figure = run.figures[f"{PREFIX[cell]}_energy_fj"]
    assert figure == pytest.approx(integrated, rel=CHARGE_TOLERANCE), f"{cell}: {figure:.4f} fJ, V Q {integrated:.4f} fJ"


@pytest.mark.parametrize("cell", SWITCHING)
def test_delay_and_edp(run, cell):
    figures = {name.split("_", 1)[1]: value for name, value in run.figures.items() if name.startswith(f"{PREFIX[cell]}_")}
    assert figures["delay_ns"] == pytest.approx((figures["rise_ns"] + figures["fall_ns"]) / 2)
    assert figures["edp_pj_ns"] == pytest.approx(figures["energy_fj"] * figures["delay_ns"] * 1e-3)


def test_unbuilt_cells_print_no_row(run):
    assert run.unbuilt == bench.unbuilt(bench.TABLE1)
    for prefix, cell in bench.TABLE_I.rows:
        printed = [name for name in run.figures if name.startswith(f"{prefix}_")]
        assert printed == ([] if cell in run.unbuilt else list(bench.TABLE_I.row(prefix)))


def test_run_folder_is_named_by_label(run):
    assert run.deck.parent.name == "tt_025C_0v40"
    assert run.deck.read_text().startswith("C-elements of the paper's Table I")


# DECK

def test_every_cell_has_the_same_stimulus_and_load():
    text = bench.TABLE1.deck.read_text()
    assert deck_load(bench.TABLE1) == pytest.approx(5e-15)
    assert len(re.findall(r"(?m)^v[ab] [ab] 0 pwl", text)) == 2
    for prefix, cell in bench.TABLE_I.rows:
        if cell in bench.TABLE1.pending:
            continue
        assert re.search(rf"(?m)^x{prefix} a b .* vpwr_{prefix} vpwr_{prefix} y{prefix} {cell}$", text), cell
        assert re.search(rf"(?m)^v{prefix} vpwr_{prefix} 0 \{{vdd\}}$", text), cell
        assert re.search(rf"(?m)^cload_{prefix} y{prefix} 0 \{{cload\}}$", text), cell


def test_transient_is_bounded():
    control = bench.TABLE1.deck.read_text().split(".control")[1]
    assert "set num_threads=1" in control
    assert re.search(r"(?m)^stop after \d+\n(.*\n)*?^run$", control)


def test_deck_copy_takes_the_project_gmin(tmp_path):
    deck = bench.write_deck(bench.TABLE1, bench.point("tt", VDD), tmp_path)
    text = deck.read_text()
    assert ".options gmin=1e-15" in text
    assert f'.include "{bench.CASES / "dynamic_c2" / "dynamic_c2.spice"}"' in text
    assert text.endswith(".param vdd=0.4\n.end\n")


# CELLS NOT DRAWN YET

def extracted(folder: Path, cells: tuple[str, ...]) -> Path:
    """A netlist folder with the bench's own cells and an empty stand-in for any other."""
    for cell in cells:
        if cell in bench.TABLE1.cells:
            shutil.copy(bench.EXTRACTED / f"{cell}.spice", folder)
        else:
            (folder / f"{cell}.spice").write_text(f".subckt {cell} A B VGND VNB VPB VPWR Y\n.ends\n")
    return folder


def test_pending_cell_without_netlist_is_not_built(cases, tmp_path):
    folder = extracted(tmp_path, bench.TABLE1.cells)
    assert bench.unbuilt(bench.TABLE1, folder) == ("c2wk_1",)
    assert "c2wk_1.spice" not in bench.write_deck(bench.TABLE1, bench.point("tt", VDD), tmp_path / "run", folder).read_text()
    figures = read_case(cases, "good", bench.TABLE1.expected(("c2wk_1",)))
    assert not [name for name in figures if name.startswith("c2wk_")]


def test_drawn_pending_cell_must_print_its_row(cases, tmp_path):
    folder = extracted(tmp_path, (*bench.TABLE1.cells, "c2wk_1"))
    assert bench.unbuilt(bench.TABLE1, folder) == ()
    assert "c2wk_1.spice" in bench.write_deck(bench.TABLE1, bench.point("tt", VDD), tmp_path / "run", folder).read_text()
    with pytest.raises(bench.BenchError, match="good.sp: no figure c2wk_rise_ns"):
        read_case(cases, "good", bench.TABLE1.expected(()))


# PARSER

def read_case(cases: Path, case: str, figures: tuple[str, ...]) -> dict[str, float]:
    log = cases / "bench" / "table1" / f"{case}.log"
    return bench.read_figures(log.read_text(), f"{case}.sp", figures)


def test_good_log(cases):
    figures = read_case(cases, "good", bench.TABLE1.expected(("c2wk_1",)))
    assert figures["maj3_delay_ns"] == pytest.approx(44645.01)
    assert len(figures) == 3 * len(bench.TABLE_I.quantities) + 2


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing_figure", "no figure maj3_current_pa"),
        ("garbled_value", "dynamic_energy_fj '1.17a4225e+00' is not a number"),
        ("error_line", "ngspice: Error: Y of maj3 did not settle in phase 0 of the second cycle"),
    ],
)
def test_bad_log_fails(cases, case, message):
    with pytest.raises(bench.BenchError, match=re.escape(f"{case}.sp: {message}")):
        read_case(cases, case, bench.TABLE1.expected(("c2wk_1",)))


def test_read_run_without_a_run_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no run at"):
        bench.read_run(bench.TABLE1, bench.point("tt", VDD), runs=tmp_path)
