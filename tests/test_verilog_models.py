import pathlib
import shutil
import subprocess
from itertools import product

import pytest

from interlockcells.characterise.function import C2RN
from interlockcells.views.specify import model_text, path_delays, read_liberty

ROOT = pathlib.Path(__file__).parents[1]
MODEL = ROOT / "cells" / "c2_1.v"
PLUS_MODEL = ROOT / "cells" / "c2p_1.v"

BENCH = """`timescale 1ns / 1ps
module bench;
    reg A, B;
    wire Y;
    wire [1:0] tied = 2'b10;

    {cell} dut (.A(A), .B(B), .Y(Y), .VPWR(tied[1]), .VGND(tied[0]), .VPB(tied[1]), .VNB(tied[0]));

    initial begin
{steps}
    end
endmodule
"""


def simulate(tmp_path: pathlib.Path, vectors: list[str], model: pathlib.Path = MODEL, last: float = 10,
             options: tuple[str, ...] = ()) -> list[str]:
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not on PATH"

    # Y sampled 10 ns after power-up and each vector, and `last` ns after the final one
    steps = ['        #10 $display("Y=%b", Y);']
    for number, vector in enumerate(vectors, 1):
        steps.append(f"        A = 1'b{vector[0]}; B = 1'b{vector[1]};")
        steps.append(f'        #{last if number == len(vectors) else 10} $display("Y=%b", Y);')
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH.format(cell=model.stem, steps="\n".join(steps)))

    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", *options, "-s", "bench", "-o", str(compiled), str(bench), str(model)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    return [line.removeprefix("Y=") for line in run.stdout.split() if line.startswith("Y=")]


def test_starts_at_x(tmp_path):
    assert simulate(tmp_path, [])[0] == "x"


def test_holding_vectors_keep_power_up_x(tmp_path):
    assert simulate(tmp_path, ["01", "10", "01"]) == ["x", "x", "x", "x"]


def test_follows_a_when_inputs_agree(tmp_path):
    assert simulate(tmp_path, ["00", "11", "00"]) == ["x", "0", "1", "0"]


def test_holds_when_inputs_differ(tmp_path):
    assert simulate(tmp_path, ["00", "10", "01", "11", "01", "10"]) == ["x", "0", "0", "0", "1", "1", "1"]


@pytest.mark.parametrize("start, vector, expected", [
    ("00", "x0", "0"),
    ("00", "0x", "0"),
    ("11", "x1", "1"),
    ("11", "1z", "1"),
    ("00", "x1", "x"),
    ("00", "1x", "x"),
    ("11", "x0", "x"),
    ("11", "0z", "x"),
    ("00", "xx", "x"),
    ("11", "zx", "x"),
])
def test_unknown_input(tmp_path, start, vector, expected):
    assert simulate(tmp_path, [start, vector])[-1] == expected


def test_unknown_cleared_by_agreeing_inputs(tmp_path):
    assert simulate(tmp_path, ["00", "xx", "10", "11"]) == ["x", "0", "x", "x", "1"]


def test_specify_delays_in_ns(cases, tmp_path):
    delays = path_delays(read_liberty(cases / "liberty" / "small.lib"), "c2_1")
    model = tmp_path / "c2_1.v"
    model.write_text(model_text(MODEL.read_text(), "c2_1", delays))

    # B rises last (3.330 ns), A falls last (2.330 ns)
    assert simulate(tmp_path, ["00", "10", "11"], model, 3.32, ("-gspecify",))[-1] == "0"
    assert simulate(tmp_path, ["00", "10", "11"], model, 3.34, ("-gspecify",))[-1] == "1"
    assert simulate(tmp_path, ["11", "10", "00"], model, 2.32, ("-gspecify",))[-1] == "1"
    assert simulate(tmp_path, ["11", "10", "00"], model, 2.34, ("-gspecify",))[-1] == "0"


# C2P_1
def test_plus_starts_at_x(tmp_path):
    assert simulate(tmp_path, [], PLUS_MODEL)[0] == "x"


def test_plus_holding_vector_keeps_power_up_x(tmp_path):
    assert simulate(tmp_path, ["10", "10"], PLUS_MODEL) == ["x", "x", "x"]


def test_plus_a_low_clears_power_up_x(tmp_path):
    assert simulate(tmp_path, ["10", "01"], PLUS_MODEL) == ["x", "x", "0"]


@pytest.mark.parametrize("start, vector, expected", [
    ("00", "00", "0"),
    ("00", "01", "0"),
    ("00", "10", "0"),
    ("00", "11", "1"),
    ("11", "00", "0"),
    ("11", "01", "0"),
    ("11", "10", "1"),
    ("11", "11", "1"),
])
def test_plus_every_vector_from_each_state(tmp_path, start, vector, expected):
    assert simulate(tmp_path, [start, vector], PLUS_MODEL)[-1] == expected


def test_plus_b_falls_without_moving_y(tmp_path):
    assert simulate(tmp_path, ["00", "10", "11", "10", "11", "01"], PLUS_MODEL) == ["x", "0", "0", "1", "1", "1", "0"]


@pytest.mark.parametrize("start, vector, expected", [
    ("00", "0x", "0"),
    ("11", "0z", "0"),
    ("11", "1x", "1"),
    ("11", "1z", "1"),
    ("00", "1x", "x"),
    ("00", "x0", "0"),
    ("11", "x0", "x"),
    ("00", "x1", "x"),
    ("11", "z1", "x"),
    ("00", "xx", "x"),
    ("11", "zx", "x"),
])
def test_plus_unknown_input(tmp_path, start, vector, expected):
    assert simulate(tmp_path, [start, vector], PLUS_MODEL)[-1] == expected


