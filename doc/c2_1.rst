c2_1: Van Berkel C-element
==========================

c2_1 is the two-input C-element of Van Berkel with a buffered output. The
internal node ``x`` holds the inverse of the state and drives the output
inverter. Each network is a bridge: two series pairs (A then B, and B then A)
in parallel, with a device gated by the output across their midpoints. In a
held state the bridge device closes the path that keeps ``x`` at its rail,
and the opposite network is open at two places, so no device fights another
while the cell holds. This is the style that the reference paper ranks best
at 0.4 V (Table I, section IV-A).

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
   * - output nfet XNI
     - nfet_01v8
     - 0.65
     - 0.15
   * - output pfet XPI
     - pfet_01v8_hvt
     - 0.84
     - 0.15

The bridge devices are at the smallest width that has a model for both
devices (0.42 um) and at the shortest L, which the family's width study
below confirmed for c2_1. The cell is not ratioed, so no keeper strength has
to be set. The output pair matches the kit's maj3_1 nfet (0.65 um). The pfet is
0.84 um rather than maj3_1's 1.0 um, because a 1.0 um diffusion would fill
the upper pfet band, and the end of the inverter's gate line would then come
within poly.2 of the A bar over the VPWR rail (see Layout). The hvt
pfet has a narrow-width effect at 0.4 V (0.093 nA per device at 0.42 um
against 0.24 nA at 5 um), so the rise at low supply is slow. The 0.4 V
figures come with the hold and Table I benches.

Core widths of the family
-------------------------

The core widths of c2_1, c2p_1 and c2rn_1 come from one study, ``make
widths`` (``interlockcells/characterise/widths.py``). It takes the netlists
that ``signoff extract`` wrote from the 0.42 um layouts, sets every core
nfet to Wn and every core pfet to Wp, scales each device's junction area and
perimeter with its width and keeps the wiring capacitance. On each variant
it runs every arc of the statetable at every side state, every stable
state's leakage from an operating point, the energy per output transition
of one walk through every input edge, and the input capacitance, at tt
1.8 V, ss 1.6 V 100 C, tt 0.4 V and ss 0.4 V 100 C, with 5 fF on Y and
input ramps of 50 ps (5 ns at 0.4 V). The grid is Wn of 0.42 to 0.65 um and
Wp of 0.42 to 0.90 um, which the lower bands hold without moving a row of
the gap (the generator refuses a strip that would). The run on the netlists
of 9dde2f0 took 1132 s on 4 workers, 3972 s of ngspice CPU. Figures are
ratios to 0.42 / 0.42 unless marked:

.. list-table::
   :header-rows: 1

   * - Wn / Wp (um)
     - slowest arc, tt 1.8 / ss 1.6 / tt 0.4 / ss 0.4 V
     - mean leakage, same points
     - energy, tt 1.8 / tt 0.4 / ss 0.4 V
     - input capacitance
   * - 0.42 / 0.42 (absolute)
     - 0.1751, 0.2886 ns, 21, 5 us
     - 4.27, 9.05, 0.00798, 1.52 pW
     - 25.6, 1.11, 1.07 fJ
     - 2.86 fF
   * - 0.42 / 0.84
     - 0.78 0.72 1.06 1.11
     - 0.78 1.20 1.04 1.29
     - 1.13 1.09 1.11
     - 1.29
   * - 0.50 / 0.55
     - 0.89 0.84 0.91 0.47
     - 0.77 1.22 1.30 1.21
     - 1.07 1.07 1.10
     - 1.15
   * - 0.50 / 0.70
     - 0.79 0.72 0.93 0.48
     - 0.78 1.29 1.30 1.31
     - 1.12 1.10 1.13
     - 1.25
   * - 0.55 / 0.55
     - 0.90 0.85 0.89 0.38
     - 0.78 1.60 1.44 1.38
     - 1.09 1.09 1.13
     - 1.19
   * - 0.55 / 0.84
     - 0.75 0.67 1.00 0.37
     - 0.79 1.72 1.43 1.56
     - 1.18 1.14 1.20
     - 1.38
   * - 0.60 / 0.90
     - 0.74 0.66 1.10 0.36
     - 0.81 1.77 1.61 1.63
     - 1.21 1.17 1.23
     - 1.46
   * - 0.65 / 0.90
     - 0.73 0.66 1.12 0.35
     - 0.81 1.79 1.78 1.67
     - 1.23 1.19 1.25
     - 1.49

