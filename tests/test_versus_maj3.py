import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from interlockcells.characterise import bench
from interlockcells.characterise.corners import corner
from interlockcells.characterise.function import FUNCTIONS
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

# The bench's cycle raises the output twice, and with it the storage node and
# the kit cell's fed-back input. Stack midpoints are charged from VPWR the
# number of times given, as traced through the eight edges of each deck.
OUTPUT_RISES = 2
SWITCHING = {
    "c2_1": (("Y", "x"), {"n1": 1, "n2": 1, "p1": 1, "p2": 1}),
    "sky130_fd_sc_hd__maj3_1": (
        ("X", "C", "a_27_47"),
        {"a_109_47": 2, "a_265_47": 1, "a_421_47": 1, "a_109_341": 2, "a_265_341": 1, "a_421_341": 1},
    ),
    "c2p_1": (("Y", "x"), {"n1": 1, "p1": 1}),
    "sky130_fd_sc_hd__o21a_1": (("X", "A2", "a_79_21"), {"a_382_297": 2, "a_297_47": 1}),
}


def node_capacitance(text: str, channel: float = 1) -> dict[str, float]:
    """Gate, junction and wiring capacitance on each net of a netlist, in F.

    channel is the share of the oxide capacitance over the channel that a gate
    sees. A device without diffusion areas has only its gate-edge junction.
    """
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
            oxide = channel * width * length * EPSILON_OXIDE / device.oxide
            total[gate] = total.get(gate, 0) + oxide + 2 * width * device.overlap
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                junction = (
                    float(values.get(area, 0)) * 1e-12 * device.bottom
                    + max(float(values.get(perimeter, 0)) * 1e-6 - width, 0) * device.side
                    + width * device.gate_side
                    + width * device.overlap
                )
                total[net] = total.get(net, 0) + junction
        elif words[0][0] in "Cc" and len(words) >= 4:
            value = words[3].lower()
            farads = float(value[:-1]) * 1e-15 if value.endswith("f") else float(value)
            for net in words[1:3]:
                total[net] = total.get(net, 0) + farads
    return total


def hand_energy(cell: str, load: float, vdd: float) -> float:
    """C V^2 of one bench cycle, in J."""
    nets = node_capacitance((bench.EXTRACTED / f"{cell}.spice").read_text())
    full, partial = SWITCHING[cell]
    swing = OUTPUT_RISES * vdd * vdd * (load + sum(nets[net] for net in full))
    return swing + vdd * (vdd - THRESHOLD) * sum(count * nets[net] for net, count in partial.items())


def deck_load(run: bench.Bench) -> float:
    match = re.search(r"(?m)^\.param\s+cload\s*=\s*([\d.]+)f\s*$", run.deck.read_text())
    assert match, f"{run.deck.name} must set cload in fF"
    return float(match.group(1)) * 1e-15


# LIBERTY GRID POINT
# The bench is run once with its ramp and load on a point of the committed
# Liberty's grid, which the characteriser took from runs of its own.
GRID_SLEW = 0.0531329  # ns, 20-80%
GRID_LOAD = 0.003388671  # pF
GRID_SETTINGS = {"tramp": f"{GRID_SLEW / 0.6:.6g}n", "cload": f"{GRID_LOAD * 1e3:.7g}f"}
LIBERTY_TOLERANCE = 0.04


def liberty_delay(cell: str, pin: str, edge: str) -> float:
    """Table value of one arc at the grid point, in ns."""
    library = read_liberty(ROOT / "lib" / "interlockcells__tt_025C_1v80.lib")
    group = [group for group in library.children("cell") if group.args == [cell]][0]
    output = [pin for pin in group.children("pin") if pin.args == ["Y"]][0]
    timing = [timing for timing in output.children("timing") if timing.attribute("related_pin") == pin][0]
    table = timing.children(edge)[0]

    def numbers(words):
        return [float(item) for item in ",".join(words).split(",")]

    row = [index for index, value in enumerate(numbers(table.attribute("index_1"))) if value == pytest.approx(GRID_SLEW)]
    column = [index for index, value in enumerate(numbers(table.attribute("index_2"))) if value == pytest.approx(GRID_LOAD)]
    assert row and column, f"{cell} {pin} {edge}: the grid point is not on the table's axes"
    return numbers([table.attribute("values")[row[0]]])[column[0]]


