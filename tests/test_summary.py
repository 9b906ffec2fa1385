import pathlib

import pytest

from interlockcells.characterise import bench
from interlockcells.summary import arc_title, versus_rows, versus_table

# C2_1 AGAINST MAJ3_1

def figures(run=bench.VERSUS_MAJ3, ours=0.16, kit=0.28, **changes):
    """Figures of a run with every arc at ours against kit, except where changes say."""
    versus = run.versus
    values = {}
    for arc in versus.arcs:
        ours_name, kit_name, ratio = versus.arc(arc)
        values.update({ours_name: ours, kit_name: kit, ratio: ours / kit})
    values.update(
        {
            f"{versus.ours}_energy_fj": 50.0,
            f"{versus.kit}_energy_fj": 56.0,
            "energy_ratio": 50.0 / 56.0,
            f"{versus.ours}_leakage_pw": 4.0,
            f"{versus.kit}_leakage_pw": 6.0,
            "leakage_ratio": 4.0 / 6.0,
        }
    )
    values.update(changes)
    values.setdefault("delay_ratio", max(values[versus.arc(arc)[2]] for arc in versus.arcs))
    return values


def slower_arc(run, arc, ours, kit):
    """Figures with one arc set apart from the rest."""
    ours_name, kit_name, ratio = run.versus.arc(arc)
    values = figures(run)
    values.update({ours_name: ours, kit_name: kit, ratio: ours / kit})
    values["delay_ratio"] = max(values[run.versus.arc(other)[2]] for other in run.versus.arcs)
    return values


@pytest.mark.parametrize("ours, kit", [(0.16, 0.28), (0.28, 0.16)])
def test_rows_in_both_orders(ours, kit):
    rows = versus_rows(bench.VERSUS_MAJ3, 17.52, 10.01, figures(ours=ours, kit=kit))
    assert rows[0] == ("area (um2)", 17.52, 10.01, pytest.approx(1.7502, abs=1e-4))
    assert rows[1] == ("A rise, B = 1 (ns)", ours, kit, pytest.approx(ours / kit))
    assert [row[0] for row in rows] == [
        "area (um2)",
        "A rise, B = 1 (ns)",
        "A fall, B = 0 (ns)",
        "B rise, A = 1 (ns)",
        "B fall, A = 0 (ns)",
        "slowest arc",
        "energy (fJ)",
        "leakage (pW)",
    ]


@pytest.mark.parametrize("ours, kit", [(0.16, 0.28), (0.28, 0.16)])
def test_swapped_ratio_fails(ours, kit):
    with pytest.raises(ValueError, match="prints a_fall_b0_ratio"):
        versus_rows(bench.VERSUS_MAJ3, 17.52, 10.01, figures(ours=ours, kit=kit, a_fall_b0_ratio=kit / ours))


@pytest.mark.parametrize("error, fails", [(0.9e-3, False), (1.1e-3, True)])
def test_ratio_tolerance(error, fails):
    changed = figures(energy_ratio=50.0 / 56.0 * (1 + error))
    if fails:
        with pytest.raises(ValueError, match="prints energy_ratio"):
            versus_rows(bench.VERSUS_MAJ3, 17.52, 10.01, changed)
    else:
        versus_rows(bench.VERSUS_MAJ3, 17.52, 10.01, changed)


def test_missing_figure_fails():
    values = figures()
    del values["maj3_leakage_pw"]
    with pytest.raises(ValueError, match="versus_maj3 lacks maj3_leakage_pw"):
        versus_rows(bench.VERSUS_MAJ3, 17.52, 10.01, values)


# SLOWEST ARC
# The deck takes the largest ratio itself, and the summary checks its pick.

@pytest.mark.parametrize("run", [bench.VERSUS_MAJ3, bench.VERSUS_O21A], ids=["maj3", "o21a"])
@pytest.mark.parametrize("first", [True, False])
def test_slowest_ratio_in_both_orders(run, first):
    arcs = run.versus.arcs
    values = figures(run)
    slow, fast = (arcs[0], arcs[-1]) if first else (arcs[-1], arcs[0])
    for arc, ours in ((slow, 0.4), (fast, 0.1)):
        ours_name, kit_name, ratio = run.versus.arc(arc)
        values.update({ours_name: ours, kit_name: 0.2, ratio: ours / 0.2})
    values["delay_ratio"] = 2.0
    rows = versus_rows(run, 12.51, 7.51, values)
    assert rows[-3] == ("slowest arc", None, None, 2.0)

    values["delay_ratio"] = 0.5
    with pytest.raises(ValueError, match="but the slowest arc ratio is 2"):
        versus_rows(run, 12.51, 7.51, values)


def test_mean_instead_of_slowest_fails():
    run = bench.VERSUS_O21A
    values = slower_arc(run, "a_fall_b0", 0.15, 0.10)
    values["delay_ratio"] = sum(values[run.versus.arc(arc)[2]] for arc in run.versus.arcs) / len(run.versus.arcs)
    with pytest.raises(ValueError, match="prints delay_ratio"):
        versus_rows(run, 12.51, 7.51, values)


def test_arc_title():
    assert arc_title("b_rise_a1") == "B rise, A = 1 (ns)"


# TABLE

def test_table_names_each_run():
    columns = [
        ("tt_025C_1v80", pathlib.Path("build/bench/versus_maj3/tt_025C_1v80/versus_maj3.sp"), figures()),
        ("tt_025C_0v40", pathlib.Path("build/bench/versus_maj3/tt_025C_0v40/versus_maj3.sp"), figures(ours=24477.0, kit=46890.0)),
    ]
    lines = versus_table(bench.VERSUS_MAJ3, 17.52, 10.01, columns)
    assert lines[0] == "c2_1 against sky130_fd_sc_hd__maj3_1 with X fed back to C"
    assert "tt_025C_1v80 c2_1" in lines[1] and "tt_025C_0v40 maj3_1" in lines[1]
    assert lines[-2:] == [f"{label}: {deck}" for label, deck, _ in columns]
    delay = next(line for line in lines if line.startswith("| A rise"))
    assert "2.448e+04" in delay and "0.16" in delay


def test_table_of_o21a():
    columns = [("tt_025C_1v80", pathlib.Path("build/bench/versus_o21a/tt_025C_1v80/versus_o21a.sp"), figures(bench.VERSUS_O21A))]
    lines = versus_table(bench.VERSUS_O21A, 12.51, 7.51, columns)
    assert lines[0] == "c2p_1 against sky130_fd_sc_hd__o21a_1 with X fed back to A2"
    assert any(line.startswith("| A fall, B = 1 (ns)") for line in lines)
    assert not any(line.startswith("| B fall") for line in lines)
    assert len({len(line) for line in lines[1:-1]}) == 1


def test_table_without_runs_fails():
    with pytest.raises(ValueError, match="no bench runs"):
        versus_table(bench.VERSUS_MAJ3, 17.52, 10.01, [])
