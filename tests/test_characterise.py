import os
import shutil
from itertools import product
from pathlib import Path

import pytest

from interlockcells.characterise import cell, corners, deck, measure, runner
from interlockcells.characterise.__main__ import lower_gmin
from interlockcells.characterise.cell import Arc, CellData, InputPower, Table
from interlockcells.characterise.deck import DeckError, EdgePoint, Point, Share
from interlockcells.characterise.function import C2, C2P, C2RN, FUNCTIONS, Function, FunctionError
from interlockcells.views import liberty

ROOT = Path(__file__).resolve().parents[1]
TT = corners.Corner("tt", "tt", 1.8, 25.0)


# STATETABLE

def test_c2_stable_pairs_and_arcs():
    assert len(C2.stable_pairs()) == 6
    rise = C2.arcs("A", True)
    assert [(edge.vector, edge.state) for edge in rise] == [((0, 1), (0,))]
    fall = C2.arcs("B", False)
    assert [(edge.vector, edge.state) for edge in fall] == [((0, 1), (1,))]
    assert all(edge.output_rising for edge in rise)
    assert len(C2.quiet("A")) == 4


def test_paths_start_at_a_forcing_vector():
    for (vector, state), path in C2.paths().items():
        assert C2.forces(path[0])
        assert path[-1] == vector
        for before, after in zip(path, path[1:]):
            assert sum(x != y for x, y in zip(before, after)) == 1


def test_c2p_stable_pairs():
    assert C2P.stable_pairs() == [((0, 0), (0,)), ((0, 1), (0,)), ((1, 0), (0,)), ((1, 0), (1,)), ((1, 1), (1,))]
    assert FUNCTIONS["c2p_1"] is C2P


def test_plus_only_input_has_no_fall_arc():
    assert C2P.arcs("B", False) == []
    assert [(edge.vector, edge.state) for edge in C2P.arcs("B", True)] == [((1, 0), (0,))]
    assert [(edge.vector, edge.state) for edge in C2P.arcs("A", True)] == [((0, 1), (0,))]
    assert [(edge.vector, edge.state) for edge in C2P.arcs("A", False)] == [((1, 0), (1,)), ((1, 1), (1,))]
    assert len(C2P.quiet("B")) == 4


def test_c2p_holds_only_at_a_high_b_low():
    holding = [vector for vector in product((0, 1), repeat=2) if not C2P.forces(vector)]
    assert holding == [(1, 0)]
    both = {vector for vector, state in C2P.stable_pairs() if (vector, (1 - state[0],)) in C2P.stable_pairs()}
    assert both == {(1, 0)}


def test_reset_forces_low_from_every_state():
    assert FUNCTIONS["c2rn_1"] is C2RN
    for a, b, state in product((0, 1), repeat=3):
        assert C2RN.next_state((a, b, 0), (state,)) == (0,)
        assert C2RN.next_state((a, b, 1), (state,)) == C2.next_state((a, b), (state,))


def test_reset_arcs():
    fall = C2RN.arcs("RESET_B", False)
    assert [(edge.vector, edge.state) for edge in fall] == [((0, 1, 1), (1,)), ((1, 0, 1), (1,)), ((1, 1, 1), (1,))]
    rise = C2RN.arcs("RESET_B", True)
    assert [(edge.vector, edge.state) for edge in rise] == [((1, 1, 0), (0,))]
    assert all(edge.output_rising for edge in rise) and not any(edge.output_rising for edge in fall)
    assert len(C2RN.stable_pairs()) == 10
    assert [len(C2RN.arcs(pin, rising)) for pin in ("A", "B") for rising in (True, False)] == [1, 1, 1, 1]


def test_c2p_statetable_rows():
    assert C2P.statetable() == ["L - : - : L", "H H : - : H", "H L : - : N"]


