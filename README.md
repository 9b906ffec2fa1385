# interlockcells

interlockcells is a library of asynchronous handshake cells for SkyWater 130 nm. The cells are double height (5.44 um, two sky130_fd_sc_hd rows) on their own 0.46 um SITE, so they are placed in dense sky130_fd_sc_hd blocks beside the kit's cells and taps. They are meant for four-phase bundled-data pipelines that run from 1.8 V down to the sub-threshold region. The library is characterised and checked at 25 C (tt) and 100 C (ss) only. c2wk_1 is not written at -40 C, at tt or ss, at the corner supply or at 0.4 V, and the test pipeline stalls there. Every cell is drawn by our Python generators on gdsfactory, checked against a hand-written CDL schematic and characterised by our own ngspice runs on the extracted netlist.

| Cell | Function |
|---|---|
| c2_1, c2_2 | Van Berkel two-input C-element, at single and double output strength |
| c2wk_1 | static C-element held by a weak feedback inverter |
| c2rn_1 | symmetric static C-element with an active-low reset to Y = 0 |
| c2p_1 | asymmetric C-element, B takes part only in the rise of Y |
| mutex2_1 | two-way mutual exclusion element with a metastability filter |
| lctl_1 | four-phase latch controller after Furber and Day |
| pulsegen_1 | pulse generator whose width rises with a control voltage (VCTL), with a timeout |

The library also contains PCells for a fingered FET, a tap strip, a guard ring, an li1-to-met2 via stack and a parallel-compensated MOS capacitor.

## Running the flow

```
make          # rebuilds every cell and its LEF, runs versus_maj3, versus_o21a and the Table I comparison, routes and checks the test pipeline, prints a summary
make test     # rebuilds cells, Liberty and the routed block, prints signoff/pending, runs pytest and signoff
```

These two commands are the whole set-up: each makes the project venv when it is missing. `make test` ends with the wall time of each stage (venv, cells, extraction, characterisation, block, pytest, signoff), and pytest lists its ten slowest tests. `make lib` characterises the extracted cells at tt and ss and writes Liberty and Verilog `specify`, with one ngspice process for each cell and corner (more when there are more CPUs than those), sized by the CPUs that the process may use, and `make block` runs ORFS on the test pipeline into `build/block/` on every core that `nproc` gives.

`make test` runs `signoff run signoff/interlockcells.toml` on what it has just built and fails when signoff fails. signoff is a tool the project needs. It is installed on the machine and is not part of this repository.

Only a last line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that every check that failed is on the pending list in `signoff/pending`, where each row gives its reason.

## Requirements

| Requirement | Use |
|---|---|
| Python 3.11 | the venv made by `make venv`, with gdsfactory 9.45.0 (the newest release for Python 3.11) and every other package pinned in `constraints.txt` |
| SkyWater sky130A PDK | under `$PDK_ROOT` |
| Magic 8.3, netgen, KLayout 0.30 | DRC, extraction and LVS |
| ngspice 45 | characterisation and testbenches |
| Yosys, Icarus Verilog | reading the Liberty and simulating the Verilog models |
| OpenROAD-flow-scripts (`$FLOW_HOME`), OpenROAD, OpenSTA | the routed block and its timing |
| signoff | the sign-off command, installed on the machine |

The tools must be on PATH.

## Layout of the repository

| Folder | Contents |
|---|---|
| `interlockcells/tech/` | layer map, wire, via and device rules read from the PDK, cross-sections for li1, met1 and met2 |
| `interlockcells/pcells/` | the PCells |
| `interlockcells/template.py` | the double-height frame |
| `interlockcells/cells/` | one layout generator for each cell family |
| `cells/` | hand-written CDL schematic and Verilog model of each cell |
| `lef/` | committed LEF of the cells and of the SITE `interlockdbl` |
| `interlockcells/characterise/` | the characteriser (statetables, deck writer, job runner, measurements) and the runner of benches outside signoff |
| `interlockcells/views/` | LEF and Liberty writers, Verilog `specify` from Liberty |
| `lib/` | committed Liberty at tt (1.8 V, 25 C) and ss (1.6 V, 100 C) |
| `benches/` | ngspice testbenches for the specification's rows (versus_maj3, versus_o21a and mutex_race so far) and the Table I comparison (table1) |
| `block/` | the test pipeline: structural Verilog, ORFS configuration, SDC, pdngen row scripts, testbench, pin access and matched delay scripts |
| `signoff/` | signoff configuration, the locked limits and the pending list |
| `tests/` | pytest, with inputs the project writes in `tests/cases/`, files taken from elsewhere in `tests/fixtures/` and planted-fault patches in `tests/faults/` |
| `doc/` | design notes and the design review |