# CRAFTED RUNS
# Our cell's output pfet or nfet is drawn longer, which makes its rise or its
# fall arcs a few times slower, so that the slowest ratio moves from one group
# of arcs to the other. A pfet at L = 1 um left Y of c2p_1 short of the rail
# within half a phase, so it takes 0.5 um.
WEAK_LENGTH = {"VPWR": 0.5, "VGND": 1}  # um


def weakened(text: str, rail: str) -> str:
    pattern = rf"(?m)^(X\d+ Y x {rail} .*) l=0\.15$"
    assert len(re.findall(pattern, text)) == 1, f"no single output device to {rail}"
    return re.sub(pattern, rf"\1 l={WEAK_LENGTH[rail]}", text)


def crafted(run: bench.Bench, rail: str, folder: Path) -> Path:
    ours, kit = run.cells
    folder.mkdir(parents=True)
    (folder / f"{ours}.spice").write_text(weakened((bench.EXTRACTED / f"{ours}.spice").read_text(), rail))
    shutil.copy(bench.EXTRACTED / f"{kit}.spice", folder / f"{kit}.spice")
    return folder


def statetable_arcs(run: bench.Bench) -> dict[str, bool]:
    """Each switching edge of our cell named as in the deck, with True where Y rises."""
    function = FUNCTIONS[run.cells[0]]
    arcs = {}
    for edge in function.edges():
        if not edge.switches:
            continue
        side = [f"{pin.lower()}{value}" for pin, value in zip(function.inputs, edge.vector) if pin != edge.pin]
        arcs["_".join([edge.pin.lower(), "rise" if edge.rising else "fall", *side])] = edge.output_rising
    return arcs


