.. written by python3 -m exlatt.views.datasheet

xl_and2_1
=========

Two-input AND.

======  ========
Output  Function
======  ========
X       ``A&B``
======  ========

Pins
----

====  =========  =====  =========  =========
Pin   Direction  Layer  C tt (fF)  C ss (fF)
====  =========  =====  =========  =========
A     input      li1    1.75       1.71
B     input      li1    1.79       1.75
X     output     li1
VPWR  inout      met1
VGND  inout      met1
====  =========  =====  =========  =========

Size
----

The cell is 2.3 x 4.08 um, an area of 9.384 um^2, as its LEF gives.

A picture of the layout is drawn into ``build/doc/cells/xl_and2_1.png`` by
``python3 -m exlatt.views.datasheet``, and is not committed.

Figures
-------

The figures are read from the xl12_tt_025C_1v80 and xl12_ss_100C_1v60 libraries at an input ramp of
60 ps from 20 % to 80 % of the swing and a load of 10 fF, by bilinear interpolation between the
table points. The transition values of these libraries are full-swing ramp times
(slew_derate_from_library 0.6), so the ramp is the index value 0.1 ns in their tables. The nearest
cell of the PDK is sky130_fd_sc_hd__and2_1. Its libraries hold 20 % to 80 % times
(slew_derate_from_library 1), so the same ramp is the index value 0.06 ns there. Output transitions
are given as 20 % to 80 % times in every column. The internal energy of an arc is the sum of its
rise and fall energy. Where an arc has several timing or power groups, the largest value is given.
Leakage is the mean over the input states at the default gmin, so it is an upper bound (see
Characterisation).

=======================================  ====  ====  ====  =========  =========
Figure                                   Unit  tt    ss    and2_1 tt  and2_1 ss
=======================================  ====  ====  ====  =========  =========
A to X, rise delay                       ps    175   268   165        293
A to X, fall delay                       ps    143   207   170        330
A to X, rise transition                  ps    124   175   112        183
A to X, fall transition                  ps    57.6  87.9  65.0       126
A to X, internal energy, rise plus fall  fJ    19.8  16.2  19.0       16.0
B to X, rise delay                       ps    178   277   169        304
B to X, fall delay                       ps    154   223   189        369
B to X, rise transition                  ps    124   175   112        183
B to X, fall transition                  ps    58.2  88.7  66.6       128
B to X, internal energy, rise plus fall  fJ    21.7  17.7  21.1       17.5
A capacitance                            fF    1.75  1.71  1.46       1.40
B capacitance                            fF    1.79  1.75  1.50       1.42
Leakage, mean over input states          pW    11.9  14.2  2.67       4091
=======================================  ====  ====  ====  =========  =========
