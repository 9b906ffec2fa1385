Routed block: the test pipeline
===============================

The test block is a three-stage four-phase bundled-data pipeline, four byte
lanes wide, in structural Verilog (``block/pipeline.v``). It places our cells
among sky130_fd_sc_hd cells in a dense ORFS block, so that every cell of the
library is routed, checked by signoff's routed check and simulated as a
netlist on the day it is drawn. All six of our cells are used: mutex2_1
merges two input channels in front of the lanes, c2rn_1 is the stage
controller, c2p_1 is the admit and launch gate of every stage, c2_1 sits in
the join trees and gives each channel its acknowledge, and the acknowledge
join is a c2_1 and a c2wk_1 under a c2_2, which drives taken across the
block to the merge.

Design
------

Each lane carries one byte through three stages. c2p_1 is the asymmetric
C-element whose B input takes part only in the rise. Its Y rises when A and
B are both high, falls when A falls whatever B is, and holds at A = 1,
B = 0. A stage contains:

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Function
   * - drained
     - inv_1
     - delay_empty, the inverse of the matched delay's output delay[3]
   * - next_invert
     - inv_1
     - next_empty, the inverse of the next stage's controller output
   * - admit
     - c2p_1
     - admitted, with A = the request from the stage before and
       B = delay_empty
   * - controller
     - c2rn_1
     - done, with A = admitted, B = next_empty and RESET_B
   * - latch_gate
     - clkinv_2
     - GATE of the latches, which are open while done is low
   * - bits[i].latch
     - dlxtp_1, eight
     - the stage's byte, normally open
   * - bits[i].chi_and, bits[i].chi_xor
     - and2b_1 and xor2_1, eight each
     - chi after the latches, out[i] = x[i] xor (not x[i+1] and x[i+2])
       with the indices taken modulo 8
   * - delay_0 to delay_3
     - three dlygate4sd3_1 and a buf_2
     - the matched delay from done to delay[3]
   * - launch
     - c2p_1
     - the request to the next stage, with A = done and B = delay[3]

The request to the next stage rises one matched delay after done rises, as
in any bundled-data stage, but it falls as soon as done falls. The return
to zero of the handshake therefore does not wait for the matched delay.
Instead, admit holds a new request back until the stage's own matched delay
has drained, and withdraws it at once when the request from the stage
before falls.

This is what makes launch safe. Done falls only after the next stage has
taken the request, so delay[3] is high at that moment and falls only once
the falling edge of done has passed the whole line. Done can rise again
only after admit has risen, which needs delay[3] low, so every rise of done
finds the matched delay empty. Launch cannot rise from A, and the request
to the next stage cannot rise before a full matched delay has passed.

The lanes take their tokens from the merge below and share one output
channel. The merged request forks to all four lanes, and taken is the join
of the four first-stage controller outputs by a tree of a c2_1 (lanes 0 and
1) and a c2wk_1 (lanes 2 and 3) under a c2_2, whose output reaches both hold
gates and both acknowledge C-elements of the merge. ROUT is
the join of the four lanes' output requests by a second tree, and AOUT forks
to all four last stages. DOUT is chi applied three times to each byte of the
granted channel's DIN. The netlist contains 454 cells: 12 c2rn_1, 6 c2_1,
one c2_2, one c2wk_1, 24 c2p_1, one mutex2_1, 96 each of dlxtp_1, and2b_1 and xor2_1, 36
dlygate4sd3_1, 33 a22o_1, 24 inv_1, 12 each of clkinv_2 and buf_2, and two
each of a21o_1 and buf_4.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - RESET_B
     - input
     - active-low reset of every controller
   * - RIN_A, AIN_A
     - input, output
     - four-phase request and acknowledge of input channel A
   * - DIN_A[31:0]
     - input
     - data of channel A, valid from before RIN_A rises until AIN_A rises
   * - RIN_B, AIN_B
     - input, output
     - four-phase request and acknowledge of input channel B
   * - DIN_B[31:0]
     - input
     - data of channel B, valid from before RIN_B rises until AIN_B rises
   * - ROUT, AOUT
     - output, input
     - four-phase request and acknowledge of the output channel
   * - DOUT[31:0]
     - output
     - data, valid from before ROUT rises until AOUT rises