@pytest.mark.parametrize(
    "rows, message",
    [
        ((("LL", "-", "L"), ("HH", "-", "H"), ("LH", "-", "N")), "no statetable row"),
        ((("LX", "-", "L"),), "one of L, H, -"),
        ((("LL", "-", "Q"),), "not one of L, H, N, X"),
        ((("L", "-", "L"),), "one of L, H, -"),
    ],
)
def test_garbled_statetable_fails(rows, message):
    with pytest.raises(FunctionError, match=message):
        Function("bad", ("A", "B"), ("Y",), rows)


def test_table_without_forcing_vector_fails():
    latch = Function("hold", ("A",), ("Y",), (("-", "-", "N"),))
    with pytest.raises(FunctionError, match="no input vector sets the state"):
        latch.paths()


def test_when_strings():
    assert C2.when((1, 0), (1,)) == "A&!B&Y"
    assert C2.when((1, 0), (0,), skip="A") == "!B&!Y"


# DECKS

def share(function, netlist, points=(), edge=None):
    edge = edge or function.arcs(function.inputs[0], True)[0]
    return Share(function, TT, netlist, "gmin=1e-15", [EdgePoint(edge, point) for point in points])


def test_share_deck_sets_side_state_before_measured_edge():
    text = deck.share_deck(share(C2, ROOT / "cells" / "c2_1.cdl", [Point(0.01, 0.0005)]))
    assert "alter @vb[pwl] = [ 0 0 1.05e-09 0 1.1e-09 1.8 ]" in text
    assert "alter @va[pwl] = [ 0 0 2.1e-09 0 2.11666667e-09 1.8 ]" in text
    assert "alter cload_y c=5.000000e-16" in text
    assert "Xdut a b 0 0 vpb vpwr y c2_1" in text
    assert "set num_threads=1" in text
    assert text.count(f"stop after {deck.MAX_STEPS}") == 1
    assert ".options gmin=1e-15" in text
    assert text.count("\ntran ") == 1
    assert text.count("\nop\n") == len(C2.stable_pairs())


def test_one_deck_loads_the_models_once_for_many_points():
    points = deck.grid(C2.cell)[:3]
    text = deck.share_deck(share(C2, ROOT / "cells" / "c2_1.cdl", points))
    assert text.count(".lib ") == 1
    assert text.count("\ntran ") == 3
    assert "reset" not in text.split("* leakage")[0]


def test_lower_gmin_pass_follows_the_leakage():
    job = share(C2, ROOT / "cells" / "c2_1.cdl")
    job.lower_gmin = 1e-16
    text = deck.share_deck(job)
    assert text.count("option gmin=1e-16") == len(C2.stable_pairs())
    assert text.index("option gmin=1e-16") > text.rindex("wrdata leakage_")


def test_c2p_deck_reaches_the_hold_state():
    edge = C2P.arcs("B", True)[0]
    assert deck.sequence(C2P, edge) == [(0, 0), (1, 0), (1, 1)]
    text = deck.share_deck(share(C2P, ROOT / "cells" / "c2p_1.cdl", [Point(0.01, 0.0005)], edge))
    assert "Xdut a b 0 0 vpb vpwr y c2p_1" in text
    assert "alter @vb[pwl] = [ 0 0 2.1e-09 0 2.11666667e-09 1.8 ]" in text


def test_deck_without_subckt_fails(cases):
    with pytest.raises(DeckError, match="no .subckt c2_1"):
        deck.share_deck(share(C2, cases / "characterise" / "no_subckt.spice", [Point(0.01, 0.0005)]))


