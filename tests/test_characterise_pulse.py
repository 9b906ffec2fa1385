from pathlib import Path

import numpy as np
import pytest

from interlockcells.characterise import corners, deck, measure, pulse
from interlockcells.characterise.cell import Arc, CellData, Table
from interlockcells.characterise.deck import Point
from interlockcells.characterise.function import C2, C2P, C2RN
from interlockcells.characterise.pulse import Bracket, PulseError, PulseResult, PulseWidth
from interlockcells.views import liberty, specify

ROOT = Path(__file__).resolve().parents[1]
TT = corners.Corner("tt", "tt", 1.8, 25.0)
NETLIST = ROOT / "build" / "extracted" / "c2rn_1.spice"
MODEL = ROOT / "cells" / "c2rn_1.v"
STARTS = (((0, 1, 1), (1,)), ((1, 0, 1), (1,)))  # A=0 B=1 and A=1 B=0, both holding Y=1


# PINS AND STATES

def test_reset_pin_and_its_start_states():
    assert pulse.pulse_pins(C2RN) == [pulse.PulsePin("RESET_B", 0, (0,), STARTS)]
    assert pulse.pulse_pins(C2RN)[0].low


@pytest.mark.parametrize("function", [C2, C2P])
def test_no_pulse_pin_without_an_override(function):
    assert pulse.pulse_pins(function) == []


# BISECTION

@pytest.mark.parametrize("threshold", [0.021, 0.1731, 1.5104, 4.99])
def test_bisection_finds_a_threshold_to_one_percent(threshold):
    bracket = pulse.bisect(lambda width: width >= threshold)
    assert bracket.holds < threshold <= bracket.resets
    assert bracket.resets / bracket.holds <= pulse.RATIO


def test_longest_width_that_does_not_reset_fails():
    with pytest.raises(PulseError, match="a 5 ns pulse does not reset"):
        pulse.bisect(lambda width: width >= 6.0)


def test_shortest_width_that_resets_fails():
    with pytest.raises(PulseError, match="a 0.02 ns pulse resets already"):
        pulse.bisect(lambda width: width >= 0.01)


@pytest.mark.parametrize("order", [(0.2, 0.3), (0.3, 0.2)])
def test_worst_start_state_gives_the_liberty_value(order):
    assert pulse.worst([Bracket(value * 0.99, value, 12) for value in order]).resets == 0.3
    result = PulseResult("c2rn_1_tt_pulse")
    for start, value in zip(STARTS, order):
        for number, point in enumerate(pulse.liberty_points("c2rn_1")):
            result.brackets[("RESET_B", start, point)] = Bracket(value * 0.99 + number, value + number, 12)
    (width,) = pulse.liberty_widths(C2RN, result)
    assert (width.pin, width.low) == ("RESET_B", True)
    assert width.values == pytest.approx([pulse.MARGIN * (0.3 + number) for number in range(7)])


def test_missing_slew_fails():
    result = PulseResult("c2rn_1_tt_pulse")
    result.brackets = {("RESET_B", start, pulse.liberty_points("c2rn_1")[0]): Bracket(0.1, 0.101, 12) for start in STARTS}
    with pytest.raises(PulseError, match="lacks a width at slew 0.0230506 ns"):
        pulse.liberty_widths(C2RN, result)


# STIMULUS

@pytest.mark.parametrize("width", [0.3, 0.1, 0.05])
def test_pulse_width_between_its_half_supply_crossings(width):
    words = pulse.pulse_shape(2.0, width, 0.1, 1.8, 0.0)
    time, voltage = np.array(words[0::2]), np.array(words[1::2])
    falls = measure.crossing(time, voltage, 0.9, False)
    assert measure.crossing(time, voltage, 0.9, True, falls) - falls == pytest.approx(width)


# RESULT LOG

def test_result_line_of_a_trial(cases):
    lines = (cases / "characterise" / "pulse_trial.txt").read_text().splitlines()
    trial = pulse.read_trial(lines, 3, "case")
    assert trial == pulse.Trial(1.8, pytest.approx(0.316228), 2.06479e-09)
    with pytest.raises(PulseError, match="unparsed result of trial 4"):
        pulse.read_trial(lines, 4, "case")


@pytest.mark.parametrize("name, message", [("pulse_garbled.txt", "unparsed result of trial 3"),
                                           ("pulse_truncated.txt", "trial 3 gave 0 result lines")])
def test_garbled_or_truncated_trial_fails(cases, name, message):
    with pytest.raises(PulseError, match=message):
        pulse.read_trial((cases / "characterise" / name).read_text().splitlines(), 3, "case")


FAKE = """#!/bin/sh
while read line; do
    case "$line" in
        {special}
        "echo "*) echo "${{line#echo }}";;
    esac
done
"""


