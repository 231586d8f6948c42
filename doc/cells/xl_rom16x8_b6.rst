.. written by python3 -m exlatt.views.datasheet

xl_rom16x8_b6
=============

Bit 6 of the ROM's table, b + d, as a footed dynamic slice on xl_head_x1, Q takes the bit while G = 1.

Pins
----

====  =========  ==========
Pin   Direction  Layer
====  =========  ==========
A     input      met2
A_N   input      met2
B     input      met2
B_N   input      met2
C     input      met2
C_N   input      met2
D     input      met2
D_N   input      met2
CLK   input      met2
G     input      met2
Q     output     met1
VPWR  inout      met1, met2
VGND  inout      met1, met2
====  =========  ==========

Size
----

The cell is 13.8 x 8.16 um, an area of 112.608 um^2, as its LEF gives.

A picture of the layout is drawn into ``build/doc/cells/xl_rom16x8_b6.png`` by
``python3 -m exlatt.views.datasheet``, and is not committed.

Specification
-------------

The cell has no Liberty model. signoff's logic check drives its extracted netlist with the cell's
own 80 vectors and compares the outputs with its Verilog model. Testbenches that hold the cell are
judged against these rows at every sign-off corner. The slices have no rated clock phases until the
array is built, and those of xl_slice_paper do not carry over: with CLK high for 2.5 ns, bit 1 is
read wrong at ss.

=====================  ===========================================================================================================================================================  =========
Row                    Figure                                                                                                                                                       Limit
=====================  ===========================================================================================================================================================  =========
rom16x8_b6_contention  switching point of xl_inv_1 less X of xl_rom16x8_b6, keeper on against its lattice's weakest vector, every literal driven with its complement                min 0.4 V
rom16x8_b6_noise       largest charge drawn from X in a 100 ps triangle, 1 ns into evaluation, that leaves Y below VDD/2, at the address with f = 0 and the least capacitance on X  min 2 fC
=====================  ===========================================================================================================================================================  =========
