import gdsfactory as gf

from interlockcells.tech.grid import add_box, snap
from interlockcells.tech.layers import layer

# TEMPLATE FIGURES (um, cell origin at lower left)

SITE_WIDTH = 0.46
ROW_HEIGHT = 2.72
CELL_HEIGHT = 2 * ROW_HEIGHT

RAIL_HALF = 0.24
VGND_RAILS = ((-RAIL_HALF, RAIL_HALF), (CELL_HEIGHT - RAIL_HALF, CELL_HEIGHT + RAIL_HALF))
VPWR_RAIL = (ROW_HEIGHT - RAIL_HALF, ROW_HEIGHT + RAIL_HALF)

NWELL = (1.305, 4.135)
NWELL_OVERHANG = 0.19
PSDM = (1.355, 4.085)
NSDM = ((-0.19, 1.015), (4.425, 5.63))
HVTP = (1.25, 4.19)
LI1_EDGES = ((-0.085, 0.085), (CELL_HEIGHT - 0.085, CELL_HEIGHT + 0.085))

NFET_BAND_LOWER = (0.235, 0.885)
PFET_BAND_LOWER = (1.485, 2.485)

LI1_TRACK_PITCH = 0.46
LI1_TRACK_OFFSET = 0.23
MET1_TRACK_PITCH = 0.34
MET1_TRACK_OFFSET = 0.17


def mirror_y(low: float, high: float) -> tuple[float, float]:
    return snap(CELL_HEIGHT - high), snap(CELL_HEIGHT - low)


def band(name: str) -> tuple[float, float]:
    bands = {
        "nfet_lower": NFET_BAND_LOWER,
        "pfet_lower": PFET_BAND_LOWER,
        "pfet_upper": mirror_y(*PFET_BAND_LOWER),
        "nfet_upper": mirror_y(*NFET_BAND_LOWER),
    }
    return bands[name]


def li1_track(index: int) -> float:
    return snap(LI1_TRACK_OFFSET + LI1_TRACK_PITCH * index)


def met1_tracks(low: float, high: float) -> list[float]:
    """Met1 y-tracks whose centre lies within [low, high]."""
    tracks = []
    index = 0
    while True:
        y = snap(MET1_TRACK_OFFSET + MET1_TRACK_PITCH * index)
        if y > high:
            return tracks
        if y >= low:
            tracks.append(y)
        index += 1


rect = add_box


def label(component: gf.Component, name: str, text: str, x: float, y: float) -> None:
    component.add_label(text, position=(snap(x), snap(y)), layer=layer(name))


def frame(sites: int, name: str = "frame") -> gf.Component:
    """Double-height frame: rails, wells, implants, markers and rail pins."""
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        raise ValueError(f"sites must be a positive whole number, got {sites!r}")
    width = snap(sites * SITE_WIDTH)
    component = gf.Component(name)

    # RAILS
    for low, high in VGND_RAILS:
        rect(component, "met1.drawing", 0, low, width, high)
    rect(component, "met1.drawing", 0, VPWR_RAIL[0], width, VPWR_RAIL[1])

    # OUTER LI1
    # Full width as in the kit's cells, so that a kit cell's li1 rail in the row above or
    # below never ends beside a short stub of ours.
    for low, high in LI1_EDGES:
        rect(component, "li1.drawing", 0, low, width, high)

    # WELLS AND IMPLANTS
    rect(component, "nwell.drawing", -NWELL_OVERHANG, NWELL[0], width + NWELL_OVERHANG, NWELL[1])
    rect(component, "psdm.drawing", 0, PSDM[0], width, PSDM[1])
    for low, high in NSDM:
        rect(component, "nsdm.drawing", 0, low, width, high)
    rect(component, "hvtp.drawing", 0, HVTP[0], width, HVTP[1])

    # MARKERS
    rect(component, "areaid.standardc", 0, 0, width, CELL_HEIGHT)
    rect(component, "boundary", 0, 0, width, CELL_HEIGHT)

    # RAIL PINS
    pin_half = 0.085
    x = LI1_TRACK_OFFSET
    for low, high in VGND_RAILS:
        middle = snap((low + high) / 2)
        rect(component, "met1.pin", 0, low, width, high)
        label(component, "met1.label", "VGND", x, middle)
    rect(component, "met1.pin", 0, VPWR_RAIL[0], width, VPWR_RAIL[1])
    label(component, "met1.label", "VPWR", x, ROW_HEIGHT)

    # WELL PINS
    rect(component, "nwell.pin", x - pin_half, ROW_HEIGHT - pin_half, x + pin_half, ROW_HEIGHT + pin_half)
    label(component, "nwell.label", "VPB", x, ROW_HEIGHT)
    rect(component, "pwell.pin", x - pin_half, -pin_half, x + pin_half, pin_half)
    label(component, "pwell.label", "VNB", x, 0)
    return component
