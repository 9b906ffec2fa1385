Routed block: the test pipeline
===============================

The test block is a three-stage four-phase bundled-data pipeline, four byte
lanes wide, in structural Verilog (``block/pipeline.v``). It places our cells
among sky130_fd_sc_hd cells in a dense ORFS block, so that every cell of the
library is routed, checked by signoff's routed check and simulated as a
netlist on the day it is drawn. Today the only cell is c2_1, which is used
as the stage controller and in the join trees.

Design
------

Each lane carries one byte through three stages. A stage contains:

- a c2_1 controller, whose A input is the request from the stage before and
  whose B input is the inverse of the next stage's controller output;
- eight sky130_fd_sc_hd__dlxtp_1 latches, normally open, which close while the
  controller output is high (through a clkinv_2 on GATE);
- a chi datapath after the latches, out[i] = x[i] xor (not x[i+1] and
  x[i+2]) with the indices taken modulo 8, of and2b_1 and xor2_1 cells;
- a matched delay of three dlygate4sd3_1 and a buf_2 from the controller
  output to the next stage's request.

The lanes share one input channel and one output channel. RIN forks to all
four lanes, and AIN is the join of the four first-stage controller outputs
by a tree of three c2_1. ROUT is the join of the four lanes' output requests
by a second tree, and AOUT forks to all four last stages. DOUT is chi applied
three times to each byte of DIN.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - RESET_B
     - input
     - active-low reset of every controller
   * - RIN, AIN
     - input, output
     - four-phase request and acknowledge of the input channel
   * - DIN[31:0]
     - input
     - data, valid from before RIN rises until AIN rises
   * - ROUT, AOUT
     - output, input
     - four-phase request and acknowledge of the output channel
   * - DOUT[31:0]
     - output
     - data, valid from before ROUT rises until AOUT rises

Reset
-----

c2_1 has no reset, and its Verilog model starts at x as the cell does, so the
pipeline is reset through its controllers' inputs. While RESET_B is low, an
and2_1 forces every A input low and a nor2b_1 forces every B input low, so
every controller falls to 0 and every latch opens. The join trees need no
gate of their own, because their inputs are the controller outputs and fall
with them. When RESET_B rises, every B input goes high and the pipeline is
empty. c2rn_1 will take over this job when it exists.

Flow
----

``make block`` runs ORFS on the sky130hd platform into ``build/block/``, from
an empty folder each time, because the flow's own rules do not follow our
GDS and LEF. It reads the LEF and GDS just built from the layout and the
committed Liberty at tt (signoff's rebuilt check holds the committed
Liberty to the one just characterised). ``block/config.mk`` sets:

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ADDITIONAL_SITES
     - interlockdbl
     - ``initialize_floorplan -additional_sites`` makes double-height rows on
       row pairs that start with an N row, alternating R0 and MX
   * - CORE_UTILIZATION
     - 70
     - a dense block, as the specification asks
   * - PLACE_DENSITY
     - 0.80
     - the platform's 0.60 is below the utilisation (design review finding 7)
   * - PRE_PDN_TCL, POST_PDN_TCL
     - ``block/pdn_hide_rows.tcl``, ``block/pdn_restore_rows.tcl``
     - pdngen takes every R0 row as VGND below and VPWR above, so it would
       put VPWR on every boundary where a double-height row ends on VGND. The
       interlockdbl rows are removed before pdngen and rebuilt after it.
   * - DONT_BUFFER_PORTS, GPL_TIMING_DRIVEN
     - 1, 0
     - the netlist is structural, and port buffers or timing-driven
       resizing would change it
   * - OR_SEED
     - 1
     - a fixed placement
   * - SDC
     - no clock
     - the pipeline is self-timed. Inputs are driven by a buf_2 and outputs
       carry 10 fF.

The platform's ``tapcell -distance 14`` places the kit's tap cells, which tie
the wells of our tapless cells. The netlist that comes out of the flow is the
structural one, cell for cell.

Checks
------

``make block-check`` runs our own checks on the routed block, and ``make
test`` runs it before pytest and ``signoff run``.

- ``block/pin_access.tcl`` counts the access points that OpenROAD's
  pin_access stored in the final database for every pin of our cells, and
  ``interlockcells.block.access`` reads it with the detailed router's last
  violation count. It prints a table and a miss list of pins with fewer than
  two points. A miss must have a row ``library:pin_access:MASTER/PIN`` in the
  pending list, and a row with no miss must go.
