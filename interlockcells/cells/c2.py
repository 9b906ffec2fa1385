import math
from dataclasses import dataclass

import gdsfactory as gf

from interlockcells import template
from interlockcells.template import rect, label, snap
from interlockcells.tech.grid import snap_down, snap_up
from interlockcells.tech.rules import RULES, rule

# RULES USED

CUT = RULES["licon.1"]          # licon and mcon are both 0.17 square
HALF_CUT = CUT / 2
GATE = RULES["poly.1a"]
HALF_GATE = GATE / 2
LI_WIDTH = RULES["li.1"]
LI_SPACE = RULES["li.3"]
LI_COVER = RULES["li.5"]
M1_SPACE = RULES["m1.2"]
M1_SIDE = RULES["m1.4"]
M1_END = RULES["m1.5"]
POLY_SPACE = RULES["poly.2"]
POLY_TO_DIFF = RULES["poly.4"]
ENDCAP = RULES["poly.8"]
PAD_SIDE = RULES["licon.8"]
PAD_END = RULES["licon.8a"]
DIFF_COVER = RULES["licon.5"]
END_DIFF_COVER = rule("licon.5c")
NPC_COVER = RULES["licon.15"]
NPC_SPACE = RULES["npc.2"]
NPC_TO_GATE = RULES["npc.4"]
CONTACT_TO_NDIFF = RULES["licon.14"]
CONTACT_TO_PDIFF = rule("licon.9 + psdm.5a")

# COLUMNS
# Contacted poly pitch: a licon between two gates at their licon.11 spacing. Diffusion ends
# half a diffusion space from the cell edge, so a neighbour's diffusion is a full space away.
# An end contact takes Magic's licon.5c along the strip, because across it the cover is 0.04.

PITCH = snap(CUT + 2 * RULES["licon.11"] + GATE)
DIFF_END = snap(RULES["difftap.3"] / 2)
END_COVER = snap(HALF_CUT + END_DIFF_COVER)     # diffusion past the centre of an end contact
FIRST_CONTACT = snap(DIFF_END + END_COVER)


def contact(k: int) -> float:
    return snap(FIRST_CONTACT + PITCH * k)


def gate(k: int) -> float:
    return snap(contact(k) + PITCH / 2)


def li1_track(index: int) -> float:
    return template.li1_track(index)


def met1_track(index: int) -> float:
    return snap(template.MET1_TRACK_OFFSET + template.MET1_TRACK_PITCH * index)


# BANDS AND ROWS (y, um)
# The core strips take the outer edge of the lower nfet band and the top of the lower pfet band,
# and grow towards the gap as they widen, which leaves the gap's rows where they are.

N_BOTTOM = template.band("nfet_lower")[0]
OUTPUT_P = 0.84  # um; c2_1's A bar leaves no room for more
INVERTER_P = (snap(template.band("pfet_upper")[1] - OUTPUT_P), template.band("pfet_upper")[1])



@dataclass(frozen=True)
class Inverter:
    """Columns of the output inverter, which stands just left of the Y gate line.

    Contact columns alternate supply and output from a supply at the left, so two fingers
    share the output column between their gates and have a supply at each end.
    """

    y_gate: int
    fingers: int = 1

    def __post_init__(self):
        if isinstance(self.fingers, bool) or self.fingers not in (1, 2):
            raise ValueError(f"output fingers {self.fingers!r}: the inverter is drawn with one, or two that share Y")

    @property
    def right(self) -> float:
        return snap(contact(self.y_gate) + PITCH / 2 - HALF_GATE - POLY_TO_DIFF)

    @property
    def columns(self) -> list[float]:
        return [snap(self.right - END_COVER - PITCH * (self.fingers - k)) for k in range(self.fingers + 1)]

    @property
    def supplies(self) -> list[float]:
        return self.columns[::2]

    @property
    def outputs(self) -> list[float]:
        return self.columns[1::2]

    @property
    def gates(self) -> list[float]:
        return [snap(column + PITCH / 2) for column in self.columns[:-1]]

    @property
    def left(self) -> float:
        return snap(self.columns[0] - END_COVER)

    @property
    def pin(self) -> float:
        """Li1 track of the Y pin: over the output column's edge, or past the last supply's li1."""
        if self.fingers == 1:
            return li1_track(round((self.outputs[-1] + HALF_CUT - template.LI1_TRACK_OFFSET) / template.LI1_TRACK_PITCH))
        clear = self.columns[-1] + HALF_CUT + LI_SPACE + HALF_CUT
        return li1_track(math.ceil((clear - template.LI1_TRACK_OFFSET) / template.LI1_TRACK_PITCH - 1e-9))


