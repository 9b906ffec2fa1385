Characterisation
================

Every cell is characterised on the netlist that ``signoff extract`` writes
(``build/extracted/<cell>.spice``), with the kit's models from
``libs.tech/combined`` and at the corners of the specification. The Liberty
follows the kit's conventions, so OpenSTA can mix both libraries: time in ns,
capacitance in pF, leakage in nW, energy in pJ, delay at 50% of the supply,
slew from 20% to 80%, a straight ramp driver whose full swing takes the slew
divided by 0.6, and a 7 by 7 grid of input slew (0.01 to 1.5 ns, the kit's
points) and load (0.5 fF to 155.6 fF, the loads of the kit's maj3_1, whose
output stage matches c2_1's). A cell whose output is stronger than c2_1's
takes these loads times its drive, which is set per cell in ``DRIVES``
(``interlockcells/characterise/deck.py``): c2_2, at drive 2, is tabled from
1.0 to 311.3 fF, with ``max_capacitance`` at its largest load.

``make lib`` runs ``python -m interlockcells.characterise`` over the cells and
writes ``build/lib/<corner>/interlockcells__<corner label>.lib``. ``make
lib-commit`` copies them to ``lib/``, and signoff's rebuilt check holds the
two equal within 1%.

Function and side states
------------------------

Each cell's function is one statetable in
``interlockcells/characterise/function.py``, and the Liberty's ``statetable``
is written from it. The characteriser derives everything else from the table:

- the stable pairs of input vector and stored outputs, reached from a vector
  that sets the state whatever it was at power-up, one input change at a
  time,
- the delay arcs: every single input edge out of a stable pair that moves an
  output, with its side state (the other inputs and the stored outputs),
- the quiet edges: every input edge that leaves every output as it is.

An arc is characterised at every side state that the statetable allows, and
each grid point keeps the slowest, as signoff's arcs check expects. For c2_1
each arc has exactly one side state (A rises with B = 1 and Y = 0, and so on),
so no ``when`` is needed on its timing groups.

Two outputs
-----------

A function has a tuple of outputs, and its state is the tuple of their
levels. A statetable row gives the inputs, the state it applies to and the
next state, a letter a pin, as in Liberty: ``L``, ``H`` and ``-`` for inputs
and state, ``L``, ``H``, ``N`` (hold) and ``X`` for the next state. A single
output cell has ``-`` as its state column, and its internal node keeps the
name ``IQ``. With two outputs each has its own (``IG1``, ``IG2``).

mutex2_1 stores both grants:

.. code-block:: text

   statetable ("R1 R2", "IG1 IG2") {
       table : "L L : - - : L L, \
           H L : - - : H L, \
           L H : - - : L H, \
           H H : H L : N N, \
           H H : L H : N N, \
           H H : L L : X X, \
           H H : H H : X X";
   }

With both requests high, the state with no grant is reached only when both
rise together, and the latch may resolve either way, so the table leaves it
as ``X``. OpenSTA and Yosys read the table with no warning. The characteriser fails a table whose ``X`` can be reached by one
input change from a stable pair, and so never simulates it. The five stable
pairs are no grant with no request, each grant with its own request, and
each grant held with both requests high.

Each output gets its own arcs. When R1 falls with R2 high and G1 granted,
the grant hands over: G1 falls and G2 rises in one edge, which is a side
state of R1 to G1 fall (beside R2 low) and the only one of R1 to G2 rise. So
G1 has timing groups from R1 (positive unate) and from R2 (negative unate,
rise only), and G2 likewise. An edge that switches two outputs gives each of
their energy tables half of its energy, so that a power tool, which adds the
``internal_power`` of both, counts it once. The delay tables still take the
slowest side state at each point.

Stimulus and measurements
-------------------------

A transient starts at a forcing vector, takes the side inputs to their values
one edge at a time, each with a 50 ps ramp and a settle of 1 ns plus 100 ns
per pF of load, and then drives the measured edge. mutex2_1 settles at
400 ns per pF, because its grants pull up through two 0.42 um pfets in
series (on the schematic at ss, G1 rises in 9.5 ns at 155.6 fF and is within
1% of its rail 26 ns after the request). The load term is divided by the
cell's drive, so c2_2 settles at 50 ns per pF. Every output is loaded by a
capacitor of the point's load, as in signoff's own runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Taken as
   * - delay, transition
     - 50% crossings of input and output, and the output's 20% and 80%
       crossings
   * - output energy (``internal_power`` of Y)
     - supply energy (VPWR and VPB) from the input edge until the last
       output that switches is within 1% of its rail plus its transition,
       less the leakage of the state before the edge times the window, and
       less the charge that the loads take from the supply on rising outputs
       (C V times each output's rise within the window)
   * - input energy (``internal_power`` of A and B)
     - the same on quiet edges, over the ramp and 1 ns after it, one group per
       side state with its ``when``
   * - pin capacitance
     - the input source's charge over the swing at a slew of 0.122 ns,
       largest over the side states of each edge; ``capacitance`` is the mean
       of rise and fall
   * - leakage
     - an operating point for each stable pair, with the output and storage
       nodes set by ``.nodeset``, from VPWR and VPB; the run fails if the
       point settles in the other state

Leakage is taken from operating points and not from a transient, because a
bridge midpoint that floats is pumped past the rails when the output switches
and its recovery current lasts for microseconds.

Runs
----

Loading the model library is the largest fixed cost of a run, about 10 s
against 0.1 to 0.5 s for a transient point. So one ngspice process takes every
point and operating point that one cell needs at one corner, and loads the
models once. Each point is set by ``alter`` of the load capacitor and of the
``pwl`` vector of every input source, which needs no ``reset`` and no parse.
The operating points for leakage come last, each after ``alterparam`` and
``reset``, because ``reset`` takes back every ``alter``. Each process has
``set num_threads=1`` and a run folder of its own under
``build/characterise/<cell>_<corner>_<share>/``.

A process pool runs as many workers as there are CPUs that the process may
use (``os.sched_getaffinity``, which follows ``taskset``, where
``os.cpu_count()`` does not). While there are fewer (cell, corner) groups
than workers, each group is split into shares that take its points in turn,
and every share runs the operating points, whose leakage is the energy
baseline of its edges. The Liberty does not depend on the split: runs on 2
and on 6 workers (4 and 8 processes) gave identical files.

Every point is checked against its request before a figure is read from it,
so that an ``alter`` that did not take effect cannot pass as a point:

- the measured input crosses half the supply at the requested time with the
  requested 20-80% slew, within 0.1% of the ramp,
- the load of each output, measured from its own current (``@cload_y[i]``)
  as charge over the output's excursion, is within 1% of the request where
  the output switches and within 25% where it holds. A quiet edge moves the output by 0.04 to 0.7 mV,
  where the measured load of c2_1 and c2p_1 read up to 5.9% off (0.03% on
  switching edges), and the grid's loads are 2.6 times apart,
- no point gives exactly the figures of the point before it.

Every transient is bounded by ``stop after 100000`` timepoints. A run that
stops there, an ngspice error line, an ngspice that exits with an error or
dies, a deck that does not reach its last line (``share done``), a file that
is missing or garbled, a crossing that is not found, an output that has not
settled and a worker process that dies each fail the run with the deck's
name, and no figure is written as a zero. All runs use the gmin of
``[spice] options`` (1e-15 S).

The leakage states are taken once more at a tenfold lower gmin (1e-16 S),
with ``option gmin`` after the first pass in the first share of each group,
and written beside the others in ``build/characterise/leakage_gmin.txt``.

The characteriser ends with a line that gives the processes, the workers,
the transient points and the ngspice processes' own CPU time (``getrusage``
of the children, user and system) over the points, model loading included.

Max step
--------

Delays and slews are read by linear interpolation between timepoints, and
the input ramp is exact because ngspice steps on every ``pwl`` corner. So the
step must follow the output's own edge. A linear read of an RC edge is off by
about (step / edge)^2 / 6 of the edge, so ten steps an edge keep a crossing
within 0.2%. The rule takes the fastest output edge of the library at each
load, a 20-80% time of 25 ps at no load and 4 ns a pF more (mutex2_1's
grant fall at tt, 28.0 ps at 0.5 fF, and c2p_1's fall, 0.27 ns at 60 fF; it
was c2p_1's 28.9 ps at no load before the mutex, and c2_1's 30 ps before the
family was sized), and steps a tenth of it. A cell of higher drive has edges that much faster per pF, so its load
term is divided by the drive. The input charge needs the ramp itself
resolved, so the step is also at most a fifth of the ramp, and never below
0.5 ps. The reference step of the first Liberty was the ramp over 20 (at least
0.5 ps), at most 2 ps plus 50 ps a pF.

``tests/test_step_reference.py`` holds the rule to the bounds that the
Liberty needs, on a committed case (``tests/cases/characterise/
step_reference.txt``, written by ``make step-reference``): the whole 7 by 7
grid of one arc of each cell (c2_1 A rise with B = 1, c2_2 A fall with
B = 0, c2p_1 B rise with A = 1, c2rn_1 RESET_B fall with A = 1 and B = 0)
at both corners, run at the reference step and at the rule's. c2_2's arc is
a fall, its fastest edge, over twice c2_1's loads. Every
delay and slew must lie within 0.5% (or 0.2 ps) of the reference, and every
energy and capacitance within 1%. A third run at a step too coarse (half the
ramp, at most 30 ps plus 1.5 ns a pF) must break the bounds, and it does. The
same file checks that no transition in the committed Liberty is faster than
the edge that the rule assumes, so a faster cell cannot slip under it.

.. list-table:: The rule against the reference step, largest difference over 392 points (``make step-reference`` on the change that added c2_2 and c2wk_1, with the 25 ps edge)
   :header-rows: 1

   * - Figure
     - Bound
     - Rule's step
     - Too coarse a step
   * - delay
     - 0.5% or 0.2 ps
     - 0.135%
     - 3.2%
   * - transition
     - 0.5% or 0.2 ps
     - 0.371%
     - 26.1%
   * - energy
     - 1%
     - 0.58%
     - 8.8%
   * - capacitance
     - 1%
     - 0.51%
     - 3.4%

mutex2_1 has no arc in the case. Its reference run at the 0.5 ps step of the
smallest ramp needs more than the 100000 timepoints that bound a transient
at the largest load, because its grants settle over 62 ns there. c2wk_1 has
no arc in the case either; none was tried.

Four times the reference step everywhere, as first tried, kept delays within
0.22% but left transitions 1.9% off at small loads, where its ceiling was too
coarse for a 33 ps edge. Energy was up to 10% off at the largest load
because the old baseline, the supply power in the 0.1 ns before the edge,
carried the trapezoidal rule's ringing from the last edge, multiplied by a
window of tens of nanoseconds. The baseline is now the leakage of the state
from its operating point (picowatts, against femtojoules of energy), and the
load's charge is taken as far as the output has risen within the window.

Minimum pulse width
-------------------

A pin with a level that forces the state, while the other inputs can set
both states with it inactive, gets a minimum pulse width to that level.
``interlockcells/characterise/pulse.py`` derives the pins and the start
states from the statetable: for c2rn_1 that is RESET_B low, from the two
stable pairs with Y = 1 whose vector holds both states (A = 1, B = 0 and
A = 0, B = 1). c2_1 has no such pin, and A of c2p_1 forces Y low but the
other input cannot then set both states, so it has none either.

The pulse runs between the 50% crossings of straight ramps of the grid's
slew. A pulse shorter than its ramp turns back at its middle. It loads the
output with the grid's largest load, the output's max_capacitance, because
the width grows with the load and Liberty's pulse width has no load axis.
The output is read 10 ns after the pulse, and a reset counts when it is
nearer the forced rail. For each slew and start state a
bisection from 0.02 ns (which must not reset) to 5 ns (which must) runs to
a bracket ratio of 1.01. The Liberty takes 1.1 times the working end of the
bracket, worst over the start states, as a ``min_pulse_width`` timing group
on the pin with a ``fall_constraint`` table over the pin's slew. signoff's
arcs check simulates the width at the smallest load, where the cell resets
well short of the table, so its pulse comparison is listed under
``[models] differs``. The spec row ``c2rn_1_reset_pulse``
(``interlockcells/characterise/pulsecheck.py``) applies the committed
table's width at every slew, from every start state, at every grid load up
to max_capacitance, and fails when the output ends more than 10% of the
supply from the forced level.

The bisection runs in Python and sends each trial to one ngspice process a
cell and corner in pipe mode (``ngspice -p``), which loads the models once.
Every trial checks that the output held its state before the pulse, that the
measured width is within 0.1% of the request and that the output is within
10% of a rail when it is read. A bracket whose ends do not reset and hold,
an unparsed result, an error line, a time-out of 120 s and a missing case
fail the run. Each trial goes to ``build/characterise/<cell>_<corner>_pulse/
trials.txt`` and each bracket to ``build/characterise/pulse_width.txt``. The
pulse jobs run on the same pool as the shares and go in first, because each
is one process that cannot be split. On the change that moved the width
to the largest load the two pulse processes ran 384 trials in 141 s of
ngspice CPU, 0.37 s a trial with model loading, and the longer took 72 s of
wall time (``make lib`` on 8 CPUs, 172 s in all).

The width grows with the output load, because Y is both the output and the
feedback. On the same ``make lib`` c2rn_1's working ends at a 10 ps slew
were 0.569 ns at tt and 0.804 ns at ss at 155.6 fF, against 0.152 and
0.233 ns at 0.5 fF. The Verilog model's ``$width`` takes the table at the
specify grid point's slew (0.122 ns).

Budgets
-------

Both sweeps were run one after the other on the same machine, pinned
to two CPUs (``taskset -c 0,1``, 2 workers), on the netlists extracted from
the c2 family of main at 584092b, 980 transient points of c2_1 and c2p_1 at
tt and ss.

.. list-table::
   :header-rows: 1

   * - Sweep
     - ngspice processes
     - CPU time (s)
     - CPU a point (s)
     - Wall time (s)
   * - one process an edge, ``alterparam`` and ``reset`` a point, max step the ramp over 20
     - 52
     - 1046 (ngspice and the Python workers)
     - 1.07
     - 528
   * - one process a cell and corner, ``alter`` a point, the step rule above
     - 4
     - 176 of ngspice (196 with the Python workers)
     - 0.18 (0.20)
     - 103

The CPU times are ``getrusage`` of the children: the characteriser's own
summary line for ngspice, and a wrapper around the whole command for the
second figure of each sweep, which also counts the Python workers' reading of
the waveforms. Of the 176 s, about 40 s is loading the models four times.

Projection on 2 CPUs at the same cost a point:

.. list-table::
   :header-rows: 1

   * - Library
     - Transient points
     - CPU (s)
     - Wall on 2 workers (min)
   * - c2_1 and c2p_1 at tt and ss (measured)
     - 980
     - 176
     - 1.7
   * - eight cells at tt and ss
     - about 4000
     - about 720
     - about 6
   * - eight cells with a 0.4 V corner pair on top
     - about 8000
     - about 1440
     - about 12

The 0.4 V rows assume that the settle time and the step rule scale with the
corner's fastest edge, which is about a thousand times slower there, so that
a point takes as many timepoints as at 1.6 to 1.8 V. Neither scaling is built
yet.

Results
-------

Figures from ``make lib`` with the sweep above on the c2 family of main at
584092b (4 ngspice processes, 980 transient points, 103 s on 2 CPUs), read
from ``lib/``. Against the Liberty of the earlier sweep every delay and slew
moved by 0.35% at most, and the input energies of quiet edges at the slowest
slew by up to 20%, where the old baseline was taken. Delays are at a slew of 0.122 ns and a load of 8.8 fF
(grid point 3, 3), the point that the Verilog ``specify`` block takes.

.. list-table::
   :header-rows: 1

   * - Figure
     - c2_1 tt 1.8 V
     - c2_1 ss 1.6 V
     - c2p_1 tt 1.8 V
     - c2p_1 ss 1.6 V
   * - A to Y rise delay (ns)
     - 0.188
     - 0.279
     - 0.212
     - 0.316
   * - A to Y fall delay (ns)
     - 0.229
     - 0.356
     - 0.212
     - 0.316
   * - B to Y rise delay (ns)
     - 0.188
     - 0.279
     - 0.216
     - 0.329
   * - Y rise and fall transition (ns)
     - 0.148, 0.071
     - 0.206, 0.110
     - 0.148, 0.072
     - 0.208, 0.112
   * - capacitance of A, B (fF)
     - 3.26, 3.01
     - 3.18, 2.92
     - 1.81, 1.47
     - 1.76, 1.42
   * - output energy from A, rise and fall, 0.01 ns, 0.5 fF (fJ)
     - 8.4, 17.5
     - 6.8, 13.8
     - 9.2, 14.8
     - 7.4, 11.6
   * - leakage over the stable states (pW)
     - 2.67 to 8.31, mean 4.27
     - 5.11 to 11.7, mean 9.05
     - 2.67 to 8.32, mean 4.17
     - 5.43 to 11.4, mean 8.07

In c2_1, B gives the same delays as A within 0.3%, and the fall is slower
than the rise because ``x`` rises through two hvt pfets of 0.42 um in series.
In c2p_1, ``x`` rises through the single pfet of A, so its fall is faster
than c2_1's, and the rise through the nfet stack of A and B is slower. c2p_1
has no B to Y fall arc. Its B input drives one nfet and one pfet, against
two of each in c2_1, so its input capacitance is about half.

A path with only one edge, such as c2p_1's B to Y, is written into the
Verilog model as an edge-sensitive path, ``(posedge B => (Y +: B))``, with
the rise delay alone.

At 1e-16 S every leakage state of both cells read at most 0.56% lower than
at 1e-15 S, at both corners, so the figures are the devices' and not the
solver's. With c2rn_1 and mutex2_1 in the library (``make lib`` on the
change that added mutex2_1, ``build/characterise/leakage_gmin.txt``), the
largest move is 1.07%, on c2rn_1 with A = B = 1 under reset at tt
(2.764 against 2.734 pW). Every other state moved 0.56% or less, and
mutex2_1's 0.14% or less.

c2rn_1 came with the change that added its reset, and the family was sized
in the next one (0.55 / 0.84 um for c2p_1's core and 0.50 / 0.55 um for
c2rn_1's, see the c2_1 design note). On that change ``make lib`` took 2072
transient points and 384 pulse transients of the three cells at both
corners, 153 s on 8 workers, with the longer pulse process as the critical
path. The delays, reset arcs and pulse widths of c2p_1 and c2rn_1 are in
their design notes. The table above is from 584092b, before the sizing, and
its c2_1 columns still hold. c2rn_1's leakage
states read at most 1.07% lower at 1e-16 S than at 1e-15 S (A = B = 1 under
reset at tt, 2.76 against 2.73 pW), the only state of the library that moved
by more than 1%.

signoff's arcs check simulates the tables again at its own grid points and
passes at both corners. In the signoff run on this Liberty every delay and
slew lay within 0.4% of ngspice, the largest being c2_1's A to Y rise slew at
ss (2727 ps in the table, 2737 ps in ngspice).
