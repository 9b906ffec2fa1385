c2rn_1: C-element with active-low reset
=======================================

c2rn_1 is a two-input C-element whose output is held at 0 while RESET_B is
low, whatever A and B do. With RESET_B high it is c2_1: Y follows A when
A = B and holds otherwise. It is the reset of every controller in the
routed block, where it replaces the kit gates that held the controllers'
inputs low.

The core is the static symmetric C-element: ``x`` is pulled low by A and B
in series, or by Y in series with A or B in parallel, and pulled high by the
dual network. A reset nfet in series under the whole pull-down cuts it while
RESET_B is low, and a reset pfet from VPWR to ``x`` then pulls ``x`` high
alone. As in c2_1, ``x`` holds the inverse of the state and drives the
output inverter.

The Liberty statetable is:

.. list-table::
   :header-rows: 1

   * - A
     - B
     - RESET_B
     - Next Y
   * - any
     - any
     - L
     - L
   * - L
     - L
     - H
     - L
   * - H
     - H
     - H
     - H
   * - L
     - H
     - H
     - hold
   * - H
     - L
     - H
     - hold

The ten stable pairs are c2_1's six with RESET_B high and the four input
vectors with RESET_B low and Y = 0. RESET_B falling resets Y from each of the
three states that hold Y = 1. RESET_B rising moves Y only at A = B = 1,
where it rises, so RESET_B is positive unate and both of its edges have a
delay arc.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A, B
     - input
     - Y follows A when A = B, else holds (RESET_B high)
   * - RESET_B
     - input
     - Y = 0 while low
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

.. list-table::
   :header-rows: 1

   * - Devices
     - Connection
     - Model
     - W (um)
     - L (um)
   * - XNA1, XNB1
     - series from ``x`` through n1 to nr, gates A and B
     - nfet_01v8
     - 0.50
     - 0.15
   * - XNY, then XNA2 and XNB2
     - XNY from ``x`` to n2, gate Y; XNA2 and XNB2 in parallel from n2 to nr
     - nfet_01v8
     - 0.50
     - 0.15
   * - XNR
     - from nr to VGND, gate RESET_B
     - nfet_01v8
     - 0.50
     - 0.15
   * - XPA1, XPB1
     - series from ``x`` through p1 to VPWR, gates A and B
     - pfet_01v8_hvt
     - 0.55
     - 0.15
   * - XPY, then XPA2 and XPB2
     - XPY from ``x`` to p2, gate Y; XPA2 and XPB2 in parallel from p2 to VPWR
     - pfet_01v8_hvt
     - 0.55
     - 0.15
   * - XPR
     - from VPWR to ``x``, gate RESET_B
     - pfet_01v8_hvt
     - 0.55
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

The reset devices win against nothing. While RESET_B is low, XNR is off and
no path from ``x`` to VGND exists, so XPR pulls ``x`` high without a
contest, whatever A, B and Y are. XPR needs no strength of its own and
takes the pfet strip's width. While RESET_B is high, XPR is off and XNR is one more device
in series with every pull-down path. Neither network ever fights the other,
so the cell is not ratioed, as c2_1 is not.

The core and reset nfets are 0.50 um and the pfets 0.55 um, at the shortest
L, from the family's width study (the c2_1 design note, Core widths of the
family). The output pair is c2_1's. The study's figures for c2rn_1, as
ratios to 0.42 / 0.42 unless marked:

.. list-table::
   :header-rows: 1

   * - Wn / Wp (um)
     - slowest arc, tt 1.8 / ss 1.6 / tt 0.4 / ss 0.4 V
     - mean leakage, same points
     - energy, tt 1.8 / tt 0.4 / ss 0.4 V
     - input capacitance
   * - 0.42 / 0.42 (absolute)
     - 0.3703, 0.6283 ns, 48.3, 16.4 us
     - 5.22, 8.2, 0.00572, 1.41 pW
     - 27.3, 1.17, 1.18 fJ
     - 2.91 fF
   * - 0.42 / 0.84
     - 0.72 0.73 1.02 1.25
     - 0.78 1.11 1.04 1.18
     - 1.11 1.09 1.11
     - 1.29
   * - 0.50 / 0.55
     - 0.88 0.81 0.73 0.39
     - 0.77 1.20 1.29 1.20
     - 1.08 1.07 1.11
     - 1.16
   * - 0.50 / 0.70
     - 0.74 0.67 0.79 0.41
     - 0.78 1.24 1.29 1.26
     - 1.12 1.10 1.14
     - 1.27
   * - 0.55 / 0.55
     - 0.90 0.84 0.70 0.26
     - 0.78 1.53 1.43 1.37
     - 1.11 1.10 1.15
     - 1.21
   * - 0.55 / 0.84
     - 0.68 0.62 1.01 0.28
     - 0.79 1.60 1.41 1.48
     - 1.18 1.16 1.21
     - 1.40
   * - 0.60 / 0.90
     - 0.67 0.60 1.13 0.26
     - 0.80 1.65 1.58 1.56
     - 1.22 1.19 1.26
     - 1.49
   * - 0.65 / 0.90
     - 0.68 0.61 1.16 0.24
     - 0.80 1.68 1.75 1.60
     - 1.25 1.22 1.28
     - 1.53

