import math
import os
import shutil
import time
from pathlib import Path

import numpy as np
import pytest

from interlockcells.characterise import widths
from interlockcells.characterise.corners import spice_options
from interlockcells.characterise.function import FUNCTIONS
from interlockcells.characterise.widths import Widths, WidthsError

INVERTERS = {"c2_1": {"X10", "X11"}, "c2p_1": {"X0", "X7"}, "c2rn_1": {"X12", "X13"}}

# Every arc at every side state, by tag, from each cell's truth table
ARCS = {
    "c2_1": {"A_rise_B1_Y0", "A_fall_B0_Y1", "B_rise_A1_Y0", "B_fall_A0_Y1"},
    "c2p_1": {"A_rise_B1_Y0", "A_fall_B0_Y1", "A_fall_B1_Y1", "B_rise_A1_Y0"},
    "c2rn_1": {
        "A_rise_B1_RESET_B1_Y0",
        "A_fall_B0_RESET_B1_Y1",
        "B_rise_A1_RESET_B1_Y0",
        "B_fall_A0_RESET_B1_Y1",
        "RESET_B_fall_A0_B1_Y1",
        "RESET_B_fall_A1_B0_Y1",
        "RESET_B_fall_A1_B1_Y1",
        "RESET_B_rise_A1_B1_Y0",
    },
}


def devices(text: str) -> dict[str, list[str]]:
    return {line.split()[0]: line.split() for line in text.split("\n") if line.startswith("X")}


def parameters(words: list[str]) -> dict[str, float]:
    return {key: float(value) for key, value in (word.split("=") for word in words[6:])}


# NETLIST VARIANTS

@pytest.mark.parametrize("cell", sorted(INVERTERS))
@pytest.mark.parametrize("nfet, pfet", [(0.55, 0.7), (0.65, 0.9), (0.42, 0.84)])
def test_variant_resizes_exactly_the_core_devices(cases, cell, nfet, pfet):
    text = (cases / "widths" / f"{cell}.spice").read_text()
    changed = widths.variant(text, cell, Widths(nfet, pfet))
    before, after = devices(text), devices(changed)
    assert set(before) == set(after)

    for name, words in before.items():
        new_words = after[name]
        if name in INVERTERS[cell]:
            assert new_words == words
            continue
        assert new_words[:6] == words[:6]
        old, new = parameters(words), parameters(new_words)
        width = nfet if words[5] == widths.NFET else pfet
        assert new["w"] == width and new["l"] == old["l"]
        for area in ("ad", "as"):
            assert new[area] == pytest.approx(old[area] * width / old["w"], rel=1e-5)
        for perimeter in ("pd", "ps"):
            assert new[perimeter] == pytest.approx(old[perimeter] + 2 * (width - old["w"]), abs=1e-6)

    others = [line for line in text.split("\n") if not line.startswith("X")]
    assert [line for line in changed.split("\n") if not line.startswith("X")] == others
    assert sum(line.startswith("Cw") for line in others) >= 6


def test_variant_at_the_base_widths_is_the_netlist(cases):
    text = (cases / "widths" / "c2_1.spice").read_text()
    assert widths.variant(text, "c2_1", widths.REFERENCE) == text


def test_variant_uses_each_device_width(cases):
    text = (cases / "widths" / "c2p_1.spice").read_text()
    words = devices(widths.variant(text, "c2p_1", Widths(0.6, 0.42)))["X5"]
    assert parameters(words) == pytest.approx({"ad": 0.18, "pd": 1.4, "as": 0.09, "ps": 1.0, "w": 0.6, "l": 0.15})


def test_core_widths_of_the_cases(cases):
    text = (cases / "widths" / "c2rn_1.spice").read_text()
    assert widths.core_widths(text, "c2rn_1") == {widths.NFET: [0.42], widths.PFET: [0.42]}
    assert len(widths.core(text, "c2rn_1")) == 12


