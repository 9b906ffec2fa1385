c2p_1: asymmetric C-element
===========================

c2p_1 is a C-element in which input A takes part in both edges of Y and
input B only in the rise. Y rises when A and B are both high, falls when A
goes low whatever B is, and holds at A = 1, B = 0. It serves a handshake in
which every input must rise before the output rises and one input alone
resets it.

The core is an OAI21 gate with Y fed back as one of its inputs, which gives
``x = NOT(A AND (B OR Y))``. As in c2_1, ``x`` holds the inverse of the state
and drives the output inverter.

The Liberty statetable is:

.. list-table::
   :header-rows: 1

   * - A
     - B
     - Next Y
   * - L
     - any
     - L
   * - H
     - H
     - H
   * - H
     - L
     - hold

This gives five stable pairs of inputs and Y (AB = 00, 01 and 10 with Y = 0,
AB = 10 and 11 with Y = 1). AB = 10 is the only vector that holds both
states, and AB = 01 can't hold Y = 1. B has a rise arc and no fall arc. Its
Liberty timing group carries only ``cell_rise``, and its Verilog ``specify``
path is edge-sensitive on the rise of B.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A
     - input
     - Y falls when A falls, rises when A rises with B = 1
   * - B
     - input
     - Y rises when B rises with A = 1, a fall of B leaves Y as it is
   * - Y
     - output
     - buffered state
   * - VPWR, VGND
     - supply
     - met1 rails
   * - VPB, VNB
     - bulk
     - nwell and substrate, tied by the kit's tap cells

Circuit and sizing
------------------

.. list-table::
   :header-rows: 1

   * - Devices
     - Connection
     - Model
     - W (um)
     - L (um)
   * - XNA
     - series from ``x`` to n1, gate A
     - nfet_01v8
     - 0.55
     - 0.15
   * - XNB, XNY
     - parallel from n1 to VGND, gates B and Y
     - nfet_01v8
     - 0.55
     - 0.15
   * - XPA
     - from VPWR to ``x``, gate A
     - pfet_01v8_hvt
     - 0.84
     - 0.15
   * - XPY, XPB
     - series from VPWR through p1 to ``x``, gates Y and B
     - pfet_01v8_hvt
     - 0.84
     - 0.15
   * - output nfet XNI
     - from Y to VGND, gate ``x``
     - nfet_01v8
     - 0.65
     - 0.15
   * - output pfet XPI
     - from VPWR to Y, gate ``x``
     - pfet_01v8_hvt
     - 0.84
     - 0.15

The two networks are complementary, and exactly one of them drives ``x`` in
each state:

- A = 0: XPA holds ``x`` high and XNA is off.
- A = 1, B = 1: XNA and XNB pull ``x`` low, and both pfet paths are open at
  XPA and XPB.
- A = 1, B = 0, Y = 1: XNA and XNY hold ``x`` low, and XPA and XPY are off.
- A = 1, B = 0, Y = 0: XPB and XPY hold ``x`` high, and XNB and XNY are off.

No device fights another while the cell switches or holds. The cell is not
ratioed, and no keeper strength has to be set.

The core nfets are 0.55 um and the core pfets 0.84 um, at the shortest L,
from the family's width study (the c2_1 design note, Core widths of the
family). At 0.42 um every arc of c2p_1 was 2.4 to 3.1 times slower than
sky130_fd_sc_hd__o21a_1 fed back at ss 0.4 V, whose core is 0.65 um nfets
and 1.0 um pfets. The study's figures for c2p_1, as ratios to 0.42 / 0.42
unless marked:

.. list-table::
   :header-rows: 1

   * - Wn / Wp (um)
     - slowest arc, tt 1.8 / ss 1.6 / tt 0.4 / ss 0.4 V
     - mean leakage, same points
     - energy, tt 1.8 / tt 0.4 / ss 0.4 V
     - input capacitance
   * - 0.42 / 0.42 (absolute)
     - 0.1555, 0.2459 ns, 26.1, 7.72 us
     - 4.17, 8.07, 0.00607, 1.38 pW
     - 21.4, 0.961, 0.953 fJ
     - 1.5 fF
   * - 0.42 / 0.84
     - 1.08 1.09 1.08 1.13
     - 0.80 1.13 1.03 1.20
     - 1.09 1.07 1.08
     - 1.28
   * - 0.50 / 0.55
     - 0.98 0.95 0.87 0.42
     - 0.79 1.15 1.25 1.15
     - 1.05 1.05 1.07
     - 1.16
   * - 0.50 / 0.70
     - 1.00 0.97 0.89 0.44
     - 0.80 1.19 1.25 1.21
     - 1.08 1.07 1.10
     - 1.26
   * - 0.55 / 0.55
     - 0.96 0.92 0.84 0.30
     - 0.79 1.41 1.37 1.26
     - 1.06 1.06 1.09
     - 1.21
   * - 0.55 / 0.84
     - 1.01 0.97 0.87 0.32
     - 0.81 1.49 1.35 1.38
     - 1.12 1.11 1.14
     - 1.40
   * - 0.60 / 0.90
     - 0.98 0.94 0.83 0.30
     - 0.81 1.52 1.51 1.44
     - 1.15 1.13 1.17
     - 1.49
   * - 0.65 / 0.90
     - 0.96 0.91 0.80 0.29
     - 0.82 1.54 1.65 1.46
     - 1.16 1.15 1.18
     - 1.53

