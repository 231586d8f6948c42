CI budget
=========

CI runs ``bash .ci/run`` on a clean clone with an empty HOME and must end within 60 minutes on a
2-core machine. Each step of the plan has a budget, which is replaced by a timed run as its part
lands.

The times below come from ``.ci/run`` on a clean clone of commit 9d86499 (the latch issue), run
under ``taskset -c 0,1`` to hold it to two cores, with the steps of ``make test`` then timed one by
one in the same clone. The whole run took 318 s. The characterisation time is the one that
``.ci/run`` printed.

========================================  ==============  ===================================
Step                                      Budget          Timed (2 cores)
========================================  ==============  ===================================
installs (Debian make, PyPI packages)     3 min           9 s (everything already present)
layout and LEF                            1 min           0.6 s (five cells)
extraction of every cell                  2 min           3.1 s (``signoff extract``)
characterisation, tt and ss               10 min          185 s (xl_inv_1 7 s, xl_latq_1 185 s
                                                          at tt and 181 s at ss, side by side)
Verilog and datasheets                    1 min           2.2 s
routed block                              6 min           61 s (161 instances)
signoff run, library without the ROM      12 min          26 s (five cells and the block)
ROM logic check, tt and ss                12 min          not built yet
pytest                                    3 min           36 s
========================================  ==============  ===================================

The signoff run extracts every cell, runs both DRC decks, LVS, the abutment rows, the Liberty and
arcs checks, the switch4 bench at both corners and the routed block's DRC and LVS. Most of the
routed block's time goes to the flow's own make steps. Of the latch's characterisation at tt, the
36 setup and hold searches (13 transients each, at a step of at most 2.5 ps) took 115 s and the 50
delay runs 51 s, each part run alone on one core of this machine from the netlist of that commit.
The pip step installs nothing new on a machine that already has klayout, z3-solver and pytest, and
a machine without them will take longer than the 9 s shown. The sky130_fd_sc_hd
reference flow and the ROM access bench run in ``make compare``, outside CI.
