.. written by python3 -m exlatt.views.datasheet

xl_inv_1
========

Inverter.

======  ========
Output  Function
======  ========
Y       ``!A``
======  ========

Pins
----

====  =========  =====  =========  =========
Pin   Direction  Layer  C tt (fF)  C ss (fF)
====  =========  =====  =========  =========
A     input      li1    2.42       2.37
Y     output     li1
VPWR  inout      met1
VGND  inout      met1
====  =========  =====  =========  =========

Size
----

The cell is 1.38 x 4.08 um, an area of 5.630 um^2, as its LEF gives.

A picture of the layout is drawn into ``build/doc/cells/xl_inv_1.png`` by
``python3 -m exlatt.views.datasheet``, and is not committed.

Figures
-------

The figures are read from the xl12_tt_025C_1v80 and xl12_ss_100C_1v60 libraries at an input ramp of
60 ps from 20 % to 80 % of the swing and a load of 10 fF, by bilinear interpolation between the
table points. The transition values of these libraries are full-swing ramp times
(slew_derate_from_library 0.6), so the ramp is the index value 0.1 ns in their tables. The nearest
cell of the PDK is sky130_fd_sc_hd__inv_1. Its libraries hold 20 % to 80 % times
(slew_derate_from_library 1), so the same ramp is the index value 0.06 ns there. Output transitions
are given as 20 % to 80 % times in every column. The internal energy of an arc is the sum of its
rise and fall energy. Where an arc has several timing or power groups, the largest value is given.
Leakage is the mean over the input states at the default gmin, so it is an upper bound (see
Characterisation).

=======================================  ====  ====  ====  ========  ========
Figure                                   Unit  tt    ss    inv_1 tt  inv_1 ss
=======================================  ====  ====  ====  ========  ========
A to Y, rise delay                       ps    118   157   96.1      135
A to Y, fall delay                       ps    63.2  87.8  65.7      109
A to Y, rise transition                  ps    119   165   92.1      139
A to Y, fall transition                  ps    51.7  75.7  51.7      96.7
A to Y, internal energy, rise plus fall  fJ    6.20  5.31  5.75      5.25
A capacitance                            fF    2.42  2.37  2.30      2.24
Leakage, mean over input states          pW    4.70  7.84  5.33      4026
=======================================  ====  ====  ====  ========  ========