The nfet width sets the rise, through XNA and XNB in series, and is the
first to pay at ss 0.4 V: 0.50 um still leaves the rise 1.5 times o21a_1's
there, 0.55 um brings it level. The pfet width sets the fall through XPA
alone, where o21a_1 has a 1.0 um pfet. The pair was chosen with
``benches/versus_o21a.sp`` run on the same width variants (by a one-off
driver of ``interlockcells.characterise.bench``, not kept), on the worst
ratio over all four points:

.. list-table:: versus_o21a on width variants: delay_ratio and mean leakage ratio at tt 1.8, ss 1.6, tt 0.4 and ss 0.4 V
   :header-rows: 1

   * - Wn / Wp (um)
     - delay_ratio
     - leakage_ratio
     - energy_ratio
   * - 0.42 / 0.42
     - 1.42 1.57 1.05 3.15
     - 1.05 0.74 0.62 0.83
     - 0.80 0.80 0.84 0.74
   * - 0.50 / 0.70
     - 1.14 1.17 0.93 1.46
     - 0.83 0.88 0.78 1.01
     - 0.87 0.86 0.91 0.86
   * - 0.55 / 0.70
     - 1.15 1.19 0.90 1.04
     - 0.84 1.07 0.85 1.10
     - 0.88 0.87 0.92 0.86
   * - 0.55 / 0.84
     - 1.07 1.09 0.92 1.03
     - 0.84 1.10 0.85 1.15
     - 0.91 0.90 0.93 0.89
   * - 0.55 / 0.90
     - 1.06 1.06 0.92 1.04
     - 0.85 1.11 0.84 1.17
     - 0.91 0.91 0.94 0.90
   * - 0.60 / 0.90
     - 1.05 1.07 0.91 1.05
     - 0.85 1.12 0.94 1.19
     - 0.92 0.91 0.94 0.90
   * - 0.65 / 0.90
     - 1.06 1.08 0.92 1.06
     - 0.86 1.13 1.03 1.22
     - 0.93 0.92 0.95 0.91

No pair meets o21a_1 in delay, energy and leakage at once. Past 0.55 um the
nfets leak more at ss without making the slowest arc faster, and the A fall
through XPA stays 4 to 9% behind o21a_1's 1.0 um pfet at 1.6 to 1.8 V
whatever the core pfet, because ``x`` carries more diffusion than o21a_1's
internal node. 0.55 / 0.84 is the nearest to o21a_1 in delay with the
least leakage among the pairs that bring ss 0.4 V level. The misses stay
on the pending list with their figures (see Against o21a_1).

The two edges of Y take different paths through the core:

- Y falls when A falls, and ``x`` then rises through the single pfet XPA.
  This is shorter than in c2_1, where ``x`` rises through two hvt pfets in
  series.
- Y rises when the last of A and B rises, and ``x`` then falls through the
  two-nfet stack XNA and XNB.
- The pfet stack XPB and XPY never switches ``x``. It only keeps ``x`` high
  while Y = 0 at A = 1, B = 0. It shares XPA's strip and so its width.

The output pair is the same as c2_1's (0.65 um nfet, 0.84 um pfet). Both
cells then drive a load in the same way, and their characterisation can be
compared directly.

At AB = 10 with Y = 0, ``x`` is held by two hvt pfets in series (XPB and XPY)
against the leakage of XNB and XNY in parallel. The hold bench at 0.4 V
(hold_c2p_1) must cover this state, and it is still pending.

Layout
------

The cell is 5 sites wide (2.30 by 5.44 um, 12.51 um2) and is drawn by the
c2 family generator in ``interlockcells/cells/c2.py``, on the same columns,
bands and rows as c2_1. The upper half is built by the same code as c2_1's:
the output inverter just left of the Y gate line, the A contact and its pin
on track 0.23 um, ``x`` rising on the second contact column to the
inverter's gate contact, and the Y line's contact in the upper gap. The
lower half holds the core:

- One strip in each lower band carries all three devices on four gate
  columns, with the third left empty (nfet: ``x``, n1, VGND, none, n1; pfet:
  VPWR, ``x``, none, none, VPWR). The empty column puts the Y gate one
  column to the right, so that the inverter fits left of the Y line in the
  upper half beside the A pin and the ``x`` column. The diffusion under the
  empty column is part of VGND in the nfet strip and of p1 in the pfet
  strip, which has no contact.
