.. written by python3 -m exlatt.views.datasheet

xl_latq_1
=========

Positive-level latch, Q = D while G = 1.

======  ========
Output  Function
======  ========
Q       ``IQ``
======  ========

=====  ===========  ====
State  Written      From
=====  ===========  ====
IQ     while G = 1  D
=====  ===========  ====

Pins
----

====  =========  =====  =========  =========
Pin   Direction  Layer  C tt (fF)  C ss (fF)
====  =========  =====  =========  =========
D     input      li1    1.87       1.83
G     input      li1    3.58       3.55
Q     output     li1
VPWR  inout      met1
VGND  inout      met1
====  =========  =====  =========  =========

Size
----

The cell is 4.14 x 4.08 um, an area of 16.891 um^2, as its LEF gives.

A picture of the layout is drawn into ``build/doc/cells/xl_latq_1.png`` by
``python3 -m exlatt.views.datasheet``, and is not committed.

Figures
-------

The figures are read from the xl12_tt_025C_1v80 and xl12_ss_100C_1v60 libraries at an input ramp of
60 ps from 20 % to 80 % of the swing and a load of 10 fF, by bilinear interpolation between the
table points. The transition values of these libraries are full-swing ramp times
(slew_derate_from_library 0.6), so the ramp is the index value 0.1 ns in their tables. The nearest
cell of the PDK is sky130_fd_sc_hd__dlxtp_1. Its libraries hold 20 % to 80 % times
(slew_derate_from_library 1), so the same ramp is the index value 0.06 ns there. Our G is its GATE.
Output transitions are given as 20 % to 80 % times in every column. The internal energy of an arc is
the sum of its rise and fall energy. Where an arc has several timing or power groups, the largest
value is given. The energy of an input alone is that of its edges while no output switches. Setup
and hold are read with the same ramp on both pins, for a rising and a falling data edge. A negative
hold lets the data change that long before the enable edge. Leakage is the mean over the states of
the inputs and of IQ.

========================================  ====  =====  =====  ==========  ==========
Figure                                    Unit  tt     ss     dlxtp_1 tt  dlxtp_1 ss
========================================  ====  =====  =====  ==========  ==========
D to Q, rise delay                        ps    190    299    373         739
D to Q, fall delay                        ps    257    367    259         491
D to Q, rise transition                   ps    105    144    106         172
D to Q, fall transition                   ps    84.9   124    57.1        106
D to Q, internal energy, rise plus fall   fJ    40.8   32.7   41.0        33.3
G to Q, rise delay                        ps    178    273    356         710
G to Q, fall delay                        ps    272    399    301         580
G to Q, rise transition                   ps    104    144    106         172
G to Q, fall transition                   ps    84.8   124    57.3        107
G to Q, internal energy, rise plus fall   fJ    37.6   30.5   39.4        32.1
D alone, internal energy, rise plus fall  fJ    0.115  0.107  9.86        8.12
G alone, internal energy, rise plus fall  fJ    10.2   8.38   26.6        21.3
D setup to G falling, D rising            ps    130    209    194         432
D setup to G falling, D falling           ps    153    224    35.9        79.8
D hold to G falling, D rising             ps    -109   -170   -182        -401
D hold to G falling, D falling            ps    -115   -165   -24.7       -55.7
D capacitance                             fF    1.87   1.83   1.77        1.66
G capacitance                             fF    3.58   3.55   1.75        1.64
Leakage, mean over input states           pW    522    3392   7.93        12663
========================================  ====  =====  =====  ==========  ==========