def test_deck_with_missing_port_fails(cases):
    with pytest.raises(DeckError, match="lacks ports VPB"):
        deck.share_deck(share(C2, cases / "characterise" / "missing_port.spice"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DeckError, match="not found"):
        deck.share_deck(share(C2, tmp_path / "none.spice"))


def test_grid_is_seven_by_seven():
    points = deck.grid(C2.cell)
    assert len(points) == 49
    assert points[0] == Point(0.01, 0.0005)
    assert Point(1.5, 0.01).ramp == pytest.approx(2.5)


def test_loads_follow_the_drive():
    assert deck.loads("c2_1") == deck.LOADS
    assert deck.loads("c2_2") == tuple(2 * load for load in deck.LOADS)
    assert deck.grid("c2_2")[-1] == Point(1.5, 0.3112992)
    assert set(deck.DRIVES) <= set(FUNCTIONS)


def test_double_drive_takes_the_step_and_settle_of_half_the_load():
    point = Point(1.5, 0.3112992)
    assert deck.CHARACTERISATION.step(point, 2) == deck.CHARACTERISATION.step(Point(1.5, 0.1556496))
    assert deck.settle(FUNCTIONS["c2_2"], point) == deck.settle(C2, Point(1.5, 0.1556496))
    text = deck.share_deck(share(FUNCTIONS["c2_2"], ROOT / "cells" / "c2_2.cdl", [point]))
    assert f"0 {deck.CHARACTERISATION.step(point, 2):.4e}\n" in text
    assert "Xdut a b 0 0 vpb vpwr y c2_2" in text


# STEP RULE

def test_reference_step_is_the_first_liberty_step():
    assert deck.REFERENCE.step(Point(0.01, 0.0005)) == pytest.approx(0.01 / 0.6 / 20 * 1e-9)
    assert deck.REFERENCE.step(Point(1.5, 0.0005)) == pytest.approx(2.025e-12)


@pytest.mark.parametrize("load, ceiling", [(0.0, True), (0.05, True), (2.0, False)])
def test_step_ceiling_follows_the_fastest_edge(load, ceiling):
    rule = deck.CHARACTERISATION
    ramp_bound = 1.5 / 0.6 * 1e-9 / deck.STEPS_PER_RAMP  # 0.5 ns at the slowest slew
    step = rule.step(Point(1.5, load))
    edge = (deck.FASTEST_EDGE + deck.FASTEST_EDGE_PER_PF * load) / deck.STEPS_PER_EDGE
    assert step == pytest.approx(edge if ceiling else ramp_bound)


def test_step_just_past_the_ramp_bound():
    rule = deck.CHARACTERISATION
    ceiling = deck.FASTEST_EDGE / deck.STEPS_PER_EDGE
    crossover = ceiling * deck.STEPS_PER_RAMP / 1e-9 * 0.6  # slew in ns at which the ramp share meets the ceiling
    assert rule.step(Point(crossover * 1.001, 0.0)) == pytest.approx(ceiling)
    assert rule.step(Point(crossover * 0.999, 0.0)) == pytest.approx(ceiling * 0.999)


def test_step_just_past_the_floor():
    rule = deck.CHARACTERISATION
    slew = rule.floor * deck.STEPS_PER_RAMP / 1e-9 * 0.6  # ns at which the ramp share meets the floor
    assert rule.step(Point(slew * 0.999, 0.0)) == pytest.approx(rule.floor)
    assert rule.step(Point(slew * 1.001, 0.0)) == pytest.approx(rule.floor * 1.001)


# RUNS

def test_device_without_model_fails_with_deck_name(cases, tmp_path):
    with pytest.raises(runner.RunError, match=r"leakage/deck.sp"):
        runner.run_share(share(C2, cases / "characterise" / "no_model.spice"), tmp_path / "leakage")


def test_step_limit_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "MAX_STEPS", 50)
    with pytest.raises(runner.RunError, match="interrupted"):
        runner.run_share(share(C2, ROOT / "cells" / "c2_1.cdl", [Point(0.01, 0.0005)]), tmp_path / "edge")


# CORNERS AND OPTIONS

def test_corner_labels():
    assert corners.corner_label("tt", 25, 1.8) == "tt_025C_1v80"
    assert corners.corner_label("ss", 100, 1.6) == "ss_100C_1v60"
    assert corners.corner_label("ff", -40, 1.95) == "ff_n40C_1v95"