## Status

Characterisation runs one ngspice process for each cell and corner, which loads the models once and sets each of its points by `alter`. On 2 CPUs it takes 0.18 s of ngspice CPU a transient point, model loading included, against 1.07 s for the earlier sweep of one process an edge (both measured one after the other on the same machine; see Budgets in the characterisation note). Its max step follows the library's fastest output edge and is held to the reference step by a test on a committed run.

c2_1, c2p_1 and c2rn_1 are drawn by one c2 family generator (`interlockcells/cells/c2.py`), 6 sites (15.01 um2), 5 sites (12.51 um2) and 7 sites (17.52 um2) wide, and pass drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and rebuilt in signoff at tt and ss; see `doc/c2_1.rst`, `doc/c2p_1.rst`, `doc/c2rn_1.rst` and `doc/characterisation.rst`. c2rn_1's RESET_B has its delay arcs and a minimum pulse width in the Liberty, taken with Y at its max_capacitance because the reset needs longer into a larger load. The core widths (0.42 um in c2_1, 0.55 um nfets and 0.84 um pfets in c2p_1, 0.50 and 0.55 um in c2rn_1) come from a width study at tt, ss and 0.4 V (`make widths`), and c2p_1 now comes within 1.2% of sky130_fd_sc_hd__o21a_1 fed back at ss 0.4 V in delay and leakage, where it was three times slower. Their Liberty is a statetable model characterised on the extracted netlist, and `cells/*.v` take their `specify` delays from it. Beside sky130_fd_sc_hd__maj3_1 with its output fed back, c2_1 is faster and takes less energy at 1.8 V and 0.4 V, and it is 1.50 times larger. Two planted faults swap c2p_1's inputs, in the layout's labels (caught by lvs) and in the generator and schematic together (caught by logic).

c2_2 is c2_1 with a two-finger output inverter, drawn by the same generator through its drive parameter, 7 sites (17.52 um2), with a Liberty whose loads run to twice c2_1's (`doc/c2_2.rst`). c2wk_1, the C-element held by a weak feedback inverter, is sized by a DC contest of its writing stacks against its keeper at 0.4 V (`python -m interlockcells.characterise.keeper`): two series pairs of 0.55 um hvt fingers and a keeper of four 0.42 um devices in series on each side give the writing stack 2.93 times the keeper's current at tt and 4.07 at ss in the worst write. It is 6 sites (15.01 um2), drawn by `interlockcells/cells/c2wk.py`, and is written down to 0.14 V at tt and ss; it is not writable at the skewed sf and fs corners, at 0.4 V and at sf 1.8 V, nor at -40 C (see `doc/c2wk_1.rst`). mutex2_1 is 6 sites (15.01 um2): a cross-coupled NAND latch with a Seitz filter, whose two halves are one drawing turned through 180 degrees (`doc/mutex2_1.rst`). All six cells pass drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and rebuilt in signoff at tt and ss, and every state of each holds within 1.02% of the supply for 50 ms at 0.4 V (`doc/retention.rst`).

The test pipeline (`block/`, `doc/block.rst`) places and routes every built cell among the kit's cells through ORFS, with 0 route violations, at least 3 access points on every pin of our cells and a clean routed check in signoff. Each stage's controller is a c2rn_1, which is also the block's only reset. c2p_1 admits each stage's request only once its matched delay has drained and launches the request to the next stage. A mutex2_1 merges two input channels in front of the lanes, and the acknowledge join of the four lanes is a c2_1, a c2wk_1 and a c2_2 at its root, which drives the merge. The token testbench drives both channels with their own random waits and checks each channel's tokens in order, also with a consumer that stalls, where the block must hold exactly 2 tokens.
