.. written by python3 -m exlatt.views.datasheet

xl_foot_x1
==========

Foot of a footed dynamic gate.

======  ========  ==============
Output  Function  High impedance
======  ========  ==============
F       ``!CLK``  ``!CLK``
======  ========  ==============

Pins
----

====  =========  =====  =========  =========
Pin   Direction  Layer  C tt (fF)  C ss (fF)
====  =========  =====  =========  =========
CLK   input      li1    1.63       1.58
F     output     li1    0.948      1.04
VPWR  inout      met1
VGND  inout      met1
====  =========  =====  =========  =========

Size
----

The cell is 1.38 x 4.08 um, an area of 5.630 um^2, as its LEF gives.

A picture of the layout is drawn into ``build/doc/cells/xl_foot_x1.png`` by
``python3 -m exlatt.views.datasheet``, and is not committed.

Figures
-------

The figures are read from the xl12_tt_025C_1v80 and xl12_ss_100C_1v60 libraries at an input ramp of
60 ps from 20 % to 80 % of the swing and a load of 10 fF, by bilinear interpolation between the
table points. The transition values of these libraries are full-swing ramp times
(slew_derate_from_library 0.6), so the ramp is the index value 0.1 ns in their tables. Output
transitions are given as 20 % to 80 % times in every column. The internal energy of an arc is the
sum of its rise and fall energy. Where an arc has several timing or power groups, the largest value
is given. The energy of an input alone is that of its edges while no output switches. Leakage is the
mean over the input states.

==========================================  ====  ==========  ==========
Figure                                      Unit  tt          ss
==========================================  ====  ==========  ==========
CLK to F, fall delay                        ps    44.6        61.4
CLK to F, fall transition                   ps    35.7        47.5
CLK to F, internal energy, fall             fJ    -0.0165     -0.0131
CLK to F, disable delay                     ps    -23.7       -26.4
CLK alone, internal energy, rise plus fall  fJ    -0.0000510  -0.0000341
CLK capacitance                             fF    1.63        1.58
Leakage, mean over input states             pW    0           0
==========================================  ====  ==========  ==========

Specification
-------------

Testbenches that hold the cell are judged against these rows at every sign-off corner.

=========  ===========================================================  ==========
Row        Figure                                                       Limit
=========  ===========================================================  ==========
foot_r_on  on resistance from F to VGND, CLK at the supply, 50 mV on F  max 3 kohm
=========  ===========================================================  ==========
