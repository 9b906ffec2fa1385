Design review
=============

The design review of the architecture worked concrete cases through the plan
before any layout was drawn, at the worst corner and with the kit's models, and
the plan was changed for each of its eight findings. The table gives each
finding with the test or run that covers it. Where the covering part is not
built yet, the row of the pending list that will carry it is named, and the
entry says "pending".

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 1
     - At 0.4 V a longer L does not weaken c2wk_1's nfet keeper, because the
       nfet's reverse short-channel effect makes it stronger up to about
       L = 1 um. No single keeper of L from 0.15 to 20 um lets the pull-up
       stack write the cell at tt 25 C or ss 100 C.
     - serious
     - c2wk_1 is sized before layout by a DC contest bench at 0.4 V (tt 25 C
       and ss 100 C) that needs twice the stack's current over the keeper's.
       The keeper is a series stack of minimum-L devices and the pull-up is
       parallel fingers. If no sizing fits in 29 sites, the hold row and the
       keeper fault stay pending with the measured contest, and the datasheet
       gives the lowest supply at which c2wk_1 can be written.
     - ``python -m interlockcells.characterise.keeper`` runs the contest. Two
       series pairs of 0.55 um pull-up fingers against a keeper of four
       0.42 um devices in series on each side give 2.93 times the keeper's
       current at tt and 4.07 at ss in the worst write, in 6 sites (c2wk_1
       design note); its hold row passes at 0.4 V.
   * - 2
     - nfet_01v8 has no model below W = 0.42 um, so W = 0.36 um stops ngspice
       at every L. A pfet_01v8_hvt of W = 0.42 um with L of 7 um or more stops
       at ss, and no bin covers L above 20.2 um.
     - serious
     - The limits are in the architecture's device table (Devices and sizing).
       The fingered FET PCell refuses every size without a working model with
       a ``ValueError`` that names the parameter and the limit. Runs of ngspice
       at ss on the combined models set tighter limits than that table below
       W = 0.55 um, and ``interlockcells/tech/devices.py`` uses these: nfet_01v8
       up to L = 18.8 um (20 um from W = 0.55 um), pfet_01v8_hvt up to
       L = 6.545 um, and no pfet_01v8_hvt of L from 0.36 to 0.60 um.
     - ``tests/test_fet.py`` (a case just past each limit, and the limit
       itself) and ``tests/test_models.py`` (an ngspice operating point for
       every device, W and L in ``cells/*.cdl`` at tt 25 C and ss 100 C). The
       PCell sweep schematics join the second test when the sweeps are built.
   * - 3
     - In a 1 ms hold at 0.4 V a dynamic C-element's storage node lost 36 to
       47% of the supply while its output inverter moved Y by under 5%, so a
       drift read at Y alone passes it. A c2wk_1 without its keeper contact
       passes the same way. The design review gives no gmin for this run, and
       at the lower gmin of finding 5 the node moves only about 25 mV.
     - serious
     - The hold figure is the largest drift over storage nodes and outputs.
       Storage nodes carry li1 labels in the top cell, so the bench can probe
       them under a layout fault.
     - Every storage node (``x``, and ``o1`` and ``o2`` of mutex2_1) carries
       its li1 label, and the hold benches probe it beside the outputs
       (retention note). The dynamic C-element in ``tests/cases/dynamic_c2``
       drifts 12 to 88% at 50 ms on ``x``, and c2wk_1 with its keeper's
       contact cut in the generator and the CDL drifts 37.9% at tt and
       99.96% at ss, so the ``c2wk_1_keeper_hold`` fault fails its hold
       row.
   * - 4
     - A race bench in fixed offset steps never comes within the 1 fs of the
       mutex's balance point where a bypassed filter shows its overlap. A cut
       and floating filter gives no grant at all, so the exclusion row passes
       it.
     - serious
     - The race bench bisects the offset to the balance point (to 1e-17 s)
       and judges the last, metastable runs, each covering 3 ms at 0.4 V. The
       cut and floating fault is caught by logic and the bypass fault by the
       exclusion row. The filter is sized against sub-threshold leakage.
     - ``benches/mutex_race.sp`` as ``[[bench]] mutex_race`` on the
       extracted cell, whose races span 9.4 ms at 0.4 V because the drawn
       latch resolves with a time constant of 172 us at tt (mutex2_1 design
       note). The faults ``mutex2_1_cut_design`` (logic) and
       ``mutex2_1_bypass`` (``spec:mutex2_1_exclusive``) are ``[[fault]]``
       entries.
   * - 5
     - ngspice's default gmin of 1e-12 S makes an off nfet of W = 0.42 um read
       0.42 pA at 0.4 V, against 0.016 pA at 1e-16 S. Every hold drift,
       leakage, mean current and timeout at 0.4 V would measure the simulator
       instead of the devices.
     - serious
     - gmin is 1e-15 S or below in every simulation, and the datasheet states
       it. Each leakage-driven figure is taken once more at a tenfold lower
       gmin to show that it does not move.
     - ``[spice] options`` in ``signoff/interlockcells.toml`` sets gmin to
       1e-15 S for every simulation, the characteriser's included. ``make
       lib`` takes every Liberty leakage state once more at 1e-16 S and
       writes both to ``build/characterise/leakage_gmin.txt``. The figures
       at 1e-16 S were 1.07% lower at most, on one reset state of c2rn_1, and
       0.56% at most elsewhere (see the characterisation note). The hold benches and the Table I bench were run again at
       1e-16 S (retention note). The timeout figures at 1e-16 S are pending
       with pulsegen_1 (``library:gmin:tenfold``).
   * - 6
     - A C-element's leakage depends on what it stores (maj3_1 fed back at
       A = 1, B = 0, ss 100 C leaks 7.4 pA storing 0 and 14.8 pA storing 1),
       so one value per input state cannot lie within 1.35 times of both.
     - moderate
     - Liberty gives leakage for every reachable pair of input state and
       stored state, with the stored output in ``when``.
     - The Liberty of c2_1 gives six leakage states at tt and ss, one for
       each stable pair of A, B and Y. signoff's arcs check simulates them
       again and passes (``make test``).
   * - 7
     - The sky130hd platform's PLACE_DENSITY of 0.60 is below the block's 70%
       utilisation, so global placement reports GPL-0302 and picks a density
       of its own.
     - moderate
     - ``block/config.mk`` sets PLACE_DENSITY to 0.80, so the density is
       stated.
     - The block run (``make block``), which passes signoff's routed check
       (see the routed block note).
   * - 8
     - signoff's lvs merges parallel devices before it compares sizes, so a
       FET drawn as two fingers of 2 um where four of 1 um were requested
       passes.
     - moderate
     - The project's own check reads Magic's unmerged extraction of each
       sweep cell and compares W, L, finger count and m per device with the
       request list. A fault that changes the finger count at constant total
       W must be caught by it.
     - Pending. The extraction check comes with the PCell sweeps, and its
       fault with ``library:fault:fet_fingers``.

Review of the plan changes after the first landing
--------------------------------------------------

The design review's section on the plan changes after the first landing
gives five more findings, numbered 9 to 13, and all five were taken into the
plan and the work items. This table gives what covers each now.

.. list-table::
   :header-rows: 1
   :widths: 4 46 50

   * - No.
     - Finding
     - Test or run
   * - 9
     - With its filter sources on VPWR, mutex2_1's bypass fault may stay
       under the 10% overlap limit.
     - The race on the extracted, bypassed layout gives 15.4 to 22.7%
       overlap at the four points, so the ``mutex2_1_bypass`` fault is
       caught by the exclusion row (mutex2_1 design note, Race bench).
   * - 10
     - The input edge into a hold kicks c2_1's ``x`` by 7 to 10.5% of 0.4 V
       for about a microsecond, so the drift window starts 20 us after it.
     - Each hold window starts 20 us after the last input edge (retention
       note), and ``tests/test_hold.py`` shows a 40 mV kick that recovers
       reading under 0.1%.
   * - 11
     - A model that starts at Y = 0 lets a block pass with its reset
       unconnected.
     - ``cells/c2_1.v`` starts at x, and ``tests/test_verilog_models.py``
       checks that Y is x until A equals B. The block's token run with RESET_B held
       inactive fails with an x on AIN and ROUT, and
       ``tests/test_block_simulate.py`` requires that failure.
   * - 12
     - The sketched fold of the c2 family has no li1 channel for the n1 to n2
       link at 5 sites.
     - The c2 family generator draws c2_1 at 6 sites and c2p_1 at 5, with
       the bridges in the lower half and the inverter in the upper half, so
       no bridge link crosses the pfet bands (``tests/test_c2_family.py``
       checks the widths, and signoff's drc, lvs and routed checks pass). A
       5-site c2_1 stays open (``library:area:c2_1``).
   * - 13
     - c2p_1 cannot hold Y = 1 at AB = 01, so a fixed list of holding
       vectors fails it.
     - The characteriser derives holding pairs from the statetable
       (``interlockcells/characterise/function.py``), and
       ``tests/test_characterise.py`` checks that an input taking part only
       in the rise has no fall arc and that A = 0 holds no Y = 1. The hold
       benches take their vectors from the same statetables
       (``tests/test_hold.py``).

Review of the plan changes after c2p_1 and the routed block
-----------------------------------------------------------

The design review's section on the plan changes after c2p_1 and the routed
block gives findings 14 to 18. All five were taken into the plan and the work
items, and this table gives what covers each now.

.. list-table::
   :header-rows: 1
   :widths: 4 46 50

   * - No.
     - Finding
     - Test or run
   * - 14
     - Widening the c2 core for speed at the slow corner raises its leakage
       there far more than its current, so a width study judged on delay and
       energy alone would pick the leakiest core.
     - ``make widths`` (``interlockcells/characterise/widths.py``) reports
       every arc's delay at the four points, every stable state's leakage,
       energy and input capacitance over the width grid, and the chosen
       widths were judged on all of them at once (the c2_1 design note,
       Core widths of the family). c2_1 keeps 0.42 um for that reason. The
       goals that the chosen widths miss are pending rows with their
       figures (``library:goal:*``, ``library:stretch:*``).
   * - 15
     - A back-pressure check that expects a fixed number of held tokens
       breaks when lctl_1 replaces the stage controllers, and a planted
       netlist patch loses its context when the stages are rewired.
     - The token testbench's stall run (``python -m
       interlockcells.block.simulate --stall``, with and without routed
       delays, in ``make block-check``) checks the held count exactly. The
       count is derived from the controllers in the block note and set in
       one place (``HELD`` in ``interlockcells/block/simulate.py``).
       ``tests/test_block_simulate.py`` has a count one short and one over,
       and the planted bug ``tests/cases/block_sim/delay_crossed_lanes.patch``
       passes the immediate run and fails the stall run.
   * - 16
     - versus_maj3 gives the mean of the rise and fall delays, and its
       0.4 V input edge is longer than the arc that a versus_o21a bench
       would measure.
     - versus_maj3 and versus_o21a print every arc at every side state,
       ``delay_ratio`` is the slowest ratio over them, and the input ramps
       are 50 ps and 5 ns, set apart from the phase. Two crafted runs per
       deck move the slowest arc from rise to fall and back
       (``tests/test_versus_maj3.py``, ``tests/test_versus_o21a.py``).
   * - 17
     - Under ``taskset -c 0,1`` Python's ``os.cpu_count()`` gives 8, so the
       characteriser started 8 workers on 2 CPUs and a cost taken as wall
       time times workers read four times too high.
     - The pool is sized by ``os.sched_getaffinity`` (``runner.workers``,
       checked by ``tests/test_characterise.py``), and the characteriser's
       summary line gives the ngspice processes' own CPU time from
       ``getrusage`` over the transient points. The 2-core figures are in the
       characterisation note (Budgets).
   * - 18
     - Magic extracts every p-tap and nfet body outside deep nwell as one
       substrate node, so a sweep schematic with one body net per point
       fails LVS at once.
     - Pending with the PCell sweeps (``library:pcell:*``), whose schematics
       take one substrate net.

Second review of the plan
-------------------------

A second review of the plan raised two cases against the hold benches (Cases
from a second review of the plan). Both hold for the plan as the architecture
states it (Benches and spec rows). The rule below went into the hold
benches, which the retention note describes.

.. list-table::
   :header-rows: 1
   :widths: 4 22 38 36

   * - No.
     - Case
     - Worked through
     - Status
   * - 1
     - One holding vector per stored state leaves half of a C-element's
       keeper untested.
     - In the Van Berkel C-element the stored state is kept through the
       bridge device and the input transistors on the side that agrees with
       Y, and AB = 10 and AB = 01 use different ones. A transistor that only
       the 01 path needs could be left out of both the schematic and the
       generator. LVS would still match, writes would go through the other
       branch, and a short logic run would pass on the floating node's
       charge. A bench that waits only at AB = 10 then passes hold_c2_1. In
       the same way a mutex2_1 grant waited out at R2 = 0 is driven by the
       input and is not held.
     - ``benches/hold_<cell>.sp`` holds every pair of state and vector that
       the statetable holds (retention note). Open for lctl_1
       (``library:review:hold_vectors``).
   * - 2
     - A 1 ms hold is too short for leakage to reveal a missing keeper.
     - The leak moves a storage node by far less than the 10% limit in 1 ms
       unless the node is much smaller than a real one (see the arithmetic
       below). A node with no keeper passes, and the dynamic C-element case
       would end as a listed miss. The design review reports about 25 mV in
       1 ms for that case at the lower gmin (gmin at 0.4 V), which agrees.
       The keeper contact fault of c2wk_1 has the same weakness.
     - The hold lasts 50 ms, and the dynamic C-element drifts 12 to 88% by
       then but under 8% in 1 ms (retention note). The keeper fault of c2wk_1
       drifts 37.9 to 99.96% in the 50 ms hold and is caught.

The arithmetic for case 2 uses the off current of an nfet of W = 0.42 um at
0.4 V from the design review (gmin at 0.4 V), which is about 0.016 pA at tt
and up to 0.048 pA at ss 100 C. The limit is 10% of 0.4 V, which is 40 mV.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - tt 25 C
     - ss 100 C
   * - Charge removed in 1 ms (Q = I t)
     - 0.016 fC
     - 0.048 fC
   * - Largest node that drifts 40 mV in 1 ms (C = I t / 40 mV)
     - 0.4 fF
     - 1.2 fF
   * - Drift of a 3 fF node in 1 ms (an inverter input with wiring)
     - 5.3 mV (1.3%)
     - 16 mV (4%)
   * - Time for a 3 fF node to drift 40 mV
     - 7.5 ms
     - 2.5 ms
   * - Largest node that drifts 40 mV in 50 ms
     - 20 fF
     - 60 fF

A storage node is several times larger than the 0.4 to 1.2 fF that 1 ms can
reveal, and c2wk_1's wide pull-ups add more. The net leak can also be smaller
than one nfet's where an off pull-up leaks against it. A hold of about 50 ms
leaves room for both.

The hold benches follow this rule:

- The hold is run for every pair of stored state and input vector for which
  the statetable says hold. For c2_1 that is Y = 0 and Y = 1, each at AB = 10
  and at AB = 01. For mutex2_1 it is each grant with R1 = R2 = 1. The bench
  prints the worst drift over all pairs.
- The hold lasts long enough that the dynamic C-element in ``tests/cases``
  drifts past 10% at tt and at ss. The length is set when the benches are
  built, at about 50 ms by the arithmetic above, with coarse steps through the
  hold to keep the run short.
- The limit stays at 10% of the supply. The drift is the largest over the
  whole hold, so a cell that passes a 50 ms hold has also kept its state for
  the 1 ms of the specification.
