CI budget
=========

CI runs ``bash .ci/run`` on a clean clone with an empty HOME and must end within 60 minutes on a
2-core machine. Each step of the plan has a budget, which is replaced by a timed run as its part
lands.

The times below come from ``.ci/run`` on a clean clone of commit 2c37570 (the foot's precharge of F
and the charge-sharing testbenches of several sequences), run under ``taskset -c 0,1`` to hold it
to two cores. The whole run took 2409 s, nearly all of it ``make test``. The steps were not timed
one by one in this run. Where a step prints its own time, that figure is given, and otherwise the
figure of the run named in the row stands. The run of commit b79681c, before the charge-sharing
testbenches held several sequences, took 1345 s, that of commit 6359d7b 1018 s, that of commit
7b09f35 1104 s and that of commit ea47974 (the driver-row issue) 974 s.

========================================  ==============  ===================================
Step                                      Budget          Timed (2 cores)
========================================  ==============  ===================================
installs (Debian make, PyPI packages)     3 min           0 s (everything already present)
layout, LEF, schematics and testbenches   1 min           3 s at 5eeceef (ten cells and four
                                                          generated testbenches, now 26 cells
                                                          and 37)
extraction of every cell                  2 min           7 s at 5eeceef (``signoff extract``)
characterisation, tt and ss               10 min          225 s for 28 cell corners, two at a
                                                          time; as printed at the slower
                                                          corner: xl_latq_1 201 s, xl_head_x2
                                                          97 s, xl_head_x1 79 s, the others
                                                          less
Verilog and datasheets                    1 min           4 s at 5eeceef
routed block                              6 min           90 s at 3b330a7 (44 instances of the
                                                          netlist, now 48, with the repair steps
                                                          and clock tree)
signoff run, library without the ROM      12 min          not timed alone; its checks printed
                                                          spec 1281 s, arcs 554 s, logic 544 s
                                                          and faults 113 s (seven faults),
                                                          partly side by side, with the ROM's
                                                          slices
ROM logic check, tt and ss                12 min          not built yet for the array; the logic
                                                          check of the eight slices at both
                                                          corners added about 100 s to the
                                                          logic check (130 s to 231 s)
margins of the eight ROM slices           4 min           not timed alone; about 325 s in the
                                                          run of b79681c, when each slice's
                                                          charge-sharing testbench held one
                                                          sequence, where it now holds 8 to 16
pytest                                    3 min           700 s (1259 tests, four listed misses)
========================================  ==============  ===================================

The spec check grew from 547 s to 1281 s, because each charge-sharing testbench now runs one
transient for each of its sequences: 15 for ``xl_gate_paper`` and 8 to 16 for the ROM's slices,
89 at each corner in all, where there were 7. Each transient of the paper's gate took about 4 s on
one core of an otherwise loaded machine. The sequences run one after another in one ngspice
process, with the sources altered between them, because the same sequences as 14 copies of the
gate in one transient took three times as long. The logic and arcs checks ran beside the spec
check on the same two cores, so their times grew with its load. The margins of the ROM's slices
stay over their budget line of 4 minutes. The noise testbench, whose bisection runs 14
transients, and the 1 mV DC sweep of the switching point in each contention and noise testbench
take much of the rest. pytest grew from 421 s to 700 s, most of it in
``tests/test_keeper.py``, which recomputes the bounds of both heads on the charge-sharing
testbenches (420 s for that file with three others on eight cores of the working tree that became
commit 2c37570), and in ``tests/test_sharing.py``, which runs two decks of two sequences at tt. The ROM
slices' own tests take about 25 s, most of it signoff's drc and lvs of the four test slices and the
drc of two stacked slices.

pytest is over its budget line, as in the run of commit 9d4026d (233 s) and that of 3b330a7
(268 s), and stood at 320 s in the run of 6359d7b. In the run of 9d4026d the keeper test, which recomputes the keeper's bound on the
extracted gate at both corners, took about 105 s, the noise testbench's comparison at tt about
31 s and the pfet model check about 20 s (``pytest --durations``). ``tests/test_address_setup.py`` alone took 83 s on this change, because the walk now
raises the CLK low on some of its behavioural slices. The arcs check grew from 107 s to 173 s
with the six driver-row cells in the run of 3b330a7, and the spec check from 171 s there to 244 s
in the run of ea47974, with a second walk of the address-setup testbench at tt. In the run of
6359d7b the arcs check took 209 s with xl_head_x2 and xl_pload_1 added, and the spec check
223 s with their five new testbenches. The checks run side by side on two
cores, so each one's time also holds the others' load. The keeper sweep itself (``make
keeper``, 362 runs, about 26 minutes on eight workers for commit 49405dc) runs outside CI.

In the run of commit 5eeceef the signoff run extracts every cell, runs both DRC decks, LVS, the abutment rows, the Liberty and
arcs checks, the logic check of ``xl_gate_paper`` with its 48 vectors and of ``xl_slice_paper``
with its 80 at both corners (73 s for the check), the benches of the switch, the lattice, the foot,
the head, the gate and the slice at both corners and the routed block's DRC and LVS, and plants the
three exchanged-literal faults in copies of the project (25 s). The spec check took 179 s, most of
it the slice's address-setup testbench, whose sweeps and walk ran for 97 s at tt and 77 s at ss in
one ngspice process each (``signoff sim`` of the deck of commit 35ca182, both corners side by side
on an otherwise idle machine). The capture testbench takes about 10 s a corner. Most of the routed block's time
goes to the flow's own make steps. pytest grew from 39 s to 92 s, and the address-setup testbench's
runs on a behavioural slice take about 39 s of that.

In the run of commit f44e889 the latch took 254 s, against 213 s in the run of commit 3573165,
231 s in the run of commit 38fe763, 235 s in that of 5eeceef and 252 s in that of 9d4026d, so characterisation times on this machine
spread by about 20 %. Of the latch's characterisation at tt, the 36 setup and hold searches (13 transients each, at a step of at most
2.5 ps) took 115 s and the 50 delay runs 51 s, each part run alone on one core of this machine from
the netlist of commit 9d86499. The head's characterisation took 21.1 s at tt and 21.9 s at ss with
one core to itself (``taskset -c 0 python3 -m exlatt.characterize xl_head_x1 --corner CORNER`` in a
clean clone of commit 3573165), and its enable runs are long because the keeper alone charges X.
The pip step installs nothing new on a machine that already has klayout, z3-solver and pytest, and
a machine without them will take longer than shown.

The sky130_fd_sc_hd reference flow and the ROM access bench run in ``make compare``, outside CI.
The minimum-pitch sweep (``make pitch``, 153 DRC runs through signoff), the lattice synthesis
table and the mapping of the paper's function onto sky130_fd_sc_hd (``make hd-mapping``) also run
outside CI. The sweep took 212 s on 8 workers on a clean clone of commit a628375.