Merge
-----

The two input channels share the lanes through a merge in front of the
first stages. A mutex2_1 grants one channel, and that channel's request,
data and acknowledge pass while the other channel waits.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Function
   * - hold_a, hold_b
     - a21o_1
     - claim_a = RIN_A or (grant_a and taken), the mutex's R1, and claim_b
       likewise on R2
   * - mutex
     - mutex2_1
     - grant_a (G1) and grant_b (G2)
   * - grant_buffer_a, grant_buffer_b
     - buf_4
     - granted_a and granted_b, because each grant drives 34 loads
   * - request_select
     - a22o_1
     - the request to the lanes, (granted_a and RIN_A) or (granted_b and
       RIN_B)
   * - acknowledge_a, acknowledge_b
     - c2_1
     - AIN_A, the C-element of granted_a and taken, and AIN_B likewise
   * - bits[i].steer
     - a22o_1, 32
     - data[i] = (granted_a and DIN_A[i]) or (granted_b and DIN_B[i])

A token of channel A passes as follows. RIN_A raises claim_a, and the mutex
raises grant_a once grant_b is low. The request to the lanes rises with
granted_a, and when all four first stages have taken the token, taken rises
and AIN_A with it. RIN_A then falls, and the request with it, but the hold
term keeps claim_a high until the lanes have returned taken to 0. Only then
does grant_a fall, and AIN_A falls after granted_a.

- The grant cannot pass to channel B while the first stages still hold A's
  token, so B's request cannot reach a stage whose controller is still
  high.
- AIN_A falls only after the grant has fallen, so a producer that requests
  again at once finds claim_a already low. A request of B that was waiting
  takes the grant at that moment, and a waiting channel sees at most one
  token of the other go first.
- While B holds the grant, granted_a is low and acknowledge_a holds its 0
  through every edge of taken. An and2 would not glitch either, but AIN_A
  would then fall with taken, ahead of the grant.
- The request to the lanes is gated by RIN_A as well as the grant, so that
  it can fall while the grant is held.

The merge adds one bundled-data constraint, which the margin check covers.
The steered data must reach the first latches before their GATE falls, and
both start at the grant. The data passes the grant buffer and a steer gate,
and the request passes the grant buffer, request_select, admit, the
controller and latch_gate. Two requests that rise together are resolved by
the mutex, and the merge only sees the grant that comes out of it.

Reset
-----

Every controller is a c2rn_1, which holds done at 0 while RESET_B is low.
Launch falls with done, and with it the request into the next stage, whose
admit then falls with its A input. Every latch opens, every matched delay
drains to 0 and every next_empty is high. The environment holds RIN_A, RIN_B
and AOUT low during reset, so stage 1's admit and stage 3's next_empty
follow too. The join trees need no reset of their own, because their inputs
are controller and launch outputs and fall with them. The merge needs none
either. Once taken is 0, both claims are low, so the mutex drops both
grants, which clears the request to the lanes and both acknowledges. When
RESET_B rises, each controller sees A = 0 and B = 1, which holds its 0, and
the pipeline is empty. c2_1, c2_2, c2wk_1, c2p_1 and mutex2_1 have no reset, and every
Verilog model starts at x as the cells do, so only this reset gives the
block a known start.

Flow
----

``make block`` runs ORFS on the sky130hd platform into ``build/block/``, from
an empty folder each time, because the flow's own rules do not follow our
GDS and LEF. It reads the LEF and GDS just built from the layout of every
cell in INTERLOCK_CELLS (every built cell) and the committed Liberty at tt
(signoff's rebuilt check holds the committed Liberty to the one just
characterised). ``block/config.mk`` sets:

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
  a negative margin. The margin is the matched request path plus the time
  by which the data led the request into the stage, less the data path
  (latch D to Q and chi) and the latch's setup time. The request path runs
  from the controller output through the matched delay, launch B to Y,
  the next stage's admit A to Y and controller A to Y, and
  latch_gate to the latches' GATE. For the last stage it runs from launch
  through the request join to ROUT. Each lane also has a link from each
  channel (``a to 1`` and ``b to 1``), which starts at that channel's grant
  on the mutex. Its request runs through the grant buffer, request_select,
  admit, the controller and latch_gate to every GATE of stage 1, and its
  data through the grant buffer and the steer gate to every D, from either
  edge of either grant. It has no lead, because a channel sets DIN before
  RIN and its grant follows RIN. The lead of stage 1 is what these links
  leave at controller 1's Y, capped at the controller's own A to Y as for
  the later stages.
