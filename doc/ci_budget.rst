CI budget
=========

CI runs ``bash .ci/run`` on a clean clone with an empty HOME and must end within 60 minutes on a
2-core machine. Each step of the plan has a budget, which is replaced by a timed run as its part
lands.

The times below come from ``.ci/run`` on a clean clone of commit 5eeceef (the slice issue), run
under ``taskset -c 0,1`` to hold it to two cores, with the steps of ``make test`` then timed one by
one in the same clone under the same two cores. The whole run took 579 s, and the steps timed one by
one add up to 639 s.

========================================  ==============  ===================================
Step                                      Budget          Timed (2 cores)
========================================  ==============  ===================================
installs (Debian make, PyPI packages)     3 min           0 s (everything already present)
layout, LEF, schematics and slice views   1 min           3 s (ten cells and four generated
                                                          testbenches)
extraction of every cell                  2 min           7 s (``signoff extract``)
characterisation, tt and ss               10 min          259 s (as printed by ``.ci/run``:
                                                          xl_inv_1 16 s, xl_foot_x1 44 s,
                                                          xl_head_x1 77 s and xl_latq_1 235 s
                                                          at the slower corner, two at a time)
Verilog and datasheets                    1 min           4 s
routed block                              6 min           68 s (222 instances)
signoff run, library without the ROM      12 min          206 s (ten cells, the block and three
                                                          faults)
ROM logic check, tt and ss                12 min          not built yet
pytest                                    3 min           92 s (532 tests)
========================================  ==============  ===================================

The signoff run extracts every cell, runs both DRC decks, LVS, the abutment rows, the Liberty and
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
231 s in the run of commit 38fe763 and 235 s here, so characterisation times on this machine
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
