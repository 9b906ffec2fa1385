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
devices (0.42 um) and at the shortest L. The bridge only loads ``x``, so a
wider device would add input capacitance and switching energy without
speeding the output. The cell is not ratioed, so no keeper strength has to be
set. The output pair matches the kit's maj3_1 nfet (0.65 um). The pfet is
0.84 um rather than maj3_1's 1.0 um, because a 1.0 um diffusion brings the
output's pfet within 0.235 um of the bridge gate Y's poly contact (Magic's
licon.9 with psdm.5a), and 0.84 um keeps the contact where it is. The hvt
pfet has a narrow-width effect at 0.4 V (0.093 nA per device at 0.42 um
against 0.24 nA at 5 um), so the rise at low supply is slow. The 0.4 V
figures come with the hold and Table I benches.

Layout
------

The cell is 7 sites wide (3.22 by 5.44 um, 17.52 um2). The N bridge lies in
the lower nfet band and the P bridge in the upper pfet band, both on one
Euler path of five gates (A, B, A, B, Y) with six contacts, so each bridge
gate is a single poly line from the lower nfet diffusion to the upper pfet
diffusion. Between them there is 2.3 um of height for the gate contacts, the
three li1 rows that join the inputs, and the li1 that crosses under the VPWR
rail. The output inverter stands at the right, its pfet in the lower pfet
band and its nfet in the upper nfet band, on one poly line.

.. list-table::
   :header-rows: 1

   * - Net
     - Where it runs
   * - n1 (bridge midpoint)
     - li1 row just above the nfet contacts
   * - n2
     - met1 strap over the nfet contacts
   * - p1
     - met1 strap over the pfet contacts, above the rail
   * - p2
     - li1 row just above the pfet contacts
   * - x
     - met1 from the nfet contact to the inverter gate, li1 under the rail to
       the pfet contact, labelled ``x`` on li1 for the hold benches
   * - A, B, Y
     - li1 pins on tracks 0.23, 1.61 and 2.99 um. A and Y cover the met1
       tracks at 1.19, 1.53, 1.87 and 2.21 um, B those at 1.87 and 2.21 um

Rail mcons sit on the li1 tracks, where the kit's cells put theirs, so that
mcons of cells abutted above and below coincide. The kit's npc band (y 0.975
to 1.345 um) is drawn full width, so it merges with a neighbour's band. Li1
runs full width along the top and bottom edges (0.085 um each side of the
edge, under the VGND rails), as in the kit's cells, so that a kit cell's li1
rail in the row above or below joins it instead of ending beside a short stub.
A routed probe of the earlier c2_1, which had only stubs there, gave one li.3
error at 0.085 um. Every other li1 shape stays 0.17 um clear of these strips.

Area against the kit
--------------------

c2_1 is 1.75 times the area of sky130_fd_sc_hd__maj3_1 (10.01 um2), which
is a C-element only with its output fed back. The goal was 4 sites. It was
not met, because each bridge has two midpoints that touch three devices
each, so a network folded onto two diffusion rows of three gates (the only
way to fit 4 or 5 sites) must carry both midpoints of the N bridge between
the two nfet bands, across both pfet bands and the VPWR rail. Floorplans of
4, 5 and 6 sites were worked through before this one. Each left a gate
contact, an input pin or a midpoint without a free li1 or met1 track, and
met1 can't cross the rail. The 7-site floorplan keeps each bridge on one
diffusion and every pin on at least two free met1 tracks. A denser c2_1 is still
open and is listed in signoff/pending.

Against maj3_1
--------------

``benches/versus_maj3.sp`` drives c2_1 and sky130_fd_sc_hd__maj3_1 with X fed
back to C from the same A and B sources into 5 fF each, both as ``signoff
extract`` writes them. Delay is the mean of the rise (A rising with B = 1)
and the fall (A falling with B = 0) at 50%, energy is the supply energy of
one cycle less the leakage of the states it passes through, and leakage is
the mean over the six stable states. The figures below were printed by
``signoff sim signoff/interlockcells.toml versus_maj3`` at each point on this
change, and ``make`` prints the tt rows again from its own runs.

.. list-table::
   :header-rows: 1

   * - Point
     - delay c2_1 / maj3_1 (ns)
     - energy c2_1 / maj3_1 (fJ)
     - leakage c2_1 / maj3_1 (pW)
     - ratios (delay, energy, leakage)
   * - tt 1.8 V 25 C
     - 0.163 / 0.283
     - 50.7 / 56.5
     - 4.27 / 6.28
     - 0.58, 0.90, 0.68
   * - ss 1.6 V 100 C
     - 0.261 / 0.475
     - 40.1 / 44.9
     - 8.93 / 10.3
     - 0.55, 0.89, 0.87
   * - tt 0.4 V 25 C
     - 24 500 / 46 900
     - 2.25 / 2.54
     - 0.0080 / 0.0079
     - 0.52, 0.89, 1.015
   * - ss 0.4 V 100 C
     - 6 370 / 11 900
     - 2.15 / 2.38
     - 1.49 / 1.72
     - 0.54, 0.91, 0.87

c2_1 is about twice as fast because both of its bridge paths conduct when A
meets B, while in maj3_1 the two pairs that hold C still keep the old value,
so only the A and B stack moves the storage node. maj3_1's output also
carries its own C input. c2_1 misses the leakage row only at tt 0.4 V, by
1.5%, where both cells leak about 8 fW and a run at a tenfold lower gmin
moved the figures by about 8%, so the difference is within the solver's
floor there. It stays on the pending list. c2_1 is 1.75 times larger (see
above).

The energy at tt 1.8 V was compared with C V^2 of the load and of the nodes
that switch once a cycle, with gate, junction and wiring capacitance from
the extracted netlist: 49.6 fJ by hand against 50.7 fJ from the bench for
c2_1, and 58.2 against 56.5 fJ for maj3_1 (``tests/test_versus_maj3.py``).
The bench's delay was compared with the Liberty interpolated at the bench's
slew and load: 0.1628 ns against 0.1620 ns.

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
``tests/test_c2_1.py`` checks the outline at 5.44 um instead.
