.. written by python3 -m exlatt.views.datasheet

xl_clkbuf_2
===========

Clock buffer with balanced rise and fall delays.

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
A     input      li1    2.83       2.77
X     output     li1
VPWR  inout      met1
VGND  inout      met1
====  =========  =====  =========  =========

Size
----

The cell is 2.76 x 4.08 um, an area of 11.261 um^2, as its LEF gives.

A picture of the layout is drawn into ``build/doc/cells/xl_clkbuf_2.png`` by
``python3 -m exlatt.views.datasheet``, and is not committed.

Figures
-------

The figures are read from the xl12_tt_025C_1v80 and xl12_ss_100C_1v60 libraries at an input ramp of
60 ps from 20 % to 80 % of the swing and a load of 10 fF, by bilinear interpolation between the
table points. The transition values of these libraries are full-swing ramp times
(slew_derate_from_library 0.6), so the ramp is the index value 0.1 ns in their tables. The nearest
cell of the PDK is sky130_fd_sc_hd__clkbuf_2. Its libraries hold 20 % to 80 % times
(slew_derate_from_library 1), so the same ramp is the index value 0.06 ns there. Output transitions
are given as 20 % to 80 % times in every column. The internal energy of an arc is the sum of its
rise and fall energy. Where an arc has several timing or power groups, the largest value is given.
Leakage is the mean over the input states at the default gmin, so it is an upper bound (see
Characterisation).

=======================================  ====  ====  ====  ===========  ===========
Figure                                   Unit  tt    ss    clkbuf_2 tt  clkbuf_2 ss
=======================================  ====  ====  ====  ===========  ===========
A to X, rise delay                       ps    111   162   124          208
A to X, fall delay                       ps    116   165   128          211
A to X, rise transition                  ps    51.5  72.0  65.4         104
A to X, fall transition                  ps    44.6  73.4  48.5         87.4
A to X, internal energy, rise plus fall  fJ    31.3  25.4  26.7         22.3
A capacitance                            fF    2.83  2.77  2.18         2.18
Leakage, mean over input states          pW    13.6  13.9  4.15         5118
=======================================  ====  ====  ====  ===========  ===========

Specification
-------------

Testbenches that hold the cell are judged against these rows at every sign-off corner.

==============  ===========================================================================  =======
Row             Figure                                                                       Limit
==============  ===========================================================================  =======
clkbuf_balance  slower over faster delay of xl_clkbuf_2, A to X, at a 60 ps edge into 10 fF  max 1.2
==============  ===========================================================================  =======