def bench_runs(run: bench.Bench, folder: Path) -> dict[str, bench.Result]:
    """The deck at tt as it stands, at the grid point and with each crafted cell, run side by side."""
    where = bench.point("tt")
    jobs = {
        "typical": dict(runs=folder / "typical"),
        "grid": dict(runs=folder / "grid", settings=GRID_SETTINGS),
        "slow_rise": dict(runs=folder / "slow_rise", extracted=crafted(run, "VPWR", folder / "weak_pfet")),
        "slow_fall": dict(runs=folder / "slow_fall", extracted=crafted(run, "VGND", folder / "weak_nfet")),
    }
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {name: pool.submit(bench.run, run, where, **options) for name, options in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def check_slowest_pick(run: bench.Bench, result: bench.Result, rising: bool) -> None:
    arcs = statetable_arcs(run)
    ratios = {arc: result.figures[run.versus.arc(arc)[2]] for arc in run.versus.arcs}
    slowest = max(ratios, key=ratios.get)
    slower = [arc for arc in ratios if arcs[arc] == rising]
    faster = [arc for arc in ratios if arcs[arc] != rising]
    assert min(ratios[arc] for arc in slower) > max(ratios[arc] for arc in faster), ratios
    assert arcs[slowest] == rising
    assert result.figures["delay_ratio"] == pytest.approx(ratios[slowest], rel=1e-6)


# RUNS AT TT 1.8 V

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return bench_runs(bench.VERSUS_MAJ3, tmp_path_factory.mktemp("versus_maj3"))


@pytest.mark.parametrize("cell, figure", [("c2_1", "c2_energy_fj"), ("sky130_fd_sc_hd__maj3_1", "maj3_energy_fj")])
def test_energy_against_cv2(runs, cell, figure):
    vdd = corner("tt").vdd
    estimate = hand_energy(cell, deck_load(bench.VERSUS_MAJ3), vdd) * 1e15
    ratio = runs["typical"].figures[figure] / estimate
    assert 0.85 <= ratio <= 1.15, f"{cell}: bench {runs['typical'].figures[figure]:.2f} fJ, C V^2 {estimate:.2f} fJ"


def test_hand_check_catches_a_lost_load(runs):
    vdd = corner("tt").vdd
    load = deck_load(bench.VERSUS_MAJ3)
    without_load = (hand_energy("c2_1", load, vdd) - OUTPUT_RISES * load * vdd * vdd) * 1e15
    assert not 0.85 <= runs["typical"].figures["c2_energy_fj"] / without_load <= 1.15


@pytest.mark.parametrize(
    "arc, pin, edge",
    [("a_rise_b1", "A", "cell_rise"), ("a_fall_b0", "A", "cell_fall"), ("b_rise_a1", "B", "cell_rise"), ("b_fall_a0", "B", "cell_fall")],
)
def test_delay_against_liberty(runs, arc, pin, edge):
    delay = runs["grid"].figures[f"c2_{arc}_ns"]
    table = liberty_delay("c2_1", pin, edge)
    assert delay / table == pytest.approx(1, abs=LIBERTY_TOLERANCE), f"bench {delay:.4f} ns, Liberty {table:.4f} ns"


def test_grid_settings_reach_the_deck(runs):
    text = runs["grid"].deck.read_text()
    assert f".param tramp={GRID_SETTINGS['tramp']}" in text
    assert runs["grid"].figures["c2_a_rise_b1_ns"] != runs["typical"].figures["c2_a_rise_b1_ns"]


@pytest.mark.parametrize("case, rising", [("slow_rise", True), ("slow_fall", False)])
def test_slowest_ratio_is_picked(runs, case, rising):
    check_slowest_pick(bench.VERSUS_MAJ3, runs[case], rising)


def test_run_folder_is_named_by_label(runs):
    typical = runs["typical"]
    assert typical.label == "tt_025C_1v80"
    assert typical.deck.parent.name == "tt_025C_1v80"
    assert typical.deck.read_text().startswith("c2_1 beside")


# DECKS

@pytest.mark.parametrize("run", bench.KNOWN.values(), ids=bench.KNOWN)
def test_arcs_follow_the_statetable(run):
    assert set(run.versus.arcs) == set(statetable_arcs(run))


@pytest.mark.parametrize("run", bench.KNOWN.values(), ids=bench.KNOWN)
def test_every_stable_state_leaks(run):
    function = FUNCTIONS[run.cells[0]]
    states = {"".join(map(str, vector)) + f"_{state}" for vector, (state,) in function.stable_pairs()}
    text = run.deck.read_text()
    for prefix in (run.versus.ours, run.versus.kit):
        assert set(re.findall(rf"(?m)^vleak_{prefix}_(\d+_\d) ", text)) == states


@pytest.mark.parametrize("run", bench.KNOWN.values(), ids=bench.KNOWN)
def test_transient_is_bounded(run):
    control = run.deck.read_text().split(".control")[1]
    assert "set num_threads=1" in control
    assert re.search(r"(?m)^stop after \d+\n(.*\n)*?^run$", control)


# PARSER

def read_case(cases: Path, run: bench.Bench, case: str) -> dict[str, float]:
    log = cases / "bench" / run.name / f"{case}.log"
    return bench.read_figures(log.read_text(), f"{case}.sp", run.figures)


def test_good_log(cases):
    figures = read_case(cases, bench.VERSUS_MAJ3, "good")
    assert figures["delay_ratio"] == pytest.approx(0.6672742)
    assert set(figures) == set(bench.VERSUS_MAJ3.figures)


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing_figure", "no figure leakage_ratio"),
        ("garbled_value", "energy_ratio '8.51339q-01' is not a number"),
        ("nan_value", "delay_ratio 'nan' is not a finite number"),
        ("error_line", "ngspice: Error: measure  maj3_b_fall_a0_s  trig(TARG) : out of interval"),
        ("printed_twice", "c2_a_rise_b1_ns printed 2 times"),
    ],
)
def test_bad_log_fails(cases, case, message):
    with pytest.raises(bench.BenchError, match=re.escape(f"{case}.sp: {message}")):
        read_case(cases, bench.VERSUS_MAJ3, case)


def test_error_on_stderr_fails(cases):
    output = (cases / "bench" / "versus_maj3" / "good.log").read_text()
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


def test_settings_go_after_the_body(tmp_path):
    deck = bench.write_deck(bench.VERSUS_MAJ3, bench.point("tt"), tmp_path, settings={"cload": "8.8f", "tramp": "0.1n"})
    lines = deck.read_text().split("\n")
    assert lines[-5:] == [".param cload=8.8f", ".param tramp=0.1n", ".param vdd=1.8", ".end", ""]
    assert lines.index(".param cload = 5f") < lines.index(".param cload=8.8f")


def test_point_label():
    assert bench.run_folder(bench.VERSUS_MAJ3, bench.point("tt", 0.4)).name == "tt_025C_0v40"
    assert bench.run_folder(bench.VERSUS_MAJ3, bench.point("ss")).name == "ss_100C_1v60"


def test_read_run_without_a_run_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no run at"):
        bench.read_run(bench.VERSUS_MAJ3, bench.point("tt"), runs=tmp_path)