def test_corners_of_the_limits():
    names = [corner.name for corner in corners.read_corners()]
    assert names == ["tt", "ss"]


@pytest.mark.parametrize("name, message", [("garbled.toml", "garbled.toml"), ("no_vdd.toml", "lacks or garbles"),
                                           ("absent.toml", "not found"), ("no_corner.toml", "no \\[\\[corner\\]\\]")])
def test_bad_limits_fail(cases, name, message):
    with pytest.raises(corners.CornerError, match=message):
        corners.read_corners(cases / "characterise" / name)


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.corner("nokit")


def test_options_without_gmin_fail(cases):
    with pytest.raises(corners.CornerError, match="gmin"):
        corners.spice_options(cases / "characterise" / "no_corner.toml")


def test_lower_gmin():
    assert lower_gmin("gmin=1e-15") == pytest.approx(1e-16)
    assert lower_gmin("reltol=1e-4 gmin=2e-15") == pytest.approx(2e-16)
    with pytest.raises(corners.CornerError):
        lower_gmin("reltol=1e-4")


# LIBERTY

def table(value):
    return Table([[value + row + column / 10 for column in range(7)] for row in range(7)])


def arc(pin, rising, output_rising):
    return Arc(pin, rising, "Y", output_rising, [f"{pin}_side"], table(1.0), table(0.5), table(0.01))


def cell_data(arcs, function=C2):
    data = CellData(function, TT, 17.5168, arcs=arcs)
    data.capacitance = {"A": (0.0036, 0.0034), "B": (0.0033, 0.0032)}
    data.input_power = [InputPower("A", "!B&!Y", [0.001] * 7, [0.002] * 7)]
    data.leakage = {pair: 0.001 * (index + 1) for index, pair in enumerate(C2.stable_pairs())}
    return data


def test_liberty_of_c_element():
    arcs = [arc("A", True, True), arc("A", False, False), arc("B", True, True), arc("B", False, False)]
    text = liberty.library([cell_data(arcs)], TT)
    assert 'statetable ("A B", "IQ")' in text
    assert 'state_function : "IQ";' in text
    assert text.count('timing_sense : "positive_unate";') == 2
    assert 'when : "A&!B&Y";' in text
    assert "cell_leakage_power : 0.0035;" in text
    assert text.count("leakage_power ()") == 6
    assert "capacitance : 0.0035;" in text


@pytest.mark.parametrize("name, loads", [("c2_1", deck.LOADS), ("c2_2", tuple(2 * load for load in deck.LOADS))])
def test_liberty_loads_follow_the_drive(name, loads):
    arcs = [arc("A", True, True), arc("A", False, False), arc("B", True, True), arc("B", False, False)]
    body = liberty.library([cell_data(arcs, FUNCTIONS[name])], TT).split(f'cell ("{name}")')[1]
    assert body.count("index_2 (" + liberty.row(loads) + ");") == body.count("index_2 (") == 4 * 3
    assert f"max_capacitance : {liberty.number(loads[-1])};" in body


@pytest.mark.parametrize(
    "senses, expected",
    [([(True, True), (False, False)], "positive_unate"), ([(True, False), (False, True)], "negative_unate"),
     ([(True, True), (False, True)], "non_unate")],
)
def test_timing_sense(senses, expected):
    assert liberty.timing_sense([arc("A", rising, output) for rising, output in senses]) == expected


def test_liberty_without_capacitance_fails():
    data = cell_data([arc("A", True, True)])
    del data.capacitance["B"]
    with pytest.raises(liberty.LibertyError, match="no capacitance for B"):
        liberty.library([data], TT)


def test_liberty_of_other_corner_fails():
    data = cell_data([arc("A", True, True)])
    with pytest.raises(liberty.LibertyError, match="not ss"):
        liberty.library([data], corners.Corner("ss", "ss", 1.6, 100.0))


