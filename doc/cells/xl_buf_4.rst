.. written by python3 -m exlatt.views.datasheet

xl_buf_4
========

Buffer.

======  ========
Output  Function
======  ========
X       ``A``
======  ========

Pins
----

====  =========  =====  =========  =========
Pin   Direction  Layer  C tt (fF)  C ss (fF)
====  =========  =====  =========  =========
A     input      li1    2.44       2.39
X     output     li1
VPWR  inout      met1
VGND  inout      met1
====  =========  =====  =========  =========

Size
----

The cell is 3.68 x 4.08 um, an area of 15.014 um^2, as its LEF gives.

A picture of the layout is drawn into ``build/doc/cells/xl_buf_4.png`` by
``python3 -m exlatt.views.datasheet``, and is not committed.

Figures
-------

The figures are read from the xl12_tt_025C_1v80 and xl12_ss_100C_1v60 libraries at an input ramp of
60 ps from 20 % to 80 % of the swing and a load of 10 fF, by bilinear interpolation between the
table points. The transition values of these libraries are full-swing ramp times
(slew_derate_from_library 0.6), so the ramp is the index value 0.1 ns in their tables. The nearest
cell of the PDK is sky130_fd_sc_hd__buf_4. Its libraries hold 20 % to 80 % times
(slew_derate_from_library 1), so the same ramp is the index value 0.06 ns there. Output transitions
are given as 20 % to 80 % times in every column. The internal energy of an arc is the sum of its
rise and fall energy. Where an arc has several timing or power groups, the largest value is given.
Leakage is the mean over the input states at the default gmin, so it is an upper bound (see
Characterisation).

=======================================  ====  ====  ====  ========  ========
Figure                                   Unit  tt    ss    buf_4 tt  buf_4 ss
=======================================  ====  ====  ====  ========  ========
A to X, rise delay                       ps    110   159   114       197
A to X, fall delay                       ps    153   215   145       247
A to X, rise transition                  ps    42.1  60.5  42.4      71.6
A to X, fall transition                  ps    35.5  50.3  33.5      57.4
A to X, internal energy, rise plus fall  fJ    52.8  42.5  48.8      41.0
A capacitance                            fF    2.44  2.39  2.40      2.41
Leakage, mean over input states          pW    23.5  31.7  4.80      6940
=======================================  ====  ====  ====  ========  ========
