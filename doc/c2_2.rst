c2_2: Van Berkel C-element, double drive
========================================

c2_2 is c2_1 with an output stage of twice the strength. Y follows A when
A = B, else holds. The bridges and the storage node ``x`` are c2_1's,
device for device, and the output inverter is drawn as two fingers, each
the size of c2_1's inverter, that share the Y contact. The cell is drawn by
the c2 family generator (``c2(drive=2)`` in ``interlockcells/cells/c2.py``),
which also draws c2_1 at drive 1.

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
     - buffered state, twice c2_1's drive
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
     - Model
     - W (um)
     - L (um)
   * - bridge nfets XNA1, XNB1, XNB2, XNA2, XNY
     - nfet_01v8
     - 0.42
     - 0.15
   * - bridge pfets XPA1, XPB1, XPB2, XPA2, XPY
     - pfet_01v8_hvt
     - 0.42
     - 0.15
   * - output nfets XNI1, XNI2
     - nfet_01v8
     - 0.65 each
     - 0.15
   * - output pfets XPI1, XPI2
     - pfet_01v8_hvt
     - 0.84 each
     - 0.15

The schematic (``cells/c2_2.cdl``) lists each finger as its own device, as
the extraction gives them, and signoff's lvs matches all 14 devices.

Layout
------

The cell is 7 sites wide (3.22 by 5.44 um, 17.52 um2), one site more than
c2_1. The lower half is c2_1's. In the upper half the two fingers run
supply, gate, Y, gate, supply on one diffusion in each band, with the
supplies at both ends taken to their rails. The first gate stays where
c2_1's inverter gate is, because a gate further left would come within
poly.2 of the A bar across the VPWR rail. The second finger therefore
reaches past c2_1's Y line, and the Y line steps one column right (to x =
2.645 um) through a poly jog just above the lower pfet strip, 0.28 um below
the inverter's gate lines.

The row from the shared Y column to the Y gate contact crosses the right
supply column in the upper gap, where that column's pads leave exactly
li.3 above and 0.43 um below a 0.17 um row. The row covers the gate contact
from the sides and runs on to the Y pin. The Y pin cannot stand on track
2.53 um, which is 0.01 um from the right supply's li1, so it is on the next
track (2.99 um), and that track needs the seventh site. In six sites the
last track is 2.53 um, so the fingers would have to move left, within
poly.2 of the A bar.

.. list-table::
   :header-rows: 1

   * - Pin
     - li1 track (um)
     - Free met1 tracks (um)
   * - A
     - 0.23
     - 3.57, 3.91
   * - B
     - 1.15
     - 1.19, 1.53
   * - Y
     - 2.99
     - the six from 3.23 to 4.93

Delay against c2_1
------------------

The Liberty tables c2_2 over twice c2_1's loads (1.0 to 311.3 fF, and
``max_capacitance`` 0.3113 pF), set by its drive in the characteriser
(``DRIVES`` in ``interlockcells/characterise/deck.py``). The load terms of
the max step and of the settle time are halved with it, so an edge is read
with as many steps as in c2_1.
The figures below come from ``python -m interlockcells.characterise c2_1
c2_2 --runs build/characterise_c22`` on the change that added c2_2.
They give the slower of the A and B arcs at 10 ps input slew and
each cell's largest load.

.. list-table:: Delay in ns at the largest Liberty load, 10 ps slew
   :header-rows: 1

   * - Corner, edge of Y
     - c2_1 at 155.6 fF
     - c2_2 at 311.3 fF
     - c2_2 / c2_1
   * - tt 1.8 V, rise
     - 1.435
     - 1.441
     - 1.004
   * - tt 1.8 V, fall
     - 0.671
     - 0.727
     - 1.084
   * - ss 1.6 V 100 C, rise
     - 2.026
     - 2.039
     - 1.007
   * - ss 1.6 V 100 C, fall
     - 1.047
     - 1.142
     - 1.091

At twice the load the output edges are c2_1's (20-80% rise 1.960 against
1.972 ns, fall 0.677 ns for both at tt), so the output stage doubles the
drive. The fall is 8 to 9% slower, because Y falls when ``x`` rises through
the bridge's 0.42 um hvt pfets, which now charge twice the inverter's gate.
The input capacitance is within 1% of c2_1's (3.24 fF on A at tt), and the
mean leakage is 5.70 pW at tt and 10.8 pW at ss, against 4.27 and 9.05 pW.

Sign-off
--------

signoff's drc, lvs, pex, lef, original and abutment checks pass for c2_2
beside the other cells and the kit's cells, and logic, liberty and arcs
pass at tt and ss on the Liberty of the run above. On 8ddd14d the whole
``signoff run signoff/interlockcells.toml`` passed every drawn, logic,
liberty, arcs and rebuilt item of c2_2 at tt and ss and its hold row (1.02%
at tt and 0.318% at ss, 0.4 V), with c2_2 at the root of the routed block's
acknowledge join. The height row stays pending with the same 'tool:' reason
as c2_1's, and ``tests/test_c2_family.py`` checks the outline at 5.44 um.
