import re

import pytest

from interlockcells.characterise import bench
from interlockcells.characterise.corners import corner
from test_versus_maj3 import (
    LIBERTY_TOLERANCE,
    OUTPUT_RISES,
    bench_runs,
    check_slowest_pick,
    deck_load,
    hand_energy,
    liberty_delay,
    read_case,
)

# RUNS AT TT 1.8 V

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return bench_runs(bench.VERSUS_O21A, tmp_path_factory.mktemp("versus_o21a"))


@pytest.mark.parametrize("cell, figure", [("c2p_1", "c2p_energy_fj"), ("sky130_fd_sc_hd__o21a_1", "o21a_energy_fj")])
def test_energy_against_cv2(runs, cell, figure):
    vdd = corner("tt").vdd
    estimate = hand_energy(cell, deck_load(bench.VERSUS_O21A), vdd) * 1e15
    ratio = runs["typical"].figures[figure] / estimate
    assert 0.85 <= ratio <= 1.15, f"{cell}: bench {runs['typical'].figures[figure]:.2f} fJ, C V^2 {estimate:.2f} fJ"


def test_hand_check_catches_a_lost_load(runs):
    vdd = corner("tt").vdd
    load = deck_load(bench.VERSUS_O21A)
    without_load = (hand_energy("c2p_1", load, vdd) - OUTPUT_RISES * load * vdd * vdd) * 1e15
    assert not 0.85 <= runs["typical"].figures["c2p_energy_fj"] / without_load <= 1.15


# The Liberty gives the slower of the two side states of the A fall.
@pytest.mark.parametrize(
    "arcs, pin, edge",
    [(("a_rise_b1",), "A", "cell_rise"), (("a_fall_b0", "a_fall_b1"), "A", "cell_fall"), (("b_rise_a1",), "B", "cell_rise")],
)
def test_delay_against_liberty(runs, arcs, pin, edge):
    delay = max(runs["grid"].figures[f"c2p_{arc}_ns"] for arc in arcs)
    table = liberty_delay("c2p_1", pin, edge)
    assert delay / table == pytest.approx(1, abs=LIBERTY_TOLERANCE), f"bench {delay:.4f} ns, Liberty {table:.4f} ns"


@pytest.mark.parametrize("case, rising", [("slow_rise", True), ("slow_fall", False)])
def test_slowest_ratio_is_picked(runs, case, rising):
    check_slowest_pick(bench.VERSUS_O21A, runs[case], rising)


def test_deck_copy(runs):
    typical = runs["typical"]
    assert typical.deck.parent.name == "tt_025C_1v80"
    assert typical.deck.read_text().startswith("c2p_1 beside")


# PARSER

def test_good_log(cases):
    figures = read_case(cases, bench.VERSUS_O21A, "good")
    assert figures["delay_ratio"] == pytest.approx(1.414736)
    assert figures["delay_ratio"] == figures["a_fall_b0_ratio"]
    assert set(figures) == set(bench.VERSUS_O21A.figures)


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing_figure", "no figure o21a_a_fall_b1_ns"),
        ("garbled_value", "c2p_b_rise_a1_ns '1.5775.41e-01' is not a number"),
        ("nan_value", "b_rise_a1_ratio 'inf' is not a finite number"),
        ("error_line", "ngspice: Error: Y of c2p_1 did not settle in phase 6 of the second cycle"),
        ("printed_twice", "delay_ratio printed 2 times"),
    ],
)
def test_bad_log_fails(cases, case, message):
    with pytest.raises(bench.BenchError, match=re.escape(f"{case}.sp: {message}")):
        read_case(cases, bench.VERSUS_O21A, case)