- n1 joins its two contacts by the li1 row above the nfet strip, and ``x``
  rises on li1 from the nfet contact to a short row below the pfet strip.
  The cell has no met1 of its own besides the rails.
- B's contact and pin are c2_1's (track 1.15 um, met1 tracks 1.19 and
  1.53 um). The Y pin is on track 1.61 um. ``x`` is labelled on li1 for the
  hold benches.

Area against the kit
--------------------

c2p_1 is one site narrower than c2_1. It is 1.67 times the area of
sky130_fd_sc_hd__o21a_1 (7.51 um2), which gives the same function with X
fed back to A2, and 1.25 times sky130_fd_sc_hd__maj3_1. A packed four-column
strip would give 4 sites, but the inverter then has no room left of the Y
line in the upper half without reaching the ``x`` column. The area row
stays on the pending list.

Against o21a_1
--------------

``benches/versus_o21a.sp`` drives c2p_1 and sky130_fd_sc_hd__o21a_1 with X
fed back to A2 from the same sources into 5 fF each, both as ``signoff
extract`` writes them. c2p_1's A goes to o21a_1's B1 and its B to A1, which
gives o21a_1 the same function. One cycle of eight input edges (B rise, A
rise, A fall, B fall, A rise, B rise, B fall, A fall) passes through every
stable state and takes every arc of the statetable at each side state. Input
edges, phase, energy and leakage are defined as in versus_maj3 (see the c2_1
design note, Against maj3_1), with leakage the mean over the five stable
states. The figures below were printed by signoff's spec check on the
change that sized the family, at the chosen widths.

.. list-table:: Delay in ns (us at 0.4 V), c2p_1 / o21a_1 and ratio
   :header-rows: 1

   * - Arc
     - tt 1.8 V
     - ss 1.6 V 100 C
     - tt 0.4 V
     - ss 0.4 V 100 C
   * - A rise, B = 1
     - 0.148 / 0.145, 1.018
     - 0.222 / 0.218, 1.018
     - 22.0 / 24.5, 0.897
     - 2.42 / 2.42, 1.000
   * - A fall, B = 0
     - 0.114 / 0.108, 1.057
     - 0.167 / 0.156, 1.073
     - 16.4 / 19.8, 0.825
     - 1.56 / 1.55, 1.007
   * - A fall, B = 1
     - 0.108 / 0.107, 1.004
     - 0.157 / 0.155, 1.011
     - 15.4 / 19.9, 0.778
     - 1.42 / 1.56, 0.912
   * - B rise, A = 1
     - 0.157 / 0.151, 1.038
     - 0.236 / 0.228, 1.037
     - 22.6 / 24.9, 0.906
     - 2.52 / 2.49, 1.012
   * - delay_ratio
     - 1.057
     - 1.073
     - 0.906
     - 1.012
   * - energy (fJ), ratio
     - 92.8 / 103.9, 0.894
     - 74.1 / 83.8, 0.885
     - 4.10 / 4.47, 0.918
     - 4.68 / 5.35, 0.874
   * - leakage (pW), ratio
     - 3.37 / 3.99, 0.844
     - 11.03 / 10.95, 1.007
     - 0.0081 / 0.0097, 0.834
     - 1.669 / 1.659, 1.006

Before the sizing, the same bench gave a delay_ratio of 1.42, 1.57, 1.05
and 3.15 and a leakage_ratio of 1.05, 0.74, 0.62 and 0.83 at the four
points. c2p_1 now takes 11 to 13% less energy than o21a_1 everywhere, is
faster at tt 0.4 V, and is within 1.2% in delay and leakage at ss 0.4 V,
where it was three times slower. It misses the goal of being no worse than
o21a_1 at every point by 5.7% and 7.3% on A falling with B = 0 at 1.8 and
1.6 V, by up to 3.8% on the other arcs there, and by 0.7% and 0.6% in
leakage at ss. These misses are on the pending list. In the layout the
leakage at ss came out 8 to 12% below the width study's estimate for the
same pair, which scales the junctions of the 0.42 um extraction.

The bench's B to Y rise at ss 0.4 V 100 C (5 fF, 5 ns edges) was compared
once with the design review's figures on the 0.42 um netlists: 7.83 us for
c2p_1 against the review's 7.72 us, and 2.49 us for o21a_1 fed back against
2.38 us. Its delay extraction was compared with the committed Liberty by
running the deck at a Liberty grid point (tt 1.8 V, slew 0.0531 ns, loads
3.389 and 8.822 fF): every arc of the 0.42 um c2p_1 lay within 2.4% of
the table, and ``tests/test_versus_o21a.py`` repeats the comparison within
4% on every run, which the sized cell passes. The energy at tt 1.8 V was compared with
C V^2 of the load and the nodes that the cycle charges, from the extracted
netlist: 84.8 fJ by hand against 83.0 fJ from the bench for c2p_1 at
0.42 um, and 102.7 against 103.5 fJ for o21a_1. The same test holds the
sized cell within 15%.
