.. written by python3 -m exlatt.views.datasheet

xl_tiehi
========

Constant 1, with no gate on its output.

======  ========
Output  Function
======  ========
HI      ``1``
======  ========

Pins
----

====  =========  =====
Pin   Direction  Layer
====  =========  =====
HI    output     li1
VPWR  inout      met1
VGND  inout      met1
====  =========  =====

Size
----

The cell is 1.38 x 4.08 um, an area of 5.630 um^2, as its LEF gives.

A picture of the layout is drawn into ``build/doc/cells/xl_tiehi.png`` by
``python3 -m exlatt.views.datasheet``, and is not committed.

Figures
-------

The figures are read from the xl12_tt_025C_1v80 and xl12_ss_100C_1v60 libraries at an input ramp of
60 ps from 20 % to 80 % of the swing and a load of 10 fF, by bilinear interpolation between the
table points. The transition values of these libraries are full-swing ramp times
(slew_derate_from_library 0.6), so the ramp is the index value 0.1 ns in their tables. The nearest
cell of the PDK is sky130_fd_sc_hd__conb_1. Its libraries hold 20 % to 80 % times
(slew_derate_from_library 1), so the same ramp is the index value 0.06 ns there. Output transitions
are given as 20 % to 80 % times in every column. The internal energy of an arc is the sum of its
rise and fall energy. Where an arc has several timing or power groups, the largest value is given.
Leakage is the mean over the input states at the default gmin, so it is an upper bound (see
Characterisation).

===============================  ====  ==  ==  =========  =========
Figure                           Unit  tt  ss  conb_1 tt  conb_1 ss
===============================  ====  ==  ==  =========  =========
Leakage, mean over input states  pW    0   0   3.24       3.03
===============================  ====  ==  ==  =========  =========
