import gdsfactory as gf

from interlockcells import template
from interlockcells.cells.c2 import (
    A_BAR,
    A_CONTACT_Y,
    B_PIN,
    B_ROW_Y,
    CONTACT_TO_PDIFF,
    ENDCAP,
    GATE,
    GATE_TOP,
    HALF_CUT,
    HALF_GATE,
    LI_COVER,
    LI_SPACE,
    M1_END,
    M1_SIDE,
    M1_SPACE,
    N_BOTTOM,
    N_CONTACT_Y,
    N_PAD_BOTTOM,
    N_PAD_TOP,
    N_STRAP_Y,
    NPC_BANDS,
    NPC_COVER,
    NPC_SPACE,
    P_CONTACT_Y,
    P_PAD_BOTTOM,
    P_PAD_TOP,
    P_STRAP_Y,
    PAD_END,
    POLY_SPACE,
    UPPER_ROW_Y,
    Strip,
    Widths,
    contact,
    contact_pads,
    cut,
    gate,
    gate_contact,
    gate_line,
    li1_column,
    li1_track,
    mcon,
    met1_track,
    rail_mcon,
    rails,
)
from interlockcells.characterise.keeper import CHOSEN, KEEPER_WIDTH, PULL_DOWN_WIDTH
from interlockcells.template import label, rect, snap

# C2WK_1
# The lower half holds the writing stacks, two series pairs each, on one Euler path of four
# gates (B, A, A, B) with x in the middle contact and the supplies at both ends. The upper
# half holds the keeper's two stacks of four devices under four shared Y lines, and the
# output inverter at their supply end. The keeper's drains meet on one li1 column at the left
# edge, and a single mcon joins that column to the x jumper: remove it and the keeper floats.

SITES = 6
WIDTHS = Widths(n=PULL_DOWN_WIDTH, p=CHOSEN.finger)
LOWER_N = ("VGND", None, "x", None, "VGND")
LOWER_P = ("VPWR", None, "x", None, "VPWR")
UPPER_N = ("keeper", None, None, None, "VGND", "Y")
UPPER_P = ("keeper", None, None, None, "VPWR", "Y")
B_GATES = (0, 3)
A_GATES = (1, 2)
Y_GATES = (0, 1, 2, 3)
X_GATE = 4  # output inverter
KEEPER_COLUMN = 0
X_COLUMN = 2
OUTPUT_COLUMN = 5

# ROWS (y, um)
# The keeper's pfets hang from the top of the upper pfet band, which leaves room under them
# for the x jumper and the inverter's gate contact. Its nfets take the outer edge of the upper
# nfet band, as the pull-down does in the lower half.
UPPER_P_STRIP = (snap(template.band("pfet_upper")[1] - KEEPER_WIDTH), template.band("pfet_upper")[1])
UPPER_N_STRIP = (snap(template.band("nfet_upper")[1] - KEEPER_WIDTH), template.band("nfet_upper")[1])
UPPER_P_CONTACT_Y = snap(sum(UPPER_P_STRIP) / 2)
UPPER_N_CONTACT_Y = snap(sum(UPPER_N_STRIP) / 2)
UPPER_P_PAD = (snap(UPPER_P_CONTACT_Y - HALF_CUT - LI_COVER), snap(UPPER_P_CONTACT_Y + HALF_CUT + LI_COVER))
UPPER_N_PAD = (snap(UPPER_N_CONTACT_Y - HALF_CUT - LI_COVER), snap(UPPER_N_CONTACT_Y + HALF_CUT + LI_COVER))
JUMPER_Y = snap(UPPER_P_STRIP[0] - CONTACT_TO_PDIFF - HALF_CUT)
JUMPER = (snap(JUMPER_Y - HALF_CUT - M1_SIDE), snap(JUMPER_Y + HALF_CUT + M1_SIDE))

# The inverter's gate contact sits under the VPWR rail, so that its npc stays npc.2 below
# the A npc that c2_1 and c2p_1 run to their left edge when one of them stands to the right.
X_CONTACT_Y = snap(A_CONTACT_Y - 2 * (HALF_CUT + NPC_COVER) - NPC_SPACE)
Y_ROW_Y = UPPER_ROW_Y
Y_PIN = (snap(met1_track(10) - HALF_CUT), snap(met1_track(14) + HALF_CUT))
A_PIN_X = li1_track(1)
B_PIN_X = li1_track(4)
Y_PIN_X = li1_track(5)