@pytest.mark.parametrize("special, message", [
    ('"echo pulse_result"*) echo "pulse_result 1 1.8 2.0e-1O 1.8";;', "unparsed result of trial 1"),
    ('"echo pulse_result"*) exit 0;;', "ngspice stopped before"),
    ('"tran "*) echo "tran simulation interrupted";;', "tran simulation interrupted"),
    ('"echo pulse_done 2") exec sleep 30;;', "no answer from ngspice within 1 s"),
])
def test_session_that_fails_stops_the_run(fake_ngspice, monkeypatch, tmp_path, special, message):
    fake_ngspice(FAKE.format(special=special))
    monkeypatch.setattr(pulse, "TIMEOUT", 1.0)
    job = pulse.job(C2RN, TT, NETLIST, "gmin=1e-15", [Point(0.01, deck.LOADS[0])])
    with pytest.raises(PulseError, match=message):
        pulse.run(job, tmp_path / "run")


# LIBERTY AND SPECIFY

def c2rn_data(values):
    table = Table([[0.3 + row / 10 + column / 100 for column in range(7)] for row in range(7)])
    arcs = [Arc(pin, rising, "Y", rising, [f"{pin}_side"], table, table, table)
            for pin in C2RN.inputs for rising in (True, False)]
    data = CellData(C2RN, TT, 20.0, arcs=arcs)
    data.capacitance = {pin: (0.002, 0.002) for pin in C2RN.inputs}
    data.leakage = {pair: 0.001 for pair in C2RN.stable_pairs()}
    data.pulse_widths = [PulseWidth("RESET_B", True, values)]
    return data


def test_pulse_width_in_liberty_and_specify(tmp_path):
    values = [0.19, 0.21, 0.24, 0.3123, 0.45, 0.7, 1.3]
    text = liberty.library([c2rn_data(values)], TT)
    assert 'lu_table_template ("pulse_1_7") {\n        variable_1 : "related_pin_transition";' in text
    lines = text.splitlines()
    at = lines.index('                timing_type : "min_pulse_width";')
    assert lines[at - 2:at + 3] == [
        '            timing () {',
        '                related_pin : "RESET_B";',
        '                timing_type : "min_pulse_width";',
        '                fall_constraint ("pulse_1_7") {',
        '                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");',
    ]
    assert text.count("min_pulse_width") == 1

    path = tmp_path / "c2rn.lib"
    path.write_text(text)
    library = specify.read_liberty(path)
    assert specify.pulse_widths(library, "c2rn_1") == {("RESET_B", "negedge"): specify.Width(0.3123, 0.19, 1.3)}
    out = tmp_path / "c2rn_1.v"
    specify.write_model(path, MODEL, out)
    assert "        $width(negedge RESET_B, 0.312);\n    endspecify\n" in out.read_text()


def test_width_rounded_inside_its_table():
    assert specify.width_line("RESET_B", "negedge", specify.Width(0.1904, 0.1904, 1.3)) == "$width(negedge RESET_B, 0.190400);"


def test_pulse_width_of_a_pin_that_is_no_input_fails():
    data = c2rn_data([0.2] * 7)
    data.pulse_widths[0].pin = "SET_B"
    with pytest.raises(liberty.LibertyError, match="pulse width of SET_B, which is no input"):
        liberty.library([data], TT)


# ONE REAL RUN

def test_liberty_points_at_the_largest_load():
    assert [point.load for point in pulse.liberty_points("c2rn_1")] == [deck.LOADS[-1]] * 7
    assert [point.slew for point in pulse.liberty_points("c2rn_1")] == list(deck.SLEWS)
    assert pulse.load_point("c2rn_1") == Point(deck.SLEWS[0], deck.LOADS[0])


def test_reset_width_at_the_fastest_slew(tmp_path):
    assert NETLIST.is_file(), f"extracted netlist missing: {NETLIST} (make extract)"
    job = pulse.job(C2RN, corners.corner("tt"), NETLIST, corners.spice_options(), [Point(0.01, deck.LOADS[-1])])
    result = pulse.run(job, tmp_path / "run")
    assert set(result.brackets) == set(job.cases())
    for bracket in result.brackets.values():
        assert 0.3 < bracket.holds < bracket.resets < 0.8
        assert bracket.resets / bracket.holds <= pulse.RATIO

    # The same run as the committed Liberty's first entry
    library = specify.read_liberty(ROOT / "lib" / "interlockcells__tt_025C_1v80.lib")
    cell = next(group for group in library.children("cell") if group.args == ["c2rn_1"])
    pin = next(group for group in cell.children("pin") if group.args == ["RESET_B"])
    timing = next(group for group in pin.children("timing") if group.attribute("timing_type") == "min_pulse_width")
    committed = float(timing.children("fall_constraint")[0].attribute("values")[0].split(",")[0])
    widest = pulse.MARGIN * pulse.worst(list(result.brackets.values())).resets
    assert widest == pytest.approx(committed, rel=1e-3)
    assert result.cpu > 0
    assert len((tmp_path / "run" / "trials.txt").read_text().splitlines()) == result.trials + 1
    (line,) = pulse.report(job, result)
    assert line.startswith("c2rn_1 tt_025C_1v80 RESET_B 0.01 0.15565 ")