At ss 0.4 V the narrow devices are far the weakest per micron, so width
pays there: both widths must grow together, and the gain levels off past
0.50 / 0.55. Above about 0.7 um the hvt pfet slows tt 0.4 V again, as its
narrow-width effect predicts. The price is leakage at ss and at 0.4 V, where
every widened pair leaks 1.1 to 1.8 times as much, and energy.

c2_1 keeps 0.42 / 0.42. It is already about twice as fast as
sky130_fd_sc_hd__maj3_1 fed back at ss 0.4 V, whose core is 0.42 um too, and
no widened pair keeps its leakage under maj3_1's at every point. Its rise
at 1.6 to 1.8 V is set by the output inverter, whose 0.84 um pfet the A bar
limits (see Layout), so no core width brings that arc to half of maj3_1's.

Layout
------

The cell is 6 sites wide (2.76 by 5.44 um, 15.01 um2) and is drawn by the
c2 family generator in ``interlockcells/cells/c2.py``, which places devices
on contact columns at the contacted poly pitch (0.43 um) and on the
template's bands, and derives every row of wiring from the rules. Both
bridges lie in the lower half on one Euler path of five gates (A, B, A, B,
Y) and six contacts, the N bridge at the bottom of the lower nfet band and
the P bridge at the top of the lower pfet band, so each bridge gate is a
single poly line across the lower half. The upper half holds the output
inverter, its pfet in the upper pfet band and its nfet in the upper nfet
band, and the contacts of the A, Y and inverter gates.

.. list-table::
   :header-rows: 1

   * - Net
     - Where it runs
   * - n1, p1 (bridge midpoints)
     - li1 rows just above the nfet strip and just below the pfet strip
   * - n2, p2
     - met1 straps over the nfet and pfet contacts, beside the rails
   * - x
     - 0.29 um met1 across the gap from the nfet to the pfet contact, then
       li1 up the second contact column, under the VPWR rail, to the
       inverter's gate contact, labelled ``x`` on li1 for the hold benches
   * - A
     - the two A lines join in a poly bar above the pfet strip, over the ends
       of the B lines, and the left line rises to its contact in the upper
       half
   * - B
     - poly contacts on both B lines in the gap, joined by a li1 row
   * - Y
     - the Y gate line rises past the VPWR rail to a contact in the upper
       gap, beside the inverter's output column
   * - A, B, Y pins
     - li1 on tracks 0.23, 1.15 and 2.07 um. A covers the free met1 tracks
       at 3.57 and 3.91 um, B those at 1.19 and 1.53 um, Y the six from
       3.23 to 4.93 um

The pfet strip sits 0.06 um below the top of its band. That keeps the A
bar, which must stand poly.2 above the ends of the B lines, at poly.2 from
the corner of the inverter's gate line across the rail. The inverter's gate
contact stands on the x column at the end of a poly pad that passes under
the inverter's supply column, because a contact on the gate line itself
would bring its li1 within li.3 of either the supply or Y. The A contact
sits 0.01 um right of its pin's track, so that its poly pad keeps half of
poly.2 from the cell edge, and its npc runs to the edge to merge with a
mirrored neighbour's.

Rail mcons sit on the li1 tracks, where the kit's cells put theirs, except
near a side edge, where the kit's li1 along the VPWR rail of a neighbour
would come within li.3. The kit's npc band (y 0.975 to 1.345 um) and its
mirror in the upper half are drawn full width, so they merge with a
neighbour's band. Li1 runs full width along the top and bottom edges, as in
the kit's cells.

Area against the kit
--------------------

c2_1 meets the c2 family's goal of 6 sites (1 site less than the first
c2_1) and is 1.50 times the area of sky130_fd_sc_hd__maj3_1 (10.01 um2),
which is a C-element only with its output fed back. The width is set by the
bridges' six contacts, 2.44 um of diffusion in each lower band. Five sites
need either the two bridges folded over both halves, which the architecture
note works through (the links from n1 to n2 and from p1 to p2 then cross
the pfet bands, and at 5 sites no li1 channel is free for them), or a short
met2 jumper. Both stay open, and the area row is on the pending list.

Against maj3_1
--------------

