c2wk_1: C-element with a weak feedback keeper
=============================================

c2wk_1 is the static C-element in the weak-feedback style of the reference
paper's Table I. The storage node ``x`` is pulled down by A and B nfets in
series and pulled up by A and B pfets in series, and the output inverter
drives Y = NOT ``x``. When A and B differ neither stack conducts, and a weak
inverter from Y back to ``x`` holds the state. The cell is ratioed: every
write fights that keeper, so the keeper is a stack of four minimum-L devices
on each side and each writing stack is two series pairs in parallel.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A, B
     - input
     - Y follows A when A = B, else holds
   * - Y
     - output
     - buffered state
   * - VPWR, VGND
     - supply
     - met1 rails, VGND on both outer rails
   * - VPB, VNB
     - bulk
     - nwell and substrate, tied by the kit's tap cells

Circuit and sizing
------------------

Every device has L = 0.15 um. Each finger is a device of its own in
``cells/c2wk_1.cdl``.

.. list-table::
   :header-rows: 1

   * - Devices
     - Model
     - W (um)
     - Fingers
   * - pull-down XNA1, XNB1, XNA2, XNB2 (two series pairs)
     - nfet_01v8
     - 0.42
     - 2 per input
   * - pull-up XPA1, XPB1, XPA2, XPB2 (two series pairs)
     - pfet_01v8_hvt
     - 0.55
     - 2 per input
   * - keeper nfets XKN1 to XKN4, in series from ``x`` to VGND
     - nfet_01v8
     - 0.42
     - 1
   * - keeper pfets XKP1 to XKP4, in series from ``x`` to VPWR
     - pfet_01v8_hvt
     - 0.42
     - 1
   * - output inverter XNI, XPI
     - nfet_01v8, pfet_01v8_hvt
     - 0.42, 0.42
     - 1

The output inverter shares the keeper's strips, so it has the keeper's
width. A wider device there would need a jog in the diffusion next to a
keeper gate. It is therefore weaker than c2_1's (0.65 and 0.84 um).

Keeper contest
--------------

The sizes come from a DC contest at 0.4 V, at tt 25 C and ss 100 C, with
the project's models and gmin, written by
``interlockcells/characterise/keeper.py``. For each write the inputs are at
the new level (A = B = 0 to write Y = 0, A = B = 1 to write Y = 1) and Y is
held at its old level by the supply, so the keeper is fully on. The deck
splits ``x`` three ways, into the writing stacks' drains, the keeper's
drains and the inverter's gate. One copy of each candidate joins them and
gives the voltage where stack and keeper meet. A second copy holds all three
at the output inverter's trip point (Vin = Vout, taken from a copy of the
inverter tied input to output) and reads each current through its own
source. The stack's current falls and the keeper's rises as ``x`` moves
toward the trip point, so the ratio there is the smallest on the way. It
must be at least 2 for both writes at both corners.

``python -m interlockcells.characterise.keeper`` runs the grid of 1 to 4
pairs, pull-up fingers of 0.42, 0.55, 0.65, 0.84 and 1.0 um and keeper
depths of 2 to 6 (100 candidates, 100 s on 2 cores). Writing Y = 0 at tt,
where the hvt pull-up fights the keeper's nfets, is the worst case of every
candidate. The chosen sizes and their nearest neighbours:

.. list-table:: Currents at the trip point (pA) and their ratio, 0.4 V
   :header-rows: 1

   * - Pairs, finger, depth (columns)
     - tt, write Y = 0
     - tt, write Y = 1
     - ss, write Y = 0
     - ss, write Y = 1
   * - **2, 0.55 um, 4 (6), chosen**
     - 136.0 / 46.5, 2.93
     - 204.9 / 18.4, 11.2
     - 1156 / 82.3, 14.0
     - 366.5 / 90.1, 4.07
   * - 2, 0.55 um, 3 (5)
     - 136.0 / 64.1, 2.12
     - 204.9 / 24.7, 8.29
     - 1156 / 114.0, 10.1
     - 366.5 / 120.3, 3.05
   * - 2, 0.55 um, 2 (5)
     - 136.0 / 102.5, 1.33
     - 204.9 / 37.7, 5.43
     - 1156 / 183.3, 6.31
     - 366.5 / 180.1, 2.04
   * - 2, 0.42 um, 4 (6)
     - 75.5 / 46.5, 1.62
     - 204.9 / 18.4, 11.2
     - 360.1 / 82.3, 4.37
     - 366.6 / 90.1, 4.07
   * - 2, 0.65 um, 4 (6)
     - 123.0 / 46.5, 2.65
     - 204.9 / 18.4, 11.2
     - 1390 / 82.3, 16.9
     - 366.4 / 90.1, 4.07
   * - 1, 0.55 um, 4 (6)
     - 68.0 / 46.5, 1.46
     - 102.5 / 18.4, 5.58
     - 577.8 / 82.3, 7.02
     - 183.2 / 90.1, 2.03
   * - 2, 0.55 um, 5 (7)
     - 136.0 / 36.4, 3.73
     - 204.9 / 14.6, 14.1
     - 1156 / 64.3, 18.0
     - 366.5 / 71.9, 5.10