- ``block/pipeline_tb.v`` runs the routed netlist in Icarus Verilog with the
  kit's functional models and ours. It asserts RESET_B, releases it, and
  sends 64 tokens, 32 from each of two four-phase producers, to one
  consumer. Each producer has its own fixed-seed LFSR for its data and its
  own fixed-seed random waits before each request and before each release
  (up to 600 steps for A and 900 for B, half of them zero), so the requests
  often overlap. Every rise of AIN_A or AIN_B takes the token that its
  channel offers, and DOUT must carry the tokens in the order of these
  rises, so each channel's tokens leave exactly once and in their own
  order, and only tokens that were sent. An AIN that moves while its RIN is
  at the wrong level, a ROUT for a token that no AIN has taken, or a waiting
  request that sees two tokens of the other channel go first fails the run.
  So does a run in which either channel never requested while the other's
  request was up, or in which both requests were never up together with
  neither acknowledged. The counts are printed before the verdict
  (``channels a=32 b=32 overlaps a=16 b=17 contended=22 most passed
  over=1``). Producer B runs half a step behind A, because the mutex model
  gives x on both grants for two requests that rise in one time step.
  Every handshake wait is bounded by a count of steps, and an x on AIN_A,
  AIN_B, ROUT or a sampled DOUT fails the run. The same
  testbench with RESET_B held high must fail, so it is a test of the
  testbench. A third run back-annotates the routed delays at tt (SDF
  from OpenROAD) into the kit's timing models, so that the matched delays
  are exercised with real delays. Its consumer answers every token at once,
  and the back-pressure run below stalls it, functional and with the SDF.
- signoff's routed check runs the kit's KLayout deck and Magic's DRC on the
  routed GDS and matches it against the database in LVS.

Back-pressure run
-----------------

A consumer that answers at once never lets the block fill, so a stage
launched by the wrong request only runs slower. In the back-pressure run
(``python -m interlockcells.block.simulate --stall``) the consumer stalls at
token 0, with the block empty after reset, and again at token 32. It holds
AOUT low until both AIN and both RIN have not moved for 20000 steps (200 ns). The
number of tokens for which an AIN has risen, less the number the consumer has
acknowledged, must then equal the expected held count exactly, and the held
token must still be on DOUT with ROUT high. After each stall, and between
all other tokens, the consumer waits a random 0 to 1000 steps (up to 10 ns) before each edge of AOUT, from
``$random`` seeded with the testbench's SEED. All 64 tokens must then
arrive in order, as in the immediate run. The PASS line carries the count
(``PASS tokens=64 held=2``), and the runner fails a run whose line lacks it
or gives another number.

The held count follows from the controllers. A stage's done is a c2rn_1 of
admitted and the inverse of the next stage's done, so the stages form a
Muller pipeline, and a stage holds a token while its done is high.

- With AOUT low, stage 3's next_empty stays high. Stage 3 takes the first
  token and its done stays high.
- Stage 2 passed that token on. Its done falls once its request has
  fallen and stage 3 holds the token, and cannot rise again while done of
  stage 3 is high, so stage 2 stays open and empty.
- Stage 1 takes the second token. Its done cannot fall while done of
  stage 2 is low, so AIN rises for the second token and stays high, and
  the producer cannot offer a third.

A pipeline of N such stages holds a token in every other stage, ceil(N/2)
in all, which is 2 for our three stages. The figure is set once, as HELD in
``interlockcells.block.simulate``, which passes it to the testbench. A
semi-decoupled stage (the lctl_1 latch controller) decouples its input
handshake from its output handshake and holds a token in every stage, so
HELD becomes 3 when lctl_1 replaces the controllers.