# The pfet strip sits low enough that c2_1's A bar, over the ends of the B lines, keeps poly.2
# from the corner of the inverter's gate line across the VPWR rail.
A_GATE = 0
BAR_TO_INVERTER = (Inverter(4).gates[0] - HALF_GATE) - (contact(2) + PITCH / 2 + HALF_GATE)
BAR_RISE = snap_up(math.sqrt(max(0.0, POLY_SPACE ** 2 - BAR_TO_INVERTER ** 2)) + 0.005)  # one grid step spare
P_TOP = snap_down(INVERTER_P[0] - ENDCAP - BAR_RISE - GATE - POLY_SPACE - ENDCAP)

VGND_TOP = template.VGND_RAILS[0][1]
VPWR_BOTTOM = template.VPWR_RAIL[0]

# Lower gap, from the B contact row outwards
B_ROW_Y = met1_track(3)
N1_ROW = (snap(B_ROW_Y - HALF_CUT - LI_SPACE - LI_WIDTH), snap(B_ROW_Y - HALF_CUT - LI_SPACE))
N_PAD_TOP = snap(N1_ROW[0] - LI_SPACE)
N_CONTACT_Y = snap(N_PAD_TOP - LI_COVER - HALF_CUT)
N_STRAP_Y = snap(VGND_TOP + M1_SPACE + M1_SIDE + HALF_CUT)
N_PAD_BOTTOM = snap(N_CONTACT_Y - HALF_CUT - LI_COVER)

P_CONTACT_Y = snap(P_TOP - DIFF_COVER - HALF_CUT)
P_STRAP_Y = snap(VPWR_BOTTOM - M1_SPACE - M1_SIDE - HALF_CUT)
P_PAD_TOP = snap(P_CONTACT_Y + HALF_CUT + LI_COVER)
P_PAD_BOTTOM = snap(min(P_STRAP_Y - HALF_CUT, P_CONTACT_Y - HALF_CUT - LI_COVER))
P_ROW = (snap(P_PAD_BOTTOM - LI_SPACE - LI_WIDTH), snap(P_PAD_BOTTOM - LI_SPACE))
B_PIN = (snap(B_ROW_Y - HALF_CUT), snap(met1_track(4) + HALF_CUT))

# Above the lower pfet strip, under the VPWR rail
GATE_TOP = snap(P_TOP + ENDCAP)
A_BAR = (snap(GATE_TOP + POLY_SPACE), snap(GATE_TOP + POLY_SPACE + GATE))
Y_JOG = (GATE_TOP, snap(GATE_TOP + GATE))

# Upper half: the output inverter, the A contact, and the gate contacts in the upper gap
INVERTER_N = template.band("nfet_upper")                                                    # W = 0.65
UPPER_ROW_Y = snap(INVERTER_N[0] - CONTACT_TO_NDIFF - HALF_CUT)
UPPER_ROW = (snap(UPPER_ROW_Y - HALF_CUT), snap(UPPER_ROW_Y + HALF_CUT))
A_CONTACT_Y = met1_track(10)
A_PIN = (snap(A_CONTACT_Y - HALF_CUT), snap(met1_track(11) + HALF_CUT))
A_PIN_X = li1_track(0)
A_CONTACT_X = snap(max(A_PIN_X, POLY_SPACE / 2 + PAD_SIDE + HALF_CUT))  # pad keeps poly.2 / 2 from the edge
NPC_BANDS = ((0.975, 1.345), template.mirror_y(0.975, 1.345))  # the kit's npc band, both halves
MODEL_WIDTH = 0.42  # smallest W with a model for both devices


def check_rows() -> None:
    """Spacings that the row arithmetic above leaves implicit."""
    assert N_STRAP_Y + HALF_CUT <= N_PAD_TOP, "n2 strap mcon outside its pad"
    assert (P_PAD_TOP - P_PAD_BOTTOM) * LI_WIDTH >= RULES["li.6"] - 1e-9, "p pads under li.6"
    assert N_PAD_BOTTOM - N_BOTTOM >= 0 and N_CONTACT_Y - HALF_CUT - N_BOTTOM >= DIFF_COVER
    assert B_PIN[1] + LI_SPACE <= P_ROW[0], "B pin reaches the p row"
    assert UPPER_ROW[0] - INVERTER_P[1] >= CONTACT_TO_PDIFF, "upper gate contacts too near the pfet"
    assert A_CONTACT_Y - HALF_CUT - PAD_END - A_BAR[1] >= POLY_SPACE, "A pad too near the A bar"
    assert math.hypot(BAR_TO_INVERTER, INVERTER_P[0] - ENDCAP - A_BAR[1]) >= POLY_SPACE


