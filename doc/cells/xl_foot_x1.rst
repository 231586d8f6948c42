.. written by python3 -m exlatt.views.datasheet

xl_foot_x1
==========

Foot of a footed dynamic gate, which pulls F low while CLK = 1 and precharges it while CLK = 0.

======  ========
Output  Function
======  ========
F       ``!CLK``
======  ========

Pins
----

====  =========  =====  =========  =========
Pin   Direction  Layer  C tt (fF)  C ss (fF)
====  =========  =====  =========  =========
CLK   input      li1    3.05       2.99
F     output     li1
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
is given. Leakage is the mean over the input states at the default gmin, so it is an upper bound
(see Characterisation).

=========================================  ====  ====  ====
Figure                                     Unit  tt    ss
=========================================  ====  ====  ====
CLK to F, rise delay                       ps    94.0  116
CLK to F, fall delay                       ps    47.8  65.9
CLK to F, rise transition                  ps    96.6  123
CLK to F, fall transition                  ps    36.3  49.3
CLK to F, internal energy, rise plus fall  fJ    7.39  6.37
CLK capacitance                            fF    3.05  2.99
Leakage, mean over input states            pW    256   1417
=========================================  ====  ====  ====

Specification
-------------

Testbenches that hold the cell are judged against these rows at every sign-off corner.

=========  ===========================================================  ==========
Row        Figure                                                       Limit
=========  ===========================================================  ==========
foot_r_on  on resistance from F to VGND, CLK at the supply, 50 mV on F  max 3 kohm
=========  ===========================================================  ==========
