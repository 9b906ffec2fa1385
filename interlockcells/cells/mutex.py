import gdsfactory as gf

from interlockcells import template
from interlockcells.cells.c2 import (
    CONTACT_TO_NDIFF, CONTACT_TO_PDIFF, CUT, DIFF_COVER, END_COVER, ENDCAP, GATE, HALF_CUT,
    HALF_GATE, LI_COVER, LI_SPACE, LI_WIDTH, N_BOTTOM, N_CONTACT_Y, N_PAD_BOTTOM, N_PAD_TOP, NPC_BANDS,
    NPC_COVER, NPC_SPACE, NPC_TO_GATE, PAD_END, PAD_SIDE, PITCH, POLY_SPACE, POLY_TO_DIFF, contact, cut,
    gate_contact, gate_line, li1_column, li1_row, li1_track, met1_track, rail_mcon,
)
from interlockcells.template import label, rect, snap
from interlockcells.tech.rules import RULES

# MUTEX2_1
# The lower half holds the latch's first NAND (o1) and the second grant's filter, whose devices
# are gated by o2; the upper half is the same drawing turned through 180 degrees, with 1 and 2
# swapped. Each half has its own gate lines (o2 and R1 below, o1 and R2 above), so the
# cross-coupling crosses the VPWR rail on li1: o1 rises on the right edge to the o1 bar's
# contact just above the rail, and o2 comes down the left edge to the o2 bar's contact just
# below it.
#
# Columns, left to right: the filter (G2, then VGND below and the filter pfet's source above),
# a diffusion break, and the latch (VGND or o1, n1 or VPWR, o1). The filter pfet's source has a
# diffusion and a contact of its own, so that the filter node can be cut or moved to VPWR
# without touching the latch.

SITES = 6
WIDTH = snap(SITES * template.SITE_WIDTH)
MODEL_WIDTH = 0.42
BREAK = snap(2 * END_COVER + RULES["difftap.3"])  # contact to contact across a diffusion break

FILTER_N = ("G", "VGND")
FILTER_P = ("G", "o")
LATCH_N = ("VGND", None, "o")
LATCH_P = ("o", "VPWR", "o")


def filter_column(k: int) -> float:
    return contact(k)


def latch_column(k: int) -> float:
    return snap(contact(1) + BREAK + PITCH * k)


def between(left: float) -> float:
    return snap(left + PITCH / 2)


FILTER_GATE = between(filter_column(0))   # other o: the filter pair
LATCH_OTHER_GATE = between(latch_column(0))   # other o: the NAND's feedback pair
LATCH_REQUEST_GATE = between(latch_column(1))   # own R

# ROWS (y in the lower half)
# The nfets take the template's contact row; the request contact sits between the two met1
# tracks of its pin, the o row under the pfet pads, and the other o's bar and contact over the
# pfet strip, with the contact just below the VPWR rail's centre.

N_STRIP = (N_BOTTOM, snap(N_BOTTOM + MODEL_WIDTH))
REQUEST_PIN = (snap(met1_track(2) - HALF_CUT), snap(met1_track(3) + HALF_CUT))
REQUEST_CONTACT_Y = snap((met1_track(2) + met1_track(3)) / 2)
O_ROW = (snap(REQUEST_PIN[1] + LI_SPACE), snap(REQUEST_PIN[1] + LI_SPACE + LI_WIDTH))
P_PAD_BOTTOM = snap(O_ROW[1] + LI_SPACE)
P_CONTACT_Y = snap(P_PAD_BOTTOM + LI_COVER + HALF_CUT)
P_PAD_TOP = snap(P_CONTACT_Y + HALF_CUT + LI_COVER)
P_STRIP = (snap(P_CONTACT_Y - MODEL_WIDTH / 2), snap(P_CONTACT_Y + MODEL_WIDTH / 2))
GATE_TOP = snap(P_STRIP[1] + ENDCAP)
EDGE_CLEAR = snap(LI_SPACE + HALF_CUT)  # the kit's cells run li1 along the VPWR rail to their edges
OTHER_CONTACT = (snap(NPC_SPACE + NPC_COVER + HALF_CUT), snap(P_STRIP[1] + CONTACT_TO_PDIFF + HALF_CUT))
OTHER_PAD = (snap(OTHER_CONTACT[1] - HALF_CUT - PAD_END), snap(OTHER_CONTACT[1] + HALF_CUT + PAD_END))
OTHER_BAR = (OTHER_PAD[0], snap(OTHER_PAD[0] + GATE))