@pytest.mark.parametrize("nfet, pfet", [(0.40, 0.42), (0.42, 0.36), (0.0, 0.55)])
def test_width_below_the_models_is_refused(nfet, pfet):
    with pytest.raises(WidthsError, match="below 0.42 um, where the kit has no model"):
        Widths(nfet, pfet)


def test_width_off_the_grid_is_refused():
    with pytest.raises(WidthsError, match="off the 5 nm grid"):
        Widths(0.423, 0.55)


@pytest.mark.parametrize("text, message", [
    ("0.39/0.84", "below 0.42 um"),
    ("0.55", "not a pair nfet/pfet"),
    ("0.55/wide", "not a pair nfet/pfet"),
])
def test_width_option_is_checked(text, message):
    with pytest.raises(WidthsError, match=message):
        widths.parse_widths(text)


def test_width_option_reads_a_pair():
    assert widths.parse_widths("0.55/0.84") == Widths(0.55, 0.84)


def test_netlist_without_output_inverter_fails(cases):
    text = (cases / "widths" / "c2_1.spice").read_text().replace("X10 Y x VGND", "X10 Y B VGND")
    with pytest.raises(WidthsError, match="output inverter"):
        widths.variant(text, "c2_1", widths.REFERENCE)


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=0.15\nX7",
     "sky130_fd_pr__nfet_01v8_lvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=0.15\nX7", "model sky130_fd_pr__nfet_01v8_lvt"),
    ("X6 n1 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.063", "X6 n1 B VGND VNB sky130_fd_pr__nfet_01v8 m=2 ad=0.063",
     "not exactly ad pd as ps w l"),
    ("X6 n1 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.063", "X6 n1 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0.63",
     "ad=0.0.63 is not a number"),
    (".subckt c2_1", ".subckt c2_2", "no .subckt c2_1"),
])
def test_netlist_that_the_writer_cannot_read_fails(cases, old, new, message):
    text = (cases / "widths" / "c2_1.spice").read_text()
    assert old in text
    with pytest.raises(WidthsError, match=message):
        widths.variant(text.replace(old, new, 1), "c2_1", Widths(0.5, 0.5))


def test_variant_never_overwrites_its_base(cases, tmp_path):
    base = tmp_path / "c2_1" / widths.REFERENCE.label
    base.mkdir(parents=True)
    shutil.copy(cases / "widths" / "c2_1.spice", base / "c2_1.spice")
    with pytest.raises(WidthsError, match="overwrite its own base"):
        widths.jobs_for(["c2_1"], [widths.REFERENCE], widths.points()[:1], base, tmp_path)


# ARCS AND THE WALK

@pytest.mark.parametrize("cell", sorted(ARCS))
def test_arcs_are_the_statetable_arcs_at_every_side_state(cell):
    function = FUNCTIONS[cell]
    measured = [function.tag(edge) for edge in widths.arcs(function)]
    table = {function.tag(edge) for pin in function.inputs for rising in (True, False) for edge in function.arcs(pin, rising)}
    assert len(measured) == len(set(measured))
    assert set(measured) == table == ARCS[cell]


@pytest.mark.parametrize("cell", sorted(ARCS))
def test_walk_takes_every_edge_and_closes(cell):
    function = FUNCTIONS[cell]
    start, route = widths.walk(function)
    assert function.forces(start[0])
    assert set(route) == set(function.edges())
    here = start
    for edge in route:
        assert (edge.vector, edge.state) == here
        here = widths.after(function, edge)
        assert function.next_state(*here) == here[1]
    assert here == start


def test_grid_and_points():
    assert len(widths.grid()) == 25 and widths.REFERENCE in widths.grid()
    assert [point.label for point in widths.points()] == ["tt_025C_1v80", "ss_100C_1v60", "tt_025C_0v40", "ss_100C_0v40"]
    phases = [point.phase for point in widths.points()]
    assert phases[0] == pytest.approx(5e-9, rel=1e-4) and phases[3] == pytest.approx(418e-6, rel=1e-3)
    assert [point.ramp for point in widths.points()] == [50e-12, 50e-12, 5e-9, 5e-9]
    assert [point.inputs for point in widths.points()] == [True, False, False, False]


