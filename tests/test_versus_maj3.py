import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest

from interlockcells.characterise import bench
from interlockcells.characterise.corners import corner
from interlockcells.views.specify import read_liberty

ROOT = Path(__file__).resolve().parents[1]

# DEVICE CAPACITANCE
# Zero-bias values from the sky130A tt model cards, bin for W 0.42 um and L 0.15 um
# (toxe, cgso plus cf, cjs, cjsws, cjswgs), in F/m2 and F/m.
EPSILON_OXIDE = 3.9 * 8.854e-12


@dataclass(frozen=True)
class Device:
    oxide: float  # m
    overlap: float  # F/m, each side
    bottom: float  # F/m2
    side: float  # F/m
    gate_side: float  # F/m


DEVICES = {
    "sky130_fd_pr__nfet_01v8": Device(4.148e-9, 2.449e-10 + 1.4e-12, 1.35e-3, 3.67e-11, 2.38e-10),
    "sky130_fd_pr__pfet_01v8_hvt": Device(4.23e-9, 5.93e-11 + 1.2e-11, 7.43e-4, 9.24e-11, 2.47e-10),
}

# A stack midpoint is charged through a pass device, so it stops about one
# threshold short of the rail.
THRESHOLD = 0.6  # V

# Nodes that the cycle moves rail to rail, and stack midpoints that it charges
# once from VPWR. c2_1 charges n2 on the B rise and p2 on the A fall, and only
# kicks n1 and p1. In maj3_1 with X on C, each of the three series pairs has
# its midpoints charged once a cycle.
SWITCHING = {
    "c2_1": (("Y", "x"), ("n2", "p2")),
    "sky130_fd_sc_hd__maj3_1": (
        ("X", "C", "a_27_47"),
        ("a_109_47", "a_265_47", "a_421_47", "a_109_341", "a_265_341", "a_421_341"),
    ),
}


def node_capacitance(text: str) -> dict[str, float]:
    """Gate, junction and wiring capacitance on each net of an extracted netlist, in F."""
    total: dict[str, float] = {}
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].upper().startswith("X") and len(words) > 6:
            drain, gate, source, _, model = words[1:6]
            values = dict(word.split("=") for word in words[6:])
            device = DEVICES[model]
            width, length = float(values["w"]) * 1e-6, float(values["l"]) * 1e-6
            total[gate] = total.get(gate, 0) + width * length * EPSILON_OXIDE / device.oxide + 2 * width * device.overlap
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                junction = (
                    float(values[area]) * 1e-12 * device.bottom
                    + (float(values[perimeter]) * 1e-6 - width) * device.side
                    + width * device.gate_side
                    + width * device.overlap
                )
                total[net] = total.get(net, 0) + junction
        elif words[0].startswith("Cw"):
            for net in words[1:3]:
                total[net] = total.get(net, 0) + float(words[3])
    return total


def hand_energy(cell: str, load: float, vdd: float) -> float:
    """C V^2 of one cycle, in J."""
    nets = node_capacitance((bench.EXTRACTED / f"{cell}.spice").read_text())
    full, partial = SWITCHING[cell]
    return vdd * vdd * (load + sum(nets[net] for net in full)) + vdd * (vdd - THRESHOLD) * sum(nets[net] for net in partial)


def deck_load() -> float:
    match = re.search(r"(?m)^\.param\s+cload\s*=\s*([\d.]+)f\s*$", bench.VERSUS_MAJ3.deck.read_text())
    assert match, "benches/versus_maj3.sp must set cload in fF"
    return float(match.group(1)) * 1e-15


# HAND CHECK AT TT 1.8 V

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return bench.run(bench.VERSUS_MAJ3, bench.point("tt"), runs=tmp_path_factory.mktemp("runs"))


@pytest.mark.parametrize("cell, figure", [("c2_1", "c2_energy_fj"), ("sky130_fd_sc_hd__maj3_1", "maj3_energy_fj")])
def test_energy_against_cv2(typical, cell, figure):
    vdd = corner("tt").vdd
    estimate = hand_energy(cell, deck_load(), vdd) * 1e15
    ratio = typical.figures[figure] / estimate
    assert 0.7 <= ratio <= 1.4, f"{cell}: bench {typical.figures[figure]:.2f} fJ, C V^2 {estimate:.2f} fJ"


def test_hand_check_catches_a_lost_load(typical):
    vdd = corner("tt").vdd
    without_load = (hand_energy("c2_1", deck_load(), vdd) - deck_load() * vdd * vdd) * 1e15
    assert not 0.7 <= typical.figures["c2_energy_fj"] / without_load <= 1.4


# SECOND SIMULATION OF THE DELAY
# The bench's c2_1 delay at tt 1.8 V is compared with the committed Liberty, which
# the characteriser took from other runs: A rising with B = 1 and A falling with B = 0.

def interpolate(index_1, index_2, rows, slew, load):
    """Bilinear value of a 7 by 7 table between its grid points."""
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= slew)
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= load)
    u = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    return (
        rows[i][j] * (1 - u) * (1 - v) + rows[i + 1][j] * u * (1 - v)
        + rows[i][j + 1] * (1 - u) * v + rows[i + 1][j + 1] * u * v
    )


