.. written by python3 -m exlatt.views.datasheet

xl_pload_1
==========

Always-on weak pull-up of X, the load of a pseudo-NMOS gate of up to three switches in series.

======  ========
Output  Function
======  ========
X       ``1``
======  ========

X is a weak 1, which any driven 0 overrides.

Pins
----

====  =========  =====
Pin   Direction  Layer
====  =========  =====
X     output     li1
VPWR  inout      met1
VGND  inout      met1
====  =========  =====

Size
----

The cell is 1.38 x 4.08 um, an area of 5.630 um^2, as its LEF gives.

A picture of the layout is drawn into ``build/doc/cells/xl_pload_1.png`` by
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

===============================  ====  ==  ==
Figure                           Unit  tt  ss
===============================  ====  ==  ==
Leakage, mean over input states  pW    0   0
===============================  ====  ==  ==

Specification
-------------

Testbenches that hold the cell are judged against these rows at every sign-off corner.

=================  ==========================================================================  =========
Row                Figure                                                                      Limit
=================  ==========================================================================  =========
pload_vol          X with xl_pload_1 over three switches in series, no foot                    max 0.3 V
lattice_paper_vol  X with xl_pload_1 over xl_lattice_paper at its weakest vector, F at ground  max 0.3 V
=================  ==========================================================================  =========

Pull-up
-------

The load of a pseudo-NMOS gate over three xl_switch4 tiles in series with their gates on and no
foot, from the testbench ``benches/pload.sp`` on the extracted netlists of xl_pload_1, xl_switch4
and xl_inv_1, run at tt_025C_1v80 and ss_100C_1v60 by ``python3 -m exlatt.views.datasheet``. X low
is the level of X with the chain's gates on, and the supply current is the load's in that state. The
rise time runs from the chain's gates falling through VDD/2 to X at 90 % of VDD, with 10 fF on X.
The chain and the load are also given alone. The Liberty's leakage is that of X left at VDD, which
draws none of this current.

==================================================  ====  =====  =====
Figure                                              Unit  tt     ss
==================================================  ====  =====  =====
X low, load over the chain                          V     0.182  0.174
Supply current with X low                           uA    11.2   6.17
X rise, chain's gates at VDD/2 to X at 90 % of VDD  ns    1.81   2.76
Chain alone                                         kohm  15.4   26.2
Load alone                                          kohm  161    259
==================================================  ====  =====  =====