# SWEEP FAULTS

SWEEP = [Point(0.0230506, 0.0005), Point(0.0230506, 0.001301666), Point(0.0531329, 0.0005)]
NETLIST = ROOT / "build" / "extracted" / "c2_1.spice"


def dying_worker(share, folder):
    """Deliberate test bug: a worker process that exits in the middle of its share."""
    os._exit(3)


def short_worker(share, folder):
    """Deliberate test bug: a worker that returns one point fewer than its share holds."""
    result = runner.ShareResult(share.name, points=len(share.points) - 1)
    return result


def without(text: str, line: str, occurrence: int) -> str:
    """Deck text with the given occurrence of one control line taken out."""
    lines = text.splitlines()
    places = [index for index, candidate in enumerate(lines) if candidate.startswith(line)]
    del lines[places[occurrence]]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    assert NETLIST.is_file(), f"extracted netlist missing: {NETLIST} (make extract)"
    job = share(C2, NETLIST, SWEEP)
    job.points.append(EdgePoint(C2.quiet("A")[0], Point(0.0230506, deck.QUIET_LOAD)))
    folder = tmp_path_factory.mktemp("sweep")
    return job, runner.run_share(job, folder), folder


def scaled_load(folder: Path, number: int, factor: float, tmp_path: Path) -> None:
    """Copy of a run whose load current, and so its charged load, is scaled by factor."""
    shutil.copytree(folder, tmp_path, dirs_exist_ok=True)
    path = tmp_path / deck.point_file(number)
    names, *rows = path.read_text().splitlines()
    column = names.split().index(deck.load_current("Y"))
    lines = [names]
    for row in rows:
        words = row.split()
        words[column] = f"{float(words[column]) * factor:.8e}"
        lines.append(" ".join(words))
    path.write_text("\n".join(lines) + "\n")


def charged(folder: Path, number: int) -> float:
    return measure.load(measure.read_columns(folder / deck.point_file(number)), "Y", deck.load_current("Y"), "case")


@pytest.mark.parametrize("number, tolerance", [(1, runner.LOAD_TOLERANCE), (3, runner.QUIET_LOAD_TOLERANCE)])
def test_charged_load_just_past_its_tolerance(swept, tmp_path, number, tolerance):
    job, _, folder = swept
    request = job.points[number].point.load
    actual = charged(folder, number) / request
    for side in (1, -1):
        scaled_load(folder, number, (1 + side * tolerance * 0.99) / actual, tmp_path)
        runner.read_share(job, tmp_path)
        scaled_load(folder, number, (1 + side * tolerance * 1.01) / actual, tmp_path)
        with pytest.raises(runner.RunError, match=f"{deck.point_file(number)}: the output charges"):
            runner.read_share(job, tmp_path)


def test_sweep_reads_back_every_point(swept):
    job, result, _ = swept
    assert len(result.figures) == len(SWEEP) + 1
    assert len(result.leakage) == len(C2.stable_pairs())
    assert result.cpu > 0
    delays = [result.figures[(C2.tag(point.edge), point.point)].delays.get("Y") for point in job.points]
    assert delays[1] > delays[0]  # the load took effect
    assert delays[2] != delays[0]  # and the slew


@pytest.fixture(scope="module")
def unaltered(tmp_path_factory):
    """One run whose deck lacks the load alter of the second point and the A alter of the third."""
    job = share(C2, NETLIST, SWEEP)
    text = without(without(deck.share_deck(job), "alter cload", 1), "alter @va[pwl]", 2)
    folder = tmp_path_factory.mktemp("unaltered")
    runner.simulate(text, folder)
    return job, folder


def test_load_alter_that_does_not_take_effect_fails(unaltered):
    job, folder = unaltered
    with pytest.raises(runner.RunError, match="point_001.txt: the output charges .* pF, not 0.001302 pF"):
        runner.read_share(job, folder)


