.. written by python3 -m exlatt.benches.vol --derive --run 900dfd9

Figures from ngspice runs on the netlists that signoff extracts, at commit 900dfd9. Each resistance
is taken with 50 mV across, the lattices' as the highest over their on vectors (the lattice
testbench), the chain's as a chain of three xl_switch4 tiles with the contact and arm resistance
between them (the pload testbench). The load's resistance is the supply over its current with X at
ground. X by division is VDD times the worst resistance over the sum of it and the load's.

=============================================  ====  ============  ============
Figure                                         Unit  tt_025C_1v80  ss_100C_1v60
=============================================  ====  ============  ============
xl_lattice_paper, highest on resistance        kohm  14.1          24
a chain of three xl_switch4 tiles, resistance  kohm  15.4          26.2
worst-case lattice resistance                  kohm  15.4          26.2
load resistance                                kohm  161           259
X by division                                  V     0.158         0.147
X over the chain (pload testbench)             V     0.182         0.174
static supply current with X low               uA    11.2          6.17
X over xl_lattice_paper at its weakest vector  V     0.165         0.159
=============================================  ====  ============  ============

The slowest corner is ss_100C_1v60, where the worst-case resistance is 26.2 kohm (a chain of three
xl_switch4 tiles). Against it a VOL of 0.3 V allows the load at most 11.5 uA with X low, and the
load draws 6.17 uA there. Every X above is at or below the stated VOL.
