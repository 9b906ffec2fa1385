import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from interlockcells.characterise import bench, keeper
from interlockcells.characterise.keeper import CHOSEN, Contest, KeeperError, Sizes, Written

CASES = Path(__file__).parent / "cases" / "keeper"
DECK = "keeper_contest.sp"
NEIGHBOUR = Sizes(pairs=2, finger=0.55, depth=2)  # the same cell with a shallower keeper


def contest(ratio: float, corner: str = "tt", write: str = "y0", supply: float = 0.4) -> Contest:
    keeper_current = 50e-12
    return Contest(corner, supply, CHOSEN, write, 0.19, 0.38, ratio * keeper_current, keeper_current)


# SCHEMATIC

def test_schematic_is_the_chosen_circuit():
    drawn = keeper.schematic_devices(keeper.SCHEMATIC.read_text())
    chosen = {device.name: device for group in keeper.devices(CHOSEN).values() for device in group}
    assert drawn == chosen


def test_keeper_meets_x_only_at_its_first_devices():
    on_x = [device.name for device in keeper.devices(CHOSEN)["keeper"] if "x" in (device.drain, device.source)]
    assert on_x == ["XKN1", "XKP1"]


def test_contest_subcircuit_splits_the_storage_node():
    text = keeper.contest_subcircuit(CHOSEN, "k")
    assert re.search(r"^XPA1 XS A p1 ", text, re.M) and re.search(r"^XNA2 XS A n2 ", text, re.M)
    assert re.search(r"^XKN1 XK Y kn1 ", text, re.M) and re.search(r"^XKP1 XK Y kp1 ", text, re.M)
    assert re.search(r"^XNI Y X VGND ", text, re.M)
    assert not re.search(r"\sx\s", text)


@pytest.mark.parametrize("pairs, finger, depth, message", [
    (0, 0.55, 4, "must be 1 or more"),
    (2, 0.55, 0, "must be 1 or more"),
    (2, 0.415, 4, "under 0.42 um"),
    (2, 0.553, 4, "off the 5 nm grid"),
])
def test_sizes_without_a_model_are_refused(pairs, finger, depth, message):
    with pytest.raises(KeeperError, match=message):
        Sizes(pairs, finger, depth)


# VERDICT

@pytest.mark.parametrize("ratio, verdict", [(2.01, True), (2.0, True), (1.99, False)])
def test_factor_of_two(ratio, verdict):
    assert keeper.passes([contest(5.0, write="y1"), contest(ratio)]) is verdict


@pytest.mark.parametrize("order", [("y0", "y1"), ("y1", "y0")])
def test_worst_write_is_picked(order):
    weak, strong = order
    found = keeper.worst([contest(1.9, write=weak), contest(3.0, write=strong)])
    assert (found.write, found.ratio) == (weak, pytest.approx(1.9))


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_worst_corner_is_picked(order):
    weak, strong = order
    contests = [contest(2.5, corner=strong), contest(1.5, corner=weak), contest(4.0, corner=strong, write="y1")]
    assert keeper.worst(contests).corner == weak
    assert not keeper.passes(contests)


def test_nothing_to_judge_fails():
    with pytest.raises(KeeperError, match="no contests"):
        keeper.worst([])


def test_lowest_supply_stops_at_the_first_miss():
    contests = [contest(3.0, supply=0.4), contest(2.5, supply=0.3), contest(1.5, supply=0.2), contest(2.5, supply=0.1)]
    assert keeper.lowest_supply(contests, 2.0) == 0.3
    assert keeper.lowest_supply(contests, 1.0) == 0.1
    assert keeper.lowest_supply(contests, 4.0) is None


def test_written_needs_both_nodes_near_their_rails():
    assert Written("tt", 0.4, "y0", 0.039, 0.361).done
    assert not Written("tt", 0.4, "y0", 0.039, 0.359).done
    assert not Written("tt", 0.4, "y1", 0.359, 0.0).done
    writes = [Written("tt", 0.2, "y0", 0.0, 0.2), Written("tt", 0.2, "y1", 0.2, 0.0),
              Written("tt", 0.1, "y0", 0.0, 0.08), Written("tt", 0.1, "y1", 0.1, 0.0)]
    assert keeper.lowest_written(writes) == 0.2


# RUN LOG

def read(text: str) -> list[Contest]:
    return keeper.read_contests(text, DECK, "tt", [CHOSEN], (0.4,))


