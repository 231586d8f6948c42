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
D     input      li1    1.82       1.77
G     input      li1    3.50       3.44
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
the inputs and of IQ at the default gmin, so it is an upper bound (see Characterisation).

========================================  ====  =====  =====  ==========  ==========
Figure                                    Unit  tt     ss     dlxtp_1 tt  dlxtp_1 ss
========================================  ====  =====  =====  ==========  ==========
D to Q, rise delay                        ps    217    350    373         739
D to Q, fall delay                        ps    314    474    259         491
D to Q, rise transition                   ps    130    186    106         172
D to Q, fall transition                   ps    93.2   139    57.1        106
D to Q, internal energy, rise plus fall   fJ    40.0   31.8   41.0        33.3
G to Q, rise delay                        ps    206    327    356         710
G to Q, fall delay                        ps    321    497    301         580
G to Q, rise transition                   ps    130    186    106         172
G to Q, fall transition                   ps    93.1   139    57.3        107
G to Q, internal energy, rise plus fall   fJ    37.3   30.2   39.4        32.1
D alone, internal energy, rise plus fall  fJ    0.113  0.110  9.86        8.12
G alone, internal energy, rise plus fall  fJ    10.0   8.28   26.6        21.3
D setup to G falling, D rising            ps    132    214    194         432
D setup to G falling, D falling           ps    192    305    35.9        79.8
D hold to G falling, D rising             ps    -113   -182   -182        -401
D hold to G falling, D falling            ps    -145   -227   -24.7       -55.7
D capacitance                             fF    1.82   1.77   1.77        1.66
G capacitance                             fF    3.50   3.44   1.75        1.64
Leakage, mean over input states           pW    26.1   29.6   7.93        12663
========================================  ====  =====  =====  ==========  ==========
