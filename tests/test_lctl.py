import pathlib
import re
import shutil
import subprocess
from itertools import product

import pytest

from interlockcells.characterise import lctl
from interlockcells.characterise.function import LCTL
from interlockcells.characterise.lctl import ControllerError, State

ROOT = pathlib.Path(__file__).parents[1]
MODEL = ROOT / "cells" / "lctl_1.v"
CASES = pathlib.Path(__file__).parent / "cases" / "lctl"
DEPTH = 20  # environment moves a sequence, five tokens through the stage at most
RESET = "000" + "001"
RELEASE = "100" + "001"


# GRAPH

def test_walk_grows_as_the_choices_allow():
    assert lctl.walk(1) == [("RIN+",)]
    assert sorted(lctl.walk(3)) == [("RIN+", "AOUT+", "RIN-"), ("RIN+", "RIN-", "AOUT+"), ("RIN+", "RIN-", "RIN+")]
    assert len(lctl.walk(DEPTH)) == 10946


def test_every_walked_state_is_a_stable_pair_of_the_statetable():
    seen = set()
    for moves in lctl.walk(12):
        state = State()
        for move in moves:
            state, _ = lctl.apply(state, move)
            seen.add((state.rin, state.aout, state.ain, state.rout))
    pairs = {(vector[0], vector[1], *stored) for vector, stored in LCTL.stable_pairs() if vector[2] == 1}
    assert seen == pairs


def settled(vector: tuple[int, ...], stored: tuple[int, ...]) -> tuple[int, ...]:
    for _ in range(3):
        stored = LCTL.next_state(vector, stored)
    return stored


def test_statetable_rests_where_the_graph_does():
    for rin, aout, ain, rout in product((0, 1), repeat=4):
        start = State(rin, aout, ain, rout)
        rest, _ = lctl.settle(start)
        assert settled((rin, aout, 1), (ain, rout)) == (rest.ain, rest.rout), start


def test_stalled_request_opens_the_latch_once():
    state = State()
    for move in ("RIN+", "RIN-", "RIN+"):
        state, _ = lctl.apply(state, move)
    assert (state.ain, state.rout, state.lt) == (0, 1, 0)
    _, fired = lctl.apply(state, "AOUT+")
    assert fired == ["ROUT-", "LT+", "LT-", "AIN+"]


def test_move_out_of_turn_is_refused():
    with pytest.raises(ControllerError, match="RIN- is not allowed"):
        lctl.apply(State(), "RIN-")
    with pytest.raises(ControllerError, match="no environment move"):
        lctl.apply(State(), "ROUT+")


# MODEL WALK

def vectors(sequences: list[tuple[str, ...]]) -> list[str]:
    lines = []
    for moves in sequences:
        lines += [RESET, RELEASE]
        state = State()
        for move in moves:
            state, _ = lctl.apply(state, move)
            lines.append(f"1{state.rin}{state.aout}{state.ain}{state.rout}{state.lt}")
    return lines


def run_walk(tmp_path: pathlib.Path, lines: list[str], model: pathlib.Path = MODEL) -> str:
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not on PATH"
    table = tmp_path / "vectors.txt"
    table.write_text("\n".join(lines) + "\n")
    compiled = tmp_path / "walk.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "walk", f"-Pwalk.STEPS={len(lines)}", f'-Pwalk.VECTORS="{table}"',
                    "-o", str(compiled), str(CASES / "walk.v"), str(model)], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    return run.stdout


def verdict(output: str, steps: int) -> list[str]:
    """Failure lines, or one line saying that the run did not end with its pass line."""
    failures = [line for line in output.split("\n") if line.startswith("FAIL")]
    if not failures and f"PASS {steps} steps" not in output:
        failures = [f"no PASS line for {steps} steps"]
    return failures


def test_model_follows_every_walk(tmp_path):
    lines = vectors(lctl.walk(DEPTH))
    assert len(lines) == 10946 * (DEPTH + 2)
    assert verdict(run_walk(tmp_path, lines), len(lines)) == []