check_rows()


@dataclass(frozen=True)
class Widths:
    """Device widths (um): the core nfets and pfets, and the output inverter's pfet."""

    n: float
    p: float
    output_p: float = OUTPUT_P

    def __post_init__(self):
        for name, value in (("n", self.n), ("p", self.p), ("output_p", self.output_p)):
            if value < MODEL_WIDTH - 1e-9 or abs(snap(value) - value) > 1e-9:
                raise ValueError(f"{name} width {value} um is under {MODEL_WIDTH} um or off the grid")
        if self.output_p > INVERTER_P[1] - template.band("pfet_upper")[0] + 1e-9:
            raise ValueError(f"output pfet of {self.output_p} um leaves its band")
        top, bottom = self.n_strip[1], self.p_strip[0]
        for room, need, what in (
            (template.band("nfet_lower")[1] - top, 0, "nfet strip leaves its band"),
            (B_ROW_Y - HALF_CUT - top, CONTACT_TO_NDIFF, "nfet strip reaches the B contacts"),
            (NPC_BANDS[0][0] - top, NPC_TO_GATE, "nfet strip reaches the npc band"),
            (bottom - template.band("pfet_lower")[0], 0, "pfet strip leaves its band"),
            (bottom - (B_ROW_Y + HALF_CUT), CONTACT_TO_PDIFF, "pfet strip reaches the B contacts"),
            (bottom - (B_ROW_Y + HALF_CUT + NPC_COVER), NPC_TO_GATE, "pfet strip reaches the npc"),
        ):
            if room < need - 1e-9:
                raise ValueError(f"core widths {self.n} and {self.p} um: {what}")

    @property
    def n_strip(self) -> tuple[float, float]:
        return N_BOTTOM, snap(N_BOTTOM + self.n)

    @property
    def p_strip(self) -> tuple[float, float]:
        return snap(P_TOP - self.p), P_TOP


# DRAWING HELPERS

def cut(component, name, x, y):
    """Square cut centred on (x, y)."""
    rect(component, name, x - HALF_CUT, y - HALF_CUT, x + HALF_CUT, y + HALF_CUT)


def mcon(component, x, y):
    cut(component, "mcon.drawing", x, y)


def rail_mcon(component, x, y, width):
    """Rail mcon moved to the nearest li1 track, where the kit's cells put theirs, with li1 to reach it.

    Near a side edge of the VPWR rail it stays on its column: the kit's cells run li1 along the
    VPWR rail to their edges, and a track mcon's li1 would stand closer than li.3 to a neighbour's.
    On the VGND rails it always moves, because a kit cell in the next row puts an mcon on the
    track, and the frame's full-width li1 meets the track mcon's.
    """
    track = template.li1_track(round((x - template.LI1_TRACK_OFFSET) / template.LI1_TRACK_PITCH))
    outer = y in (0, template.CELL_HEIGHT)
    if not outer and (track - HALF_CUT < LI_SPACE or width - track - HALF_CUT < LI_SPACE):
        track = x
    mcon(component, track, y)
    rect(component, "li1.drawing", min(x, track) - HALF_CUT, y - HALF_CUT, max(x, track) + HALF_CUT, y + HALF_CUT)


def li1_column(component, x, bottom, top):
    rect(component, "li1.drawing", x - HALF_CUT, bottom, x + HALF_CUT, top)


def li1_row(component, left, right, row):
    rect(component, "li1.drawing", left - HALF_CUT, row[0], right + HALF_CUT, row[1])


def gate_contact(component, line_x, x, y, li1_pad=True):
    """Licon at (x, y) on a poly pad joined to the gate line at line_x.

    The li1 pad covers the licon above and below; without it, a li1 row must cover it at the sides.
    """
    cut(component, "licon1.drawing", x, y)
    left = min(line_x - HALF_GATE, x - HALF_CUT - PAD_SIDE)
    right = max(line_x + HALF_GATE, x + HALF_CUT + PAD_SIDE)
    rect(component, "poly.drawing", left, y - HALF_CUT - PAD_END, right, y + HALF_CUT + PAD_END)
    if li1_pad:
        rect(component, "li1.drawing", x - HALF_CUT, y - HALF_CUT - LI_COVER, x + HALF_CUT, y + HALF_CUT + LI_COVER)


