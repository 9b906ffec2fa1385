import pathlib
import re

import klayout.db as db
import pytest

from interlockcells import template
from interlockcells.tech.layers import layer
from interlockcells.views.lef import lef_size, lef_text


def write_cell(path: pathlib.Path, height=5.44, pin_label=True, boundary=True) -> pathlib.Path:
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")

    def box(name, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer(name))).insert(db.DBox(x0, y0, x1, y1))

    def text(name, string, x, y):
        cell.shapes(layout.layer(*layer(name))).insert(db.DText(string, x, y))

    if boundary:
        box("boundary", 0, 0, 0.92, height)
    box("met1.drawing", 0, -0.24, 0.92, 0.24)
    box("met1.drawing", 0, 5.2, 0.92, 5.68)
    box("met1.drawing", 0, 2.48, 0.92, 2.96)
    box("met1.drawing", 0.3, 1.0, 0.6, 1.5)
    text("met1.label", "VGND", 0.23, 0)
    text("met1.label", "VGND", 0.23, 5.44)
    text("met1.label", "VPWR", 0.23, 2.72)
    box("nwell.drawing", -0.19, 1.305, 1.11, 4.135)
    box("pwell.pin", 0.145, -0.085, 0.315, 0.085)
    box("li1.drawing", 0.145, 0.6, 0.315, 1.4)
    box("li1.drawing", 0.605, 0.6, 0.775, 1.4)
    if pin_label:
        text("li1.label", "A", 0.23, 1.0)
    path = path / "probe.gds"
    layout.write(str(path))
    return path


def test_pins_in_order_and_obstructions(tmp_path):
    text = lef_text(write_cell(tmp_path), "probe", {"A": "INPUT"})
    assert re.findall(r"^  PIN (\S+)", text, re.M) == ["A", "VGND", "VNB", "VPB", "VPWR"]
    assert "SIZE 0.920 BY 5.440 ;" in text
    assert "RECT 0.145 0.600 0.315 1.400 ;" in text.split("  OBS")[0]
    obstructions = text.split("  OBS")[1]
    assert "RECT 0.605 0.600 0.775 1.400 ;" in obstructions
    assert "RECT 0.145 0.600 0.315 1.400 ;" not in obstructions
    assert "RECT 0.300 1.000 0.600 1.500 ;" in obstructions


def test_both_ground_rails_in_one_pin(tmp_path):
    text = lef_text(write_cell(tmp_path), "probe", {"A": "INPUT"})
    ground = text.split("PIN VGND")[1].split("END VGND")[0]
    assert "RECT 0.000 -0.240 0.920 0.240 ;" in ground
    assert "RECT 0.000 5.200 0.920 5.680 ;" in ground


def test_missing_pin_label_fails(tmp_path):
    with pytest.raises(ValueError, match="no li1 label for A"):
        lef_text(write_cell(tmp_path, pin_label=False), "probe", {"A": "INPUT"})


def test_missing_boundary_fails(tmp_path):
    with pytest.raises(ValueError, match="no boundary"):
        lef_text(write_cell(tmp_path, boundary=False), "probe", {"A": "INPUT"})


def test_wrong_height_fails(tmp_path):
    with pytest.raises(ValueError, match="not 5.44"):
        lef_text(write_cell(tmp_path, height=2.72), "probe", {"A": "INPUT"})


def test_missing_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="no cell nokit_cell"):
        lef_text(write_cell(tmp_path), "nokit_cell", {"A": "INPUT"})


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(RuntimeError):
        lef_text(path, "probe", {"A": "INPUT"})


# SIZE

MACROS = """MACRO one
  SIZE 3.220 BY 5.440 ;
END one
MACRO two
  CLASS CORE ;
END two
"""


def test_size_of_a_macro():
    assert lef_size(MACROS, "one") == (3.22, 5.44)


def test_missing_macro_fails():
    with pytest.raises(ValueError, match="no MACRO nokit_cell"):
        lef_size(MACROS, "nokit_cell")


def test_macro_without_size_fails():
    with pytest.raises(ValueError, match="has no SIZE"):
        lef_size(MACROS, "two")
