import shutil
import subprocess
from pathlib import Path

import pytest

from interlockcells.characterise import cell, corners, deck, runner
from interlockcells.characterise.deck import EdgePoint, Point, Share
from interlockcells.characterise.function import MUTEX, Function, FunctionError
from interlockcells.characterise.measure import EdgeFigures
from interlockcells.characterise.runner import ShareResult
from interlockcells.views import liberty, specify

ROOT = Path(__file__).resolve().parents[1]
TT = corners.Corner("tt", "tt", 1.8, 25.0)
MODEL = ROOT / "cells" / "mutex2_1.v"
SCHEMATIC = ROOT / "cells" / "mutex2_1.cdl"
ROWS = MUTEX.rows


def sides(edges):
    return [(edge.vector, edge.state) for edge in edges]


# STATETABLE

def test_stable_pairs():
    assert MUTEX.stable_pairs() == [((0, 0), (0, 0)), ((0, 1), (0, 1)), ((1, 0), (1, 0)),
                                    ((1, 1), (0, 1)), ((1, 1), (1, 0))]


def test_arcs_of_r1():
    assert sides(MUTEX.arcs("R1", True, "G1")) == [((0, 0), (0, 0))]
    assert sides(MUTEX.arcs("R1", False, "G1")) == [((1, 0), (1, 0)), ((1, 1), (1, 0))]
    assert sides(MUTEX.arcs("R1", False, "G2")) == [((1, 1), (1, 0))]
    assert MUTEX.arcs("R1", True, "G2") == []
    assert sides(MUTEX.quiet("R1")) == [((0, 1), (0, 1)), ((1, 1), (0, 1))]


def test_grant_hands_over():
    (edge,) = MUTEX.arcs("R2", False, "G1")
    assert MUTEX.switching(edge) == {"G1": True, "G2": False}
    assert MUTEX.tag(edge) == "R2_fall_R11_G10_G21"
    assert MUTEX.when(edge.vector, edge.state, skip="R2") == "R1&!G1&G2"
    with pytest.raises(FunctionError, match="switches 2 outputs"):
        edge.output_rising


def test_both_requests_from_no_grant_are_undetermined():
    assert MUTEX.forced((1, 1)) is None
    assert MUTEX.forced((0, 0)) == (0, 0)
    with pytest.raises(FunctionError, match="R1=1 R2=1 G1=0 G2=0 leads to an undetermined state"):
        MUTEX.next_state((1, 1), (0, 0))


@pytest.mark.parametrize("rows, message", [
    (ROWS[:5] + (("HH", "HH", "XX"),), "no statetable row for R1=1 R2=1 G1=0 G2=0"),
    (ROWS[:6] + (("HH", "H", "XX"),), "state 'H', not one of L, H, - per output"),
    (ROWS[:6] + (("HH", "HH", "XQ"),), "gives 'XQ', not one of L, H, N, X per output"),
    (ROWS[:6] + (("HH", "HH"),), "is not input levels, state and next state"),
])
def test_garbled_statetable_fails(rows, message):
    with pytest.raises(FunctionError, match=message):
        Function("mutex2_1", ("R1", "R2"), ("G1", "G2"), rows)


def test_undetermined_state_reached_by_one_input_fails():
    rows = (ROWS[0], ROWS[1], ROWS[2], ("HH", "HL", "XX"), *ROWS[4:])
    with pytest.raises(FunctionError, match="R1=1 R2=1 G1=1 G2=0 leads to an undetermined state"):
        Function("mutex2_1", ("R1", "R2"), ("G1", "G2"), rows).stable_pairs()


def test_outputs_must_be_a_tuple():
    with pytest.raises(FunctionError, match="tuple of pin names"):
        Function("mutex2_1", ("R1", "R2"), "G1", ROWS)


# DECK

