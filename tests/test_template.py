import klayout.db as db
import pytest

from interlockcells import template
from interlockcells.tech.layers import layer


def flat_region(component, name):
    index = component.kcl.layer(*layer(name))
    return db.Region(component.begin_shapes_rec(index)).merged()


def box_um(region):
    box = region.bbox()
    return tuple(round(value * 0.001, 3) for value in (box.left, box.bottom, box.right, box.top))


@pytest.fixture(scope="module")
def frame():
    return template.frame(4, "frame_test")


# FIGURES OF THE TEMPLATE

def test_height_is_two_rows(frame):
    assert template.CELL_HEIGHT == pytest.approx(5.44)
    assert box_um(flat_region(frame, "boundary")) == (0, 0, 1.84, 5.44)
    assert box_um(flat_region(frame, "areaid.standardc")) == (0, 0, 1.84, 5.44)


def test_rails(frame):
    met1 = flat_region(frame, "met1.drawing")
    rails = sorted(box_um(db.Region(polygon)) for polygon in met1.each())
    assert rails == [(0, -0.24, 1.84, 0.24), (0, 2.48, 1.84, 2.96), (0, 5.2, 1.84, 5.68)]


def test_outer_li1_runs_full_width(frame):
    li1 = flat_region(frame, "li1.drawing")
    edges = sorted(box_um(db.Region(polygon)) for polygon in li1.each())
    assert edges == [(0, -0.085, 1.84, 0.085), (0, 5.355, 1.84, 5.525)]


@pytest.mark.parametrize("name", ["c2_1", "c2_2", "c2p_1"])
def test_c2_family_outer_li1_is_unbroken(name):
    from interlockcells.cells import c2
    cell = getattr(c2, name)()
    li1 = flat_region(cell, "li1.drawing")
    box = flat_region(cell, "boundary").bbox()
    width = box.width() * 0.001
    for low, high in template.LI1_EDGES:
        strip = db.Region(db.Box(0, round(low * 1000), round(width * 1000), round(high * 1000)))
        assert (strip - li1).is_empty()


def test_wells_and_implants(frame):
    assert box_um(flat_region(frame, "nwell.drawing")) == (-0.19, 1.305, 2.03, 4.135)
    assert box_um(flat_region(frame, "psdm.drawing")) == (0, 1.355, 1.84, 4.085)
    assert box_um(flat_region(frame, "hvtp.drawing")) == (0, 1.25, 1.84, 4.19)
    nsdm = sorted(box_um(db.Region(polygon)) for polygon in flat_region(frame, "nsdm.drawing").each())
    assert nsdm == [(0, -0.19, 1.84, 1.015), (0, 4.425, 1.84, 5.63)]


def test_bands_mirror_about_the_middle():
    assert template.band("nfet_upper") == (4.555, 5.205)
    assert template.band("pfet_upper") == (2.955, 3.955)


def test_tracks():
    assert template.li1_track(0) == 0.23
    assert template.li1_track(3) == 1.61
    assert template.met1_tracks(0.3, 2.4) == [0.51, 0.85, 1.19, 1.53, 1.87, 2.21]


@pytest.mark.parametrize("sites", [0, -1, 2.5, True, "4"])
def test_frame_refuses_a_bad_width(sites):
    with pytest.raises(ValueError, match="sites"):
        template.frame(sites)


def test_snap_keeps_the_grid():
    assert template.snap(0.2349) == 0.235
    assert template.snap(0.2351) == 0.235
    assert template.snap(0.2376) == 0.24