# The own o rises on the last li1 track to the other half's bar contact, which the turn puts
# at the mirror of OTHER_CONTACT.
RISE_X = snap(WIDTH - EDGE_CLEAR)
RISE_TOP = snap(template.CELL_HEIGHT - OTHER_CONTACT[1] + HALF_CUT + LI_COVER)
GRANT_X = li1_track(0)
REQUEST_X = li1_track(4)
LABEL_Y = snap((P_PAD_TOP + template.ROW_HEIGHT) / 2)


def check_rows() -> None:
    """Spacings that the arithmetic above leaves implicit."""
    assert N_PAD_TOP + LI_SPACE <= REQUEST_PIN[0], "nfet pads reach the request pin"
    assert P_STRIP[0] >= template.band("pfet_lower")[0] and GATE_TOP <= OTHER_BAR[0], "pfet strip leaves its band"
    assert P_STRIP[0] - (REQUEST_CONTACT_Y + HALF_CUT) >= CONTACT_TO_PDIFF, "request contact too near the pfets"
    assert REQUEST_CONTACT_Y - HALF_CUT - N_STRIP[1] >= CONTACT_TO_NDIFF, "request contact too near the nfets"
    assert REQUEST_CONTACT_Y - HALF_CUT - NPC_COVER - N_STRIP[1] >= NPC_TO_GATE, "request npc reaches the nfet gates"
    assert OTHER_PAD[1] + POLY_SPACE <= template.CELL_HEIGHT - OTHER_BAR[1], "bar pad too near the other half's bar"
    pad_right = max(FILTER_GATE + HALF_GATE, OTHER_CONTACT[0] + HALF_CUT + PAD_SIDE)
    assert WIDTH - 2 * pad_right >= POLY_SPACE, "bar pads of the halves too near"
    assert (template.CELL_HEIGHT - RISE_TOP) - P_PAD_TOP >= LI_SPACE, "other o too near the grant pad"
    assert LATCH_REQUEST_GATE - HALF_CUT - PAD_SIDE - (LATCH_OTHER_GATE + HALF_GATE) >= POLY_SPACE
    assert RISE_X - HALF_CUT - (REQUEST_X + HALF_CUT) >= LI_SPACE, "request pin too near the o rise"
    assert RISE_X - HALF_CUT - (latch_column(2) + HALF_CUT) >= LI_SPACE, "o rise too near the latch pads"
    assert latch_column(2) + END_COVER + RULES["difftap.3"] / 2 <= WIDTH, "latch diffusion too near the edge"
    assert filter_column(1) + END_COVER + RULES["difftap.3"] <= latch_column(0) - END_COVER + 1e-9
    assert FILTER_GATE + HALF_GATE + POLY_TO_DIFF <= latch_column(0) - END_COVER
    assert CUT + 2 * DIFF_COVER <= MODEL_WIDTH


check_rows()


# HALF

def strip(component, columns: list[float], nets: tuple, band: tuple[float, float], y: float) -> None:
    rect(component, "diff.drawing", columns[0] - END_COVER, band[0], columns[-1] + END_COVER, band[1])
    for x, net in zip(columns, nets):
        if net is not None:
            cut(component, "licon1.drawing", x, y)