- ``block/matched_delay.tcl`` measures the bundled-data margin of every
  stage link in OpenSTA on the routed netlist with its parasitics, at tt
  1.8 V 25 C and ss 1.6 V 100 C, and ``interlockcells.block.margin`` fails on
  a negative margin. The margin is the matched request path (controller
  output through the matched delay, the reset gate, the next controller and
  the inverter to the latches' GATE) plus the time by which the data led the
  request into the stage, less the data path (latch D to Q and chi) and the
  latch's setup time.
- ``block/pipeline_tb.v`` runs the routed netlist in Icarus Verilog with the
  kit's functional models and ours. It asserts RESET_B, releases it, sends 64
  tokens from a fixed-seed LFSR through a four-phase producer and consumer,
  and checks every DOUT in order. Every handshake wait is bounded by a count
  of steps, and an x on AIN, ROUT or a sampled DOUT fails the run. The same
  testbench with RESET_B held high must fail, and does, so it is a test of
  the testbench. A third run back-annotates the routed delays at tt (SDF
  from OpenROAD) into the kit's timing models, so that the matched delays
  are exercised with real delays.
- signoff's routed check runs the kit's KLayout deck and Magic's DRC on the
  routed GDS and matches it against the database in LVS.

Results
-------

The figures below are from ``make block-check`` on the change that added the
block (8 cores).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells in the netlist
     - 390 (18 c2_1, 96 dlxtp_1, 96 and2b_1, 96 xor2_1, 36 dlygate4sd3_1,
       12 each of and2_1, nor2b_1, clkinv_2 and buf_2)
   * - instances after routing
     - 904 (with 72 taps and 442 fill cells)
   * - core area
     - 5472.7 um2 (74.52 by 73.44 um), 72% used
   * - ORFS wall time
     - 72 to 107 s on 8 cores
   * - detailed route
     - 0 violations
   * - signoff routed check
     - Magic and KLayout DRC clean, LVS 4236 devices match

.. list-table:: Pin access of c2_1 (18 instances)
   :header-rows: 1

   * - Pin
     - Least
     - Greatest
   * - A
     - 4
     - 4
   * - B
     - 5
     - 5
   * - Y
     - 3
     - 3

No pin has fewer than two access points, so the miss list is empty. Every
point is on li1 with a via to met1.

.. list-table:: Least bundled-data margin
   :header-rows: 1

   * - Corner
     - Least margin (ns)
     - Link
   * - tt 1.8 V 25 C
     - 1.40
     - lane 1, stage 3 to the output
   * - ss 1.6 V 100 C
     - 2.48
     - lane 1, stage 2 to 3

The token test passes with reset (64 tokens) in both the functional and the
back-annotated runs, and fails with RESET_B held high with an x on AIN and
ROUT before the first token.

Cross-checks
------------

- The access count of pin B was compared with the crossings of the li1 and
  met1 tracks over its shape in the LEF where an mcon fits: 2 on-track
  points. OpenROAD gives 5, because it adds points on met1 half-tracks when
  a pin has fewer than 3 on-track points (``pin_access -min_access_points``
  defaults to 3). With that option at 2 it gives exactly the 2 counted
  points (``tests/test_block_access.py``).
- The matched delay of lane 0, stage 1 at tt was added up from the kit
  Liberty's tables at the slews and loads that STA reports: 1.7093 ns against
  1.7094 ns from STA (``tests/test_block_margin.py``).

The pdngen fault
----------------

``tests/faults/pdn_rows_shown.patch`` removes the two row scripts from the
configuration. The detailed router still ends with 0 violations and both DRC
decks find nothing, but kit cells lose VGND. ORFS's final report stops the
flow with PSM-0069 (connectivity of VSS), and the patch is a signoff fault
that must give this message. A one-off run that took the patched block on
to its GDS was also refused by signoff's routed lvs (VPWR and VGND shorted).

Limits of these checks
----------------------

- The functional token run has zero kit delays, so it checks logic and
  handshake order only. In the back-annotated run Icarus does not run the
  kit's timing checks (``$setuphold`` and ``$width``), so latch setup is
  covered by the STA margin and not by simulation.
- The margin uses the one SPEF that the flow extracts at both corners, so
  the ss figure has slow cells and typical wires. On-chip variation and
  mixed corners (a fast matched delay with slow data) are not run.
- signoff's routed check does not judge the block's timing, antennas or
  density.
