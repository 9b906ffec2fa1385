import re
import subprocess
import sys
from pathlib import Path

import pytest

from interlockcells.characterise import corners, deck, pulse, pulsecheck
from interlockcells.characterise.deck import Point
from interlockcells.characterise.function import C2RN
from interlockcells.characterise.pulsecheck import Case, CheckError

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = {name: ROOT / "lib" / f"interlockcells__{corners.corner(name).label}.lib" for name in ("tt", "ss")}
NETLIST = ROOT / "build" / "extracted" / "c2rn_1.spice"
(RESET,) = pulse.pulse_pins(C2RN)
WIDTHS = re.compile(r'(timing_type : "min_pulse_width";\s*fall_constraint \("pulse_1_7"\) \{\s*index_1 \("[^"]*"\);\s*values \(")([^"]*)(")')


def garbled(tmp_path, pattern, replacement, count=1):
    text = LIBERTY["tt"].read_text()
    changed, made = re.subn(pattern, replacement, text, count=count)
    assert made == count
    path = tmp_path / "garbled.lib"
    path.write_text(changed)
    return path


# LIBERTY

def test_table_of_the_committed_liberty():
    table = pulsecheck.read_table(LIBERTY["tt"], C2RN, RESET)
    assert table.slews == pytest.approx(deck.SLEWS)
    assert len(table.widths) == 7 and min(table.widths) > 0
    assert table.max_load == pytest.approx(deck.LOADS[-1])


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CheckError, match="no such Liberty file"):
        pulsecheck.read_table(tmp_path / "none.lib", C2RN, RESET)


@pytest.mark.parametrize("pattern, replacement, message", [
    (WIDTHS, r"\g<1>0.2, 0.3, abc, 0.4, 0.5, 0.6, 0.7\g<3>", "abc"),
    (WIDTHS, r"\g<1>0.2, 0.3, 0.4, 0.5, 0.6, 0.7\g<3>", "6 widths for 7 slews"),
    (WIDTHS, r"\g<1>0.2, 0.3, 0.4, 0, 0.5, 0.6, 0.7\g<3>", "not positive"),
    (r'(related_pin : "RESET_B";\s*timing_type : "min_pulse_width";\s*)fall_constraint', r"\g<1>rise_constraint",
     "0 fall_constraint pulse width tables"),
    (r'(cell \("c2rn_1"\)(?:(?!cell \().)*?)max_capacitance : [0-9.]+;', r"\g<1>", "Y has no max_capacitance"),
])
def test_garbled_liberty_fails(tmp_path, pattern, replacement, message):
    path = garbled(tmp_path, re.compile(pattern, re.S) if isinstance(pattern, str) else pattern, replacement)
    with pytest.raises(CheckError, match=message):
        pulsecheck.read_table(path, C2RN, RESET)


def test_loads_end_at_max_capacitance():
    assert pulsecheck.loads("c2rn_1", deck.LOADS[-1]) == pytest.approx(list(deck.LOADS))
    assert pulsecheck.loads("c2rn_1", 0.01) == pytest.approx([*deck.LOADS[:4], 0.01])
    assert pulsecheck.loads("c2rn_1", deck.LOADS[3]) == pytest.approx(list(deck.LOADS[:4]))


# JUDGING A TRIAL

def test_width_just_past_its_tolerance_fails():
    pulsecheck.judge(pulse.Trial(1.8, 0.5 * (1 + 0.99 * pulse.WIDTH_TOLERANCE), 0.0), 0.5, 1.8, 1.8)
    with pytest.raises(CheckError, match="a 0.5 ns request gave"):
        pulsecheck.judge(pulse.Trial(1.8, 0.5 * (1 + 1.01 * pulse.WIDTH_TOLERANCE), 0.0), 0.5, 1.8, 1.8)


def test_output_just_off_its_state_before_the_pulse_fails():
    pulsecheck.judge(pulse.Trial(1.8 * 0.901, 0.5, 0.0), 0.5, 1.8, 1.8)
    with pytest.raises(CheckError, match="before the pulse"):
        pulsecheck.judge(pulse.Trial(1.8 * 0.899, 0.5, 0.0), 0.5, 1.8, 1.8)