def test_pwl_alter_that_does_not_take_effect_fails(unaltered, tmp_path):
    job, folder = unaltered
    shutil.copytree(folder, tmp_path, dirs_exist_ok=True)
    shutil.copy(folder / deck.point_file(2), tmp_path / deck.point_file(1))
    third = Share(job.function, job.corner, job.netlist, job.options, [job.points[0], job.points[2]])
    with pytest.raises(runner.RunError, match="point_001.txt: input A crosses half the supply"):
        runner.read_share(third, tmp_path)


def test_same_figures_as_the_point_before_fail(swept, tmp_path):
    job, _, folder = swept
    twice = Share(job.function, job.corner, job.netlist, job.options, [job.points[0], job.points[0]])
    shutil.copytree(folder, tmp_path, dirs_exist_ok=True)
    shutil.copy(folder / deck.point_file(0), tmp_path / deck.point_file(1))
    with pytest.raises(runner.RunError, match="the same figures as the point before"):
        runner.read_share(twice, tmp_path)


def test_missing_point_file_fails(swept, tmp_path):
    job, _, folder = swept
    shutil.copytree(folder, tmp_path, dirs_exist_ok=True)
    (tmp_path / deck.point_file(1)).unlink()
    with pytest.raises(runner.RunError, match="point_001.txt: not written"):
        runner.read_share(job, tmp_path)


def test_worker_that_dies_fails_the_run(monkeypatch, tmp_path):
    monkeypatch.setattr(runner, "run_share", dying_worker)
    job = share(C2, NETLIST, SWEEP)
    with pytest.raises(runner.RunError, match="a worker died"):
        runner.run_all([(job, tmp_path / "one"), (job, tmp_path / "two")], 2)


def test_worker_that_stops_short_fails_the_run(monkeypatch, tmp_path):
    monkeypatch.setattr(runner, "run_share", short_worker)
    with pytest.raises(runner.RunError, match="2 of 3 points came back|0 of 3 points came back"):
        runner.run_all([(share(C2, NETLIST, SWEEP), tmp_path / "one")], 1)


@pytest.mark.parametrize("script, message", [
    ("exit 0", "stopped before the end of the deck"),
    ("kill -9 $$", "ngspice exited with -9"),
    ("echo 'share done'; exit 0", "leakage_00.txt: not written"),
])
def test_ngspice_that_stops_short_fails(fake_ngspice, tmp_path, script, message):
    fake_ngspice(f"#!/bin/sh\n{script}\n")
    with pytest.raises(runner.RunError, match=message):
        runner.run_share(share(C2, NETLIST, SWEEP), tmp_path / "run")


# WORKERS AND SHARES

def test_pool_follows_the_cpus_this_process_may_use():
    assert runner.workers() == len(os.sched_getaffinity(0))


@pytest.mark.parametrize("count, parts", [(1, 1), (4, 1), (5, 2), (8, 2), (9, 3)])
def test_plan_gives_every_worker_a_share(count, parts):
    groups = [cell.group(function, corner, NETLIST, "gmin=1e-15", 1e-16)
              for function in (C2, C2P) for corner in (TT, corners.Corner("ss", "ss", 1.6, 100.0))]
    shares = runner.plan(groups, count)
    assert len(shares) == parts * len(groups)
    for group in groups:
        mine = [job for job in shares if job.function is group.function and job.corner == group.corner]
        assert sorted(point for job in mine for point in map(repr, job.points)) == sorted(map(repr, group.points))
        assert [job.lower_gmin for job in mine] == [1e-16] + [None] * (parts - 1)


def test_plan_without_workers_fails():
    with pytest.raises(runner.RunError, match="0 workers"):
        runner.plan([cell.group(C2, TT, NETLIST, "gmin=1e-15")], 0)
