import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from interlockcells.characterise import bench, mutex

CASES = Path(__file__).parent / "cases" / "mutex"

# STAND-IN RACES
# The stand-in's winner flips at FLIP, and its loser reaches a plateau that
# depends on who wins. It runs through the race bench's own control block.
FLIP = 3.3e-10  # s
TRAMP = 1e-9  # s, also the half-width of the bracket
RESOLUTION = 1e-17  # s
JUDGED = 10
STANDIN_RUNS = {
    "first_lower": {"bump_when_g1": "0.03", "bump_when_g2": "0.07"},
    "first_higher": {"bump_when_g1": "0.07", "bump_when_g2": "0.03"},
    "outside": {"flip": "2e-9"},
}


def control_block() -> str:
    text = bench.MUTEX_RACE.deck.read_text()
    return text[text.index(".control") : text.index(".endc") + len(".endc")]


def standin_deck(folder: Path, settings: dict[str, str]) -> Path:
    circuit = (CASES / "standin.sp").read_text()
    folder.mkdir(parents=True)
    deck = folder / "mutex_race.sp"
    deck.write_text("\n".join([circuit, *(f".param {name} = {value}" for name, value in settings.items()), control_block(), ".end", ""]))
    return deck


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    root = tmp_path_factory.mktemp("standin")
    decks = {name: standin_deck(root / name, settings) for name, settings in STANDIN_RUNS.items()}
    with ThreadPoolExecutor(len(decks)) as pool:
        futures = {name: pool.submit(bench.simulate, deck) for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def figures(run: tuple[str, str]) -> dict[str, float]:
    output, errors = run
    return bench.read_figures(output, "mutex_race.sp", bench.MUTEX_RACE.figures, errors)


def test_bisection_finds_the_flip(standin):
    found = figures(standin["first_lower"])
    assert abs(found["balance_s"] - FLIP) <= RESOLUTION
    assert found["bisection_steps"] == math.ceil(math.log2(1.75 * TRAMP / RESOLUTION))


def test_judged_races_hold_both_winners(standin):
    judged = mutex.races(standin["first_lower"][0])[-JUDGED:]
    assert {winner for _, _, winner, _ in judged} == {1, 2}


@pytest.mark.parametrize("case", ["first_lower", "first_higher"])
def test_worst_race_is_picked(standin, case):
    found = figures(standin[case])
    assert found["overlap_pct"] == pytest.approx(7, abs=0.01)
    assert found["glitch_pct"] == pytest.approx(7, abs=0.01)


def test_bracket_must_hold_the_balance_point(standin):
    with pytest.raises(bench.BenchError, match="does not hold the balance point .*G2.*G2"):
        figures(standin["outside"])


# LOG READER

@pytest.mark.parametrize(
    "case, message",
    [
        ("truncated", "no figure overlap_pct"),
        ("garbled", "glitch_pct '1.5q' is not a number"),
        ("no_grant", "ngspice: Error: race 12 at offset"),
    ],
)
def test_bad_race_log_fails(case, message):
    output = (CASES / f"{case}.log").read_text()
    with pytest.raises(bench.BenchError, match=re.escape(f"{case}.sp: {message}")):
        bench.read_figures(output, f"{case}.sp", bench.MUTEX_RACE.figures)


def test_good_race_log():
    found = bench.read_figures((CASES / "good.log").read_text(), "good.sp", bench.MUTEX_RACE.figures)
    assert found["overlap_pct"] == pytest.approx(0.3822195)
    assert found["bisection_steps"] == 24


def test_log_without_races_fails():
    with pytest.raises(mutex.MutexError, match="no race lines"):
        mutex.races((CASES / "truncated.log").read_text().replace("race ", "rase "))


def test_resolution_fit():
    tau, start = 50e-12, 2e-9
    lines = [f"race {step} distance {distance:g} winner 1 resolved {start - tau * math.log(distance):g}" for step, distance in enumerate([1e-12, 1e-13, 1e-14, 1e-15, 1e-16])]
    assert mutex.race_tau("\n".join(lines), (1e-16, 1e-12)) == pytest.approx(tau, rel=1e-3)


# DECK AND SCHEMATIC

def test_schematic_option(tmp_path):
    deck = bench.write_deck(bench.MUTEX_RACE, bench.point("tt"), tmp_path, schematic=True)
    assert f'.include "{bench.SCHEMATICS / "mutex2_1.cdl"}"' in deck.read_text()
    assert bench.run_folder(bench.MUTEX_RACE, bench.point("tt", 0.4), schematic=True).name == "tt_025C_0v40_schematic"


def test_race_runs_on_the_extracted_netlist(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "mutex2_1.spice").write_text(".subckt mutex2_1 G1 G2 R1 R2 VGND VNB VPB VPWR\n.ends\n")
    deck = bench.write_deck(bench.MUTEX_RACE, bench.point("tt"), tmp_path / "run", extracted)
    assert f'.include "{extracted / "mutex2_1.spice"}"' in deck.read_text()
    with pytest.raises(bench.BenchError, match="no extracted netlist"):
        bench.write_deck(bench.MUTEX_RACE, bench.point("tt"), tmp_path / "bare", tmp_path / "nowhere")


def test_race_is_bounded():
    control = control_block()
    assert "set num_threads=1" in control
    assert re.search(r"(?m)^\s*stop after \d+\n\s*run$", control)


def test_bypass_variant():
    text = mutex.SCHEMATIC.read_text()
    bypassed = mutex.variant(text, mutex.CELL, 0.65, bypass=True)
    sources = {line.split()[0]: line.split()[3] for line in bypassed.split("\n") if line.startswith("X")}
    assert [sources[name] for name in mutex.FILTER_PFETS] == ["VPWR", "VPWR"]
    assert mutex.widths_of(bypassed) == {**mutex.widths_of(text), "XNF1": 0.65, "XNF2": 0.65}


def test_drawn_time_constant_needs_the_extracted_netlist(tmp_path):
    with pytest.raises(mutex.MutexError, match="no extracted netlist"):
        mutex.run_drawn("tt", tmp_path, tmp_path / "mutex2_1.spice")
