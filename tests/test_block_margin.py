import os
import subprocess
import sys
from pathlib import Path

import pytest

from interlockcells.block.margin import MarginError, main, parse_report, read_report
from interlockcells.views.specify import read_liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "block_margin"


def arguments(reports: tuple[Path, ...], corners: tuple[str, ...]) -> list[str]:
    words = []
    for report in reports:
        words += ["--report", str(report)]
    for corner in corners:
        words += ["--corner", corner]
    return words


# The package import takes seconds, so the command line is run in this process.
@pytest.fixture
def check(capsys, monkeypatch):
    def run(*reports: Path, corners: tuple[str, ...] = ()) -> tuple[int, str, str]:
        monkeypatch.setattr(sys, "argv", ["margin", *arguments(reports, corners)])
        with pytest.raises(SystemExit) as stop:
            main()
        output = capsys.readouterr()
        return stop.value.code, output.out, output.err
    return run


def test_module_runs_from_the_command_line():
    command = [sys.executable, "-m", "interlockcells.block.margin", *arguments((CASES / "below_zero.txt",), ())]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "least margin -0.0001 ns" in done.stdout


# MARGIN AROUND ZERO

def test_margin_just_above_zero_passes(check):
    least = read_report(CASES / "above_zero.txt").least()
    assert least.margin == pytest.approx(0.0001)
    assert least.name == "lane 1, stage 2 to 3"

    code, out, err = check(CASES / "above_zero.txt", corners=("tt_025C_1v80",))
    assert code == 0, err
    assert "least margin 0.0001 ns in lane 1, stage 2 to 3 (met)" in out


def test_margin_just_below_zero_fails(check):
    least = read_report(CASES / "below_zero.txt").least()
    assert least.margin == pytest.approx(-0.0001)

    code, out, err = check(CASES / "below_zero.txt")
    assert code == 1, out + err
    assert "least margin -0.0001 ns in lane 1, stage 2 to 3 (negative)" in out


def test_negative_corner_fails_with_a_good_one(check):
    code, out, err = check(CASES / "above_zero.txt", CASES / "below_zero.txt")
    assert code == 1
    assert out.count("bundled-data margin at") == 2


# LEAST MARGIN

@pytest.mark.parametrize("case, name", [
    ("least_first.txt", "lane 0, stage 1 to 2"),
    ("least_last.txt", "lane 3, stage 3 to out"),
])
def test_least_margin_in_both_orders(check, case, name):
    report = read_report(CASES / case)
    assert len(report.links) == 20
    assert report.least().name == name
    assert report.least().margin == pytest.approx(0.3)

    code, out, err = check(CASES / case, corners=("ss_100C_1v60",))
    assert code == 0, err
    assert f"least margin 0.3000 ns in {name} (met)" in out


# BROKEN REPORTS

@pytest.mark.parametrize("case, message", [
    ("cut_line.txt", r"cut_line.txt:7: cannot read 'link lane=2 from=1 to=2 request=2.1838 lead=0.26'"),
    ("letter_in_figure.txt", r"letter_in_figure.txt:7: data '0.71O7' is not a number"),
    ("margin_not_summed.txt", r"margin=1.5731 but request \+ lead - data - setup = 1.5371"),
    ("no_end_line.txt", r"no end line"),
    ("empty.txt", r"empty report"),
])
def test_broken_report_fails(check, case, message):
    with pytest.raises(MarginError, match=message):
        read_report(CASES / case)

    code, out, err = check(CASES / case)
    assert code == 2
    assert "block margin: error:" in err


def test_missing_report_fails(check, tmp_path):
    with pytest.raises(MarginError, match="no such report"):
        read_report(tmp_path / "absent.txt")

    code, out, err = check(tmp_path / "absent.txt")
    assert code == 2
    assert "no such report" in err


def test_missing_link_fails(check):
    with pytest.raises(MarginError, match="no link for lane 2, stage 2 to 3$"):
        read_report(CASES / "missing_link.txt")

    code, out, err = check(CASES / "missing_link.txt")
    assert code == 2
    assert "no link for lane 2, stage 2 to 3" in err


def test_missing_channel_link_fails():
    text = (CASES / "above_zero.txt").read_text()
    entry = next(line for line in text.splitlines() if line.startswith("link lane=1 from=b "))
    text = text.replace(f"{entry}\n", "").replace("end links=16", "end links=15")
    with pytest.raises(MarginError, match="no link for lane 1, channel b to 1$"):
        parse_report(text)


def test_least_margin_on_a_channel_link(check, tmp_path):
    entry = "link lane=3 from=b to=1 request=1.0954 lead=0.0000 data=0.4136 setup=0.1992 margin=0.4826"
    text = (CASES / "least_first.txt").read_text()
    assert entry in text
    report = tmp_path / "channel_least.txt"
    report.write_text(text.replace(entry, entry.replace("request=1.0954", "request=0.7128")
                                               .replace("margin=0.4826", "margin=0.1000")))
    assert read_report(report).least().name == "lane 3, channel b to 1"

    code, out, err = check(report)
    assert code == 0, err
    assert "least margin 0.1000 ns in lane 3, channel b to 1 (met)" in out
    assert "   3  b to 1" in out


def test_wrong_corner_fails(check):
    code, out, err = check(CASES / "above_zero.txt", corners=("ss_100C_1v60",))
    assert code == 2
    assert "corner tt_025C_1v80, not ss_100C_1v60" in err


