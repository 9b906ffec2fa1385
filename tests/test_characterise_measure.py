import numpy as np
import pytest

from interlockcells.characterise import measure
from interlockcells.characterise.measure import EdgeFigures, MeasureError

VDD = 1.8


def ramp(time, start, length, rising=True):
    share = np.clip((time - start) / length, 0, 1)
    return VDD * (share if rising else 1 - share)


TIME = np.linspace(0, 10, 10001)  # ns


# CROSSINGS AND DELAY

def test_delay_and_slew_of_known_ramps():
    source = ramp(TIME, 1.0, 1.0)  # 50% at 1.5 ns
    output = ramp(TIME, 2.0, 2.0)  # 50% at 3.0 ns, 20-80% in 1.2 ns
    assert measure.delay(TIME, source, output, VDD, True, True, 0.5) == pytest.approx(1.5, abs=1e-6)
    assert measure.transition(TIME, output, VDD, True, 0.5) == pytest.approx(1.2, abs=1e-6)


def test_falling_output_of_inverting_arc():
    source = ramp(TIME, 1.0, 0.5)  # 50% at 1.25 ns
    output = ramp(TIME, 1.5, 3.0, rising=False)  # 50% at 3.0 ns, 80-20% in 1.8 ns
    assert measure.delay(TIME, source, output, VDD, True, False, 0.5) == pytest.approx(1.75, abs=1e-6)
    assert measure.transition(TIME, output, VDD, False, 0.5) == pytest.approx(1.8, abs=1e-6)


def test_wrong_sense_is_refused():
    output = ramp(TIME, 2.0, 2.0)
    with pytest.raises(MeasureError, match="no fall"):
        measure.transition(TIME, output, VDD, False, 0.5)


def test_crossing_before_window_is_not_taken():
    values = ramp(TIME, 1.0, 1.0)
    with pytest.raises(MeasureError):
        measure.crossing(TIME, values, 0.5 * VDD, True, after=5.0)


def test_output_ahead_of_input_fails():
    source = ramp(TIME, 4.0, 1.0)
    output = ramp(TIME, 1.0, 1.0)
    with pytest.raises(MeasureError, match="before the input"):
        measure.delay(TIME, source, output, VDD, True, True, 0.5)


# SETTLING

@pytest.mark.parametrize("share, settles", [(0.0099, True), (0.0101, False)])
def test_settle_limit(share, settles):
    output = ramp(TIME, 1.0, 1.0)
    output[-1] = VDD * (1 - share)
    output[-2] = VDD * (1 - share)
    if settles:
        assert measure.settled(TIME, output, VDD, True, 0.5) <= 2.0
    else:
        with pytest.raises(MeasureError, match="not within"):
            measure.settled(TIME, output, VDD, True, 0.5)


@pytest.mark.parametrize("share, holds", [(0.099, True), (0.101, False)])
def test_operating_point_state_limit(share, holds):
    if holds:
        measure.check_state(VDD * (1 - share), 1, VDD, "case")
        measure.check_state(VDD * share, 0, VDD, "case")
    else:
        with pytest.raises(MeasureError, match="settles"):
            measure.check_state(VDD * (1 - share), 1, VDD, "case")


# INTEGRALS AND ENERGY

def test_integral_interpolates_window_ends():
    assert measure.integral(TIME, np.ones_like(TIME) * 2.0, 1.25, 3.75) == pytest.approx(5.0)


def test_integral_outside_run_fails():
    with pytest.raises(MeasureError, match="outside"):
        measure.integral(TIME, TIME, 5.0, 11.0)


def columns(output_swing=0.0):
    """A quiet or switching edge at 2 ns with a known supply charge."""
    leakage = 1e-9  # A
    pulse = (TIME >= 2.01) & (TIME < 2.51)
    supply = -(leakage + pulse * 1e-4)  # 1e-4 A for 0.5 ns: 50 fC
    source = ramp(TIME, 2.0, 0.1)
    pin = ((TIME >= 2.0) & (TIME < 2.1)) * -3.6e-5  # 3.6e-15 C over 0.1 ns: 2 fF at 1.8 V
    output = VDD * output_swing * np.clip((TIME - 2.2) / 0.2, 0, 1)
    return {
        "time": TIME * 1e-9,
        "v(a)": source,
        "v(y)": output,
        "i(vpwr)": supply,
        "i(vpb)": np.zeros_like(TIME),
        "i(va)": pin,
    }


