Table I comparison
------------------

``benches/table1.sp`` runs the C-element styles of the paper's Table I side
by side at 0.4 V, tt 25 C. c2_1 stands for the Van Berkel column,
sky130_fd_sc_hd__maj3_1 with X fed back to C for the static Sutherland column
and the dynamic C-element in ``tests/cases/dynamic_c2`` (two pfets and two
nfets in series on its storage node, no keeper, 0.42 um devices, 0.5 fF on
the node) for the Dynamic column. c2_1 and maj3_1 are the netlists that
``signoff extract`` writes. The weak-feedback c2wk_1 of the Martin column is
not drawn yet, so its row reads as not built. Once its netlist exists, a run
fails until the deck instantiates it.

One pair of sources drives every cell, each into 5 fF and from a supply of
its own on VPWR and VPB. The inputs change in turn (A rise, B rise, A fall,
B fall), so B is always the later input and each output edge follows it, as
when a C-element waits for the later of two requests. Edges are 5 ns and each
phase is 418 us, the phase of the versus benches at 0.4 V. The cycle is run
twice and the second is measured, from the middle of the phase before its
first edge to the middle of the phase after its last (1671 us). The
transient is bounded at 10000 steps (it takes 1047) on one thread, with the
project's gmin of 1e-15 S. The figures are defined as follows:

- Delay is the mean of the output's rise (B rise, A = 1) and fall (B fall,
  A = 0), from B to Y at half supply. The paper gives one delay per cell and
  does not define it, and EDP needs a single figure, so we take the usual
  mean propagation delay. Both arcs are printed as well (``rise_ns``,
  ``fall_ns``).
- Energy is the supply voltage times the charge drawn from the cell's own
  supply over the cycle, with nothing subtracted. It holds the switching of
  the load and of every internal node, short-circuit current and the leakage
  of the four phases. The input gates are charged by the sources and are not
  in it.
- Mean current is the average of the cell's supply current over the same
  cycle, taken by a measure of its own.
- EDP is energy times delay, in the paper's pJ ns.

Results
~~~~~~~

The run was ``python -m interlockcells.characterise.bench table1 --corner tt
--vdd 0.4`` on commit 582fb8d, which took 8 s. The rank among the built cells
(1 is the lowest) follows each figure, and the paper's rank is among its
four columns.

.. list-table:: Paper's Table I and ours at 0.4 V
   :header-rows: 1

   * - Row
     - Dynamic, paper
     - dynamic_c2
     - Martin, paper
     - c2wk_1
     - Sutherland, paper
     - maj3_1 fed back
     - Van Berkel, paper
     - c2_1
   * - mean current (pA)
     - 31.3 (1)
     - 1.754 (1)
     - 138.9 (4)
     - not built
     - 39.7 (3)
     - 3.721 (3)
     - 36.9 (2)
     - 3.121 (2)
   * - total energy (fJ)
     - 12.5 (1)
     - 1.174 (1)
     - 59.5 (4)
     - not built
     - 15.5 (3)
     - 2.461 (3)
     - 14.8 (2)
     - 2.077 (2)
   * - delay (ns)
     - 63.2 (2)
     - 19856 (1)
     - 101 (4)
     - not built
     - 67.9 (3)
     - 44645 (3)
     - 45.4 (1)
     - 20949 (2)
   * - EDP (pJ ns)
     - 0.79 (2)
     - 23.3 (1)
     - 6.01 (4)
     - not built
     - 1.05 (3)
     - 109.9 (3)
     - 0.67 (1)
     - 43.5 (2)
   * - state retention
     - no
     - no, it loses its state in the hold bench's case on
       ``tests/cases/dynamic_c2``
     - yes
     - not built
     - yes
     - see the hold rows
     - yes
     - see the hold rows