def met1_strap(component, columns, y):
    """Mcons at y on each column, joined by met1 that covers them by m1.4 above and below."""
    for x in columns:
        mcon(component, x, y)
    rect(component, "met1.drawing", min(columns) - HALF_CUT - M1_END, y - HALF_CUT - M1_SIDE,
         max(columns) + HALF_CUT + M1_END, y + HALF_CUT + M1_SIDE)


# STRIPS

@dataclass(frozen=True)
class Strip:
    """A diffusion strip over contact columns first..last; nets[k] names column first + k (None: no contact)."""

    band: tuple[float, float]
    first: int
    nets: tuple[str | None, ...]
    contacts_y: tuple[float, ...]

    @property
    def last(self) -> int:
        return self.first + len(self.nets) - 1

    def columns(self, net: str) -> list[int]:
        return [self.first + k for k, name in enumerate(self.nets) if name == net]

    def draw(self, component) -> None:
        left = contact(self.first) - END_COVER
        right = contact(self.last) + END_COVER
        rect(component, "diff.drawing", left, self.band[0], right, self.band[1])
        for k, net in enumerate(self.nets):
            if net is not None:
                for y in self.contacts_y:
                    cut(component, "licon1.drawing", contact(self.first + k), y)


def gate_line(component, x, bottom, top):
    rect(component, "poly.drawing", x - HALF_GATE, bottom, x + HALF_GATE, top)


def contact_pads(component, strip: Strip, bottom: dict, top: dict, default: tuple[float, float]) -> None:
    """Li1 over every contact of a strip, from bottom[net] to top[net] where given."""
    for k, net in enumerate(strip.nets):
        if net is None:
            continue
        x = contact(strip.first + k)
        low = bottom.get(net, default[0])
        high = top.get(net, default[1])
        li1_column(component, x, low, high)


# UPPER HALF
# Shared by the family: the output inverter from x to Y, with its pfet in the upper pfet band
# and its nfet in the upper nfet band, the A contact and pin, and the Y gate contact. The Y gate
# line rises from the lower half, and the inverter stands just left of it. x rises on the
# second contact column from the pfet strip to the inverter's gate contact in the upper gap.

X_RISE = contact(1)
INVERTER_P_CONTACTS = (3.26, 3.60)
INVERTER_N_SUPPLY_CONTACTS = (4.70, 5.04)
INVERTER_N_OUTPUT_CONTACTS = (4.68, 5.02)   # lower, to keep 0.17 from the outer li1


def check_supply_gap() -> None:
    """A supply column's pads leave room in the upper gap for the Y row to cross it."""
    assert UPPER_ROW[0] - (max(INVERTER_P_CONTACTS) + HALF_CUT + LI_COVER) >= LI_SPACE - 1e-9
    assert min(INVERTER_N_SUPPLY_CONTACTS) - HALF_CUT - LI_COVER - UPPER_ROW[1] >= LI_SPACE - 1e-9


check_supply_gap()


@dataclass(frozen=True)
class Upper:
    """Where the upper half puts the inverter, the x rise and the A contact and pin.

    The defaults are c2_1's: the inverter just left of the Y gate line, x on the second
    contact column, and A on the first gate line with its contact and pin at the left edge.
    """

    inverter_gate: int | None = None   # gate line that the inverter stands left of (None: the Y line)
    fingers: int = 1
    x_rise: float = X_RISE
    a_gate: int = A_GATE
    a_contact: tuple[float, float] = (A_CONTACT_X, A_CONTACT_Y)
    a_pin: tuple[float, tuple[float, float]] = (A_PIN_X, A_PIN)


