import pathlib
import subprocess
import sys

import gdsfactory as gf
import klayout.db as db
import pytest

from interlockcells import template
from interlockcells.cells import c2
from interlockcells.cells.c2 import Inverter, Upper, Widths
from interlockcells.tech.layers import layer

ROOT = pathlib.Path(__file__).resolve().parent.parent
SITES = {"c2_1": 6, "c2_2": 7, "c2p_1": 5, "c2rn_1": 7, "c2wk_1": 6}
CELLS = sorted(SITES)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    out = tmp_path_factory.mktemp("c2")
    subprocess.run([sys.executable, "-m", "interlockcells.build", *CELLS, "--out", str(out)], check=True, cwd=ROOT)
    return out


@pytest.fixture(scope="module", params=CELLS)
def layout(request, folder):
    loaded = db.Layout()
    loaded.read(str(folder / f"{request.param}.gds"))
    return loaded


def width_nm(layout):
    return SITES[layout.top_cell().name] * round(template.SITE_WIDTH * 1000)


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*layer(name)))).merged()


def texts(layout, name):
    found = {}
    for item in layout.top_cell().begin_shapes_rec(layout.find_layer(*layer(name))).each():
        if item.shape().is_text():
            found[item.shape().text.string] = item.shape().text
    return found


# OUTLINE (stands in for the height row that signoff reads off the drawn bounding box)

def test_outline_in_sites_by_two_rows(layout):
    for name in ("boundary", "areaid.standardc"):
        box = region(layout, name).bbox()
        assert (box.left, box.bottom, box.width(), box.height()) == (0, 0, width_nm(layout), 5440), name


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_size(cell):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    width = SITES[cell] * template.SITE_WIDTH
    assert f"SIZE {width:.3f} BY 5.440 ;" in text
    assert "SITE interlockdbl ;" in text


def test_devices_in_both_halves(layout):
    gates = region(layout, "poly.drawing") & region(layout, "diff.drawing")
    middle = round(template.ROW_HEIGHT * 1000)
    lower = [box for box in (polygon.bbox() for polygon in gates.each()) if box.top <= middle]
    upper = [box for box in (polygon.bbox() for polygon in gates.each()) if box.bottom >= middle]
    assert len(lower) + len(upper) == gates.count()
    assert len(lower) >= 2 and len(upper) >= 2, (len(lower), len(upper))


# PINS

@pytest.mark.parametrize("pin", ["A", "B", "RESET_B", "Y"])
def test_pin_is_centred_on_an_li1_track(layout, pin):
    labels = texts(layout, "li1.label")
    if pin == "RESET_B" and layout.top_cell().name != "c2rn_1":
        assert pin not in labels
        return
    pins = region(layout, "li1.pin")
    shape = pins.interacting(db.Region(db.Box(labels[pin].position(), labels[pin].position()).enlarged(1, 1)))
    box = shape.bbox()
    centre = (box.left + box.right) / 2 * 0.001
    index = round((centre - template.LI1_TRACK_OFFSET) / template.LI1_TRACK_PITCH)
    assert centre == pytest.approx(template.li1_track(index), abs=1e-6)
    tracks = template.met1_tracks(box.bottom * 0.001, box.top * 0.001)
    met1 = region(layout, "met1.drawing")
    half = 70  # a met1 wire of the kit's 0.14 um width on the track
    free = [y for y in tracks if (met1 & db.Region(db.Box(box.left, round(y * 1000) - half, box.right,
                                                           round(y * 1000) + half))).is_empty()]
    assert len(free) >= 2, f"{pin} covers met1 tracks {tracks}, free of the cell's met1: {free}"
    assert (shape - region(layout, "li1.drawing")).is_empty()


def test_storage_node_label(layout):
    labels = texts(layout, "li1.label")
    assert "x" in labels
    point = labels["x"].position()
    assert not region(layout, "li1.drawing").interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()


def test_everything_on_the_grid(layout):
    for index in layout.layer_indexes():
        for item in layout.top_cell().begin_shapes_rec(index).each():
            box = item.shape().bbox().transformed(item.trans())
            for value in (box.left, box.bottom, box.right, box.top):
                assert value % 5 == 0, f"{layout.get_info(index)} at {box}"


# WIDTHS

def test_widest_core_fits():
    assert Widths(0.65, 0.915, 1.0).n_strip[1] == pytest.approx(0.885)


@pytest.mark.parametrize("n, p, output_p, message", [
    (0.655, 0.42, 0.84, "nfet strip leaves its band"),
    (0.42, 0.92, 0.84, "pfet strip reaches the B contacts"),
    (0.42, 0.42, 1.005, "output pfet of 1.005 um leaves its band"),
    (0.415, 0.42, 0.84, "n width 0.415 um is under 0.42 um"),
    (0.42, 0.423, 0.84, "p width 0.423 um is under 0.42 um or off the grid"),
])
def test_widths_just_past_a_limit_are_refused(n, p, output_p, message):
    with pytest.raises(ValueError, match=message):
        Widths(n, p, output_p)


# DRIVE

def upper_gate_widths(layout):
    """Gate widths (nm) of the upper half, by gate line."""
    gates = region(layout, "poly.drawing") & region(layout, "diff.drawing")
    middle = round(template.ROW_HEIGHT * 1000)
    lines = {}
    for box in (polygon.bbox() for polygon in gates.each()):
        if box.bottom >= middle:
            lines.setdefault(box.center().x, []).append(box.height())
    return sorted(sorted(widths) for widths in lines.values())


@pytest.mark.parametrize("cell, fingers", [("c2_1", 1), ("c2_2", 2)])
def test_output_inverter_fingers(folder, cell, fingers):
    loaded = db.Layout()
    loaded.read(str(folder / f"{cell}.gds"))
    assert upper_gate_widths(loaded) == [[650, 840]] * fingers


def test_double_drive_keeps_the_first_gate_beside_the_a_bar():
    single, double = Inverter(4), Inverter(5, 2)
    assert double.gates[0] == single.gates[0]
    assert double.outputs == [single.outputs[0]]
    assert len(double.supplies) == 2


@pytest.mark.parametrize("drive", [0, 3, True])
def test_drive_just_past_the_generator_fails(drive):
    with pytest.raises(ValueError, match=f"drive {drive!r}"):
        c2.c2(drive)


@pytest.mark.parametrize("fingers", [0, 3])
def test_fingers_just_past_the_inverter_fail(fingers):
    with pytest.raises(ValueError, match=f"output fingers {fingers}"):
        Inverter(5, fingers)


def test_two_fingers_in_six_sites_leave_no_track_for_y():
    width = c2.snap(c2.C2_SITES * template.SITE_WIDTH)
    with pytest.raises(ValueError, match="output fingers 2: the Y pin's track at 2.99 um leaves the 2.76 um cell"):
        c2.upper_half(gf.Component("narrow_c2_2"), width, c2.C2_Y_GATE + 1, Upper(fingers=2))