def test_pool_follows_the_cpus_this_process_may_use():
    allowed = len(os.sched_getaffinity(0))
    assert widths.workers(None) == allowed
    assert widths.workers(allowed + 10) == allowed


# DECK

def reference_job(cases, runs, cell="c2_1", point=0):
    jobs, _ = widths.jobs_for([cell], [widths.REFERENCE], [widths.points()[point]], cases / "widths", runs)
    return jobs[0]


def test_deck_bounds_the_transient(cases, tmp_path):
    job = reference_job(cases, tmp_path, "c2rn_1", 3)
    text = widths.write_deck(job, spice_options())
    _, route = widths.walk(job.function)
    assert "set num_threads=1" in text and ".options gmin=1e-15" in text
    assert f"stop after {widths.STEP_LIMIT_PER_PHASE * (len(route) + 1)}" in text
    assert text.count("\ntran ") == 1 and text.count("\nop\n") == 10
    assert "Cload_y y 0 5.000000e-15" in text
    assert ".nodeset v(y)={state_y*vdd} v(xdut.x)={(1-state_y)*vdd}" in text
    assert "Xdut a b reset_b 0 0 vpb vpwr y c2rn_1" in text
    assert ".param vdd=0.4 " in text and ".temp 100" in text


# RUN LOGS

@pytest.mark.parametrize("case, message", [
    ("error", "ngspice: Error: no such vector"),
    ("interrupted", "ngspice: tran simulation interrupted"),
    ("short", "stopped before the end of the deck"),
])
def test_bad_log_fails(cases, case, message):
    with pytest.raises(WidthsError, match=message):
        widths.check_log((cases / "widths" / f"{case}.log").read_text(), "", "deck.sp")


def test_error_on_stderr_fails():
    with pytest.raises(WidthsError, match="could not find a valid modelname"):
        widths.check_log("widths done\n", "Error: could not find a valid modelname", "deck.sp")


def test_ngspice_that_hangs_is_stopped(cases, tmp_path, fake_ngspice):
    fake_ngspice("#!/bin/sh\nsleep 30\n")
    job = reference_job(cases, tmp_path)
    started = time.monotonic()
    with pytest.raises(WidthsError, match="took more than 1 s"):
        widths.simulate(job, spice_options(), 1)
    assert time.monotonic() - started < 10


def test_ngspice_that_exits_early_fails(cases, tmp_path, fake_ngspice):
    fake_ngspice("#!/bin/sh\necho 'widths done'\n")
    job = reference_job(cases, tmp_path)
    with pytest.raises(WidthsError, match="leakage_00.txt: not written"):
        widths.run(job, spice_options(), 60)


# ONE REAL RUN

@pytest.fixture(scope="module")
def real_run(tmp_path_factory):
    job = reference_job(Path(__file__).parent / "cases", tmp_path_factory.mktemp("widths"))
    started = time.monotonic()
    figures = widths.run(job, spice_options(), 60)
    return job, figures, time.monotonic() - started


def test_real_run_gives_every_figure(real_run):
    job, figures, wall = real_run
    function = job.function
    assert wall < 30
    assert set(figures.delay) == ARCS["c2_1"]
    assert all(0.05 < value < 0.5 for value in figures.delay.values())
    assert set(figures.leakage) == {widths.state_tag(function, pair) for pair in function.stable_pairs()}
    assert all(0.5 < value < 50 for value in figures.leakage.values())
    assert 10 < figures.energy < 60
    assert set(figures.capacitance) == {"A", "B"}
    assert all(0.5 < value < 5 for value in figures.capacitance.values())


def copied(real_run, tmp_path):
    job = real_run[0]
    folder = tmp_path / "copy"
    shutil.copytree(job.folder, folder)
    return widths.Job(job.cell, job.widths, job.point, job.netlist, folder)


