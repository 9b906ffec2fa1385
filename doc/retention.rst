Retention
=========

Every state-holding cell has a hold bench, ``benches/hold_<cell>.sp``, that
writes each stored state through the cell's inputs at 0.4 V, sets a vector
that holds it and waits 50 ms. The bench prints the largest drift of any
output or storage node from its stored rail, in percent of the supply. The
rows ``hold_<cell>`` bound it at 10% at tt and ss.

Bench
-----

The decks are written by ``interlockcells/characterise/hold.py`` (``make
hold-benches``) from each cell's statetable in
``interlockcells/characterise/function.py``, and a test holds the committed
decks equal to the generator's output. No vector is typed into a deck.

A vector holds a state when the statetable's next state is that state and
the vector does not force it, that is, from some other state it would lead
elsewhere. Every reachable state is taken at every vector that holds it:

.. list-table::
   :header-rows: 1

   * - Cell
     - Stored states
     - Holding vectors
   * - c2_1
     - Y = 0, Y = 1
     - A B = 10 and 01
   * - c2p_1
     - Y = 0, Y = 1
     - A B = 10 only, because A = 0 drives Y to 0
   * - c2rn_1
     - Y = 0, Y = 1
     - A B = 10 and 01 with RESET_B = 1
   * - mutex2_1
     - G1 granted, G2 granted
     - R1 = R2 = 1

mutex2_1's idle state is held only at R1 = R2 = 0, which forces it, so it has
no hold copy.

Each pair of state and vector gets its own copy of the cell
(``xdut_<state>_<vector>``, for example ``xdut_y1_a1_b0``) with its own input
sources and 5 fF on each output. A copy starts at a vector that forces the
opposite state (for mutex2_1 the other grant), so the write must move the
cell. From there a breadth-first search over stable pairs, one input change
at a time, finds the shortest walk that writes the state and then reaches the
holding vector. The walks are two or three edges long, one edge a write
phase, and the last edge of every copy falls at the same time, ``thold``.

The bench probes every output and every storage node of ``function.py``
(``x`` of the C-elements, ``o1`` and ``o2`` of mutex2_1) by its schematic
name, ``v(xdut_<tag>.x)``. An output is judged against the rail of its
level, an inverted storage node against the other rail. A state that was not
written reads as its distance from the rail, up to 100%.

The last input edge kicks the storage node. On c2_1 at tt the edge moves
``x`` by 28 to 34 mV (7 to 8.4% of 0.4 V), and 20 us later it is 0.9 to
3.8 mV from the rail and still falling. That is not a loss of state, so each
window starts 20 us after ``thold``. The bench prints the largest drift from
there to 1 ms (``drift_1ms_pct``) and to 50 ms (``drift_pct``, the row's
figure), and both again for each copy (``drift_pct_y1_a1_b0``, and so on).
The wait is 50 ms because 1 ms does not show a missing keeper at 0.4 V (see
the dynamic C-element below).

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - input edge
     - 5 ns
   * - write phase
     - 500 us, five times the slowest settling to 1% of the supply (93 us,
       mutex2_1 at tt; ss at 100 C is faster)
   * - step after every input edge
     - at most 1 us for 20 us, set by the breakpoints of a flat source, so
       that the writes and the kick are resolved and a time point falls on
       the start of the window
   * - step through the hold
     - at most 20 us
   * - step bound
     - ``stop after 20000``, where a run takes about 2,900 time points
   * - threads
     - one (``set num_threads=1``)

The step plan was checked on c2_1 at tt against one run at a 1 us step
throughout (0.9461% against 0.9461%) and one at 50 ns to 2 ms (0.9487%).