``benches/versus_maj3.sp`` drives c2_1 and sky130_fd_sc_hd__maj3_1 with X fed
back to C from the same A and B sources into 5 fF each, both as ``signoff
extract`` writes them. One cycle of eight input edges (B rise, A rise, B
fall, A fall, A rise, B rise, A fall, B fall) passes through every stable
state and takes every arc at each side state that the statetable allows.
Each input edge is a 50 ps ramp at 1.6 to 1.8 V and 5 ns at 0.4 V, and the
phase between edges is 5 ns (417 us at 0.4 V). ``delay_ratio`` is the
slowest ratio over the four arcs, energy is the supply energy of the cycle
less the leakage of the states it passes through, and leakage is the mean
over the six stable states from operating points. The figures below were
printed by signoff's spec check on the change that sized the family, and
``make`` prints the tt rows again from its own runs.

.. list-table:: Delay in ns (us at 0.4 V), c2_1 / maj3_1 and ratio
   :header-rows: 1

   * - Arc
     - tt 1.8 V
     - ss 1.6 V 100 C
     - tt 0.4 V
     - ss 0.4 V 100 C
   * - A rise, B = 1
     - 0.128 / 0.193, 0.66
     - 0.196 / 0.311, 0.63
     - 21.0 / 39.7, 0.53
     - 5.09 / 11.4, 0.45
   * - A fall, B = 0
     - 0.173 / 0.373, 0.47
     - 0.288 / 0.639, 0.45
     - 21.1 / 51.3, 0.41
     - 4.76 / 10.5, 0.45
   * - B rise, A = 1
     - 0.128 / 0.192, 0.67
     - 0.195 / 0.306, 0.64
     - 21.0 / 39.0, 0.54
     - 5.08 / 11.3, 0.45
   * - B fall, A = 0
     - 0.173 / 0.374, 0.46
     - 0.286 / 0.639, 0.45
     - 20.9 / 50.3, 0.42
     - 4.73 / 10.1, 0.47
   * - delay_ratio
     - 0.667
     - 0.638
     - 0.538
     - 0.470
   * - energy (fJ), ratio
     - 96.2 / 113.0, 0.85
     - 75.9 / 89.4, 0.85
     - 4.15 / 4.99, 0.83
     - 3.96 / 4.86, 0.81
   * - leakage (pW), ratio
     - 4.27 / 6.28, 0.68
     - 9.05 / 10.3, 0.88
     - 0.0080 / 0.0079, 1.017
     - 1.52 / 1.72, 0.89

c2_1 falls about twice as fast because both of its bridge paths conduct
when A meets B, while in maj3_1 the two pairs that hold C still keep the
old value, so only the A and B stack moves the storage node. Its rise is
only a third faster, because there the output inverter sets the pace and
c2_1's pfet is 0.84 um against maj3_1's 1.0 um. The family's goal of at
most half of maj3_1's delay on every arc is therefore met at ss 0.4 V only,
and the energy (at most 0.9) and leakage (at most 1.0) goals everywhere
but leakage at tt 0.4 V. There both cells leak about 8 fW, and a run at a
tenfold lower gmin moved the figures by about 8%, so the difference is
within the solver's floor. The misses stay on the pending list. c2_1 is
1.50 times larger (see above).

The bench sets the storage node of each held copy as well as its output
before the operating point. With the outputs alone, the operating point at
ss 0.4 V fell into the other state for the copies that store 0, in both
cells, after c2_1 was redrawn.

The energy at tt 1.8 V was compared with C V^2 of the load and of the nodes
that switch in the cycle, with gate, junction and wiring capacitance from
the extracted netlist: 94.8 fJ by hand against 96.2 fJ from the bench for
c2_1, and 112.3 against 113.0 fJ for maj3_1 (``tests/test_versus_maj3.py``).
The bench's delay extraction was compared with the committed Liberty by
running the deck at a Liberty grid point (tt 1.8 V, slew 0.0531 ns, loads
3.389 and 8.822 fF): every arc of c2_1 lay 0.2% to 1.2% under the table.

Sign-off
--------

``signoff run signoff/interlockcells.toml`` passes drc (the kit's KLayout
deck and Magic's full rules, between the kit's taps), abutment (in rows with
sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__dfxtp_1 and
sky130_fd_sc_hd__fill_1, above and below included), lvs, pex, lef,
original, logic, liberty, arcs and rebuilt for c2_1 at tt and ss, and
routed, where c2_1 is placed and routed in the test pipeline (see the
routed block note). The
Liberty and its characterisation are described in the characterisation
note. The height row is judged on the drawn bounding box, which holds the
rails that overhang the cell edges, so it reads 5.92 um. It stays on the
pending list with a reason that starts with 'tool:', and
``tests/test_c2_family.py`` checks the outline at 5.44 um instead.
