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
     - 0.42
     - 0.15
   * - XNY, then XNA2 and XNB2
     - XNY from ``x`` to n2, gate Y; XNA2 and XNB2 in parallel from n2 to nr
     - nfet_01v8
     - 0.42
     - 0.15
   * - XNR
     - from nr to VGND, gate RESET_B
     - nfet_01v8
     - 0.42
     - 0.15
   * - XPA1, XPB1
     - series from ``x`` through p1 to VPWR, gates A and B
     - pfet_01v8_hvt
     - 0.42
     - 0.15
   * - XPY, then XPA2 and XPB2
     - XPY from ``x`` to p2, gate Y; XPA2 and XPB2 in parallel from p2 to VPWR
     - pfet_01v8_hvt
     - 0.42
     - 0.15
   * - XPR
     - from VPWR to ``x``, gate RESET_B
     - pfet_01v8_hvt
     - 0.42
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
contest, whatever A, B and Y are. XPR can therefore take the family's
smallest width. While RESET_B is high, XPR is off and XNR is one more device
in series with every pull-down path. Neither network ever fights the other,
so the cell is not ratioed, as c2_1 is not.

The core and the reset devices are at 0.42 um, the smallest width with a
model for both devices, and at the shortest L, as in c2_1 (see the c2_1
design note). The output pair is c2_1's. The width study of the c2 family
at the slow corner comes next and will set these widths together with
c2_1's and c2p_1's.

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
family's width study is where the loss is to be bought back.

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
     - a poly contact on its line in the gap, above the B contacts, with
       npc that merges with the kit's band and the B contacts' npc
   * - Y
     - the Y gate line rises past the VPWR rail to a contact in the upper
       gap, joined on li1 to the inverter's output column
   * - pins
     - li1 on tracks: RESET_B at 0.23 um over the met1 tracks at 1.19 to
       1.87 um, B at 1.15 um (1.19 and 1.53), A at 1.61 um (3.23 and
       3.57), Y at 1.15 um (3.23 to 4.93)

The upper half holds the output inverter just left of the A line, so that
the A bar, which stands right of the inverter's gate line, keeps poly.2 from
its lower end. The RESET_B contact stands 0.47 um above the B contacts, far
enough for poly.2 across the corner of the neighbouring B pad and still
0.26 um below the pfet strip (0.235 um is needed). The RESET_B li1 is as
tall as the contact's pad from the pin to the pad, which leaves no notch.
The VGND rail mcon of column 0 sits on the first li1 track, as the kit's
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
     - 0.283 / 0.421
     - 0.451 / 0.696
     - 0.188 / 0.229, 0.279 / 0.356
   * - B to Y
     - 0.283 / 0.424
     - 0.456 / 0.702
     - 0.188 / 0.229, 0.279 / 0.355
   * - RESET_B to Y
     - 0.306 / 0.317
     - 0.495 / 0.482
     -

RESET_B's minimum pulse width, from the same Liberty, at the grid's
smallest load (see the characterisation note):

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
     - 0.192
     - 0.202
     - 0.230
     - 0.298
     - 0.458
     - 0.736
     - 1.189
   * - ss 1.6 V 100 C (ns)
     - 0.309
     - 0.321
     - 0.350
     - 0.422
     - 0.600
     - 0.990
     - 1.662

Each is 1.1 times the shortest pulse that reset the cell in a bisection, and
A = 1, B = 0 was the slower start state at every slew. The width grows with
the load on Y, because the reset must bring Y low enough that the feedback
holds ``x`` high once XNR conducts again. At 155.6 fF and a 10 ps slew the
bisection gave 0.594 ns at tt and 0.844 ns at ss. Liberty's pulse width has
no load axis, so a reset pulse into a heavily loaded c2rn_1 must be longer
than the table says. The routed block holds RESET_B low for far longer.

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
note). The height row reads 5.92 um off the drawn bounding box, as for
c2_1, and stays on the pending list with a reason that starts with 'tool:'.
The hold row comes with the hold benches and stays pending until then.