def test_copy_of_the_real_run_reads_back(real_run, tmp_path):
    figures = widths.read_run(copied(real_run, tmp_path))
    assert figures.delay == real_run[1].delay and figures.energy == real_run[1].energy


def rewrite_rows(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def test_truncated_transient_fails(real_run, tmp_path):
    job = copied(real_run, tmp_path)
    rewrite_rows(job.folder / "transient.txt", lambda lines: lines[: len(lines) // 2])
    with pytest.raises(WidthsError, match="run stopped at"):
        widths.read_run(job)


def test_transient_cut_in_a_row_fails(real_run, tmp_path):
    job = copied(real_run, tmp_path)
    rewrite_rows(job.folder / "transient.txt", lambda lines: lines[:-1] + [lines[-1][:40]])
    with pytest.raises(WidthsError, match="values for 9 columns"):
        widths.read_run(job)


@pytest.mark.parametrize("word", ["1.2.3e-9", "nan"])
def test_garbled_value_fails(real_run, tmp_path, word):
    job = copied(real_run, tmp_path)

    def garble(lines):
        words = lines[100].split()
        words[3] = word
        return lines[:100] + ["  ".join(words)] + lines[101:]

    rewrite_rows(job.folder / "transient.txt", garble)
    with pytest.raises(WidthsError, match="unparsed value|not finite"):
        widths.read_run(job)


def test_log_without_its_last_line_fails(real_run, tmp_path):
    job = copied(real_run, tmp_path)
    rewrite_rows(job.folder / "run.log", lambda lines: [line for line in lines if line.strip() != widths.DONE])
    with pytest.raises(WidthsError, match="stopped before the end of the deck"):
        widths.read_run(job)


def test_unsettled_output_fails(real_run, tmp_path):
    job = copied(real_run, tmp_path)
    stop = widths.stop_time(job)

    def stall(lines):
        names = lines[0].split()
        rows = []
        for line in lines[1:]:
            words = line.split()
            if float(words[0]) > stop - job.point.phase / 4:
                words[names.index("v(y)")] = f"{job.point.corner.vdd / 2:.6e}"
            rows.append("  ".join(words))
        return lines[:1] + rows

    rewrite_rows(job.folder / "transient.txt", stall)
    with pytest.raises(WidthsError, match="not within 10% of their rails"):
        widths.read_run(job)


def test_operating_point_that_lost_its_state_fails(real_run, tmp_path):
    job = copied(real_run, tmp_path)
    function = job.function
    number = function.stable_pairs().index(((0, 1), (1,)))

    def flip(lines):
        names, words = lines[0].split(), lines[1].split()
        words[names.index("v(y)")] = "1.0e-03"
        return [lines[0], "  ".join(words)]

    rewrite_rows(job.folder / widths.leakage_file(number), flip)
    with pytest.raises(WidthsError, match="A=0 B=1 Y=1 did not hold its state"):
        widths.read_run(job)


def test_stale_run_is_not_read_again(real_run, tmp_path):
    job = copied(real_run, tmp_path)
    assert math.isfinite(widths.reread(job, spice_options()).energy)
    deck = job.folder / "deck.sp"
    deck.write_text(deck.read_text().replace("set numdgt=15", "set numdgt=9"))
    with pytest.raises(WidthsError, match="written from other settings"):
        widths.reread(job, spice_options())


def test_table_has_a_row_for_every_figure(real_run):
    job, figures, _ = real_run
    text = widths.table({job: figures}, {"c2_1": "case"})
    rows = [line.split() for line in text.splitlines() if not line.startswith("#")]
    assert rows[0] == widths.HEADER.split()
    assert len(rows) - 1 == len(figures.delay) + len(figures.leakage) + 2 + len(figures.capacitance)
    assert all(np.isfinite(float(row[-1])) for row in rows[1:])