A run is void when a copy or probe is missing (ngspice reports the vector,
and the copy's figure stays at 100%), when the step bound stops the
transient (``Error: the hold stopped at``), or when the 1 ms window holds
fewer than 10 time points. ``bench.read_figures`` and signoff both reject an
error line, and a figure that is not printed fails its row.

Tests in ``tests/test_hold.py`` run the deck's own control block on a
behavioural c2_1 (``tests/cases/hold/standin.sp``). A 40 mV kick that
recovers within a few microseconds reads under 0.1%, a lasting one of 41 mV
reads 10.25%, a stand-in that is never written reads 100%, and a copy
removed or a step bound reached voids the run.

Results
-------

Every figure below is from ``signoff sim signoff/interlockcells.toml
hold_<cell> --corner <corner>`` on commit 2af143f, at 0.4 V and gmin 1e-15 S,
except c2_2's and c2wk_1's, which are from the spec check of ``signoff run
signoff/interlockcells.toml`` on 8ddd14d.
signoff takes 2.3 to 3.5 s a run, and the project's runner
(``python -m interlockcells.characterise.bench hold_<cell> --corner <corner>
--vdd 0.4``), which loads the whole model library, 7.6 to 12.2 s.

.. list-table:: Drift in percent of the supply, largest over outputs and storage nodes
   :header-rows: 1

   * - Cell
     - Corner
     - Stored state
     - Holding vector
     - To 1 ms
     - To 50 ms
   * - c2_1
     - tt
     - Y = 0
     - A = 0, B = 1
     - 0.946
     - 0.946
   * - c2_1
     - tt
     - Y = 0
     - A = 1, B = 0
     - 0.932
     - 0.932
   * - c2_1
     - tt
     - Y = 1
     - A = 0, B = 1
     - 0.219
     - 0.219
   * - c2_1
     - tt
     - Y = 1
     - A = 1, B = 0
     - 0.226
     - 0.226
   * - c2_1
     - ss
     - Y = 0
     - A = 0, B = 1
     - 0.312
     - 0.312
   * - c2_1
     - ss
     - Y = 0
     - A = 1, B = 0
     - 0.313
     - 0.313
   * - c2_1
     - ss
     - Y = 1
     - A = 0, B = 1
     - 0.305
     - 0.305
   * - c2_1
     - ss
     - Y = 1
     - A = 1, B = 0
     - 0.309
     - 0.309
   * - c2_2
     - tt
     - Y = 0
     - A = 0, B = 1
     - 1.018
     - 1.018
   * - c2_2
     - tt
     - Y = 0
     - A = 1, B = 0
     - 0.987
     - 0.987
   * - c2_2
     - tt
     - Y = 1
     - A = 0, B = 1
     - 0.230
     - 0.230
   * - c2_2
     - tt
     - Y = 1
     - A = 1, B = 0
     - 0.240
     - 0.240
   * - c2_2
     - ss
     - Y = 0
     - A = 0, B = 1
     - 0.316
     - 0.316
   * - c2_2
     - ss
     - Y = 0
     - A = 1, B = 0
     - 0.318
     - 0.318
   * - c2_2
     - ss
     - Y = 1
     - A = 0, B = 1
     - 0.310
     - 0.310
   * - c2_2
     - ss
     - Y = 1
     - A = 1, B = 0
     - 0.315
     - 0.315
   * - c2wk_1
     - tt
     - Y = 0
     - A = 0, B = 1
     - 0.292
     - 0.292
   * - c2wk_1
     - tt
     - Y = 0
     - A = 1, B = 0
     - 0.762
     - 0.762
   * - c2wk_1
     - tt
     - Y = 1
     - A = 0, B = 1
     - 0.305
     - 0.305
   * - c2wk_1
     - tt
     - Y = 1
     - A = 1, B = 0
     - 0.025
     - 0.025
   * - c2wk_1
     - ss
     - Y = 0
     - A = 0, B = 1
     - 0.181
     - 0.181
   * - c2wk_1
     - ss
     - Y = 0
     - A = 1, B = 0
     - 0.473
     - 0.473
   * - c2wk_1
     - ss
     - Y = 1
     - A = 0, B = 1
     - 0.510
     - 0.510
   * - c2wk_1
     - ss
     - Y = 1
     - A = 1, B = 0
     - 0.220
     - 0.220
   * - c2p_1
     - tt
     - Y = 0
     - A = 1, B = 0
     - 0.478
     - 0.478
   * - c2p_1
     - tt
     - Y = 1
     - A = 1, B = 0
     - 0.078
     - 0.078
   * - c2p_1
     - ss
     - Y = 0
     - A = 1, B = 0
     - 0.071
     - 0.071
   * - c2p_1
     - ss
     - Y = 1
     - A = 1, B = 0
     - 0.035
     - 0.035
   * - c2rn_1
     - tt
     - Y = 0
     - A = 0, B = 1, RESET_B = 1
     - 0.003
     - 0.003
   * - c2rn_1
     - tt
     - Y = 0
     - A = 1, B = 0, RESET_B = 1
     - 0.129
     - 0.129
   * - c2rn_1
     - tt
     - Y = 1
     - A = 0, B = 1, RESET_B = 1
     - 0.066
     - 0.066
   * - c2rn_1
     - tt
     - Y = 1
     - A = 1, B = 0, RESET_B = 1
     - 0.002
     - 0.002
   * - c2rn_1
     - ss
     - Y = 0
     - A = 0, B = 1, RESET_B = 1
     - 0.020
     - 0.020
   * - c2rn_1
     - ss
     - Y = 0
     - A = 1, B = 0, RESET_B = 1
     - 0.045
     - 0.045
   * - c2rn_1
     - ss
     - Y = 1
     - A = 0, B = 1, RESET_B = 1
     - 0.085
     - 0.085
   * - c2rn_1
     - ss
     - Y = 1
     - A = 1, B = 0, RESET_B = 1
     - 0.056
     - 0.056
   * - mutex2_1
     - tt
     - G1 = 0, G2 = 1
     - R1 = 1, R2 = 1
     - 0.083
     - 0.083
   * - mutex2_1
     - tt
     - G1 = 1, G2 = 0
     - R1 = 1, R2 = 1
     - 0.083
     - 0.083
   * - mutex2_1
     - ss
     - G1 = 0, G2 = 1
     - R1 = 1, R2 = 1
     - 0.191
     - 0.191
   * - mutex2_1
     - ss
     - G1 = 1, G2 = 0
     - R1 = 1, R2 = 1
     - 0.191
     - 0.191

Every row is met at a ninth of its bound or less. In every copy the largest
drift falls within the first millisecond of the window, so the 1 ms and
50 ms figures are equal. It is on the storage node in every copy but one
(c2rn_1 at tt, Y = 1 at A B = 10, where Y moves 0.0019%).

Dynamic C-element
-----------------

The same bench, written from c2_1's statetable, runs on the dynamic
C-element of ``tests/cases/dynamic_c2`` (two series pfets and two series
nfets on ``x``, no keeper, 0.5 fF on ``x``) at 0.4 V, with the [spice]
options' gmin of 1e-15 S. The pytest case
``test_hold_bench_sees_the_dynamic_c_element_leak`` needs more than 10% on
``x`` at 50 ms for every state and vector. The figures are those it prints
(``pytest -s``) on commit ae2e70f.

.. list-table:: Drift of ``x`` in percent of the supply
   :header-rows: 1

   * - Corner
     - Stored state
     - Holding vector
     - To 1 ms
     - To 50 ms
   * - tt
     - Y = 0
     - A = 0, B = 1
     - 2.84
     - 42.0
   * - tt
     - Y = 0
     - A = 1, B = 0
     - 4.33
     - 41.5
   * - tt
     - Y = 1
     - A = 0, B = 1
     - 7.66
     - 16.3
   * - tt
     - Y = 1
     - A = 1, B = 0
     - 3.80
     - 23.3
   * - ss
     - Y = 0
     - A = 0, B = 1
     - 3.19
     - 12.2
   * - ss
     - Y = 0
     - A = 1, B = 0
     - 5.82
     - 14.5
   * - ss
     - Y = 1
     - A = 0, B = 1
     - 7.26
     - 87.7
   * - ss
     - Y = 1
     - A = 1, B = 0
     - 7.29
     - 84.4

The bench's figure is 42.0% at tt and 100% at ss, where Y = 1 is lost at the
output too. No copy reaches 10% within 1 ms, which is why the wait is 50 ms.

Lower gmin
----------

Each hold bench was run again at 1e-16 S with the project's runner
(``--gmin 1e-16``), on commit 2af143f, at 0.4 V.

.. list-table:: drift_pct in percent of the supply
   :header-rows: 1

   * - Cell
     - Corner
     - 1e-15 S
     - 1e-16 S
     - Change of drift_pct (%)
     - Largest change over the bench's figures (%)
   * - c2_1
     - tt
     - 0.9461
     - 0.9459
     - -0.02
     - -0.05 (drift_pct_y1_a0_b1)
   * - c2_1
     - ss
     - 0.3127
     - 0.3127
     - -0.02
     - -0.03 (drift_pct_y1_a0_b1)
   * - c2p_1
     - tt
     - 0.4781
     - 0.4780
     - -0.02
     - -0.05 (drift_pct_y1_a1_b0)
   * - c2p_1
     - ss
     - 0.0715
     - 0.0714
     - -0.01
     - -0.03 (drift_pct_y1_a1_b0)
   * - c2rn_1
     - tt
     - 0.1290
     - 0.1289
     - -0.08
     - -3.30 (drift_pct_y0_a0_b1_reset_b1)
   * - c2rn_1
     - ss
     - 0.0847
     - 0.0847
     - -0.04
     - -0.06 (drift_pct_y0_a0_b1_reset_b1)
   * - mutex2_1
     - tt
     - 0.0826
     - 0.0826
     - -0.10
     - -0.10 (drift_pct_g1_1_g2_0_r1_1_r2_1)
   * - mutex2_1
     - ss
     - 0.1913
     - 0.1913
     - -0.03
     - -0.03 (drift_pct)

Only two figures moved by more than 1%, both per-copy figures of c2rn_1 at
tt that are a few thousandths of a percent of the supply:
``drift_pct_y0_a0_b1_reset_b1`` went from 0.00263 to 0.00255 and
``drift_pct_y1_a1_b0_reset_b1`` from 0.00193 to 0.00190, changes of 0.3
and 0.1 uV. Every row figure moved by 0.1% or less.

The dynamic C-element's deck, run once at 1e-16 S through the same runner
functions (not a committed run), moved its 50 ms figures on ``x`` by -5.2 to
+0.6% (tt 15.4 to 41.1%, ss 12.0 to 87.9%) and its 1 ms figures by at most
1.7%. Every copy stays above 10%, so the loss is the devices' and not the
solver's.

Table I comparison
------------------

``benches/table1.sp`` runs the C-element styles of the paper's Table I side
by side at 0.4 V, tt 25 C. c2_1 stands for the Van Berkel column,
sky130_fd_sc_hd__maj3_1 with X fed back to C for the static Sutherland column
and the dynamic C-element in ``tests/cases/dynamic_c2`` (two pfets and two
nfets in series on its storage node, no keeper, 0.42 um devices, 0.5 fF on
the node) for the Dynamic column, and c2wk_1, held by a weak feedback
inverter, for the Martin column. c2_1, c2wk_1 and maj3_1 are the netlists
that ``signoff extract`` writes.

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
--vdd 0.4`` on commit 582fb8d, which took 8 s. The c2wk_1 column comes from
the same command once c2wk_1 was in the deck, which left the other three
columns unchanged. The rank among our cells (1 is the lowest) follows each
figure, and the paper's rank is among its four columns.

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
     - 4.486 (4)
     - 39.7 (3)
     - 3.721 (3)
     - 36.9 (2)
     - 3.121 (2)
   * - total energy (fJ)
     - 12.5 (1)
     - 1.174 (1)
     - 59.5 (4)
     - 2.991 (4)
     - 15.5 (3)
     - 2.461 (3)
     - 14.8 (2)
     - 2.077 (2)
   * - delay (ns)
     - 63.2 (2)
     - 19856 (1)
     - 101 (4)
     - 30543 (3)
     - 67.9 (3)
     - 44645 (4)
     - 45.4 (1)
     - 20949 (2)
   * - EDP (pJ ns)
     - 0.79 (2)
     - 23.3 (1)
     - 6.01 (4)
     - 91.3 (3)
     - 1.05 (3)
     - 109.9 (4)
     - 0.67 (1)
     - 43.5 (2)
   * - state retention
     - no
     - no (``test_hold_bench_sees_the_dynamic_c_element_leak``, Dynamic
       C-element above)
     - yes
     - see the hold rows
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
     - dynamic_c2, c2_1, maj3_1, c2wk_1
   * - delay, EDP
     - Van Berkel, Dynamic, Sutherland, Martin
     - dynamic_c2, c2_1, c2wk_1, maj3_1

For current and energy our order is the paper's. For delay and EDP the
paper puts Van Berkel ahead of the dynamic element, and we do not: c2_1 is
5% slower than dynamic_c2 (rise 21.0 against 19.4 us, fall 20.9 against
20.4 us). The dynamic element has six devices against c2_1's twelve, and its
storage node carries less than half the capacitance of x in c2_1 (1.45
against 3.20 fF in the hand calculation below), which makes up for its
smaller output pair. maj3_1 fed back is about twice as slow as c2_1, as in
the versus_maj3 bench. c2wk_1 draws the most, as the paper's Martin column
does, because every write fights its keeper, but it is faster than maj3_1
(rise 33.2 and fall 27.9 us), where the paper puts Martin last. Among the
styles that retain their state, c2_1 draws the least and is the fastest,
which is the paper's conclusion.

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