At 0.42 um the cell's three-high nfet stack made it 3.3 times slower than
c2_1 at ss 0.4 V. 0.50 / 0.55 is the knee of the grid: the slowest arc at
ss 0.4 V falls to 0.39 of its 0.42 um figure, and past it the gain is small
while the leakage at ss and at 0.4 V keeps rising (1.2 to 1.3 times at
0.50 / 0.55). Wider pfets slow tt 0.4 V again. c2rn_1 has no kit cell to be
held against, so its pair was taken at the knee.

Why not the Van Berkel bridge
-----------------------------

The plan names the Van Berkel bridge of c2_1 with a reset. Its nfet network
has four nodes of odd degree once one reset nfet is put in series under it
(n1, n2, the bridge's foot and VGND), so its devices do not make one
diffusion strip, and a second strip costs about 1 um. Two reset nfets, one
under each foot of the bridge, make one strip of seven gates and eight
contacts, which is 8 sites, two more than c2_1. The symmetric form above
has two odd nodes with one reset nfet (n2 and VGND), and both networks
are single strips of six gates in the same order (RESET_B, B, A, B, A, Y),
one contacted column more than c2_1. That gives 7 sites and meets the goal
of at most one site more than c2_1.

The price is drive. When A and B agree, the bridge pulls ``x`` through two
parallel stacks and the symmetric form through one. On the schematic
netlists at tt 1.8 V with 8.8 fF and a 0.12 ns edge, a throw-away ngspice
run gave these A to Y delays:

.. list-table::
   :header-rows: 1

   * - Circuit
     - Sites
     - rise (ns)
     - fall (ns)
   * - c2_1
     - 6
     - 0.155
     - 0.177
   * - c2rn_1, symmetric form with series reset
     - 7
     - 0.220
     - 0.291
   * - Van Berkel bridge with two series reset nfets (not drawn)
     - 8
     - 0.173
     - 0.212

The Liberty delays of the extracted cells are in Results below. The
family's width study bought part of the loss back (Circuit and sizing).

Layout
------

The cell is 7 sites wide (3.22 by 5.44 um, 17.52 um2) and is drawn by the
c2 family generator in ``interlockcells/cells/c2.py`` from the same
columns, bands and rows as c2_1. Both networks lie in the lower half, the
nfets in one strip at the bottom of the lower nfet band and the pfets in one
strip at the top of the lower pfet band. The six gate lines cross both
strips.

.. list-table::
   :header-rows: 1

   * - Column
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - nfet strip contact
     - VGND
     - nr
     - n2
     - nr
     - n1 (none)
     - x
     - n2
   * - pfet strip contact
     - x
     - VPWR
     - p2
     - VPWR
     - p1 (none)
     - x
     - p2
   * - gate line to its right
     - RESET_B
     - B
     - A
     - B
     - A
     - Y
     -

.. list-table::
   :header-rows: 1

   * - Net
     - Where it runs
   * - n2, p2
     - li1 rows just above the nfet strip and just below the pfet strip
   * - nr
     - met1 strap over the nfet contacts, beside the VGND rail
   * - x
     - met1 across the gap on column 5, met1 strap over the pfet contacts
       to column 0, then li1 up the cell's first column, under the VPWR
       rail, to the inverter's gate contact, labelled ``x`` on li1
   * - A
     - the two A lines join in a poly bar above the pfet strip, over the end
       of the B line between them, and the left one rises to its contact in
       the upper half, right of the inverter
   * - B
     - poly contacts on both B lines in the gap, joined by a li1 row
   * - RESET_B
     - a poly contact on the B row left of its line, on a pad that keeps
       poly.2 from the first B pad, with npc that runs from the cell edge
       to the B contacts' npc
   * - Y
     - the Y gate line rises past the VPWR rail to a contact in the upper
       gap, joined on li1 to the inverter's output column
   * - pins
     - li1 on tracks: RESET_B at 0.23 um and B at 1.15 um over the met1
       tracks at 1.19 and 1.53 um, A at 1.61 um (3.23 and 3.57), Y at
       1.15 um (3.23 to 4.93)

The upper half holds the output inverter just left of the A line, so that
the A bar, which stands right of the inverter's gate line, keeps poly.2 from
its lower end. The RESET_B contact shares the B row, as A's contact shares
its row at the left edge of the upper half, so the pfet strip can grow
down to 0.915 um before it comes within 0.235 um of a poly contact. The
first layout put it 0.47 um above the B row, where it held the pfet strip
to 0.445 um. The VGND rail mcon of column 0 sits on the first li1 track, as the kit's
cells put theirs, because a kit cell in the row below puts one there too.

Results
-------

Liberty at the specify grid point (input slew 0.1225 ns, load 8.82 fF),
from the committed Liberty files of this change:

.. list-table::
   :header-rows: 1

   * - Arc
     - tt 1.8 V 25 C rise / fall (ns)
     - ss 1.6 V 100 C rise / fall (ns)
     - c2_1 at tt / ss (ns)
   * - A to Y
     - 0.276 / 0.370
     - 0.425 / 0.567
     - 0.188 / 0.229, 0.279 / 0.356
   * - B to Y
     - 0.276 / 0.374
     - 0.428 / 0.576
     - 0.188 / 0.229, 0.279 / 0.355
   * - RESET_B to Y
     - 0.299 / 0.288
     - 0.465 / 0.416
     -

RESET_B's minimum pulse width is taken with Y at its max_capacitance
(155.6 fF, see the characterisation note). The figures below are from
``make lib`` and ``signoff sim`` on the change that moved the width to that
load:

.. list-table::
   :header-rows: 1

   * - RESET_B slew (ns)
     - 0.01
     - 0.023
     - 0.053
     - 0.122
     - 0.282
     - 0.651
     - 1.5
   * - tt 1.8 V 25 C (ns)
     - 0.626
     - 0.626
     - 0.633
     - 0.650
     - 0.713
     - 0.908
     - 1.368
   * - ss 1.6 V 100 C (ns)
     - 0.884
     - 0.884
     - 0.889
     - 0.899
     - 0.948
     - 1.133
     - 1.716

Each is 1.1 times the shortest pulse that reset the cell in a bisection.
A = 1, B = 0 was the slower start state at every slew but 1.5 ns, where
A = 0, B = 1 was. The width grows with the load on Y, because the reset must
bring Y low enough that the feedback holds ``x`` high once XNR conducts
again. Liberty's pulse width has no load axis, so the table is set by the
largest load, and a lightly loaded cell resets well short of it: at 0.5 fF
and a 10 ps slew the bisection gave 0.152 ns at tt and 0.233 ns at ss. The
Verilog model's ``$width`` is 0.650 ns. The routed block holds RESET_B low
for far longer.

The spec row ``c2rn_1_reset_pulse`` (``python -m
interlockcells.characterise.pulsecheck``) applies the committed table's width
at every slew, from both start states, with Y at every grid load up to
max_capacitance, and reads Y 10 ns later. With the table above Y ends within
1.6e-6% of the supply of 0 V in all 98 cases at each corner. With the
earlier table, taken at 0.5 fF (0.167 ns at tt and 0.256 ns at ss at 10 ps),
Y stayed high at some slews from 8.8 fF and at every slew from 59.8 fF. The
arcs check of signoff simulates the width at the smallest load, where the
cell still resets 30% short of the table, so its pulse comparison is listed
under ``[models] differs`` in ``signoff/interlockcells.toml``.

The reset is level-sensitive and the cell has no clock, so signoff's arcs
check asks for no recovery or removal, and none is given. Note that when
RESET_B rises within about one delay of an input edge that leaves A = B = 1,
the order of the two decides the state. The block releases its reset with
every controller at A = 0, B = 1, where no input moves.

Sign-off
--------

``signoff run signoff/interlockcells.toml`` passes drc (the kit's KLayout
deck and Magic's full rules, between the kit's taps), abutment (with the
other cells and sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__dfxtp_1 and
sky130_fd_sc_hd__fill_1, above and below included), lvs, pex, lef,
original, logic, liberty, arcs and rebuilt for c2rn_1 at tt and ss, and
routed, where c2rn_1 is each stage's controller (see the routed block
note). The arcs check does not compare the pulse width, which is listed
under ``[models] differs`` as above, and the spec row
``c2rn_1_reset_pulse`` stands in for it. The height row reads 5.92 um off the drawn bounding box, as for
c2_1, and stays on the pending list with a reason that starts with 'tool:'.
Its hold row passes at tt and ss (see the retention note).