.. list-table:: Ranking, lowest first
   :header-rows: 1

   * - Row
     - Paper
     - Ours
   * - mean current, total energy
     - Dynamic, Van Berkel, Sutherland, Martin
     - dynamic_c2, c2_1, maj3_1
   * - delay, EDP
     - Van Berkel, Dynamic, Sutherland, Martin
     - dynamic_c2, c2_1, maj3_1

For current and energy our order is the paper's. For delay and EDP the
paper puts Van Berkel ahead of the dynamic element, and we do not: c2_1 is
5% slower than dynamic_c2 (rise 21.0 against 19.4 us, fall 20.9 against
20.4 us). The dynamic element has six devices against c2_1's twelve, and its
storage node carries less than half the capacitance of x in c2_1 (1.45
against 3.20 fF in the hand calculation below), which makes up for its
smaller output pair. maj3_1 fed back is about twice as slow as c2_1, as in
the versus_maj3 bench. Among the styles that retain their state, c2_1 draws
the least and is the fastest, which is the paper's conclusion, though c2wk_1
is still to be added.

The absolute figures do not compare. The paper's delays are three orders of
magnitude shorter than ours, in a technology and at sizes that are not ours.
Its current and energy agree with E = V I t over a window of about 1 ms in
every column, where ours use the 1671 us cycle, so a mean current depends on
the phase length chosen and only its ranking carries over.

Cross-checks
~~~~~~~~~~~~

``tests/test_table1.py`` runs the bench once at tt 0.4 V and compares its
figures with a hand calculation and with the raw supply currents of the same
run.

The hand energy is C V^2 of the load and of the nodes that swing the full
supply once in the cycle (Y and x, and for maj3_1 X, C and a_27_47), plus
V times half the supply times the capacitance of the stack midpoints that
share charge with the storage node (n1 and p1 of c2_1, a_109_47, a_109_341
and a_421_341 of maj3_1, n1 of the dynamic element). The transient shows
these midpoints moving by 0.15 to 0.25 V. The node capacitances come from the
netlists: wiring from Magic's extracted capacitors, junctions and overlaps
from the tt model cards at zero bias, as in the versus_maj3 check, and the
gate over the channel at a third of Cox W L. Below threshold no channel
forms, and the gate sees its oxide in series with the depletion layer,
Cox (n - 1)/n with n of about 1.5. An operating point gives 0.155 fF over
the channel of a 0.42 by 0.15 um nfet between 0 and 0.4 V, against 0.175 fF
by this rule. With the whole of Cox, the hand figure lies 5 to 9% above the
bench.

The leakage bound is twice the energy drawn over the second half of every
phase, when the outputs have settled. Mean current is compared with the
charge integrated from the raw supply current over the cycle, divided by the
cycle's length.

.. list-table:: Cross-checks at tt 0.4 V
   :header-rows: 1

   * - Cell
     - C V^2 by hand (fJ)
     - bench energy (fJ)
     - ratio
     - leakage bound
     - Q / T from raw data (pA)
     - bench mean current (pA)
   * - c2_1
     - 1.963
     - 2.077
     - 1.058
     - 2.6%
     - 3.113
     - 3.121
   * - maj3_1 fed back
     - 2.240
     - 2.461
     - 1.099
     - 0.8%
     - 3.711
     - 3.721
   * - dynamic_c2
     - 1.118
     - 1.174
     - 1.050
     - 1.6%
     - 1.750
     - 1.754

The bench lies 5 to 10% above C V^2. The difference is the short-circuit
current of gates that move for tens of microseconds, the leakage (at most
2.6% of the energy by the bound) and the hand's round figures. maj3_1 has the largest excess, and it is the one cell
whose slow output also drives gates of its own stacks (C). The test accepts
a ratio of 0.95 to 1.3 and a leakage bound under 10%, and checks that the
hand figure without the load falls outside. The mean currents lie 0.25%
above Q / T and the energies within 0.8% of V Q from the raw data, against a
tolerance of 2%. A run at a tenfold lower gmin (1e-16 S) moved every delay,
energy and current by under 0.04%.