def test_plus_unknown_cleared(tmp_path):
    assert simulate(tmp_path, ["00", "xx", "10", "11"], PLUS_MODEL) == ["x", "0", "x", "x", "1"]
    assert simulate(tmp_path, ["11", "x1", "01"], PLUS_MODEL) == ["x", "1", "x", "0"]


def test_plus_edge_sensitive_path_in_ns(cases, tmp_path):
    delays = path_delays(read_liberty(cases / "liberty" / "one_edge.lib"), "c2p_1")
    model = tmp_path / "c2p_1.v"
    model.write_text(model_text(PLUS_MODEL.read_text(), "c2p_1", delays))
    assert "(posedge B => (Y +: B)) = 4.330;" in model.read_text()

    # B rises last (4.330 ns), A rises last (1.330 ns), A falls last (2.330 ns)
    assert simulate(tmp_path, ["00", "10", "11"], model, 4.32, ("-gspecify",))[-1] == "0"
    assert simulate(tmp_path, ["00", "10", "11"], model, 4.34, ("-gspecify",))[-1] == "1"
    assert simulate(tmp_path, ["00", "01", "11"], model, 1.32, ("-gspecify",))[-1] == "0"
    assert simulate(tmp_path, ["00", "01", "11"], model, 1.34, ("-gspecify",))[-1] == "1"
    assert simulate(tmp_path, ["11", "10", "00"], model, 2.32, ("-gspecify",))[-1] == "1"
    assert simulate(tmp_path, ["11", "10", "00"], model, 2.34, ("-gspecify",))[-1] == "0"


# C2WK_1
# Same statetable as c2_1, with its own model.

KEEPER_MODEL = ROOT / "cells" / "c2wk_1.v"


def test_keeper_starts_at_x_and_holds_it(tmp_path):
    assert simulate(tmp_path, ["01", "10"], KEEPER_MODEL) == ["x", "x", "x"]


def test_keeper_follows_and_holds(tmp_path):
    assert simulate(tmp_path, ["00", "10", "11", "01", "00"], KEEPER_MODEL) == ["x", "0", "0", "1", "1", "0"]


def test_keeper_unknown_input(tmp_path):
    assert simulate(tmp_path, ["11", "x1", "0x"], KEEPER_MODEL) == ["x", "1", "1", "x"]


# C2RN_1

RESET_MODEL = ROOT / "cells" / "c2rn_1.v"

RESET_BENCH = """`timescale 1ns / 1ps
module bench;
    reg A, B, RESET_B;
    wire Y;
    wire [1:0] tied = 2'b10;

    c2rn_1 dut (.A(A), .B(B), .RESET_B(RESET_B), .Y(Y), .VPWR(tied[1]), .VGND(tied[0]), .VPB(tied[1]),
                .VNB(tied[0]));

    initial begin
{steps}
    end
endmodule
"""


def simulate_reset(tmp_path: pathlib.Path, vectors: list[str]) -> list[str]:
    """Y after power-up and after each vector of A, B and RESET_B, 10 ns apart."""
    steps = ['        #10 $display("Y=%b", Y);']
    for vector in vectors:
        steps.append(f"        A = 1'b{vector[0]}; B = 1'b{vector[1]}; RESET_B = 1'b{vector[2]};")
        steps.append('        #10 $display("Y=%b", Y);')
    bench = tmp_path / "bench.v"
    bench.write_text(RESET_BENCH.format(steps="\n".join(steps)))
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(compiled), str(bench), str(RESET_MODEL)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    return [line.removeprefix("Y=") for line in run.stdout.split() if line.startswith("Y=")]


def test_reset_starts_at_x_and_holds_it(tmp_path):
    assert simulate_reset(tmp_path, ["101", "011", "101"]) == ["x", "x", "x", "x"]


def test_reset_clears_power_up_x_whatever_a_and_b(tmp_path):
    for vector in ("000", "010", "100", "110"):
        assert simulate_reset(tmp_path, [vector])[-1] == "0", vector


def test_reset_model_follows_the_statetable(tmp_path):
    # Every stable pair, reached by its own path from a forcing vector, then every vector from it
    sequence, checks = [], []
    for (start, state), path in sorted(C2RN.paths().items()):
        for vector in product((0, 1), repeat=3):
            sequence += ["".join(str(level) for level in step) for step in path + [vector]]
            checks.append((len(sequence), str(C2RN.next_state(vector, state)[0]), start, state, vector))
    outputs = simulate_reset(tmp_path, sequence)
    for index, expected, *case in checks:
        assert outputs[index] == expected, case


@pytest.mark.parametrize("start, vector, expected", [
    ("001", "00x", "0"),
    ("111", "00x", "0"),
    ("111", "11x", "x"),
    ("111", "10x", "x"),
    ("001", "11z", "x"),
    ("001", "10x", "0"),
    ("111", "x1x", "x"),
    ("001", "0x0", "0"),
])
def test_reset_unknown_input(tmp_path, start, vector, expected):
    assert simulate_reset(tmp_path, [start, vector])[-1] == expected


def test_reset_release_with_inputs_high_sets_y(tmp_path):
    assert simulate_reset(tmp_path, ["110", "111", "101", "100", "101"]) == ["x", "0", "1", "1", "0", "0"]