def upper_half(component, width: float, y_gate: int, upper: Upper = Upper(), output_p: float = OUTPUT_P) -> None:
    inverter = Inverter(y_gate if upper.inverter_gate is None else upper.inverter_gate, upper.fingers)
    inverter_p = (snap(INVERTER_P[1] - output_p), INVERTER_P[1])   # hangs from the top of its band

    # INVERTER DEVICES
    for low, high in (inverter_p, INVERTER_N):
        rect(component, "diff.drawing", inverter.left, low, inverter.right, high)
    for x in inverter.gates:
        gate_line(component, x, inverter_p[0] - ENDCAP, INVERTER_N[1] + ENDCAP)
    for y in INVERTER_P_CONTACTS:
        for x in inverter.columns:
            cut(component, "licon1.drawing", x, y)
    for columns, rows in ((inverter.supplies, INVERTER_N_SUPPLY_CONTACTS), (inverter.outputs, INVERTER_N_OUTPUT_CONTACTS)):
        for x in columns:
            for y in rows:
                cut(component, "licon1.drawing", x, y)

    # INVERTER SUPPLIES
    for x in inverter.supplies:
        li1_column(component, x, template.ROW_HEIGHT - HALF_CUT, max(INVERTER_P_CONTACTS) + HALF_CUT + LI_COVER)
        rail_mcon(component, x, template.ROW_HEIGHT, width)
        li1_column(component, x, min(INVERTER_N_SUPPLY_CONTACTS) - HALF_CUT - LI_COVER, template.CELL_HEIGHT)
        rail_mcon(component, x, template.CELL_HEIGHT, width)

    # X TO THE INVERTER GATE
    # The gate contact stands on the x column, at the end of a poly pad that passes under the
    # inverter's supply column, so that its li1 keeps clear of both the supply and Y. The pad
    # runs on to the last gate and so joins the fingers.
    gate_contact(component, inverter.gates[-1], upper.x_rise, UPPER_ROW_Y)
    li1_column(component, upper.x_rise, P_PAD_TOP - LI_COVER, UPPER_ROW[1])
    label(component, "li1.label", "x", upper.x_rise, (template.ROW_HEIGHT + UPPER_ROW[0]) / 2)

    # Y
    # Two fingers end in a supply column, so the row from Y to its gate contact crosses that
    # column in the gap, between its pads. The row keeps to the contact's height there, covers
    # the contact from the sides and runs on to the pin past the Y line.
    y_line = gate(y_gate)
    single = upper.fingers == 1
    gate_contact(component, y_line, y_line, UPPER_ROW_Y, li1_pad=single)
    if single:
        rect(component, "li1.drawing", inverter.outputs[0] - HALF_CUT, UPPER_ROW[0] - LI_COVER, y_line + HALF_CUT,
             UPPER_ROW[1] + LI_COVER)
    for x in inverter.outputs:
        li1_column(component, x, min(INVERTER_P_CONTACTS) - HALF_CUT - LI_COVER,
                   max(INVERTER_N_OUTPUT_CONTACTS) + HALF_CUT + LI_COVER)
    y_pin_x = inverter.pin
    if y_pin_x > width - li1_track(0) + 1e-9:
        raise ValueError(f"output fingers {upper.fingers}: the Y pin's track at {y_pin_x} um leaves the {width} um cell")
    y_pin = (snap(min(INVERTER_P_CONTACTS) - HALF_CUT), snap(max(INVERTER_N_OUTPUT_CONTACTS) + HALF_CUT))
    li1_column(component, y_pin_x, *y_pin)
    if not single:
        li1_row(component, inverter.outputs[0], y_pin_x, UPPER_ROW)

    # A
    # Near the cell edge the npc around the A contact runs to the edge, so that it merges with
    # a mirrored neighbour's instead of facing it.
    a_gate = gate(upper.a_gate)
    a_x, a_y = upper.a_contact
    a_pin_x, a_pin = upper.a_pin
    gate_line(component, a_gate, GATE_TOP, a_y)
    gate_contact(component, a_gate, a_x, a_y)
    li1_column(component, a_pin_x, *a_pin)
    if abs(a_pin_x - a_x) > 2 * HALF_CUT:     # the pad does not reach the pin
        li1_row(component, min(a_x, a_pin_x), max(a_x, a_pin_x), (a_y - HALF_CUT, a_y + HALF_CUT))
    npc_left = snap(a_x - HALF_CUT - NPC_COVER)
    if npc_left < NPC_SPACE / 2:
        npc_left = 0
    rect(component, "npc.drawing", npc_left, a_y - HALF_CUT - NPC_COVER,
         a_x + HALF_CUT + NPC_COVER, a_y + HALF_CUT + NPC_COVER)

    # PINS
    pins = {"A": (a_pin_x, a_pin), "B": (li1_track(2), B_PIN), "Y": (y_pin_x, y_pin)}
    for name, (x, (bottom, top)) in pins.items():
        rect(component, "li1.pin", x - HALF_CUT, bottom, x + HALF_CUT, top)
        label(component, "li1.label", name, x, (bottom + top) / 2)