LINK = "link lane=0 from=1 to=2 request=1 lead=0 data=1 setup=0 margin=0"


@pytest.mark.parametrize("text, message", [
    (f"{LINK}\nend links=1\n", "expected the corner line"),
    (f"corner tt\nend links=0\n{LINK}\n", "after the end line"),
    (f"corner tt\n{LINK.replace('to=2', 'to=3')}\nend links=1\n", "cannot feed stage 3"),
    (f"corner tt\n{LINK.replace('from=1 to=2', 'from=a to=2')}\nend links=1\n", "channel a cannot feed stage 2"),
    (f"corner tt\n{LINK.replace('from=1', 'from=c')}\nend links=1\n", "cannot read"),
    (f"corner tt\n{LINK.replace('data=1', 'data=nan')}\nend links=1\n", "not a finite number"),
    (f"corner tt\n{LINK.replace('request=1', 'request=0').replace('lead=0', 'lead=1')}\nend links=1\n",
     "request=0.0 is not a path"),
    (f"corner tt\n{LINK}\nend links=2\n", "counts 2 links"),
])
def test_malformed_text_fails(text, message):
    with pytest.raises(MarginError, match=message):
        parse_report(text)


def test_repeated_link_fails():
    text = (CASES / "above_zero.txt").read_text()
    first = next(line for line in text.splitlines() if line.startswith("link"))
    with pytest.raises(MarginError, match="reported twice"):
        parse_report(text.replace(first, f"{first}\n{first}"))


# MATCHED DELAY BY HAND
# The figures of delay_chain_tt.txt are compared with the kit's cell_rise tables, interpolated
# bilinearly at the slews and loads that STA printed. Both sides interpolate the same tables, so
# only the rounding of the printed figures separates them. A wrong corner or table is off by far
# more than the 0.5 % allowed.
KIT_LIBERTY = Path("platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
RELATIVE = 0.005


def group_text(text: str, header: str) -> str:
    start = text.find(header)
    if start < 0:
        pytest.fail(f"the kit Liberty has no {header}")
    depth = 0
    for position in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[start:position + 1]
    pytest.fail(f"{header} is not closed in the kit Liberty")


def axis(values: list[str]) -> list[float]:
    return [float(item) for value in values for item in value.split(",")]


def interpolate(table, slew: float, load: float) -> float:
    slews = axis(table.attribute("index_1"))
    loads = axis(table.attribute("index_2"))
    rows = [axis([row]) for row in table.attribute("values")]
    assert len(rows) == len(slews) and all(len(row) == len(loads) for row in rows)

    def bracket(points: list[float], value: float) -> tuple[int, float]:
        low = max(0, min(len(points) - 2, sum(point <= value for point in points) - 1))
        return low, (value - points[low]) / (points[low + 1] - points[low])

    row, slew_fraction = bracket(slews, slew)
    column, load_fraction = bracket(loads, load)
    top = rows[row][column] + (rows[row][column + 1] - rows[row][column]) * load_fraction
    bottom = rows[row + 1][column] + (rows[row + 1][column + 1] - rows[row + 1][column]) * load_fraction
    return top + (bottom - top) * slew_fraction


def chain_case() -> tuple[list[tuple[str, str, float, float, float]], float]:
    cells, chain = [], None
    for line in (CASES / "delay_chain_tt.txt").read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "chain":
            chain = float(fields[1])
        else:
            instance, cell, slew, load, delay = fields
            cells.append((instance, cell, float(slew), float(load), float(delay)))
    assert [cell[0] for cell in cells] == ["delay_0", "delay_1", "delay_2", "delay_3"]
    assert chain is not None
    return cells, chain


def test_matched_delay_against_liberty_tables(tmp_path):
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        pytest.fail("FLOW_HOME is not set, so the kit Liberty that STA read cannot be found")
    liberty = Path(flow) / KIT_LIBERTY
    assert liberty.is_file(), f"{liberty} not found"
    kit = liberty.read_text()

    # Cut the template and the two cells out, because the whole kit file is slow to read.
    cells, chain = chain_case()
    names = sorted({cell for _, cell, _, _, _ in cells})
    parts = [group_text(kit, 'lu_table_template ("del_1_7_7")')]
    parts += [group_text(kit, f'cell ("{name}")') for name in names]
    excerpt = tmp_path / "excerpt.lib"
    excerpt.write_text('library ("excerpt") {\n' + "\n".join(parts) + "\n}\n")
    library = read_liberty(excerpt)

    template = library.children("lu_table_template")[0]
    assert template.attribute("variable_1") == "input_net_transition"
    assert template.attribute("variable_2") == "total_output_net_capacitance"

    hand = 0.0
    for instance, name, slew, load, delay in cells:
        cell = next(group for group in library.children("cell") if group.args == [name])
        output = next(pin for pin in cell.children("pin") if pin.args == ["X"])
        timing = next(group for group in output.children("timing") if group.attribute("related_pin") == "A")
        table = timing.children("cell_rise")[0]
        assert table.args == ["del_1_7_7"]
        value = interpolate(table, slew, load)
        assert value == pytest.approx(delay, rel=RELATIVE), f"{instance} ({name})"
        hand += value

    assert hand == pytest.approx(chain, rel=RELATIVE)
    assert hand == pytest.approx(sum(cell[4] for cell in cells), rel=RELATIVE)
