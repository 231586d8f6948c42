CI budget
=========

CI runs ``bash .ci/run`` on a clean clone with an empty HOME and must end within 60 minutes on a
2-core machine. Each step of the plan has a budget, which is replaced by a timed run as its part
lands.

The times below come from ``.ci/run`` on a clean clone of commit 7cf3003 (the template issue),
run under ``taskset -c 0,1`` to hold it to two cores, with the steps of ``make test`` then timed
one by one in the same clone. The whole run took 22 s.

========================================  ==============  ===================================
Step                                      Budget          Timed (2 cores)
========================================  ==============  ===================================
installs (Debian make, PyPI packages)     3 min           9 s (everything already present)
layout, LEF, Verilog                      1 min           0.4 s (three cells)
extraction of every cell                  2 min           inside the signoff run below
characterisation, tt and ss               10 min          not built yet
routed block                              6 min           not built yet
signoff run, library without the ROM      18 min          12 s (three cells)
ROM access bench, tt and ss               6 min           not built yet
sky130_fd_sc_hd reference flow and bench  8 min           not built yet
pytest                                    3 min           1 s
========================================  ==============  ===================================

The signoff run extracts every cell, runs both DRC decks, LVS, the abutment rows and the switch4
bench at both corners. The pip step installs nothing new on a machine that already has klayout,
z3-solver and pytest, and a machine without them will take longer than the 9 s shown.