def lower_common(component, b_gates: list[int], width: float, y_gate: int, y_rise: int | None = None) -> None:
    """B contacts and pin in the lower gap, the gate lines' common parts and the npc bands.

    The Y line rises into the upper half on gate column y_rise (None: its own).
    """
    for k in b_gates:
        gate_contact(component, gate(k), gate(k), B_ROW_Y, li1_pad=False)
    b_pin_x = li1_track(2)
    left = min([gate(k) for k in b_gates] + [b_pin_x])
    right = max([gate(k) for k in b_gates] + [b_pin_x])
    rect(component, "li1.drawing", left - HALF_CUT - LI_COVER, B_ROW_Y - HALF_CUT,
         right + HALF_CUT + LI_COVER, B_ROW_Y + HALF_CUT)
    li1_column(component, b_pin_x, *B_PIN)
    rect(component, "npc.drawing", left - HALF_CUT - NPC_COVER, B_ROW_Y - HALF_CUT - NPC_COVER,
         right + HALF_CUT + NPC_COVER, B_ROW_Y + HALF_CUT + NPC_COVER)

    # Y GATE LINE
    if y_rise is None or y_rise == y_gate:
        gate_line(component, gate(y_gate), N_BOTTOM - ENDCAP, UPPER_ROW_Y)
    else:
        gate_line(component, gate(y_gate), N_BOTTOM - ENDCAP, Y_JOG[1])
        rect(component, "poly.drawing", min(gate(y_gate), gate(y_rise)) - HALF_GATE, Y_JOG[0],
             max(gate(y_gate), gate(y_rise)) + HALF_GATE, Y_JOG[1])
        gate_line(component, gate(y_rise), Y_JOG[0], UPPER_ROW_Y)

    # IMPLANT CUT FOR POLY CONTACTS
    # The kit's cells run npc as a band to the cell edges, so ours is drawn full width too and
    # merges with a neighbour's instead of facing it.
    for low, high in NPC_BANDS:
        rect(component, "npc.drawing", 0, low, width, high)


def rails(component, ground_columns: list[int], power_columns: list[int], width: float) -> None:
    for k in ground_columns:
        rail_mcon(component, contact(k), 0, width)
    for k in power_columns:
        rail_mcon(component, contact(k), template.ROW_HEIGHT, width)


# C2_1 AND C2_2
# Both bridges lie in the lower half on one Euler path of five gates (A, B, A, B, Y) and six
# contacts, the N bridge in the nfet band and the P bridge in the pfet band, so each bridge gate
# is one poly line across the lower half. The two A lines join in a poly bar above the pfet
# strip, over the ends of the B lines, and reach their contact and pin in the upper half.
#
# The drive is the output inverter's finger count. Each finger past the first moves the Y line
# one column right in the upper half, through a jog just above the pfet strip, so that the
# inverter's first gate keeps its place beside the A bar. The cell then widens to the track
# that holds the Y pin.

C2_SITES = 6    # drive 1
C2_Y_GATE = 4
C2_N = ("n1", "x", "n2", "VGND", "n1", "n2")
C2_P = ("p1", "x", "p2", "VPWR", "p1", "p2")
C2_WIDTHS = Widths(n=0.42, p=0.42)
C2_DRIVES = (1, 2)


def strips(widths: Widths, n_nets: tuple, p_nets: tuple) -> tuple[Strip, Strip]:
    return (Strip(widths.n_strip, 0, n_nets, (N_CONTACT_Y,)), Strip(widths.p_strip, 0, p_nets, (P_CONTACT_Y,)))