def test_good_log():
    found = {item.write: item for item in read((CASES / "good.log").read_text())}
    assert found["y0"].stack == pytest.approx(135.9704e-12) and found["y0"].keeper == pytest.approx(46.4749e-12)
    assert found["y1"].stack == pytest.approx(204.901e-12) and found["y1"].keeper == pytest.approx(18.3481e-12)
    assert found["y0"].trip == pytest.approx(0.1787901)
    assert found["y0"].written and found["y1"].written


@pytest.mark.parametrize("stack, verdict", [("9.387930e-11", True), ("9.202030e-11", False)])
def test_log_just_past_the_factor(stack, verdict):
    text = (CASES / "good.log").read_text().replace("stack_v0p40_p2_w0p55_k4_y0 = 1.359704e-10",
                                                    f"stack_v0p40_p2_w0p55_k4_y0 = {stack}")
    found = read(text)
    assert keeper.worst(found).write == "y0"
    assert keeper.passes(found) is verdict


@pytest.mark.parametrize("case, message", [
    ("truncated", "no figure stack_v0p40_p2_w0p55_k4_y1"),
    ("garbled", "keeper_v0p40_p2_w0p55_k4_y1 '1.834810e-1l' is not a number"),
])
def test_bad_log_fails(case, message):
    with pytest.raises(KeeperError, match=re.escape(message)):
        read((CASES / f"{case}.log").read_text())


def test_current_the_wrong_way_fails():
    text = (CASES / "good.log").read_text().replace("keeper_v0p40_p2_w0p55_k4_y0 = -4.64749e-11",
                                                    "keeper_v0p40_p2_w0p55_k4_y0 = 4.64749e-11")
    with pytest.raises(KeeperError, match="not both pushing their own way"):
        read(text)


def test_error_line_fails():
    text = (CASES / "good.log").read_text() + "\nError: no such vector v(m_x)\n"
    with pytest.raises(KeeperError, match="ngspice: Error"):
        read(text)


def test_missing_run_fails(tmp_path):
    with pytest.raises(KeeperError, match="no contest run at"):
        keeper.read_run("tt", [CHOSEN], runs=tmp_path)


# DECK AND RUN

def test_deck_holds_every_copy_at_its_own_trip_point():
    text = keeper.contest_deck(bench.point("tt"), [CHOSEN], (0.4, 0.3), options="gmin=1e-15")
    assert ".options gmin=1e-15" in text and "set num_threads=1" in text
    assert "xinverter_v0p30_p2_w0p55_k4 0 0 0 0 s_v0p30 s_v0p30 t_v0p30_p2_w0p55_k4 0 0 t_v0p30_p2_w0p55_k4" in text
    assert "xtrip_v0p30_p2_w0p55_k4_y0 0 0 0 0 s_v0p30 s_v0p30 s_v0p30 " in text
    assert "xtrip_v0p30_p2_w0p55_k4_y1 s_v0p30 s_v0p30 0 0 s_v0p30 s_v0p30 0 " in text
    assert "ef_v0p40_p2_w0p55_k4_y1 f_v0p40_p2_w0p55_k4_y1 0 t_v0p40_p2_w0p55_k4 0 1" in text


def test_write_deck_is_bounded():
    text = keeper.write_deck(bench.point("ss"), (0.4,))
    assert re.search(r"(?m)^stop after \d+\nrun$", text)
    assert "pwl(0 0.4 0.1 0.4 0.100000005 0 0.2 0 0.200000005 0.4)" in text


@pytest.fixture(scope="module")
def contests(tmp_path_factory):
    runs = tmp_path_factory.mktemp("keeper")
    with ThreadPoolExecutor(2) as pool:
        futures = [pool.submit(keeper.run, name, [CHOSEN, NEIGHBOUR], runs=runs) for name in keeper.CORNERS]
        return [item for future in futures for item in future.result()]


def test_chosen_sizes_pass_at_tt_and_ss(contests):
    chosen = [item for item in contests if item.sizes == CHOSEN]
    assert {(item.corner, item.write) for item in chosen} == {("tt", "y0"), ("tt", "y1"), ("ss", "y0"), ("ss", "y1")}
    assert keeper.passes(chosen)
    assert all(item.written for item in chosen)


def test_shallower_keeper_fails(contests):
    neighbour = [item for item in contests if item.sizes == NEIGHBOUR]
    assert not keeper.passes(neighbour)
    assert keeper.worst(neighbour).corner == "tt"