def check_rows() -> None:
    """Spacings that the rows above leave implicit."""
    assert (CHOSEN.pairs, CHOSEN.depth) == (2, 4), "the drawing holds two pairs and a keeper four deep"
    assert JUMPER[0] - template.VPWR_RAIL[1] >= M1_SPACE, "x jumper too near the VPWR rail"
    assert gate(X_GATE) - gate(B_GATES[1]) - GATE >= POLY_SPACE, "inverter gate line too near the B bar"
    assert Y_PIN[0] - (JUMPER_Y + HALF_CUT) >= LI_SPACE, "Y pin too near the inverter gate contact"
    assert template.LI1_EDGES[1][0] - UPPER_N_PAD[1] >= LI_SPACE, "upper nfet pads too near the edge li1"
    assert Y_ROW_Y - HALF_CUT - UPPER_P_STRIP[1] >= CONTACT_TO_PDIFF, "Y contact too near the keeper's pfets"


check_rows()


def strip(band: tuple[float, float], nets: tuple, contact_y: float) -> Strip:
    return Strip(band, 0, nets, (contact_y,))


def pin(component, name: str, x: float, bottom: float, top: float) -> None:
    li1_column(component, x, bottom, top)
    rect(component, "li1.pin", x - HALF_CUT, bottom, x + HALF_CUT, top)
    label(component, "li1.label", name, x, (bottom + top) / 2)