def c2(drive: int = 1, widths: Widths = C2_WIDTHS) -> gf.Component:
    if isinstance(drive, bool) or drive not in C2_DRIVES:
        raise ValueError(f"drive {drive!r}: the c2 output stage is drawn at drives {C2_DRIVES}")
    y_rise = C2_Y_GATE + drive - 1
    inverter = Inverter(y_rise, drive)
    assert inverter.gates[0] == Inverter(C2_Y_GATE).gates[0], "first inverter gate moved towards the A bar"
    pin_track = round((inverter.pin - template.LI1_TRACK_OFFSET) / template.LI1_TRACK_PITCH)
    sites = max(C2_SITES, pin_track + 1)
    name = f"c2_{drive}"
    component = gf.Component(name)
    component.add_ref(template.frame(sites, f"{name}_frame"))
    width = snap(sites * template.SITE_WIDTH)
    n_strip, p_strip = strips(widths, C2_N, C2_P)

    # STRIPS AND GATES
    n_strip.draw(component)
    p_strip.draw(component)
    bottom = N_BOTTOM - ENDCAP
    gate_line(component, gate(0), bottom, A_BAR[1])
    gate_line(component, gate(1), bottom, GATE_TOP)
    gate_line(component, gate(2), bottom, A_BAR[1])
    gate_line(component, gate(3), bottom, GATE_TOP)
    rect(component, "poly.drawing", gate(0) - HALF_GATE, A_BAR[0], gate(2) + HALF_GATE, A_BAR[1])

    # CONTACT PADS
    n_plain = (N_PAD_BOTTOM, N_PAD_TOP)
    contact_pads(component, n_strip, {"VGND": -HALF_CUT}, {"n1": N1_ROW[1]}, n_plain)
    contact_pads(component, p_strip, {"p1": P_ROW[0], "VPWR": P_CONTACT_Y - HALF_CUT - LI_COVER},
                 {"VPWR": template.ROW_HEIGHT}, (P_PAD_BOTTOM, P_PAD_TOP))
    rails(component, n_strip.columns("VGND"), p_strip.columns("VPWR"), width)

    # LINKS
    li1_row(component, contact(0), contact(4), N1_ROW)
    li1_row(component, contact(0), contact(4), P_ROW)
    met1_strap(component, [contact(k) for k in n_strip.columns("n2")], N_STRAP_Y)
    met1_strap(component, [contact(k) for k in p_strip.columns("p2")], P_STRAP_Y)

    # X ACROSS THE GAP
    # Met1 crosses the li1 rows of the gap. It is 0.29 wide so that the mcons' m1.5 covers lie
    # across it, and keeps exactly m1.2 from the n2 and p2 straps.
    x_column = contact(1)
    mcon(component, x_column, N_STRAP_Y)
    mcon(component, x_column, P_STRAP_Y)
    rect(component, "met1.drawing", x_column - HALF_CUT - M1_END, N_STRAP_Y - HALF_CUT - M1_SIDE,
         x_column + HALF_CUT + M1_END, P_STRAP_Y + HALF_CUT + M1_SIDE)

    lower_common(component, [1, 3], width, C2_Y_GATE, y_rise)
    upper_half(component, width, y_rise, Upper(fingers=drive), widths.output_p)
    return component


def c2_1(widths: Widths = C2_WIDTHS) -> gf.Component:
    return c2(1, widths)


def c2_2(widths: Widths = C2_WIDTHS) -> gf.Component:
    return c2(2, widths)


# C2P_1
# The pull-down is A in series with B and Y in parallel, the pull-up A in parallel with B and Y
# in series. One strip in each lower band carries all three devices, with the Y gate one column
# further right than a packed strip would put it: the inverter then fits left of the Y line in
# the upper half, beside the A pin and the x column.

C2P_SITES = 5
C2P_Y_GATE = 3
C2P_N = ("x", "n1", "VGND", None, "n1")
C2P_P = ("VPWR", "x", None, None, "VPWR")
C2P_WIDTHS = Widths(n=0.55, p=0.84)


def c2p_1(widths: Widths = C2P_WIDTHS) -> gf.Component:
    component = gf.Component("c2p_1")
    component.add_ref(template.frame(C2P_SITES, "c2p_1_frame"))
    width = snap(C2P_SITES * template.SITE_WIDTH)
    n_strip, p_strip = strips(widths, C2P_N, C2P_P)

    # STRIPS AND GATES
    n_strip.draw(component)
    p_strip.draw(component)
    gate_line(component, gate(1), N_BOTTOM - ENDCAP, GATE_TOP)
    gate_line(component, gate(0), N_BOTTOM - ENDCAP, GATE_TOP)

    # CONTACT PADS
    contact_pads(component, n_strip, {"VGND": -HALF_CUT}, {"n1": N1_ROW[1], "x": P_ROW[1]}, (N_PAD_BOTTOM, N_PAD_TOP))
    contact_pads(component, p_strip, {"x": P_ROW[0], "VPWR": P_CONTACT_Y - HALF_CUT - LI_COVER},
                 {"VPWR": template.ROW_HEIGHT}, (P_PAD_BOTTOM, P_PAD_TOP))
    rails(component, n_strip.columns("VGND"), p_strip.columns("VPWR"), width)

    # LINKS
    li1_row(component, contact(1), contact(4), N1_ROW)
    li1_row(component, contact(0), contact(1), P_ROW)

    lower_common(component, [1], width, C2P_Y_GATE)
    upper_half(component, width, C2P_Y_GATE, output_p=widths.output_p)
    return component


# C2RN_1
# The symmetric static C-element (A and B in series, or Y in series with A or B), with a
# reset nfet in series under the whole pull-down and a reset pfet across the pull-up. Its nfet
# graph has two nodes of odd degree, so each network is one strip of six gates (RESET_B, B, A,
# B, A, Y): one column more than c2_1. The Van Berkel bridge with one reset nfet has four odd
# nodes and needs a second strip (see the c2rn_1 design note). RESET_B is contacted on the B
# row at the left edge; the inverter stands left of the second A line, x rises on the first
# contact column, and the A contact and pin stand right of the A line.