def test_deck_loads_both_grants_and_sets_both_states():
    edge = MUTEX.arcs("R1", False, "G2")[0]
    text = deck.share_deck(Share(MUTEX, TT, SCHEMATIC, "gmin=1e-15", [EdgePoint(edge, Point(0.01, 0.0005))]))
    assert "Xdut g1 g2 r1 r2 0 0 vpb vpwr mutex2_1" in text
    assert "alter cload_g1 c=5.000000e-16\nalter cload_g2 c=5.000000e-16" in text
    assert ".nodeset v(g1)={state_g1*vdd} v(g2)={state_g2*vdd} v(xdut.o1)={(1-state_g1)*vdd} v(xdut.o2)={(1-state_g2)*vdd}" in text
    assert "alterparam state_g1=1\nalterparam state_g2=0\nreset" in text
    assert text.count("\nop\n") == 5


@pytest.fixture(scope="module")
def handed_over(tmp_path_factory):
    hand_over = MUTEX.arcs("R1", False, "G2")[0]
    points = [EdgePoint(hand_over, Point(0.0230506, 0.001301666)), EdgePoint(MUTEX.quiet("R2")[0], Point(0.0230506, deck.QUIET_LOAD))]
    job = Share(MUTEX, corners.corner("tt"), SCHEMATIC, corners.spice_options(), points)
    return runner.run_share(job, tmp_path_factory.mktemp("mutex"))


def test_hand_over_times_both_grants(handed_over):
    figures = handed_over.figures[("R1_fall_R21_G11_G20", Point(0.0230506, 0.001301666))]
    assert figures.delays.keys() == figures.transitions.keys() == {"G1", "G2"}
    assert 0 < figures.delays["G1"] < figures.delays["G2"]
    assert figures.energy > 0 and figures.capacitance > 0
    assert len(handed_over.leakage) == 5


def test_quiet_request_times_no_grant(handed_over):
    figures = handed_over.figures[("R2_rise_R11_G11_G20", Point(0.0230506, deck.QUIET_LOAD))]
    assert figures.delays == {} and figures.capacitance > 0


# ASSEMBLY AND LIBERTY

ENERGY = 0.007  # pJ
HAND_OVER_ENERGY = 0.014  # pJ
HAND_OVER = {False: 0.2, True: 0.4}  # ns by grant rising; the fall is slower than a plain one, so its side state is taken


def figures_of(edge, point):
    """Made-up figures, 0.1 ns and the load in pF to a grant that switches alone."""
    switching = MUTEX.switching(edge)
    if len(switching) == 2:
        delays, energy = {output: HAND_OVER[rising] for output, rising in switching.items()}, HAND_OVER_ENERGY
    else:
        delays, energy = {output: 0.1 + point.load for output in switching}, ENERGY
    return EdgeFigures(delays, {output: 0.05 for output in switching}, energy, 0.001)


@pytest.fixture(scope="module")
def mutex_data():
    result = ShareResult("mutex2_1_tt")
    for edge in MUTEX.edges():
        for point in deck.grid(MUTEX.cell) if edge.switches else deck.quiet_grid():
            result.figures[(MUTEX.tag(edge), point)] = figures_of(edge, point)
    result.leakage = {pair: 0.01 for pair in MUTEX.stable_pairs()}
    return cell.assemble(MUTEX, TT, 15.0144, result)


def test_slowest_side_state_and_shared_energy(mutex_data):
    arcs = {(arc.pin, arc.rising, arc.output): arc for arc in mutex_data.arcs}
    assert sorted(arcs) == [("R1", False, "G1"), ("R1", False, "G2"), ("R1", True, "G1"),
                            ("R2", False, "G1"), ("R2", False, "G2"), ("R2", True, "G2")]
    fall = arcs[("R1", False, "G1")]
    assert fall.side_states == ["R1_fall_R20_G11_G20", "R1_fall_R21_G11_G20"]
    assert fall.delay.values[3][3] == HAND_OVER[False]
    assert fall.energy.values[3][3] == arcs[("R1", False, "G2")].energy.values[3][3] == HAND_OVER_ENERGY / 2
    assert arcs[("R1", True, "G1")].energy.values[0][0] == ENERGY
    assert [(power.pin, power.when) for power in mutex_data.input_power] == [("R1", "R2&!G1&G2"), ("R2", "R1&G1&!G2")]


