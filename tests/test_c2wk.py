import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from interlockcells.cells import c2wk
from interlockcells.cells.c2 import contact
from interlockcells.tech.layers import layer

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    out = tmp_path_factory.mktemp("c2wk")
    subprocess.run([sys.executable, "-m", "interlockcells.build", "c2wk_1", "--out", str(out)], check=True, cwd=ROOT)
    loaded = db.Layout()
    loaded.read(str(out / "c2wk_1.gds"))
    return loaded


@pytest.fixture
def top(layout):
    return layout.top_cell()


def region(top, name):
    return db.Region(top.begin_shapes_rec(top.layout().find_layer(*layer(name)))).merged()


def at(x, y):
    point = db.Point(round(x * 1000), round(y * 1000))
    return db.Region(db.Box(point, point).enlarged(1, 1))


def test_keeper_meets_x_at_one_mcon(top):
    keeper = region(top, "li1.drawing").interacting(at(contact(c2wk.KEEPER_COLUMN), c2wk.UPPER_P_CONTACT_Y))
    assert keeper.count() == 1
    mcons = region(top, "mcon.drawing").interacting(keeper)
    assert mcons.count() == 1
    jumper = region(top, "met1.drawing").interacting(mcons)
    assert not jumper.interacting(at(contact(c2wk.X_COLUMN), c2wk.JUMPER_Y)).is_empty()


def test_keeper_column_joins_one_drain_in_each_strip(top):
    keeper = region(top, "li1.drawing").interacting(at(contact(c2wk.KEEPER_COLUMN), c2wk.UPPER_P_CONTACT_Y))
    licons = region(top, "licon1.drawing").interacting(keeper)
    assert licons.count() == 2
    assert (licons - region(top, "diff.drawing")).is_empty()


def test_storage_node_label_on_the_x_column(top):
    labels = [item.shape().text for item in top.begin_shapes_rec(top.layout().find_layer(*layer("li1.label"))).each()
              if item.shape().is_text() and item.shape().text.string == "x"]
    assert len(labels) == 1
    point = labels[0].position()
    assert abs(point.x - round(contact(c2wk.X_COLUMN) * 1000)) <= 85