def test_quiet_edge_energy_and_capacitance():
    figures = measure.edge_figures(columns(), "A", {"Y": None}, VDD, True, 2.0, 0.1, 0.001, "case", VDD * 1e-9)
    assert figures.energy == pytest.approx(VDD * 50e-15 * 1e12, rel=1e-3)
    assert figures.capacitance == pytest.approx(2e-3, rel=1e-2)
    assert figures.delays == {}


def test_rising_output_loses_load_charge():
    load = 0.01  # pF
    figures = measure.edge_figures(columns(output_swing=1.0), "A", {"Y": True}, VDD, True, 2.0, 0.1, load, "case", VDD * 1e-9)
    assert figures.energy == pytest.approx(VDD * 50e-15 * 1e12 - load * VDD**2, rel=1e-3)
    assert figures.delays["Y"] == pytest.approx(2.3 - 2.05, abs=1e-3)


@pytest.mark.parametrize("swing, quiet", [(0.19, True), (0.21, False)])
def test_quiet_edge_swing_limit(swing, quiet):
    data = columns(output_swing=swing)
    if quiet:
        measure.edge_figures(data, "A", {"Y": None}, VDD, True, 2.0, 0.1, 0.001, "case", VDD * 1e-9)
    else:
        with pytest.raises(MeasureError, match="quiet edge"):
            measure.edge_figures(data, "A", {"Y": None}, VDD, True, 2.0, 0.1, 0.001, "case", VDD * 1e-9)


def test_input_charge_of_wrong_sign_fails():
    data = columns()
    data["i(va)"] = -data["i(va)"]
    with pytest.raises(MeasureError, match="wrong sign"):
        measure.edge_figures(data, "A", {"Y": None}, VDD, True, 2.0, 0.1, 0.001, "case", VDD * 1e-9)


def test_missing_probe_fails():
    data = columns()
    del data["i(vpb)"]
    with pytest.raises(MeasureError, match="no column i\\(vpb\\)"):
        measure.edge_figures(data, "A", {"Y": None}, VDD, True, 2.0, 0.1, 0.001, "case", VDD * 1e-9)


# SLOWEST SIDE STATE

def figures(delay):
    return EdgeFigures({"Y": delay}, {"Y": 0.1}, 0.01, 0.002)


@pytest.mark.parametrize("order", [(0.3, 0.5), (0.5, 0.3)])
def test_slowest_side_state_in_both_orders(order):
    candidates = [(f"side{index}", figures(value)) for index, value in enumerate(order)]
    name, chosen = measure.slowest(candidates, "Y")
    assert chosen.delays["Y"] == 0.5
    assert name == f"side{order.index(0.5)}"


def test_slowest_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.slowest([], "Y")


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_largest_in_both_orders(order):
    assert measure.largest(list(order)) == 2.0


# FILES AND LOGS

def test_read_columns(cases):
    data = measure.read_columns(cases / "characterise" / "point.txt")
    assert list(data) == ["time", "v(a)", "v(y)"]
    assert data["v(y)"][-1] == pytest.approx(1.8)


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.txt", "not written"),
        ("garbled.txt", "unparsed value"),
        ("uneven.txt", "values for 3 columns"),
        ("header_only.txt", "no data rows"),
        ("not_finite.txt", "not finite"),
    ],
)
def test_bad_wrdata_fails(cases, name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_columns(cases / "characterise" / name)


@pytest.mark.parametrize(
    "line",
    [
        "Error: could not find a valid modelname",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
        "tran simulation interrupted",
        "Error on line 12",
    ],
)
def test_error_lines_fail(line):
    with pytest.raises(MeasureError):
        measure.check_log("ngspice.log", "Circuit: * case\n" + line + "\n")


def test_clean_log_passes(cases):
    measure.check_log("ngspice.log", (cases / "characterise" / "clean.log").read_text())
