import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from interlockcells import template
from interlockcells.cells import mutex
from interlockcells.tech.layers import layer

ROOT = pathlib.Path(__file__).resolve().parent.parent
WIDTH_NM = mutex.SITES * round(template.SITE_WIDTH * 1000)
HEIGHT_NM = round(template.CELL_HEIGHT * 1000)
DEVICE_LAYERS = ("diff.drawing", "poly.drawing", "licon1.drawing", "li1.drawing", "mcon.drawing", "npc.drawing")


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    out = tmp_path_factory.mktemp("mutex")
    subprocess.run([sys.executable, "-m", "interlockcells.build", "mutex2_1", "--out", str(out)], check=True, cwd=ROOT)
    loaded = db.Layout()
    loaded.read(str(out / "mutex2_1.gds"))
    return loaded


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*layer(name)))).merged()


def texts(layout, name):
    found = {}
    for item in layout.top_cell().begin_shapes_rec(layout.find_layer(*layer(name))).each():
        if item.shape().is_text():
            found[item.shape().text.string] = item.shape().text.transformed(item.trans())
    return found


# OUTLINE

def test_outline_in_sites_by_two_rows(layout):
    for name in ("boundary", "areaid.standardc"):
        box = region(layout, name).bbox()
        assert (box.left, box.bottom, box.width(), box.height()) == (0, 0, WIDTH_NM, HEIGHT_NM), name


def test_committed_lef_size():
    text = (ROOT / "lef" / "mutex2_1.lef").read_text()
    assert f"SIZE {mutex.WIDTH:.3f} BY 5.440 ;" in text
    assert "SITE interlockdbl ;" in text


# HALVES

@pytest.mark.parametrize("name", DEVICE_LAYERS)
def test_halves_are_one_drawing_turned(layout, name):
    shapes = region(layout, name)
    turned = shapes.transformed(db.Trans(db.Trans.R180, db.Vector(WIDTH_NM, HEIGHT_NM)))
    assert (shapes ^ turned).is_empty()


# LABELS AND PINS

def test_latch_nodes_labelled_on_li1(layout):
    labels = texts(layout, "li1.label")
    li1 = region(layout, "li1.drawing")
    for node in ("o1", "o2"):
        point = labels[node]
        assert li1.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count() == 1


def test_pins_on_tracks_over_two_met1_tracks(layout):
    labels = texts(layout, "li1.label")
    pins = region(layout, "li1.pin")
    tracks = [round(1000 * template.met1_tracks(0, template.CELL_HEIGHT)[k]) for k in range(16)]
    for name in ("G1", "G2", "R1", "R2"):
        point = labels[name]
        assert (point.x - round(1000 * template.LI1_TRACK_OFFSET)) % round(1000 * template.LI1_TRACK_PITCH) == 0, name
        pin = [polygon.bbox() for polygon in pins.each() if polygon.bbox().contains(db.Point(point.x, point.y))]
        assert len(pin) == 1, name
        covered = [y for y in tracks if pin[0].bottom <= y - 85 and y + 85 <= pin[0].top]
        assert len(covered) >= 2, name