The planted bug ``delay_crossed_lanes.patch`` (in ``tests/cases/block_sim``)
feeds delay_3, the buf_2 at the end of lane 3's stage 1 matched delay,
from lane 2's output request in place of delay[2]. Lane 3's first stage
then launches only after lane 2 has sent the token out, and admits the next
token only after lane 2's output request has fallen. The design review
(review of the plan changes after c2p_1 and the routed block) found it as the
one survivor among the 26 function-changing edits in a random sample of 30
single edits of the routed block (seed 20261221), scored with the immediate
run. That score was not run again in this change.

Figures from pytest (``tests/test_block_simulate.py``) and the command
line on the routed block before the merge:

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - routed block, stalled consumer, functional and SDF at tt
     - PASS, 2 tokens held at token 0 and at token 32
   * - pre-route netlist, stalled consumer
     - PASS, 2 tokens held
   * - routed block, stalled consumer, expected count 1 or 3
     - FAIL, held count 2 at token 0, in both cases
   * - crossed delay, immediate consumer
     - PASS, 64 tokens (the bug is not seen)
   * - crossed delay, stalled consumer
     - FAIL, held count 1 at token 0
   * - bits swapped, delay chain open, ack join tied low, stalled
       consumer
     - FAIL on a wrong token, an x on ROUT and a held count of 0