def half(name: str = "mutex2_1_half") -> gf.Component:
    """The lower half: the own NAND (o), the other grant's filter (G), gate lines of the other o and own R."""
    component = gf.Component(name)
    filter_columns = [filter_column(k) for k in range(2)]
    latch_columns = [latch_column(k) for k in range(3)]

    # STRIPS
    strip(component, filter_columns, FILTER_N, N_STRIP, N_CONTACT_Y)
    strip(component, latch_columns, LATCH_N, N_STRIP, N_CONTACT_Y)
    strip(component, filter_columns, FILTER_P, P_STRIP, P_CONTACT_Y)
    strip(component, latch_columns, LATCH_P, P_STRIP, P_CONTACT_Y)

    # GATES
    bottom = N_BOTTOM - ENDCAP
    gate_line(component, FILTER_GATE, bottom, OTHER_BAR[1])
    gate_line(component, LATCH_OTHER_GATE, bottom, OTHER_BAR[1])
    gate_line(component, LATCH_REQUEST_GATE, bottom, GATE_TOP)
    rect(component, "poly.drawing", FILTER_GATE - HALF_GATE, OTHER_BAR[0], LATCH_OTHER_GATE + HALF_GATE, OTHER_BAR[1])

    # OTHER O
    # The other half's o comes down the left edge to this contact. The contact stands far
    # enough in that its npc keeps npc.2 from any npc that a neighbour draws to its edge.
    x, y = OTHER_CONTACT
    gate_contact(component, FILTER_GATE, x, y)
    rect(component, "li1.drawing", WIDTH - RISE_X - HALF_CUT, y - HALF_CUT - LI_COVER, x + HALF_CUT, y + HALF_CUT + LI_COVER)
    rect(component, "npc.drawing", x - HALF_CUT - NPC_COVER, y - HALF_CUT - NPC_COVER, x + HALF_CUT + NPC_COVER,
         y + HALF_CUT + NPC_COVER)

    # OWN R
    gate_contact(component, LATCH_REQUEST_GATE, LATCH_REQUEST_GATE, REQUEST_CONTACT_Y)
    li1_row(component, LATCH_REQUEST_GATE, REQUEST_X, (REQUEST_CONTACT_Y - HALF_CUT, REQUEST_CONTACT_Y + HALF_CUT))
    li1_column(component, REQUEST_X, *REQUEST_PIN)
    rect(component, "npc.drawing", LATCH_REQUEST_GATE - HALF_CUT - NPC_COVER, REQUEST_CONTACT_Y - HALF_CUT - NPC_COVER,
         LATCH_REQUEST_GATE + HALF_CUT + NPC_COVER, REQUEST_CONTACT_Y + HALF_CUT + NPC_COVER)
    for low, high in NPC_BANDS[:1]:
        rect(component, "npc.drawing", 0, low, WIDTH, high)

    # CONTACT PADS
    nfet_nets = list(zip(filter_columns, FILTER_N)) + list(zip(latch_columns, LATCH_N))
    pfet_nets = list(zip(filter_columns, FILTER_P)) + list(zip(latch_columns, LATCH_P))
    for x, net in nfet_nets:
        if net == "VGND":
            li1_column(component, x, -HALF_CUT, N_PAD_TOP)
            rail_mcon(component, x, 0, WIDTH)
        elif net is not None:
            li1_column(component, x, N_PAD_BOTTOM, N_PAD_TOP)
    for x, net in pfet_nets:
        if net == "VPWR":
            li1_column(component, x, P_PAD_BOTTOM, template.ROW_HEIGHT)
            rail_mcon(component, x, template.ROW_HEIGHT, WIDTH)
        elif net == "o":
            li1_column(component, x, O_ROW[0], P_PAD_TOP)
        elif net is not None:
            li1_column(component, x, P_PAD_BOTTOM, P_PAD_TOP)

    # G
    li1_column(component, filter_columns[0], N_PAD_BOTTOM, P_PAD_TOP)
    li1_column(component, GRANT_X, N_PAD_BOTTOM, P_PAD_TOP)

    # OWN O
    # The row under the pfet pads joins the latch's drains and the filter's source, and the
    # nfet drain reaches the rise on its contact row.
    o_columns = [x for x, net in pfet_nets if net == "o"]
    li1_row(component, min(o_columns), RISE_X, O_ROW)
    li1_row(component, latch_columns[2], RISE_X, (N_CONTACT_Y - HALF_CUT, N_CONTACT_Y + HALF_CUT))
    li1_column(component, RISE_X, N_CONTACT_Y - HALF_CUT, RISE_TOP)
    return component


def turned(x: float, y: float) -> tuple[float, float]:
    return snap(WIDTH - x), snap(template.CELL_HEIGHT - y)


def mutex2_1() -> gf.Component:
    component = gf.Component("mutex2_1")
    component.add_ref(template.frame(SITES, "mutex2_1_frame"))
    lower = half()
    component.add_ref(lower)
    upper = component.add_ref(lower)
    upper.rotate(180)
    upper.move((WIDTH, template.CELL_HEIGHT))

    # PINS AND STORAGE LABELS
    grant = (N_PAD_BOTTOM, P_PAD_TOP)
    pins = {"G2": (GRANT_X, grant), "R1": (REQUEST_X, REQUEST_PIN)}
    for own, other in (("G2", "G1"), ("R1", "R2")):
        x, (bottom, top) = pins[own]
        pins[other] = (turned(x, 0)[0], (turned(0, top)[1], turned(0, bottom)[1]))
    for name, (x, (bottom, top)) in pins.items():
        rect(component, "li1.pin", x - HALF_CUT, bottom, x + HALF_CUT, top)
        label(component, "li1.label", name, x, (bottom + top) / 2)
    label(component, "li1.label", "o1", RISE_X, LABEL_Y)
    label(component, "li1.label", "o2", *turned(RISE_X, LABEL_Y))
    return component
