CI budget
=========

CI runs ``bash .ci/run`` on a clean clone with an empty HOME and must end within 60 minutes on a
2-core machine. Each step of the plan has a budget, which is replaced by a timed run as its part
lands.

The times below come from ``.ci/run`` on a clean clone of commit 03e9051 (the characterisation
issue), run under ``taskset -c 0,1`` to hold it to two cores, with the make targets of
``make test`` then timed one by one in the same clone. The whole run took 96 s.

========================================  ==============  ===================================
Step                                      Budget          Timed (2 cores)
========================================  ==============  ===================================
installs (Debian make, PyPI packages)     3 min           9 s (everything already present)
layout and LEF                            1 min           0.5 s (four cells)
extraction of every cell                  2 min           3.2 s (``signoff extract``)
characterisation, tt and ss               10 min          3.7 s (two cells with arcs or area)
Verilog and datasheets                    1 min           2.5 s
routed block                              6 min           52 s (108 instances)
signoff run, library without the ROM      12 min          20 s (four cells and the block)
ROM logic check, tt and ss                12 min          not built yet
pytest                                    3 min           7 s
========================================  ==============  ===================================

The signoff run extracts every cell, runs both DRC decks, LVS, the abutment rows, the Liberty and
arcs checks, the switch4 bench at both corners and the routed block's DRC and LVS. Most of the
routed block's time goes to the flow's own make steps, and its OpenROAD stages add up to about
7 s. The pip step installs nothing new on a machine that already has klayout, z3-solver and
pytest, and a machine without them will take longer than the 9 s shown. The sky130_fd_sc_hd
reference flow and the ROM access bench run in ``make compare``, outside CI.