def patched(tmp_path: pathlib.Path, name: str) -> pathlib.Path:
    assert shutil.which("patch"), "patch is not on PATH"
    copy = tmp_path / "tree" / "cells" / "lctl_1.v"
    copy.parent.mkdir(parents=True)
    shutil.copy(MODEL, copy)
    subprocess.run(["patch", "--batch", "--forward", "--no-backup-if-mismatch", "-p1", "-d", str(copy.parents[1]),
                    "-i", str(CASES / name)], check=True, capture_output=True, text=True)
    assert copy.read_text() != MODEL.read_text()
    return copy


def test_planted_latch_bug_fails(tmp_path):
    lines = vectors(lctl.walk(DEPTH))
    failures = verdict(run_walk(tmp_path, lines, patched(tmp_path, "lt_follows_ain.patch")), len(lines))
    assert failures and all(re.search(r"LT high while AIN or ROUT|outputs differ", line) for line in failures)


def test_model_stays_unknown_without_reset(tmp_path):
    lines = [f"1{rin}{aout}xxx" for rin, aout in ((0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (1, 1), (1, 0))]
    assert verdict(run_walk(tmp_path, lines), len(lines)) == []


def test_unknown_expectation_is_not_met_by_a_reset_model(tmp_path):
    lines = [RESET, "100xxx"]
    assert verdict(run_walk(tmp_path, lines), len(lines)) == ["FAIL line 2 at 20000: outputs differ from the graph "
                                                             "(RESET_B=1 RIN=0 AOUT=0 AIN=0 ROUT=0 LT=1)",
                                                             "FAIL 2 steps"]


def test_missing_pass_line_fails():
    assert verdict("FAIL nothing\n", 3) == ["FAIL nothing"]
    assert verdict("", 3) == ["no PASS line for 3 steps"]
    assert verdict("PASS 2 steps\n", 3) == ["no PASS line for 3 steps"]


# SCHEMATIC IN NGSPICE

def test_schematic_ports_in_the_kit_order():
    header = re.search(r"(?im)^\.subckt\s+lctl_1\s+(.*)$", lctl.SCHEMATIC.read_text()).group(1).split()
    assert header == ["AIN", "AOUT", "LT", "RESET_B", "RIN", "ROUT", "VGND", "VNB", "VPB", "VPWR"]


@pytest.mark.parametrize("supply", [None, lctl.LOW_SUPPLY])
def test_schematic_follows_the_graph(tmp_path, supply):
    check = lctl.run("tt", supply, runs=tmp_path)
    assert len(check.steps) == len(lctl.SEQUENCE)
    assert check.fails == []


def trace_text(rows: list[list[float]]) -> str:
    names = ["time", *(f"v({lctl.node(name)})" for name in lctl.OUTPUTS)]
    return "\n".join([" ".join(names), *(" ".join(f"{value:g}" for value in row) for row in rows)]) + "\n"


def ideal_trace(supply: float, sequence: tuple[str, ...], late: float = 0.0) -> list[list[float]]:
    """Outputs at the graph's levels, switching a tenth of a phase after each move, plus late."""
    clock = lctl.timing(supply)
    _, states = lctl.waveforms(sequence, clock)
    rows = [[0.0, 0.0, 0.0, supply]]
    previous = State()
    for index, state in enumerate(states):
        start = clock.reset + (index + 1) * clock.phase
        switch = start + clock.phase * (0.1 + late)
        levels = [level * supply for level in previous.levels().values()]
        rows += [[start, *levels], [switch, *levels],
                 [switch + clock.step, *(level * supply for level in state.levels().values())]]
        previous = state
    end = clock.reset + (len(sequence) + 1) * clock.phase
    rows.append([end, *(level * supply for level in previous.levels().values())])
    return rows


SHORT = ("RIN+", "RIN-", "AOUT+", "AOUT-")


def test_judge_passes_an_ideal_trace(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(trace_text(ideal_trace(1.8, SHORT)))
    steps = lctl.judge(lctl.read_trace(path), SHORT, 1.8)
    assert [step.fails(1.8) for step in steps] == [[], [], [], []]
    assert steps[0].delays["AIN"][0] == pytest.approx(0.1 * 5e-9 + 5e-9 / 400 - 25e-12, rel=1e-3)


@pytest.mark.parametrize("level, passes", [(0.17, True), (0.19, False)])
def test_settled_level_just_past_the_limit(tmp_path, level, passes):
    rows = ideal_trace(1.8, SHORT)
    rows[-1][1] = level  # AIN at the end of the last phase, which must be low
    path = tmp_path / "trace.txt"
    path.write_text(trace_text(rows))
    steps = lctl.judge(lctl.read_trace(path), SHORT, 1.8)
    assert (steps[-1].fails(1.8) == []) is passes


def test_output_that_never_switches_fails(tmp_path):
    rows = ideal_trace(1.8, SHORT)
    for row in rows:
        row[2] = 0.0  # ROUT held low
    path = tmp_path / "trace.txt"
    path.write_text(trace_text(rows))
    fails = [fail for step in lctl.judge(lctl.read_trace(path), SHORT, 1.8) for fail in step.fails(1.8)]
    assert "ROUT at 0.000 V, not 1" in fails and "ROUT crossed 0 times, not 1" in fails


def test_short_or_garbled_trace_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(trace_text(ideal_trace(1.8, SHORT)[:-3]))
    with pytest.raises(ControllerError, match="the run stopped"):
        lctl.judge(lctl.read_trace(path), SHORT, 1.8)
    path.write_text(trace_text(ideal_trace(1.8, SHORT)).replace("1.8 ", "1.8x ", 1))
    with pytest.raises(ControllerError, match="not numbers"):
        lctl.read_trace(path)
    with pytest.raises(ControllerError, match="no trace"):
        lctl.read_trace(tmp_path / "missing.txt")


def test_reset_empties_a_full_stage_whatever_the_inputs():
    for moves in (("RIN+",), ("RIN+", "AOUT+"), ("RIN+", "RIN-"), ("RIN+", "RIN-", "RIN+")):
        state = State()
        for move in moves:
            state, _ = lctl.apply(state, move)
        emptied, _ = lctl.apply(state, "RESET_B-")
        assert (emptied.ain, emptied.rout, emptied.lt) == (0, 0, 1), moves
        assert lctl.enabled_moves(emptied) == []


# UNKNOWN INPUTS

BENCH = """`timescale 1ns / 1ps
module bench;
    reg RIN, AOUT, RESET_B;
    wire AIN, ROUT, LT;
    wire [1:0] tied = 2'b10;

    lctl_1 dut (.AIN(AIN), .AOUT(AOUT), .LT(LT), .RESET_B(RESET_B), .RIN(RIN), .ROUT(ROUT),
                .VPWR(tied[1]), .VGND(tied[0]), .VPB(tied[1]), .VNB(tied[0]));

    initial begin
{steps}
    end
endmodule
"""


def levels(tmp_path: pathlib.Path, inputs: list[str]) -> list[str]:
    """AIN, ROUT and LT 10 ns after each vector of RESET_B, RIN and AOUT."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not on PATH"
    steps = []
    for vector in inputs:
        steps.append(f"        RESET_B = 1'b{vector[0]}; RIN = 1'b{vector[1]}; AOUT = 1'b{vector[2]};")
        steps.append('        #10 $display("OUT=%b%b%b", AIN, ROUT, LT);')
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH.format(steps="\n".join(steps)))
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(compiled), str(bench), str(MODEL)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    return [line.removeprefix("OUT=") for line in run.stdout.split() if line.startswith("OUT=")]


@pytest.mark.parametrize("path, vector, expected", [
    (["000", "100"], "10x", "001"),  # empty: an unknown AOUT changes nothing
    (["000", "100"], "1x0", "xxx"),  # empty: an unknown RIN may start a handshake
    (["000", "100", "110"], "1x0", "x10"),  # full: RIN decides AIN, ROUT holds either way
    (["000", "100", "110"], "11x", "110"),  # full with AIN high: an unknown AOUT changes nothing
    (["000", "100", "110", "111"], "1x1", "xxx"),  # AOUT high: RIN falling would clear AIN, then ROUT
    (["000", "100", "110"], "x10", "xxx"),  # full: an unknown reset leaves every output open
    (["000", "100"], "x00", "001"),  # empty: an unknown reset changes nothing
])
def test_unknown_input(tmp_path, path, vector, expected):
    assert levels(tmp_path, path + [vector])[-1] == expected


def test_reset_clears_power_up_x_whatever_the_inputs(tmp_path):
    assert levels(tmp_path, ["110", "011", "001"]) == ["xxx", "001", "001"]
