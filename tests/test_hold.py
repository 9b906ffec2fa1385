import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from interlockcells.characterise import bench, hold
from interlockcells.characterise.deck import subckt_ports
from interlockcells.characterise.function import FUNCTIONS

CASES = Path(__file__).parent / "cases" / "hold"
DYNAMIC = Path(__file__).parent / "cases" / "dynamic_c2"
LIMIT = 10  # %, the hold rows' bound


def pairs(cell: str) -> set[tuple[tuple[int, ...], tuple[int, ...]]]:
    return {(found.state, found.vector) for found in hold.holds(FUNCTIONS[cell])}


# HOLDING VECTORS

def test_c2p_1_holds_both_states_at_ab_10_only():
    assert pairs("c2p_1") == {((0,), (1, 0)), ((1,), (1, 0))}


def test_c2_1_holds_both_states_at_ab_10_and_01():
    assert pairs("c2_1") == {((0,), (1, 0)), ((0,), (0, 1)), ((1,), (1, 0)), ((1,), (0, 1))}


def test_c2rn_1_holds_with_reset_high():
    assert pairs("c2rn_1") == {((0,), (1, 0, 1)), ((0,), (0, 1, 1)), ((1,), (1, 0, 1)), ((1,), (0, 1, 1))}


def test_mutex2_1_holds_each_grant_with_both_requests():
    assert pairs("mutex2_1") == {((1, 0), (1, 1)), ((0, 1), (1, 1))}


@pytest.mark.parametrize("cell", hold.CELLS)
def test_walk_writes_from_the_opposite_state(cell):
    function = FUNCTIONS[cell]
    for found in hold.holds(function):
        assert function.forced(found.path[0]) == hold.opposite(found.state)
        state = function.forced(found.path[0])
        for before, after in zip(found.path, found.path[1:]):
            assert sum(a != b for a, b in zip(before, after)) == 1
            state = function.next_state(after, state)
            assert function.next_state(after, state) == state
        assert (found.path[-1], state) == (found.vector, found.state)


# DECKS

@pytest.mark.parametrize("cell", hold.CELLS)
def test_committed_deck_is_the_generated_one(cell):
    assert hold.bench_path(cell).read_text() == hold.deck(FUNCTIONS[cell])


@pytest.mark.parametrize("cell", hold.CELLS)
def test_deck_probes_every_output_and_storage_node(cell):
    function = FUNCTIONS[cell]
    text = hold.deck(function)
    for found in hold.holds(function):
        copy = hold.tag(function, found)
        assert re.search(rf"(?m)^xdut_{copy} .* {cell}$", text)
        for pin in function.inputs:
            assert re.search(rf"(?m)^v{pin.lower()}_{copy} {pin.lower()}_{copy} 0 ", text)
        for node, _, _ in function.storage:
            assert f"v(xdut_{copy}.{node})" in text
        for output in function.outputs:
            assert f"v({output.lower()}_{copy})" in text


def test_deck_is_bounded():
    text = hold.deck(FUNCTIONS["c2_1"])
    control = text[text.index(".control") :]
    assert "set num_threads=1" in control
    assert re.search(r"(?m)^stop after \d+\nrun$", control)


def test_figures_name_every_copy():
    assert bench.HOLDS["hold_mutex2_1"].figures == (
        "drift_pct",
        "drift_1ms_pct",
        "drift_pct_g1_0_g2_1_r1_1_r2_1",
        "drift_pct_g1_1_g2_0_r1_1_r2_1",
        "drift_1ms_pct_g1_0_g2_1_r1_1_r2_1",
        "drift_1ms_pct_g1_1_g2_0_r1_1_r2_1",
    )


# STAND-IN RUNS
# A behavioural c2_1 run through the generated deck's own control block at
# 0.4 V. Its storage node is kicked by the edge into the hold.
STANDIN_RUNS = {
    "recovering": {"kick": "0.04", "recovery": "1u"},
    "lasting": {"kick": "0.041", "lasting": "1"},
    "unwritten": {"written": "0"},
}


def standin_deck(folder: Path, settings: dict[str, str], text: str | None = None) -> Path:
    text = text or hold.deck(FUNCTIONS["c2_1"])
    body = text[: text.rindex(".end")]
    folder.mkdir(parents=True)
    deck = folder / "hold_c2_1.sp"
    lines = [body, (CASES / "standin.sp").read_text(), ".param vdd = 0.4"]
    deck.write_text("\n".join([*lines, *(f".param {name} = {value}" for name, value in settings.items()), ".end", ""]))
    return deck


def missing_copy() -> str:
    """The deck without the sources, cell and load of one copy."""
    text = hold.deck(FUNCTIONS["c2_1"])
    circuit, control = text[: text.index(".tran")], text[text.index(".tran") :]
    return re.sub(r"(?m)^\S+ \S*_y1_a1_b0 .*\n", "", circuit) + control