def c2wk_1(widths: Widths = WIDTHS) -> gf.Component:
    component = gf.Component("c2wk_1")
    component.add_ref(template.frame(SITES, "c2wk_1_frame"))
    width = snap(SITES * template.SITE_WIDTH)

    # LOWER STRIPS AND GATES
    n_strip = strip(widths.n_strip, LOWER_N, N_CONTACT_Y)
    p_strip = strip(widths.p_strip, LOWER_P, P_CONTACT_Y)
    n_strip.draw(component)
    p_strip.draw(component)
    for k in A_GATES:
        gate_line(component, gate(k), N_BOTTOM - ENDCAP, GATE_TOP)
    for k in B_GATES:
        gate_line(component, gate(k), N_BOTTOM - ENDCAP, A_BAR[1])
    rect(component, "poly.drawing", gate(B_GATES[0]) - HALF_GATE, A_BAR[0], gate(B_GATES[1]) + HALF_GATE, A_BAR[1])

    # LOWER PADS AND RAILS
    contact_pads(component, n_strip, {"VGND": -HALF_CUT}, {}, (N_PAD_BOTTOM, N_PAD_TOP))
    contact_pads(component, p_strip, {"VPWR": P_CONTACT_Y - HALF_CUT - LI_COVER},
                 {"VPWR": template.ROW_HEIGHT, "x": JUMPER_Y + HALF_CUT}, (P_PAD_BOTTOM, P_PAD_TOP))
    rails(component, n_strip.columns("VGND"), p_strip.columns("VPWR"), width)

    # X ACROSS THE LOWER GAP
    # Met1, as in c2_1, so that the A and B contacts can sit beside the x column.
    x_column = contact(X_COLUMN)
    mcon(component, x_column, N_STRAP_Y)
    mcon(component, x_column, P_STRAP_Y)
    rect(component, "met1.drawing", x_column - HALF_CUT - M1_END, N_STRAP_Y - HALF_CUT - M1_SIDE,
         x_column + HALF_CUT + M1_END, P_STRAP_Y + HALF_CUT + M1_SIDE)

    # A AND B
    # The A lines join in a poly bar under the x column, contacted there. The B lines join in
    # the bar above the pfet strip, and one of them is contacted on the same row.
    cut(component, "licon1.drawing", x_column, B_ROW_Y)
    rect(component, "poly.drawing", gate(A_GATES[0]) - HALF_GATE, B_ROW_Y - HALF_CUT - PAD_END,
         gate(A_GATES[1]) + HALF_GATE, B_ROW_Y + HALF_CUT + PAD_END)
    rect(component, "li1.drawing", A_PIN_X - HALF_CUT, B_ROW_Y - HALF_CUT, x_column + HALF_CUT + LI_COVER,
         B_ROW_Y + HALF_CUT)
    b_contact = gate(B_GATES[1])
    gate_contact(component, b_contact, b_contact, B_ROW_Y, li1_pad=False)
    rect(component, "li1.drawing", b_contact - HALF_CUT - LI_COVER, B_ROW_Y - HALF_CUT, B_PIN_X + HALF_CUT,
         B_ROW_Y + HALF_CUT)
    rect(component, "npc.drawing", x_column - HALF_CUT - NPC_COVER, B_ROW_Y - HALF_CUT - NPC_COVER,
         b_contact + HALF_CUT + NPC_COVER, B_ROW_Y + HALF_CUT + NPC_COVER)

    # UPPER STRIPS AND GATES
    upper_n = strip(UPPER_N_STRIP, UPPER_N, UPPER_N_CONTACT_Y)
    upper_p = strip(UPPER_P_STRIP, UPPER_P, UPPER_P_CONTACT_Y)
    upper_n.draw(component)
    upper_p.draw(component)
    top = UPPER_N_STRIP[1] + ENDCAP
    for k in Y_GATES:
        gate_line(component, gate(k), UPPER_P_STRIP[0] - ENDCAP, top)
    gate_line(component, gate(X_GATE), X_CONTACT_Y, top)

    # UPPER PADS AND RAILS
    contact_pads(component, upper_p, {"VPWR": template.ROW_HEIGHT - HALF_CUT, "keeper": JUMPER_Y - HALF_CUT},
                 {"keeper": UPPER_N_PAD[1]}, UPPER_P_PAD)
    contact_pads(component, upper_n, {}, {"VGND": template.CELL_HEIGHT}, UPPER_N_PAD)
    rail_mcon(component, contact(upper_p.columns("VPWR")[0]), template.ROW_HEIGHT, width)
    rail_mcon(component, contact(upper_n.columns("VGND")[0]), template.CELL_HEIGHT, width)

    # Y TO THE KEEPER
    # The four keeper lines join in a bar across the upper gap, contacted beside the last one.
    output = contact(OUTPUT_COLUMN)
    y_contact = contact(Y_GATES[-1])
    rect(component, "poly.drawing", gate(Y_GATES[0]) - HALF_GATE, Y_ROW_Y - HALF_CUT - PAD_END,
         gate(Y_GATES[-1]) + HALF_GATE, Y_ROW_Y + HALF_CUT + PAD_END)
    cut(component, "licon1.drawing", y_contact, Y_ROW_Y)
    rect(component, "li1.drawing", y_contact - HALF_CUT - LI_COVER, Y_ROW_Y - HALF_CUT, output + HALF_CUT,
         Y_ROW_Y + HALF_CUT)
    li1_column(component, output, UPPER_P_PAD[0], UPPER_N_PAD[1])

    # X JUMPER
    # The mcon on the keeper column is the keeper's only contact with x.
    gate_contact(component, gate(X_GATE), output, X_CONTACT_Y, li1_pad=False)
    li1_column(component, output, X_CONTACT_Y - HALF_CUT - LI_COVER, JUMPER_Y + HALF_CUT)
    rect(component, "npc.drawing", output - HALF_CUT - NPC_COVER, X_CONTACT_Y - HALF_CUT - NPC_COVER,
         output + HALF_CUT + NPC_COVER, X_CONTACT_Y + HALF_CUT + NPC_COVER)
    keeper_column = contact(KEEPER_COLUMN)
    for x in (keeper_column, x_column, output):
        mcon(component, x, JUMPER_Y)
    rect(component, "met1.drawing", keeper_column - HALF_CUT - M1_END, JUMPER[0], output + HALF_CUT + M1_END, JUMPER[1])
    label(component, "li1.label", "x", x_column, (P_PAD_TOP + JUMPER[0]) / 2)

    # IMPLANT CUT FOR POLY CONTACTS
    for low, high in NPC_BANDS:
        rect(component, "npc.drawing", 0, low, width, high)

    # PINS
    pin(component, "A", A_PIN_X, *B_PIN)
    pin(component, "B", B_PIN_X, *B_PIN)
    pin(component, "Y", Y_PIN_X, *Y_PIN)
    return component
