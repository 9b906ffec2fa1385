lctl_1: semi-decoupled four-phase latch controller
==================================================

lctl_1 controls one word of normally transparent latches in a four-phase
bundled-data pipeline. It takes a request on RIN, closes the latch (LT low),
acknowledges on AIN and offers the captured word on ROUT. It is the
semi-decoupled controller of S. B. Furber and P. Day, "Four-phase
micropipeline latch control circuits" (IEEE Transactions on VLSI Systems,
1996). The paper is not in the project's references, so the circuit below
is our reconstruction of its semi-decoupled controller from the published
description as we remember it: two C-elements, the input one combining RIN
with the inverted state of the output side, the output one combining the
input side with the inverted AOUT. Nothing here rests on the citation. The
behaviour is checked by simulation against the transition graph below, on
the schematic in ngspice and on the model in Icarus.

We first took the input side as RIN with the inverted AOUT. That form
reduces to the simple controller (AIN = ROUT = C(RIN, NOT AOUT)), in which a
pipeline holds a token only in every other latch. The semi-decoupled
controller must hold one in every latch, so the input side waits for ROUT
low (the stage's own output handshake) rather than for AOUT.

Transition graph
----------------

The cell has two stored signals, AIN and ROUT. LT is derived from them and
is high only while both are low. The graph starts in the empty state, with
every signal low and LT high.

.. list-table::
   :header-rows: 1

   * - Transition
     - Caused by
     - Note
   * - LT falls
     - RIN high while AIN and ROUT are low
     - the latch closes on the new word
   * - AIN rises
     - LT low after RIN rose
     - the sender may now change its data
   * - ROUT rises
     - LT low with AIN high, and AOUT low
     - the word is offered to the next stage
   * - AIN falls
     - RIN low and ROUT high
     - the input side returns to zero only once the word is offered
   * - ROUT falls
     - AOUT high and AIN low
     - the output side returns to zero only after the input side did
   * - LT rises
     - ROUT low with AIN low
     - the latch opens once the next stage has taken the word

The environment is a four-phase sender and receiver: RIN rises after AIN
fell and falls after AIN rose, AOUT rises after ROUT rose and falls after
ROUT fell.

The decoupling is partial. The input side may return to zero and request
again while the output side still holds the last word (AIN falls with ROUT
high). The new request then waits, with the latch closed, until AOUT has
risen and ROUT has fallen. The output side cannot return to zero before the
input side has (ROUT falls only with AIN low), and that is the coupling
that remains.

The latch must be closed whenever the next stage may be reading the data,
which is from ROUT rising until AOUT rises, and whenever the sender may be
changing it, which is from AIN rising until the next request. The exact
rule the cell keeps is stronger: LT is high only while AIN and ROUT are both
low, it falls before either of them rises, and it rises only after the
later of them has fallen.

A request that waits behind a full stage opens the latch for one short
pulse. When AOUT rises in that state, ROUT falls, LT rises and lets the
waiting word through, and the input C-element, which sets only through LT,
closes it again before AIN rises. The pulse lasts one loop through the input
C-element (see Results) and sets the shortest open time that the latches
must accept.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - RIN
     - input
     - request in
   * - AIN
     - output
     - acknowledge out, the stored input state
   * - ROUT
     - output
     - request out, the stored output state
   * - AOUT
     - input
     - acknowledge in
   * - LT
     - output
     - latch transparent when high, NOT (AIN OR ROUT)
   * - RESET_B
     - input
     - active low, clears AIN and ROUT (the empty state, LT high)
   * - VPWR, VGND
     - supply
     - met1 rails, VGND on both outer rails
   * - VPB, VNB
     - bulk
     - nwell and substrate, tied by the kit's tap cells

Statetable
----------

With RESET_B high, AIN follows RIN while ROUT is low and holds otherwise,
and ROUT follows AIN while AOUT is low and holds otherwise. More precisely,
AIN rises on RIN high with ROUT low and falls on RIN low with ROUT high,
and ROUT rises on AIN high with AOUT low and falls on AIN low with AOUT
high. RESET_B low forces both low. The Liberty form is the ``LCTL`` entry in
``interlockcells/characterise/function.py``, 17 rows over RIN, AOUT,
RESET_B and the stored AIN and ROUT. The statetable fits the cell: its
state is exactly its two stored outputs, and LT is a function of them.
Note that RIN rising from the empty state with AOUT low moves AIN in the
first row and ROUT in the next, so the statetable rests only after two
evaluations, and the RIN to ROUT arc runs through AIN.

The reachable stable states and the input vectors that hold each one
(RESET_B high) are the hold bench's cases:

.. list-table::
   :header-rows: 1

   * - AIN, ROUT
     - Meaning
     - Holding RIN, AOUT
     - Storage nodes ``xa``, ``xb``
   * - 0, 0
     - empty, latch open
     - 0 0 and 0 1
     - high, high
   * - 1, 1
     - word held and offered, input acknowledged
     - 1 0 and 1 1
     - low, low
   * - 0, 1
     - word offered, input returned to zero
     - 0 0 and 1 0 (the second is a request waiting)
     - high, low
   * - 1, 0
     - word passed on, input not yet returned to zero
     - 0 1 and 1 1
     - low, high

With RESET_B low, every RIN and AOUT holds the empty state. All eight
pairs above are reached by the model walk from reset.

Circuit
-------

The schematic is ``cells/lctl_1.cdl``. Each side is built as the symmetric
C-element of c2rn_1 with its reset, and the outputs are NOR gates. It is not
static in every state: with AIN = 1, ROUT = 0 and RIN = 0, ``xa`` has no
path to either rail, so that state is held by charge alone and the schematic
fails the hold row. Its nodes are:

- ``xa`` stores NOT AIN. Its pull-down (AIN rising) is RIN and LT in series,
  or the feedback ``a`` in series with RIN or LT. Its pull-up (AIN falling)
  is RIN and ``xb`` in series, or ``a`` in series with RIN or ``xb``. The
  set path uses LT and the clear path ``xb``. In every state with AIN low
  the two carry the same value (NOT ROUT), but LT switches later, so AIN
  can rise only once the latch has been seen open.
- ``xb`` stores NOT ROUT. It is the same C-element on ``a`` and ``aoutb``
  (NOT AOUT).
- LT is NOR(``a``, ``b``), where ``a`` and ``b`` are the inverters on ``xa``
  and ``xb``.
- AIN is NOR(``xa``, LT) and ROUT is NOR(``xb``, LT). Each rises only once
  LT is low, so the latch is always closed before either request or
  acknowledge goes out. Both fall with their storage node, without waiting.

.. list-table::
   :header-rows: 1

   * - Devices
     - Connection
     - Model
     - W (um)
     - L (um)
   * - XNA1, XNA2
     - series from ``xa`` through na1 to nra, gates RIN and LT
     - nfet_01v8
     - 0.50
     - 0.15
   * - XNA3, then XNA4 and XNA5
     - XNA3 from ``xa`` to na2, gate ``a``; XNA4 (RIN) and XNA5 (LT) in
       parallel from na2 to nra
     - nfet_01v8
     - 0.50
     - 0.15
   * - XNA6
     - from nra to VGND, gate RESET_B
     - nfet_01v8
     - 0.50
     - 0.15
   * - XPA1, XPA2
     - series from ``xa`` through pa1 to VPWR, gates RIN and ``xb``
     - pfet_01v8_hvt
     - 0.55
     - 0.15
   * - XPA3, then XPA4 and XPA5
     - XPA3 from ``xa`` to pa2, gate ``a``; XPA4 (RIN) and XPA5 (``xb``) in
       parallel from pa2 to VPWR
     - pfet_01v8_hvt
     - 0.55
     - 0.15
   * - XPA6
     - from VPWR to ``xa``, gate RESET_B
     - pfet_01v8_hvt
     - 0.55
     - 0.15
   * - XNIA, XPIA
     - inverter from ``xa`` to ``a``
     - nfet_01v8, pfet_01v8_hvt
     - 0.50, 0.55
     - 0.15
   * - XNB1 to XNB6, XPB1 to XPB6
     - as the A side, on ``xb``, with ``a`` for RIN and ``aoutb`` for both LT
       and ``xb``
     - nfet_01v8, pfet_01v8_hvt
     - 0.50, 0.55
     - 0.15
   * - XNIB, XPIB
     - inverter from ``xb`` to ``b``
     - nfet_01v8, pfet_01v8_hvt
     - 0.50, 0.55
     - 0.15
   * - XNO, XPO
     - inverter from AOUT to ``aoutb``
     - nfet_01v8, pfet_01v8_hvt
     - 0.50, 0.55
     - 0.15
   * - XNL1, XNL2, XPL1, XPL2
     - NOR from ``a`` and ``b`` to LT, pfets in series through pl
     - nfet_01v8, pfet_01v8_hvt
     - 0.65, 0.84
     - 0.15
   * - XNN1, XNN2, XPN1, XPN2
     - NOR from ``xa`` and LT to AIN, pfets in series through pn
     - nfet_01v8, pfet_01v8_hvt
     - 0.65, 0.84
     - 0.15
   * - XNR1, XNR2, XPR1, XPR2
     - NOR from ``xb`` and LT to ROUT, pfets in series through pr
     - nfet_01v8, pfet_01v8_hvt
     - 0.65, 0.84
     - 0.15

That is 42 devices. The C-element sizes are c2rn_1's, taken as a start
and not yet studied for this cell. The NOR gates take c2_1's output nfet
width and its output pfet width for each of the two series pfets.

Reset
-----

The reset is applied as in c2rn_1, so nothing is overpowered. XNA6 and XNB6
sit under the whole pull-down of their storage node, so while RESET_B is low
no path from ``xa`` or ``xb`` to VGND exists, and XPA6 and XPB6 pull both
nodes high without a contest, whatever RIN, AOUT and the feedback do. Then
``a`` and ``b`` are low, LT is high, and AIN and ROUT are low, all from
ordinary gates. While RESET_B is high the reset pfets are off and the reset
nfets are one more device in series with every pull-down path. The two
networks of each C-element never conduct together in any state, including
while LT trails ``xb`` (LT is used only in the set path, where it can only
hold back a rise), so the cell is not ratioed.

The environment should hold RIN and AOUT low while RESET_B rises. RESET_B
rising with RIN high starts a handshake at once, as in the statetable.

Results
-------

``python -m interlockcells.characterise.lctl`` (and ``tests/test_lctl.py``)
drives the schematic from reset through 26 input moves, with 5 fF on each
output, gmin from the project's ``[spice]`` options, and a bounded step
count. The moves are two plain cycles, a cycle in which AOUT rises before RIN
falls, the decoupled orders in which RIN falls and rises again while ROUT is
still high, and two resets of a full stage, one with RIN high and one with
RIN and AOUT high. At the end of every phase each output must be within
10% of its rail from the graph, and within the phase each output must cross
mid-supply exactly as often as the graph says it switches. Every step
passed at tt 25 C, 1.8 V (phase 5 ns, 50 ps edges) and at 0.4 V (phase
1 ms, 5 ns edges), which the pytest runs. A run of the same module at ss
100 C, 1.6 V and 0.4 V also passed every step. The 0.4 V times are read on
a 2.5 us step.

.. list-table::
   :header-rows: 1

   * - Move and state
     - Output edges, from the input's midpoint
     - tt 1.8 V (ns)
     - tt 0.4 V (us)
   * - RIN rises, stage empty
     - LT falls, AIN rises, ROUT rises
     - 0.28, 0.43, 0.48 to 0.49
     - 28, 56 to 58, 66 to 68
   * - RIN falls, ROUT high
     - AIN falls
     - 0.27
     - 23
   * - AOUT rises, AIN low
     - ROUT falls, LT rises
     - 0.34, 0.53
     - 28, 68
   * - RIN falls with AOUT high
     - AIN falls, ROUT falls, LT rises
     - 0.27, 0.59, 0.78
     - 23, 51, 91
   * - AOUT rises with a request waiting
     - ROUT falls, LT pulses high, AIN rises
     - 0.34, 0.53 to 0.86, 0.99
     - 28, 68 to 126, 153
   * - AOUT falls, AIN high
     - ROUT rises
     - 0.32
     - 51
   * - AOUT falls, AIN high and RIN low
     - ROUT rises, AIN falls
     - 0.32, 0.46
     - 48, 43
   * - RESET_B falls, stage full
     - AIN falls, ROUT falls, LT rises
     - 0.18, 0.21 to 0.23, 0.42 to 0.43
     - 13, 16, 58
   * - RESET_B rises with RIN high, AOUT low
     - LT falls, AIN rises, ROUT rises
     - 0.29, 0.44, 0.51
     - 31, 58, 68

At ss 100 C the slowest edge was AIN rising behind the LT pulse: 1.56 ns at
1.6 V and 18 us at 0.4 V.

Note that at 0.4 V AIN can fall at its pin before ROUT rises at its pin
(43 against 48 us in the table), because AIN falls through one nfet of its
NOR and ROUT rises through two hvt pfets in series. Inside the cell the
order holds: ``xa`` is cleared only through ``xb``, which falls first. A
sender that sees AIN fall and requests again finds LT low (``b`` is high),
so the new request waits as in the graph and the word in the latch is
safe.

An earlier form of the schematic set ``xa`` through ``xb``, as it clears
it. In the waiting-request case the input C-element then rose as fast as LT
did, and LT never crossed mid-supply at either supply, so the latch would
have acknowledged a word that it never let in. The set path through LT
fixes this and gives the pulse in the table (0.33 ns at 1.8 V, 58 us at
0.4 V).

The Verilog model ``cells/lctl_1.v`` starts at x and leaves AIN, ROUT and
LT at x until RESET_B is low or an input vector sets them. Its ``specify``
block is empty until the Liberty exists. ``tests/test_lctl.py`` walks it in
Icarus through every sequence of 20 environment moves that the four-phase
protocol allows from reset (10946 sequences, 240812 steps), checks every
step against the graph, and watches the protocol on both channels and the
latch rule above. A planted bug in which LT follows AIN alone must fail the
walk, and does. With RESET_B held high every output stays at x.

Open items
----------

- Layout, LVS, extraction and Liberty are not done. The RIN to ROUT arc is a
  two-row arc of the statetable (RIN to AIN, then AIN to ROUT), which the
  characterisation's one-row edges do not yet follow.
- The hold bench (``hold_lctl_1``) is not written. Its cases are the table
  of stable states above, probed on ``xa`` and ``xb``. The schematic fails
  that row in the state AIN = 1, ROUT = 0 with RIN = 0, where ``xa`` floats.
- The shortest LT pulse must be held against the minimum open time of the
  block's latches (``sky130_fd_sc_hd__dlxtp_1``), and LT's drive against a
  word of them. Neither is checked yet.
- The sizes are a first choice from c2rn_1 and c2_1, with no study of delay,
  leakage and energy against a kit reference. Only tt was simulated, not ss.
