.. written by python3 -m exlatt.views.datasheet

xl_head_x2
==========

Precharge and keeper of a footed dynamic gate, with twice the precharge width of xl_head_x1, for lattices of up to four switches in series.

======  =============  ==============
Output  Function       High impedance
======  =============  ==============
X       ``!(CLK&KB)``  ``CLK&KB``
======  =============  ==============

Pins
----

====  =========  =====  =========  =========
Pin   Direction  Layer  C tt (fF)  C ss (fF)
====  =========  =====  =========  =========
CLK   input      li1    2.82       2.80
KB    input      li1    2.37       2.30
X     output     li1    1.36       1.43
VPWR  inout      met1
VGND  inout      met1
====  =========  =====  =========  =========

Size
----

The cell is 2.3 x 4.08 um, an area of 9.384 um^2, as its LEF gives.

A picture of the layout is drawn into ``build/doc/cells/xl_head_x2.png`` by
``python3 -m exlatt.views.datasheet``, and is not committed.

Figures
-------

The figures are read from the xl12_tt_025C_1v80 and xl12_ss_100C_1v60 libraries at an input ramp of
60 ps from 20 % to 80 % of the swing and a load of 10 fF, by bilinear interpolation between the
table points. The transition values of these libraries are full-swing ramp times
(slew_derate_from_library 0.6), so the ramp is the index value 0.1 ns in their tables. The
xl_head_x1 columns are that cell's figures from the same libraries at the same point. Output
transitions are given as 20 % to 80 % times in every column. The internal energy of an arc is the
sum of its rise and fall energy. Where an arc has several timing or power groups, the largest value
is given. The energy of an input alone is that of its edges while no output switches. Leakage is the
mean over the input states at the default gmin, so it is an upper bound (see Characterisation).

==========================================  ====  =======  =======  =============  =============
Figure                                      Unit  tt       ss       xl_head_x1 tt  xl_head_x1 ss
==========================================  ====  =======  =======  =============  =============
CLK to X, rise delay                        ps    57.5     68.9     86.6           106
CLK to X, rise transition                   ps    52.3     64.0     91.7           116
CLK to X, internal energy, rise             fJ    8.88     6.99     4.47           3.52
CLK to X, disable delay                     ps    -23.8    -24.1    -23.8          -24.1
KB to X, rise delay                         ps    1020     1619     1167           1893
KB to X, rise transition                    ps    1193     1908     1355           2214
KB to X, internal energy, rise              fJ    7.78     5.97     7.81           5.96
KB to X, disable delay                      ps    5.40     20.3     8.70           22.6
CLK alone, internal energy, rise plus fall  fJ    -0.0188  -0.0128  -0.00808       -0.00541
KB alone, internal energy, rise plus fall   fJ    -0.0317  -0.0341  -0.0388        -0.0534
CLK capacitance                             fF    2.82     2.80     1.49           1.48
KB capacitance                              fF    2.37     2.30     2.66           2.57
Leakage, mean over input states             pW    0        0        0              0
==========================================  ====  =======  =======  =============  =============

Specification
-------------

Testbenches that hold the cell are judged against these rows at every sign-off corner.

====================  ================================================================================  ==========
Row                   Figure                                                                            Limit
====================  ================================================================================  ==========
contention_margin_x2  switching point of xl_inv_1 less X, keeper on against four switches and the foot  min 0.4 V
precharge_time_x2     CLK falling through VDD/2 to X at 90 % of VDD, 20 fF on X                         max 0.3 ns
hold_drop_x2          VPWR less X, keeper on, four switches off and the foot on                         max 100 mV
hold_budget_x2        keeper current into X held 100 mV below VPWR                                      min 1 nA
====================  ================================================================================  ==========