The crossed delay has no timed run, because the SDF of the routed block
does not fit the patched netlist (vvp cannot insert the interconnect delay
on delay_3's new input).

The block with the merge has not been routed yet, because mutex2_1 has no
layout. Its pre-route netlist gives, with three bugs of the merge planted
in copies of it:

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - immediate consumer
     - PASS, 32 tokens from each channel. A requested 16 times and B 17
       times while the other's request was up, both requests were up with
       neither acknowledged 22 times, and no request saw more than one
       token of the other channel go first.
   * - stalled consumer
     - PASS, 2 tokens held at token 0 and at token 32, overlaps 30 and 28,
       both requests up with neither acknowledged 53 times
   * - RESET_B held high
     - FAIL, x on AIN_A, AIN_B and ROUT before the first token
   * - claim_a without its hold term (``merge_hold_cut.patch``)
     - FAIL, token 2 of B arrived in place of token 1 of B
   * - AIN_A from B's grant (``merge_acknowledge_crossed.patch``)
     - FAIL, ROUT rose for token 0 with no token acknowledged
   * - A's grant steers DIN_B (``merge_steer_crossed.patch``)
     - FAIL, token 0 of B arrived in place of token 0 of A

Timing exceptions
-----------------

STA must not follow three arcs of every stage, which ``block/matched_delay.tcl``
disables on all 12 instances of each, nor two arcs of each claim gate of the
merge:

.. list-table::
   :header-rows: 1

   * - Arc
     - Reason
   * - controller B to Y
     - The acknowledge closes a loop through the next controller. It is on
       no measured path.
   * - admit B to Y
     - delay_empty closes a loop through the stage's own matched delay. Its
       rise only lets a waiting request through and never starts one.
   * - launch A to Y
     - Done rises only while delay[3] is low, so launch never rises from A.
       Left in, the min request path would skip the matched delay. Its
       falling edge is on no measured path.
   * - hold_a and hold_b A1 and A2 to X
     - The grant and taken keep a claim up after its request has fallen,
       which closes loops through the mutex and through the lanes. The
       claim is already up when they rise, and their fall only releases
       the grant.

Both channels' loops pass through the merged request, and STA breaks loops
where its search closes them, whatever has been disabled. On the flattened
pre-route netlist it broke request_select A1 to X and mutex R1 to G2. STA
then computes no delay for such an arc, so the link from a channel takes
request_select's grant arc from ``report_dcalc`` and the rest from path
reports. A loop break of STA's own is allowed at request_select's A1 and B1
and on the mutex's arcs, which lie before every measured path. The script
fails if STA reports any other disabled arc, if a cut is missing on any
instance, if an instance count is not as listed, or if a request path does
not pass through every expected pin.

Results
-------

Figures from ``make block-check CORES=4`` and ``signoff run`` on 8ddd14d,
with c2_2 and c2wk_1 in the acknowledge join.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells in the netlist
     - 454: 12 c2rn_1, 6 c2_1, one c2_2, one c2wk_1, 24 c2p_1, one mutex2_1,
       96 each of dlxtp_1, and2b_1 and xor2_1, 36 dlygate4sd3_1, 33 a22o_1, 24 inv_1, 12 each of
       clkinv_2 and buf_2, and two each of a21o_1 and buf_4
   * - instances after routing
     - 1025 (with 77 taps and 494 fill cells)
   * - core area
     - 6313.6 um2, 73% used
   * - ORFS wall time
     - 65 s on 4 cores
   * - detailed route
     - 0 violations
   * - signoff routed check
     - Magic and KLayout DRC clean, LVS 4766 devices match
   * - Icarus token runs
     - 64 tokens (32 on each channel) pass, functional and with the SDF at
       tt, with an immediate and a stalled consumer; with RESET_B held high
       the run fails with an x on AIN_A, AIN_B and ROUT, as it must

Pin access, every point on li1 with a via to met1, the same for every
instance of a cell:

.. list-table::
   :header-rows: 1

   * - Cell
     - Instances
     - Pins and access points
   * - c2_1
     - 6
     - A 5, B 3, Y 6
   * - c2_2
     - 1
     - A 5, B 3, Y 8
   * - c2wk_1
     - 1
     - A 3, B 3, Y 6
   * - c2p_1
     - 24
     - A 5, B 3, Y 6
   * - c2rn_1
     - 12
     - A 3, B 3, RESET_B 5, Y 9
   * - mutex2_1
     - 1
     - R1 3, R2 3, G1 5, G2 5

The least bundled-data margin is 0.56 ns at tt and 0.79 ns at ss, both on
lane 0's link from channel B's grant into stage 1, where the steered data
and the merged request start together at the grant. The request path of an
inner link is about 2.5 ns at tt, against a data path of about 0.7 ns.

With admit and launch, a matched delay of buf_2 alone still outlasts the
datapath, so the planted bug that shortens every dlygate4sd3_1 to 10 ps in
the back-annotated run no longer breaks a token. That test stays in as an
expected failure and a listed miss on the pending list, and a second
planted bug, a datapath whose xor2_1 cells take 3 ns, is caught
(``tests/test_block_simulate.py``).

Cross-checks
------------

- The access count of c2_1's pin A was compared with the crossings of the
  li1 and met1 tracks over its shape in the LEF where an mcon fits: 2
  on-track points. OpenROAD gives 5, because it adds points off the tracks
  inside the pin (one on a met1 half-track, two beside the track over the
  contact's li1) when a pin has fewer than 3 on-track points (``pin_access
  -min_access_points`` defaults to 3). With that option at 2 it gives
  exactly the 2 counted points (``tests/test_block_access.py``).
- The matched delay of lane 0, stage 1 at tt was added up from the kit
  Liberty's tables at the slews and loads that STA reported on the routed
  block before admit and launch: 1.7093 ns against 1.7094 ns from STA
  (``tests/test_block_margin.py``). That case was recorded on the earlier
  block, and the load on delay_3 has changed since, because it now drives
  drained and launch.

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
  handshake order only. Our cells keep the delays of their specify blocks
  in it, because at zero delay the grant would reach the first latches'
  GATE and D in the same time step, and the simulator's event order would
  decide which comes first. mutex2_1's specify block is still empty, so
  timing hazards of the merge are left to the back-annotated run. An and2
  in place of acknowledge_a, for example, passes the functional run. In the back-annotated run Icarus does not run the
  kit's timing checks (``$setuphold`` and ``$width``) or c2rn_1's RESET_B
  ``$width``, so latch setup is covered by the STA margin and not by
  simulation. The runner accepts Icarus's warning about those checks from
  the kit's models and ours, and fails on any other warning.
- The SDF that OpenROAD writes gives zero delay to the arcs at which STA
  breaks loops (controller B to Y and admit B to Y in the routed run before
  the merge), so the back-annotated run switches those arcs in zero time.
  With the merge this will include a grant input of request_select, so
  that channel's request reaches the lanes one a22o_1 delay early in the
  timed run, which makes the run stricter on that link than the hardware.
- The margin uses the one SPEF that the flow extracts at both corners, so
  the ss figure has slow cells and typical wires. On-chip variation and
  mixed corners (a fast matched delay with slow data) are not run.
- signoff's routed check does not judge the block's timing, antennas or
  density.
- The back-pressure run stalls the consumer at two tokens only, and its
  random waits come from one fixed seed.