C2RN_SITES = 7
C2RN_Y_GATE = 5
C2RN_N = ("VGND", "nr", "n2", "nr", None, "x", "n2")
C2RN_P = ("x", "VPWR", "p2", "VPWR", None, "x", "p2")
C2RN_WIDTHS = Widths(n=0.5, p=0.55)
C2RN_UPPER = Upper(
    inverter_gate=2,
    x_rise=contact(0),
    a_gate=2,
    a_contact=(li1_track(3), met1_track(10)),
    a_pin=(li1_track(3), (snap(met1_track(9) - HALF_CUT), snap(met1_track(10) + HALF_CUT))),
)

# The RESET_B contact stands left of its line, as A's does at the top, so that its pad keeps
# poly.2 from the first B contact's pad on the same row.
R_CONTACT_X = A_CONTACT_X


def check_reset_row() -> None:
    pad_right = gate(0) + HALF_GATE
    b_pad_left = gate(1) - HALF_CUT - PAD_SIDE
    assert b_pad_left - pad_right >= POLY_SPACE, "RESET_B pad too near the B pad"
    assert gate(1) - HALF_CUT - LI_COVER - (R_CONTACT_X + HALF_CUT) >= LI_SPACE, "RESET_B li1 too near the B row"


check_reset_row()


def c2rn_1(widths: Widths = C2RN_WIDTHS) -> gf.Component:
    component = gf.Component("c2rn_1")
    component.add_ref(template.frame(C2RN_SITES, "c2rn_1_frame"))
    width = snap(C2RN_SITES * template.SITE_WIDTH)
    n_strip, p_strip = strips(widths, C2RN_N, C2RN_P)

    # STRIPS AND GATES
    n_strip.draw(component)
    p_strip.draw(component)
    bottom = N_BOTTOM - ENDCAP
    for k in (0, 1, 3):
        gate_line(component, gate(k), bottom, GATE_TOP)
    for k in (2, 4):
        gate_line(component, gate(k), bottom, A_BAR[1])
    rect(component, "poly.drawing", gate(2) - HALF_GATE, A_BAR[0], gate(4) + HALF_GATE, A_BAR[1])

    # CONTACT PADS
    contact_pads(component, n_strip, {"VGND": -HALF_CUT}, {"n2": N1_ROW[1]}, (N_PAD_BOTTOM, N_PAD_TOP))
    contact_pads(component, p_strip, {"p2": P_ROW[0], "VPWR": P_CONTACT_Y - HALF_CUT - LI_COVER},
                 {"VPWR": template.ROW_HEIGHT}, (P_PAD_BOTTOM, P_PAD_TOP))
    rails(component, n_strip.columns("VGND"), p_strip.columns("VPWR"), width)

    # LINKS
    li1_row(component, contact(2), contact(6), N1_ROW)
    li1_row(component, contact(2), contact(6), P_ROW)
    met1_strap(component, [contact(k) for k in n_strip.columns("nr")], N_STRAP_Y)
    met1_strap(component, [contact(k) for k in p_strip.columns("x")], P_STRAP_Y)

    # X ACROSS THE GAP
    x_column = contact(5)
    mcon(component, x_column, N_STRAP_Y)
    rect(component, "met1.drawing", x_column - HALF_CUT - M1_END, N_STRAP_Y - HALF_CUT - M1_SIDE,
         x_column + HALF_CUT + M1_END, P_STRAP_Y + HALF_CUT + M1_SIDE)

    # RESET_B
    # Its npc runs from the cell edge to the B contacts' npc, so that the two merge.
    r_pin_x = li1_track(0)
    gate_contact(component, gate(0), R_CONTACT_X, B_ROW_Y)
    li1_column(component, r_pin_x, *B_PIN)
    rect(component, "npc.drawing", 0, B_ROW_Y - HALF_CUT - NPC_COVER, gate(1) - HALF_CUT - NPC_COVER,
         B_ROW_Y + HALF_CUT + NPC_COVER)
    rect(component, "li1.pin", r_pin_x - HALF_CUT, B_PIN[0], r_pin_x + HALF_CUT, B_PIN[1])
    label(component, "li1.label", "RESET_B", r_pin_x, (B_PIN[0] + B_PIN[1]) / 2)

    lower_common(component, [1, 3], width, C2RN_Y_GATE)
    upper_half(component, width, C2RN_Y_GATE, C2RN_UPPER, widths.output_p)
    return component