def too_few_steps() -> str:
    return re.sub(r"stop after \d+", "stop after 500", hold.deck(FUNCTIONS["c2_1"]))


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    root = tmp_path_factory.mktemp("standin")
    decks = {name: standin_deck(root / name, settings) for name, settings in STANDIN_RUNS.items()}
    decks["missing"] = standin_deck(root / "missing", {}, missing_copy())
    decks["bounded"] = standin_deck(root / "bounded", {}, too_few_steps())
    with ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(bench.simulate, deck) for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def figures(run: tuple[str, str]) -> dict[str, float]:
    output, errors = run
    return bench.read_figures(output, "hold_c2_1.sp", bench.HOLDS["hold_c2_1"].figures, errors)


def test_recovering_kick_passes(standin):
    found = figures(standin["recovering"])
    assert found["drift_pct"] < 0.1
    assert found["drift_1ms_pct"] < 0.1


def test_lasting_kick_fails(standin):
    found = figures(standin["lasting"])
    assert found["drift_pct"] == pytest.approx(10.25, abs=0.01)
    assert found["drift_pct"] > LIMIT
    assert found["drift_1ms_pct"] > LIMIT


def test_unwritten_state_reads_its_distance_from_the_rail(standin):
    found = figures(standin["unwritten"])
    for copy in ("y0_a0_b1", "y0_a1_b0", "y1_a0_b1", "y1_a1_b0"):
        assert found[f"drift_pct_{copy}"] == pytest.approx(100, abs=0.01)


def test_missing_copy_voids_the_run(standin):
    assert "xdut_y1_a1_b0" not in missing_copy()[: missing_copy().index(".tran")]
    with pytest.raises(bench.BenchError, match="hold_c2_1.sp: ngspice: .*y_y1_a1_b0 is not available"):
        figures(standin["missing"])


def test_step_bound_voids_the_run(standin):
    output, _ = standin["bounded"]
    assert "Error: the hold stopped at" in output
    with pytest.raises(bench.BenchError, match="hold_c2_1.sp: ngspice: run simulation interrupted"):
        figures(standin["bounded"])


def test_probe_lines_of_a_stand_in_run(standin):
    probes = hold.read_probes(standin["lasting"][0])
    assert set(probes) == {(copy, probe) for copy in ("y0_a0_b1", "y0_a1_b0", "y1_a0_b1", "y1_a1_b0") for probe in ("Y", "x")}
    assert probes[("y1_a1_b0", "x")] == pytest.approx((10.25, 10.25), abs=0.01)


# LOG READER

def test_good_log():
    found = bench.read_figures((CASES / "good.log").read_text(), "good.sp", bench.HOLDS["hold_c2_1"].figures)
    assert found["drift_pct"] == pytest.approx(0.9461001)
    assert hold.read_probes((CASES / "good.log").read_text())[("y0_a0_b1", "x")] == (0.9461, 0.9461)


@pytest.mark.parametrize(
    "case, message",
    [
        ("truncated", "no figure drift_pct_y1_a0_b1"),
        ("garbled", "drift_pct_y1_a0_b1 '2.19O262e-01' is not a number"),
    ],
)
def test_bad_log_fails(case, message):
    output = (CASES / f"{case}.log").read_text()
    with pytest.raises(bench.BenchError, match=re.escape(f"{case}.sp: {message}")):
        bench.read_figures(output, f"{case}.sp", bench.HOLDS["hold_c2_1"].figures)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="hold_c2_1.sp: no run at"):
        bench.read_run(bench.HOLDS["hold_c2_1"], bench.point("tt", 0.4), tmp_path)


def test_log_without_probe_lines_fails():
    with pytest.raises(hold.HoldError, match="no probe lines"):
        hold.read_probes((CASES / "good.log").read_text().replace("probe ", "prob "))


# DYNAMIC C-ELEMENT
# The same bench, from c2_1's statetable, on a C-element with no keeper at
# 0.4 V and the [spice] options' gmin. Its storage node must lose more than
# the limit within the wait at every stored state and holding vector.

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_hold_bench_sees_the_dynamic_c_element_leak(corner, tmp_path):
    function = FUNCTIONS["c2_1"]
    source = tmp_path / "hold_dynamic_c2.sp"
    ports = subckt_ports(DYNAMIC / "dynamic_c2.spice", "dynamic_c2")
    source.write_text(hold.deck(function, "dynamic_c2", ports))
    dynamic = bench.Bench("hold_dynamic_c2", ("dynamic_c2",), hold.figures(function))
    deck = bench.write_deck(dynamic, bench.point(corner, 0.4), tmp_path / "run", DYNAMIC, deck=source)
    output, errors = bench.simulate(deck)
    found = bench.read_figures(output, deck.name, dynamic.figures, errors)
    probes = hold.read_probes(output)
    for (copy, probe), (short, long) in sorted(probes.items()):
        print(f"dynamic_c2 {corner} {copy} {probe}: {short:.3g}% at 1 ms, {long:.3g}% at 50 ms")
    storage = {copy: long for (copy, probe), (_, long) in probes.items() if probe == "x"}
    assert len(storage) == 4
    assert found["drift_pct"] > LIMIT
    assert min(storage.values()) > LIMIT, f"storage node drift at 50 ms: {storage}"