The columns are the contact columns of the widest strip, which set the
cell's width: the stacks take 2 x pairs + 1 in the lower half, and the
keeper with the inverter at its end takes depth + 2 in the upper half. We
chose two pairs of 0.55 um fingers and a keeper four deep for these reasons:

- One pair fails at every depth that fits in 7 columns, and two pairs of
  0.42 um fingers fail at depth 4.
- Depth 3 fits in 5 columns but clears the factor by 6% only. A threshold
  shift of about 2 mV in one device moves a sub-threshold current by that
  much, so it has no margin. Depth 4 costs a sixth column and gives 2.93.
- 0.55 um carries the most current per hvt finger at tt (the narrow-width
  effect peaks there), so wider fingers lower the ratio at tt even though
  they raise it at ss.
- Depth 5 would need a seventh column.

The pull-down stays at 0.42 um. Its worst write (Y = 1 at ss, 4.07) has room
to spare, and a wider nfet leaks up to twelve times more at ss.

Lowest write supply
-------------------

``python -m interlockcells.characterise.keeper --lowest`` runs the contest of
the chosen sizes from 0.40 V down to 0.10 V in 10 mV steps, and a transient
of the schematic at each supply. The transient starts at Y = 1, writes Y = 0
and then Y = 1, one 0.1 s phase each, with 5 fF on Y. A write counts when
both ``x`` and Y end the phase within 10% of their rails.

.. list-table::
   :header-rows: 1

   * - Corner
     - written, transient
     - contest ratio at least 2
     - contest ratio at least 1
   * - tt 25 C
     - down to 0.14 V
     - down to 0.10 V
     - down to 0.10 V
   * - ss 100 C
     - down to 0.14 V
     - down to 0.18 V
     - down to 0.10 V

In sub-threshold both contestants scale with the supply in nearly the same
way, so the ratio moves slowly: writing Y = 0 at tt goes from 2.93 at 0.4 V
to 2.24 at 0.10 V, and writing Y = 1 at ss from 4.07 to 1.01. Below 0.14 V
the cell still switches, but the output inverter's gain no longer brings the
nodes within 10% of their rails. The lowest supply at
which c2wk_1 is written is 0.14 V at both corners.

The contest at each corner's own supply (``--corner-supply``) is much
closer, because the hvt pull-up gains less from the higher supply than the
keeper's nfets do. Writing Y = 0 gives the pull-up 1.18 times the keeper's
current at the trip point at tt 1.8 V and 1.45 times at ss 1.6 V. The
transient writes both states at both points, but with little margin. No
6-column size reaches 2 at both supplies (the best, two pairs of 0.84 um
fingers four deep, gives 2.02 at 0.4 V and 1.83 at the corner supplies).
Seven columns would: three pairs of 0.84 um fingers with the same keeper
give 3.04 and 2.75. We kept the 6-column cell, which meets the 0.4 V
contest that sets the sizing, and the margin at the corner supplies stays
open.

The locked corners are tt and ss. At the skewed corners the ratioed write
fails at 0.4 V (``--skewed``): at sf 25 C the pull-up carries 4.1 pA
against the keeper's 886 pA when Y = 0 is written (ratio 0.005), and at fs
25 C the pull-down carries 9.3 pA against 886 pA when Y = 1 is written
(ratio 0.010). At sf 25 C 1.8 V Y = 0 is not written either, and at -40 C
neither tt nor ss writes it. c2wk_1 must not be used where the process may
be skewed, at any supply, or at -40 C. The other C-elements of the library are not ratioed and switch at
every corner.