@pytest.fixture(scope="module")
def mutex_liberty(mutex_data, tmp_path_factory):
    path = tmp_path_factory.mktemp("liberty") / "mutex.lib"
    path.write_text(liberty.library([mutex_data], TT))
    return path


def test_liberty_of_two_outputs(mutex_liberty):
    text = mutex_liberty.read_text()
    assert '''        statetable ("R1 R2", "IG1 IG2") {
            table : "L L : - - : L L, \\
                H L : - - : H L, \\
                L H : - - : L H, \\
                H H : H L : N N, \\
                H H : L H : N N, \\
                H H : L L : X X, \\
                H H : H H : X X";
        }''' in text
    for output in ("G1", "G2"):
        assert f'internal_node : "I{output}";\n            state_function : "I{output}";' in text
    assert text.count("leakage_power ()") == 5 and 'when : "R1&R2&!G1&G2";' in text
    grant = text.split('pin ("G1")')[1].split('pin ("G2")')[0]
    assert grant.count("timing ()") == 2
    r2 = grant.split('related_pin : "R2";')[2]
    assert '        timing_sense : "negative_unate";' in r2 and "cell_rise" in r2 and "cell_fall" not in r2


def test_sta_and_yosys_read_it_without_warning(mutex_liberty, tmp_path):
    assert shutil.which("sta") and shutil.which("yosys"), "OpenSTA (sta) and Yosys are needed to read the Liberty"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {mutex_liberty}\nreport_lib_cell mutex2_1\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert sta.returncode == 0 and "R2 -> G1" in sta.stdout
    assert "warning" not in (sta.stdout + sta.stderr).lower()
    yosys = subprocess.run(["yosys", "-p", f"read_liberty -lib {mutex_liberty}"], capture_output=True, text=True)
    assert yosys.returncode == 0 and "Imported 1 cell types" in yosys.stdout
    assert "warning" not in (yosys.stdout + yosys.stderr).lower()


# SPECIFY

BENCH = """`timescale 1ns / 1ps
module bench;
    reg R1 = 0, R2 = 0;
    wire G1, G2;
    wire [1:0] tied = 2'b10;

    mutex2_1 dut (.R1(R1), .R2(R2), .G1(G1), .G2(G2), .VPWR(tied[1]), .VGND(tied[0]), .VPB(tied[1]), .VNB(tied[0]));

    initial begin
        $monitor("%0.3f G1=%b G2=%b", $realtime, G1, G2);
        #10 R1 = 1;
        #10 R2 = 1;
        #10 R1 = 0;
        #10 $finish;
    end
endmodule
"""


def test_specify_of_two_outputs_simulates(mutex_liberty, tmp_path):
    model = tmp_path / "mutex2_1.v"
    specify.write_model(mutex_liberty, MODEL, model)
    block = model.read_text().split("    specify\n")[1].split("    endspecify")[0]
    assert block.splitlines() == [
        "        (R1 => G1) = (0.109, 0.200);",
        "        (negedge R2 => (G1 -: R2)) = 0.400;",
        "        (negedge R1 => (G2 -: R1)) = 0.400;",
        "        (R2 => G2) = (0.109, 0.200);",
    ]

    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not on PATH"
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH)
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", "bench", "-o", str(compiled), str(bench), str(model)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)

    # G1 is granted 109 ps after R1 and, when R1 falls, hands over in 200 and 400 ps
    assert [line for line in run.stdout.splitlines() if "G1=" in line] == [
        "0.000 G1=x G2=x", "10.000 G1=x G2=0", "10.109 G1=1 G2=0", "30.200 G1=0 G2=0", "30.400 G1=0 G2=1"]
