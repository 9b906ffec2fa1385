import pathlib

import pytest

from interlockcells.summary import versus_rows, versus_table

# C2_1 AGAINST MAJ3_1

def figures(c2_delay=0.16, maj3_delay=0.28, **changes):
    values = {
        "c2_delay_ns": c2_delay,
        "maj3_delay_ns": maj3_delay,
        "delay_ratio": c2_delay / maj3_delay,
        "c2_energy_fj": 50.0,
        "maj3_energy_fj": 56.0,
        "energy_ratio": 50.0 / 56.0,
        "c2_leakage_pw": 4.0,
        "maj3_leakage_pw": 6.0,
        "leakage_ratio": 4.0 / 6.0,
    }
    values.update(changes)
    return values


@pytest.mark.parametrize("c2_delay, maj3_delay", [(0.16, 0.28), (0.28, 0.16)])
def test_rows_in_both_orders(c2_delay, maj3_delay):
    rows = versus_rows(17.52, 10.01, figures(c2_delay, maj3_delay))
    assert rows[0] == ("area (um2)", 17.52, 10.01, pytest.approx(1.7502, abs=1e-4))
    assert rows[1] == ("delay (ns)", c2_delay, maj3_delay, pytest.approx(c2_delay / maj3_delay))
    assert [row[0] for row in rows] == ["area (um2)", "delay (ns)", "energy (fJ)", "leakage (pW)"]


@pytest.mark.parametrize("c2_delay, maj3_delay", [(0.16, 0.28), (0.28, 0.16)])
def test_swapped_ratio_fails(c2_delay, maj3_delay):
    with pytest.raises(ValueError, match="prints delay_ratio"):
        versus_rows(17.52, 10.01, figures(c2_delay, maj3_delay, delay_ratio=maj3_delay / c2_delay))


@pytest.mark.parametrize("error, fails", [(0.9e-3, False), (1.1e-3, True)])
def test_ratio_tolerance(error, fails):
    changed = figures(energy_ratio=50.0 / 56.0 * (1 + error))
    if fails:
        with pytest.raises(ValueError, match="prints energy_ratio"):
            versus_rows(17.52, 10.01, changed)
    else:
        versus_rows(17.52, 10.01, changed)


def test_missing_figure_fails():
    values = figures()
    del values["maj3_leakage_pw"]
    with pytest.raises(ValueError, match="lacks maj3_leakage_pw"):
        versus_rows(17.52, 10.01, values)


def test_table_names_each_run():
    columns = [
        ("tt_025C_1v80", pathlib.Path("build/bench/versus_maj3/tt_025C_1v80/versus_maj3.sp"), figures()),
        ("tt_025C_0v40", pathlib.Path("build/bench/versus_maj3/tt_025C_0v40/versus_maj3.sp"), figures(24477.0, 46890.0)),
    ]
    lines = versus_table("c2_1", "sky130_fd_sc_hd__maj3_1", 17.52, 10.01, columns)
    assert "tt_025C_1v80 c2_1" in lines[1] and "tt_025C_0v40 maj3_1" in lines[1]
    assert lines[-2:] == [f"{label}: {deck}" for label, deck, _ in columns]
    delay = next(line for line in lines if line.startswith("| delay"))
    assert "2.448e+04" in delay and "0.16" in delay


def test_table_without_runs_fails():
    with pytest.raises(ValueError, match="no bench runs"):
        versus_table("c2_1", "sky130_fd_sc_hd__maj3_1", 17.52, 10.01, [])