Against the other C-element styles at 0.4 V tt (delay, energy, mean
current), see the Table I comparison in the retention note.

Hold
----

A run of the hold deck that ``interlockcells/characterise/hold.py`` writes
for c2wk_1, on the extracted netlist, gave a largest drift of 0.76% at tt
and 0.51% at ss over 50 ms at 0.4 V (limit 10%). The committed bench comes
with the other hold benches.

Layout
------

The cell is 6 sites wide (2.76 by 5.44 um, 15.01 um2), the same as c2_1, and
is drawn by ``interlockcells/cells/c2wk.py`` from the c2 family's columns,
bands and strips.

- The lower half holds both writing stacks on one Euler path of four gates
  (B, A, A, B), with ``x`` on the middle contact and the supplies at both
  ends. The pull-down strip takes the bottom of the lower nfet band and the
  pull-up strip the top of the lower pfet band, so each gate line crosses
  both. The pairs' midpoints have no contacts.
- The upper half holds the keeper: its pfets hang from the top of the upper
  pfet band, its nfets take the outer edge of the upper nfet band, and four
  Y lines cross both. The output inverter stands at the keeper's supply end
  and shares that contact.

.. list-table::
   :header-rows: 1

   * - Net
     - Where it runs
   * - A
     - the two inner lines join in a poly bar in the lower gap, contacted under the ``x`` crossing
   * - B
     - the two outer lines join in a poly bar above the pfet strip, contacted on the right line in the lower gap
   * - x
     - met1 across the lower gap, li1 up the middle column under the VPWR rail to a met1 jumper at y = 3.215 um,
       and from the jumper to the inverter's gate contact under the VPWR rail. Labelled ``x`` on li1
   * - keeper drains
     - one li1 column at the left edge, joined to the ``x`` jumper by a single mcon
   * - Y
     - the keeper lines join in a bar across the upper gap, contacted right of the last line and joined on li1 to the
       output column at the right edge
   * - A, B, Y pins
     - li1 on tracks 0.69, 2.07 and 2.53 um. A and B cover the free met1 tracks at 1.19 and 1.53 um, Y the five
       from 3.57 to 4.93 um

The inverter's gate contact sits at y = 2.93 um, under the VPWR rail. There
its npc stays npc.2 below the A npc that c2_1 and c2p_1 run to their left
edge, which faces c2wk_1's right edge when one of them is placed to its
right. Higher up, the two npc shapes overlapped by 15 nm and failed npc.1 in
the abutment check.

Sign-off
--------

On a configuration of its own in ``build/`` (the project's, without rebuilt
views, benches, the routed block and faults), ``signoff run --only
drc,lvs,abutment,lef,original,pex`` passed for c2wk_1 together with c2_1,
c2p_1, c2rn_1 and mutex2_1, abutment in rows with the kit's nand2_1,
dfxtp_1 and fill_1 and with the other cells included. On 8ddd14d the
whole ``signoff run signoff/interlockcells.toml`` passed every drawn,
logic, liberty, arcs and rebuilt item of c2wk_1 at tt and ss, its hold row
(0.762% at tt and 0.510% at ss, 0.4 V) and both keeper faults, with c2wk_1
in the routed block's acknowledge join. The height row stays pending with
the same 'tool:' reason as c2_1's.

From the committed Liberty at the middle of the grid (0.122 ns slew,
8.8 fF), A to Y takes 0.360 ns rising and 0.552 ns falling at tt, and 0.573
and 0.687 ns at ss, against c2_1's 0.188 and 0.229 ns at tt: the writing
stacks fight the keeper, and the output inverter is 0.42 / 0.42 um.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Must fail
   * - ``c2wk_1_keeper_lvs``
     - the mcon between the keeper's drain column and the ``x`` jumper left out of the generator
     - lvs
   * - ``c2wk_1_keeper_hold``
     - the same, with XKN1 and XKP1 on a node ``k`` of their own in the CDL
     - the hold row, because ``x`` is held by nothing while A and B differ

On a copy of the project both faulted layouts passed drc. The first failed
lvs, with the keeper's drains as a net of their own. The second passed lvs,
and the hold deck on its extracted netlist gave a drift of 37.9% at tt and
99.96% at ss.