def liberty_delay(edge: str, slew: float, load: float) -> float:
    library = read_liberty(ROOT / "lib" / "interlockcells__tt_025C_1v80.lib")
    cell = [group for group in library.children("cell") if group.args == ["c2_1"]][0]
    output = [pin for pin in cell.children("pin") if pin.args == ["Y"]][0]
    timing = [group for group in output.children("timing") if group.attribute("related_pin") == "A"][0]
    table = timing.children(edge)[0]

    def numbers(text):
        return [float(item) for item in text.split(",")]

    rows = [numbers(row) for row in table.attribute("values")]
    return interpolate(numbers(",".join(table.attribute("index_1"))), numbers(",".join(table.attribute("index_2"))), rows, slew, load)


def deck_slew() -> float:
    """20-80% slew of the bench's ramp at tt, in ns (tramp is tphase/100, tphase 5 ns from 1.6 V up)."""
    return 0.6 * 5.0 / 100


def test_interpolation_of_a_known_plane():
    axis = [0.0, 1.0, 3.0]
    rows = [[2 * a + 5 * b for b in axis] for a in axis]
    assert interpolate(axis, axis, rows, 2.0, 0.5) == pytest.approx(6.5)


def test_delay_against_liberty(typical):
    load = deck_load() * 1e12
    rise = liberty_delay("cell_rise", deck_slew(), load)
    fall = liberty_delay("cell_fall", deck_slew(), load)
    ratio = typical.figures["c2_delay_ns"] / ((rise + fall) / 2)
    assert 0.8 <= ratio <= 1.25, f"bench {typical.figures['c2_delay_ns']:.4f} ns, Liberty rise {rise:.4f} fall {fall:.4f} ns"


def test_run_folder_is_named_by_label(typical):
    assert typical.label == "tt_025C_1v80"
    assert typical.deck.parent.name == "tt_025C_1v80"
    assert typical.deck.read_text().startswith("c2_1 beside")


# PARSER

def test_good_log(cases):
    figures = bench.read_figures((cases / "bench" / "good.log").read_text(), "good.sp", bench.VERSUS_MAJ3.figures)
    assert figures["energy_ratio"] == pytest.approx(0.8966754)
    assert set(figures) == set(bench.VERSUS_MAJ3.figures)


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing_figure", "no figure leakage_ratio"),
        ("garbled_value", "energy_ratio '8.96675q-01' is not a number"),
        ("nan_value", "delay_ratio 'nan' is not a finite number"),
        ("error_line", "ngspice: Error: measure  maj3_rise_s"),
        ("printed_twice", "c2_delay_ns printed 2 times"),
    ],
)
def test_bad_log_fails(cases, case, message):
    with pytest.raises(bench.BenchError, match=re.escape(f"{case}.sp: {message}")):
        bench.read_figures((cases / "bench" / f"{case}.log").read_text(), f"{case}.sp", bench.VERSUS_MAJ3.figures)


def test_error_on_stderr_fails(cases):
    output = (cases / "bench" / "good.log").read_text()
    with pytest.raises(bench.BenchError, match="ngspice: Error: unknown subckt"):
        bench.read_figures(output, "good.sp", bench.VERSUS_MAJ3.figures, errors="Error: unknown subckt: x1 a 0 nokit_cell")


# RUNNER

@pytest.mark.parametrize("case", ["unknown_cell", "ignored_line"])
def test_failed_run_raises(cases, tmp_path, case):
    deck = tmp_path / f"{case}.sp"
    shutil.copy(cases / "bench" / f"{case}.sp", deck)
    with pytest.raises(bench.BenchError, match=f"{case}.sp"):
        output, errors = bench.simulate(deck)
        bench.read_figures(output, deck.name, ("anything",), errors)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no extracted netlist .*nokit"):
        bench.write_deck(bench.Bench("versus_maj3", ("nokit_cell",), ()), bench.point("tt"), tmp_path, extracted=tmp_path)


def test_supply_goes_after_the_body(tmp_path):
    deck = bench.write_deck(bench.VERSUS_MAJ3, bench.point("ss", 0.4), tmp_path)
    lines = deck.read_text().split("\n")
    assert deck.parent == tmp_path
    assert lines[-3:] == [".param vdd=0.4", ".end", ""]
    assert any(line.endswith(" ss") and line.startswith(".lib") for line in lines)
    assert ".temp 100" in lines
    assert any("gmin=1e-15" in line for line in lines)


def test_point_label():
    assert bench.run_folder(bench.VERSUS_MAJ3, bench.point("tt", 0.4)).name == "tt_025C_0v40"
    assert bench.run_folder(bench.VERSUS_MAJ3, bench.point("ss")).name == "ss_100C_1v60"


def test_read_run_without_a_run_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no run at"):
        bench.read_run(bench.VERSUS_MAJ3, bench.point("tt"), runs=tmp_path)