@pytest.mark.parametrize("finals", [(0.02, 1.7), (1.7, 0.02)])
def test_worst_case_in_either_order(finals):
    cases = [Case("RESET_B", start, Point(0.01, 0.1556496), 0.5, final, 0.0) for start, final in zip(RESET.starts, finals)]
    assert pulsecheck.worst(cases, 1.8).final == 1.7
    assert pulsecheck.worst(cases, 1.8).off(1.8) == pytest.approx(100 * 1.7 / 1.8)


def test_no_case_fails():
    with pytest.raises(CheckError, match="no case was run"):
        pulsecheck.worst([], 1.8)


# SIGN-OFF COMMAND

def command(environment, *arguments):
    return subprocess.run([sys.executable, "-m", "interlockcells.characterise.pulsecheck", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_command_outside_signoff_fails():
    done = command({"PATH": "/usr/bin:/bin"}, "c2rn_1")
    assert done.returncode != 0
    assert "SIGNOFF_CORNER is not set" in done.stderr


def test_command_at_another_supply_fails(tmp_path):
    done = command({"PATH": "/usr/bin:/bin", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.4"}, "c2rn_1")
    assert done.returncode != 0
    assert "corner tt is at 1.8 V, and signoff asks 0.4 V" in done.stderr


def test_command_of_a_cell_without_a_function_fails():
    done = command({"PATH": "/usr/bin:/bin"}, "nokit_cell")
    assert done.returncode != 0
    assert "no function for nokit_cell" in done.stderr


# REAL RUNS AT THE LARGEST LOAD

def header(tmp_path, name):
    corner = corners.corner(name)
    path = tmp_path / "header.spice"
    path.write_text(corners.deck_header(corner.process, corner.temperature, corners.spice_options()) + "\n")
    return corner, path


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_liberty_width_resets_at_max_capacitance(tmp_path, name):
    assert NETLIST.is_file(), f"extracted netlist missing: {NETLIST} (make extract)"
    corner, path = header(tmp_path, name)
    cases = pulsecheck.run(C2RN, corner.vdd, LIBERTY[name], path, NETLIST, tmp_path / "run", slews=[0], load_count=1)
    assert len(cases) == 2
    assert [case.point.load for case in cases] == pytest.approx([deck.LOADS[-1]] * 2)
    assert pulsecheck.worst(cases, corner.vdd).off(corner.vdd) < 10


# Deliberate test bug: the RESET_B widths of the smallest load, which the Liberty carried
# until the widths were taken at the largest load. A pulse this short leaves a loaded c2rn_1 set.
SMALLEST_LOAD_WIDTHS = {
    "tt": "0.1670768, 0.1772864, 0.2050701, 0.2729069, 0.4246557, 0.6751908, 1.085174",
    "ss": "0.2558077, 0.2670838, 0.2943058, 0.3631839, 0.5325863, 0.8652597, 1.405733",
}


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_smallest_load_width_leaves_a_loaded_cell_set(tmp_path, name):
    assert NETLIST.is_file(), f"extracted netlist missing: {NETLIST} (make extract)"
    text, made = WIDTHS.subn(rf"\g<1>{SMALLEST_LOAD_WIDTHS[name]}\g<3>", LIBERTY[name].read_text())
    assert made == 1
    liberty = tmp_path / "short.lib"
    liberty.write_text(text)
    corner, path = header(tmp_path, name)
    cases = pulsecheck.run(C2RN, corner.vdd, liberty, path, NETLIST, tmp_path / "run", slews=[0], load_count=1)
    assert pulsecheck.worst(cases, corner.vdd).off(corner.vdd) > 90


# A table twice too long would pass the row above, so 30% short of it must leave Y set
@pytest.mark.parametrize("name", ["tt", "ss"])
def test_width_thirty_percent_short_leaves_a_loaded_cell_set(tmp_path, name):
    assert NETLIST.is_file(), f"extracted netlist missing: {NETLIST} (make extract)"
    table = pulsecheck.read_table(LIBERTY[name], C2RN, RESET)
    short = ", ".join(f"{0.7 * width:.6g}" for width in table.widths)
    text, made = WIDTHS.subn(rf"\g<1>{short}\g<3>", LIBERTY[name].read_text())
    assert made == 1
    liberty = tmp_path / "short.lib"
    liberty.write_text(text)
    corner, path = header(tmp_path, name)
    cases = pulsecheck.run(C2RN, corner.vdd, liberty, path, NETLIST, tmp_path / "run", slews=[0, 3, 6], load_count=1)
    assert len(cases) == 6
    assert min(case.off(corner.vdd) for case in cases) > 90
