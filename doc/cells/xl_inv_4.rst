.. written by python3 -m exlatt.views.datasheet

xl_inv_4
========

Inverter of four times the drive of xl_inv_1.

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
A     input      li1    9.26       9.05
Y     output     li1
VPWR  inout      met1
VGND  inout      met1
====  =========  =====  =========  =========

Size
----

The cell is 2.3 x 4.08 um, an area of 9.384 um^2, as its LEF gives.

A picture of the layout is drawn into ``build/doc/cells/xl_inv_4.png`` by
``python3 -m exlatt.views.datasheet``, and is not committed.

Figures
-------

The figures are read from the xl12_tt_025C_1v80 and xl12_ss_100C_1v60 libraries at an input ramp of
60 ps from 20 % to 80 % of the swing and a load of 10 fF, by bilinear interpolation between the
table points. The transition values of these libraries are full-swing ramp times
(slew_derate_from_library 0.6), so the ramp is the index value 0.1 ns in their tables. The nearest
cell of the PDK is sky130_fd_sc_hd__inv_4. Its libraries hold 20 % to 80 % times
(slew_derate_from_library 1), so the same ramp is the index value 0.06 ns there. Output transitions
are given as 20 % to 80 % times in every column. The internal energy of an arc is the sum of its
rise and fall energy. Where an arc has several timing or power groups, the largest value is given.
Leakage is the mean over the input states at the default gmin, so it is an upper bound (see
Characterisation).

=======================================  ====  ====  ====  ========  ========
Figure                                   Unit  tt    ss    inv_4 tt  inv_4 ss
=======================================  ====  ====  ====  ========  ========
A to Y, rise delay                       ps    58.7  74.1  59.1      82.0
A to Y, fall delay                       ps    32.9  46.4  35.3      57.7
A to Y, rise transition                  ps    40.1  52.0  39.2      58.2
A to Y, fall transition                  ps    22.4  28.2  22.9      32.3
A to Y, internal energy, rise plus fall  fJ    16.9  14.6  16.5      15.1
A capacitance                            fF    9.26  9.05  9.00      8.97
Leakage, mean over input states          pW    18.8  23.9  4.46      6100
=======================================  ====  ====  ====  ========  ========
